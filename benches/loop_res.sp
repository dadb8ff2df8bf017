* ------------------------------------------------------------------------------
* loop_res.sp: phase margins of both loops, 100 kOhm resistive cell
* ------------------------------------------------------------------------------
* The lead zero has no cell pole to cancel here, so this load shows whether the differential
* loop still rolls off in time (second design review, case 1). Figures (benches/post/ca_loop.py
* --suffix _res): pm_diff_res_deg, fc_diff_res_khz, pm_cm_res_deg, fc_cm_res_khz.
.include benches/cells/res_cell.spice
.include benches/cells/ca_loop_fixture.spice
XCELL we re ce res_cell
* numerics: the operating point from a power-up transient (ngspice's optran: no Newton, gmin or
* source stepping; every source ramped from 0 over 200 us, then held to 2 ms), which op and each ac
* take up. Newton's op found no solution at slow_cold, +1 V on the extracted core; where it
* converges the margins agree within 0.012 deg (docs/failures.md, 96)
.control
optran 0 0 0 0.5u 2m 200u
.endc
.include benches/cells/ca_loop_control.spice
.end
