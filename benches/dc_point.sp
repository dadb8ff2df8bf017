* ------------------------------------------------------------------------------
* dc_point.sp: signed WE-RE error at one command, for mismatch rows
* ------------------------------------------------------------------------------
* Figure (from benches/post/dc_point.py): err_mv = V(WE) - V(RE) - vcmd, signed, in mV.
.param vcmd=0
.include benches/cells/odepot_top.spice
.include benches/cells/dummy_cell.spice
.include benches/cells/bench_supplies.spice
.include benches/cells/bench_enables_on.spice
VCM   cmsrc agsrc {vcmd}
RCM   cmsrc vcmd 1k
XDUT  vdd 0 vddd agnd vcmd we re ce iout bias_en cm_en diff_rel odepot
XCELL we re ce dummy_cell
* numerics: rshunt, as benches/loop.sp (docs/failures.md, 61): on the compact floorplan's
* extraction one mismatch sample at typ, 0 V found no operating point without it (84)
.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vcmd = v(cmsrc) - v(agsrc)
wrdata dc_point.txt vcmd we re
.endc
.end
