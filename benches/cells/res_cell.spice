* ------------------------------------------------------------------------------
* res_cell.spice: the 100 kOhm resistive test cell with pads
* ------------------------------------------------------------------------------
* The resistive test cell, CE -- 10 kOhm -- RE -- 100 kOhm -- WE, with 2 pF of pad on
* each electrode. A 0 V source in series with the 100 kOhm reads the cell current (positive out of WE).
* Bench element (ideal R and C stand for the test load).
.subckt res_cell WE RE CE
Rsol  CE RE 10k
Vicell WE WEI 0
Rcell WEI RE 100k
Cpwe  WE 0 2p
Cpre  RE 0 2p
Cpce  CE 0 2p
.ends res_cell
