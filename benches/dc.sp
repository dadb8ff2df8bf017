* ------------------------------------------------------------------------------
* dc.sp: WE-RE error over +-1 V, dummy cell, enables on
* ------------------------------------------------------------------------------
* Figures (from benches/post/dc.py): err_max_mv = max |V(WE) - V(RE) - vcmd|, and the review
* figure re_err_max_mv = max |V(RE) - V(AGND)| (design review DR3: the common-mode loop's sign).
.include benches/cells/odepot_top.spice
.include benches/cells/dummy_cell.spice
.include benches/cells/bench_supplies.spice
.include benches/cells/bench_enables_on.spice
VCM   cmsrc agsrc 0
RCM   cmsrc vcmd 1k
XDUT  vdd 0 vddd agnd vcmd we re ce iout bias_en cm_en diff_rel odepot
XCELL we re ce dummy_cell
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VCM -1 1 0.05
let vcmd = v(cmsrc) - v(agsrc)
wrdata dc.txt vcmd we re agnd
.endc
.end
