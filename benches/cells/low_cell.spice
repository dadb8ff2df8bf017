* ------------------------------------------------------------------------------
* low_cell.spice: the 2 kOhm resistive cell with pads
* ------------------------------------------------------------------------------
* A low-impedance resistive cell, 2 kOhm from CE to WE: CE -- 1 kOhm -- RE -- 1 kOhm -- WE, with
* 2 pF of pad on each electrode. It holds at most +-20 mV (20 uA): 1 V would ask 1 mA.
* A 0 V source in series with the 1 kOhm reads the cell current (positive out of WE).
* Bench element (ideal R and C stand for the test load).
.subckt low_cell WE RE CE
Rsol  CE RE 1k
Vicell WE WEI 0
Rcell WEI RE 1k
Cpwe  WE 0 2p
Cpre  RE 0 2p
Cpce  CE 0 2p
.ends low_cell
