* ------------------------------------------------------------------------------
* cell_family.spice: one electrode of the family, picked by cell
* ------------------------------------------------------------------------------
* The electrode family of the cell benches (architecture: electrodes beyond the dummy cell), one
* instance XCELL on the deck's nodes we re ce, picked by the parameter family_cell, which the deck
* sets from its own parameter cell (at in odepot.toml):
*   1 dummy         CE-10k-RE, RE-(1M || 1n)-WE       the specification's dummy cell
*   2 dl100n        CE-10k-RE, RE-(1M || 100n)-WE     a 0.01 cm2 electrode
*   3 dl1u          CE-1k-RE,  RE-(10M || 1u)-WE      a 5 mm2 electrode
*   4 res           CE-10k-RE, RE-100k-WE             the 100 kOhm resistive cell
*   5 low           CE-1k-RE,  RE-1k-WE               the 2 kOhm cell
*   6 re100k_dummy  the dummy cell, 100 kOhm in series with RE at the pin
*   7 re100k_res    the 100 kOhm cell, 100 kOhm in series with RE at the pin
* cmdscale: the scale of the deck's command into that cell: 0.02 into the low cell (+-1 V reads
* +-20 mV there, 20 uA; 1 V would ask 1 mA), 1 into the others. Any other number has no cell:
* Rfamily_check is then 1/0 and the run fails.
* ngspice: with the kit's libraries loaded (they hold .if blocks of their own), only separate
* .if blocks on '==' pick reliably here; .elseif, '<' and a .param inside a block did not.
.include benches/cells/dummy_cell.spice
.include benches/cells/dl100n_cell.spice
.include benches/cells/dl1u_cell.spice
.include benches/cells/res_cell.spice
.include benches/cells/low_cell.spice
.include benches/cells/re100k_dummy_cell.spice
.include benches/cells/re100k_res_cell.spice
.if (family_cell == 1)
XCELL we re ce dummy_cell
.endif
.if (family_cell == 2)
XCELL we re ce dl100n_cell
.endif
.if (family_cell == 3)
XCELL we re ce dl1u_cell
.endif
.if (family_cell == 4)
XCELL we re ce res_cell
.endif
.if (family_cell == 5)
XCELL we re ce low_cell
.endif
.if (family_cell == 6)
XCELL we re ce re100k_dummy_cell
.endif
.if (family_cell == 7)
XCELL we re ce re100k_res_cell
.endif
.param cmdscale={family_cell == 5 ? 0.02 : 1}
.param family_known={family_cell == 1 ? 1 : family_cell == 2 ? 1 : family_cell == 3 ? 1 : family_cell == 4 ? 1 : family_cell == 5 ? 1 : family_cell == 6 ? 1 : family_cell == 7 ? 1 : 0}
Rfamily_check family_check 0 {1/family_known}
