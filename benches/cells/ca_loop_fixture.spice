* ------------------------------------------------------------------------------
* ca_loop_fixture.spice: the IP's blocks wired so both loops can break
* ------------------------------------------------------------------------------
* The fixture of the loop benches: the IP's blocks wired as in odepot and odepot_core, but with the
* CA and the CM OTA instantiated apart so that both loops can be broken, and with the enables at
* their 3.3 V levels from sources (the control block is not in these loops). The cell (nodes we re
* ce) is instantiated by the deck. Probes (Middlebrook's double injection, two AC runs a loop):
*   differential: VIP/VIN in series with OUTP->WE and OUTN->sense resistor, IIP/IIN into the load
*   side, injected in antiphase;  common mode: VIC in series with CMC, IIC into the CA's side.
* The command is vcmd times cmdscale (1 here; a cell that can't take +-1 V sets it lower after
* this file: benches/cells/cell_family.spice).
.param vcmd=0 cmdscale=1
.include benches/cells/bench_supplies.spice
VCM   cmsrc agsrc {vcmd*cmdscale}
RCM   cmsrc vcmd 1k
VBIAS bias  0 {vdd}
VBIASB biasb 0 0
VRUN  run   0 {vdd}
VRUNB runb  0 0
XBIAS vdd 0 bias biasb ib_ca ib_cm ib_dda odepot_bias
XSW   vdd 0 vcmd agnd cmd we ce run runb run runb odepot_sw
XCA   vdd 0 cmd we re agnd op on cmcl ib_ca run runb run runb odepot_ca
XCM   vdd 0 agnd re cmcd ib_cm run runb odepot_cmota
XRS   outn ce 0 odepot_rsense
XDDA  vdd 0 ce outn agnd iout ib_dda run runb odepot_dda
VIP   op we dc 0 ac 0
VIN   on outn dc 0 ac 0
IIP   0 we dc 0 ac 0
IIN   0 outn dc 0 ac 0
VIC   cmcd cmcl dc 0 ac 0
IIC   0 cmcl dc 0 ac 0
