* ------------------------------------------------------------------------------
* loop_res.sp: phase margins of both loops, 100 kOhm resistive cell
* ------------------------------------------------------------------------------
* The lead zero has no cell pole to cancel here, so this load shows whether the differential
* loop still rolls off in time (second design review, case 1). Figures (benches/post/ca_loop.py
* --suffix _res): pm_diff_res_deg, fc_diff_res_khz, pm_cm_res_deg, fc_cm_res_khz.
.include benches/cells/res_cell.spice
.include benches/cells/ca_loop_fixture.spice
XCELL we re ce res_cell
* numerics: the operating point from a power-up transient (docs/failures.md, 96)
.include benches/cells/powerup_op.spice
.include benches/cells/ca_loop_control.spice
.end
