* ------------------------------------------------------------------------------
* re100k_res_cell.spice: the 100 kOhm cell behind a 100 kOhm reference electrode
* ------------------------------------------------------------------------------
* The resistive test cell with 100 kOhm in series with its reference electrode, the RE pad at
* the pin, outside that resistance.
* CE -- 10 kOhm -- REC -- 100 kOhm -- WE;  REC -- 100 kOhm -- RE (pin)
* A 0 V source in series with the cell's 100 kOhm reads the cell current (positive out of WE).
* Bench element (ideal R and C stand for the test load and the electrode).
.subckt re100k_res_cell WE RE CE
Rsol  CE REC 10k
Vicell WE WEI 0
Rcell WEI REC 100k
Rre   REC RE 100k
Cpwe  WE 0 2p
Cpre  RE 0 2p
Cpce  CE 0 2p
.ends re100k_res_cell
