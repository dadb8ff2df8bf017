* ------------------------------------------------------------------------------
* dummy_cell.spice: the specification's dummy electrochemical cell with pads
* ------------------------------------------------------------------------------
* The specification's dummy electrochemical cell, with 2 pF of pad on each electrode.
* CE -- 10 kOhm solution -- RE -- (1 MOhm charge transfer || 1 nF double layer) -- WE
* Bench element (ideal R and C stand for the electrolyte, not for anything on the chip).
.subckt dummy_cell WE RE CE
Rsol  CE RE 10k
Rct   RE WE 1meg
Cdl   RE WE 1n
Cpwe  WE 0 2p
Cpre  RE 0 2p
Cpce  CE 0 2p
.ends dummy_cell
