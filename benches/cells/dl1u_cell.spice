* ------------------------------------------------------------------------------
* dl1u_cell.spice: a 5 mm2 electrode, 1 uF double layer
* ------------------------------------------------------------------------------
* A 5 mm2 electrode (1 uF of double layer at 20 uF/cm2, 10 MOhm of charge transfer) in a
* well-conducting electrolyte, with 2 pF of pad on each electrode.
* CE -- 1 kOhm solution -- RE -- (10 MOhm charge transfer || 1 uF double layer) -- WE
* With the 20 kOhm sense resistor the double layer charges through 21 kOhm: a pole near 7.6 Hz.
* Bench element (ideal R and C stand for the electrolyte, not for anything on the chip).
.subckt dl1u_cell WE RE CE
Rsol  CE RE 1k
Rct   RE WE 10meg
Cdl   RE WE 1u
Cpwe  WE 0 2p
Cpre  RE 0 2p
Cpce  CE 0 2p
.ends dl1u_cell
