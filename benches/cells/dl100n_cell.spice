* ------------------------------------------------------------------------------
* dl100n_cell.spice: a 0.01 cm2 electrode, 100 nF double layer
* ------------------------------------------------------------------------------
* The dummy cell with the double layer of a 0.01 cm2 electrode (10 uF/cm2), with 2 pF of pad on
* each electrode. CE -- 10 kOhm solution -- RE -- (1 MOhm charge transfer || 100 nF) -- WE
* Bench element (ideal R and C stand for the electrolyte, not for anything on the chip).
.subckt dl100n_cell WE RE CE
Rsol  CE RE 10k
Rct   RE WE 1meg
Cdl   RE WE 100n
Cpwe  WE 0 2p
Cpre  RE 0 2p
Cpce  CE 0 2p
.ends dl100n_cell
