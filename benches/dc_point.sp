* ------------------------------------------------------------------------------
* dc_point.sp: signed WE-RE error at one command, for mismatch rows
* ------------------------------------------------------------------------------
* Figures: err_mv = V(WE) - V(RE) - vcmd, signed, in mV (benches/post/dc_point.py); cmc_v, the
* common-mode OTA's output CMC (between the block's clamps, about 0.3 and 1.6 V, while the
* common-mode loop holds).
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
* the operating point by continuation: a DC sweep of the command source from 0 V to vcmd in four
* steps (from -0.1 V for vcmd = 0), each step from the last one's solution; op alone found none
* in two of 100 mismatch samples at slow_cold, +1 V (docs/failures.md, 92). Same figures where
* both converge.
let vv = @vcm[dc]
let v0 = 0
let st = vv/4
if abs(vv) < 1e-6
  let v0 = -0.1
  let st = 0.1
end
dc vcm $&v0 $&vv $&st
set pl = $curplot
let ln = length(v(we)) - 1
let cmc_v = v(xdut.xcore.cmc)[ln]
echo "cmc_v = $&cmc_v"
let vcmd = v(cmsrc)[ln] - v(agsrc)[ln]
let wef = v(we)[ln]
let ref = v(re)[ln]
* the last point alone, as a one-row table
setplot new
let point = 0
let vcmd = {$pl}.vcmd
let we = {$pl}.wef
let re = {$pl}.ref
wrdata dc_point.txt vcmd we re
.endc
.end
