* ------------------------------------------------------------------------------
* loop_res.sp: phase margins of both loops, 100 kOhm resistive cell
* ------------------------------------------------------------------------------
* The lead zero has no cell pole to cancel here, so this load shows whether the differential
* loop still rolls off in time (second design review, case 1). Figures (benches/post/ca_loop.py
* --suffix _res): pm_diff_res_deg, fc_diff_res_khz, pm_cm_res_deg, fc_cm_res_khz.
.include benches/cells/res_cell.spice
.include benches/cells/ca_loop_fixture.spice
XCELL we re ce res_cell
* numerics: 1 TOhm from every node to ground (rshunt), as benches/loop.sp; with the fixture's
* nodesets it lets the operating point at slow_cold, +1 V converge on the extracted core (neither
* alone did; docs/failures.md, 95); figures where both converge agree within 0.01 deg
.option rshunt=1e12
.include benches/cells/ca_loop_control.spice
.end
