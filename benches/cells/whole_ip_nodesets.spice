* ------------------------------------------------------------------------------
* whole_ip_nodesets.spice: operating-point starts for whole-IP benches
* ------------------------------------------------------------------------------
* A start for the operating point's iterations (the solution is not moved): the command across
* the cell, CMC near its 1 V and the X nodes near VDD - 1.1 V. Used by disturb (without rshunt)
* and hold_supply (with KLU), which otherwise found no point at slow_cold, +1 V
* (docs/failures.md, 95 and 96).
.nodeset v(we)={vdd/2+vcmd} v(re)={vdd/2} v(xdut.xcore.cmc)=1.0
.nodeset v(xdut.xcore.xca.x1)={vdd-1.1} v(xdut.xcore.xca.x2)={vdd-1.1}
