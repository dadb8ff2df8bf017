* ------------------------------------------------------------------------------
* disturb.sp: both loops' ringing after current steps, 100 kOhm cell
* ------------------------------------------------------------------------------
* The whole IP, enables held on, holding vcmd on the resistive cell (CE - 10 kOhm - RE - 100 kOhm
* - WE). A bench current source (a disturbance, not part of the IP) steps 0.5 uA into WE at 5 us
* with 20 ns edges and stays on; a second one steps 0.5 uA into RE at 65 us, after the first
* response has settled (the common-mode loop's tail lasts some 20 us). The record starts from
* the operating point and ends at 125 us; each window must end settled (meas_step.ringing).
* Figures (benches/post/disturb.py): for each step (we, re) and each observable, V(WE) - V(RE)
* (diff, the differential loop) and V(RE) - V(AGND) (cm, the common-mode loop), measured from the
* value settled at the end of that step's window: ring_<step>_<obs>_pct, the decrement of the
* least damped ring in the response (each half-cycle's amplitude over the one before, from its
* poles), and f_ring_<step>_<obs>_khz its frequency; pk1_/pk2_<step>_<obs>_mv, the first two
* peaks; t10_<step>_<obs>_us, the time from the step to the last excursion beyond 10% of the first
* peak. ring_pct is the worst of the four decrements, and t10_us the longest time (design review
* R3).
.param vcmd=0
.include benches/cells/odepot_top.spice
.include benches/cells/res_cell.spice
.include benches/cells/bench_supplies.spice
.include benches/cells/bench_enables_on.spice
VCM   cmsrc agsrc {vcmd}
RCM   cmsrc vcmd 1k
XDUT  vdd 0 vddd agnd vcmd we re ce iout bias_en cm_en diff_rel odepot
XCELL we re ce res_cell
* the disturbances: current into the node from ground (bench stimulus)
IDWE  0 we PWL(0 0 5u 0 5.02u 0.5u)
IDRE  0 re PWL(0 0 65u 0 65.02u 0.5u)
* numerics: nodesets in place of the 1 TOhm rshunt that the operating point at fast, +1 V once
* needed (docs/failures.md, 61): with rshunt, with or without them, op found none at slow_cold,
* +1 V; with them alone every point converges (docs/failures.md, 95)
.include benches/cells/whole_ip_nodesets.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(we) v(re) v(agnd)
* 10 ns steps at most: the loops cross over near 0.5 to 2 MHz, so a ring period holds 50 points
tran 10n 125u 0 10n
let diff = v(we) - v(re)
let cm = v(re) - v(agnd)
wrdata disturb.txt diff cm
.endc
.end
