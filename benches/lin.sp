* ------------------------------------------------------------------------------
* lin.sp: readout transfer into the 100 kOhm cell, +-10 uA
* ------------------------------------------------------------------------------
* Figures (benches/post/lin.py): nl_pct_fs, the worst deviation of V(IOUT) - V(AGND) from its
* least-squares line against the cell's own current, in % of the 10 uA full scale; and gain_kohm,
* offset_mv, pot_err_max_mv, agnd_pin_ua (design review DR10), icell_max_ua, icell_min_ua.
* nl_pct_fs is left out when V(WE) - V(RE) misses the command by more than 3 mV anywhere or the
* current does not reach +-9.9 uA (second design review, case 2).
.include benches/cells/odepot_top.spice
.include benches/cells/res_cell.spice
.include benches/cells/bench_supplies.spice
.include benches/cells/bench_enables_on.spice
VCM   cmsrc agsrc 0
RCM   cmsrc vcmd 1k
XDUT  vdd 0 vddd agnd vcmd we re ce iout bias_en cm_en diff_rel odepot
XCELL we re ce res_cell
.control
set wr_singlescale
set wr_vecnames
dc VCM -1 1 0.02
let vcmd = v(cmsrc) - v(agsrc)
let icell = i(v.xcell.vicell)
let iagnd = (v(agsrc) - v(agnd))/1k
wrdata lin.txt vcmd we re icell iout agnd iagnd
.endc
.end
