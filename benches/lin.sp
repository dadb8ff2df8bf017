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
* numerics: 1e15 Ohm from every node to ground (rshunt; signoff ties floating nets so too). Without
* it the sweep's first operating point failed in the model bench's copy of this deck on the planted
* fault model_dda_on_re at slow_cold (KLU failed it at fast); on the IP every figure is the same to
* its printed digits but agnd_pin_ua, which the shunts move by about 0.01 nA
.option rshunt=1e15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VCM -1 1 0.02
let vcmd = v(cmsrc) - v(agsrc)
let icell = i(v.xcell.vicell)
let iagnd = (v(agsrc) - v(agnd))/1k
wrdata lin.txt vcmd we re icell iout agnd iagnd
.endc
.end
