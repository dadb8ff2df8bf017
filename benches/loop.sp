* ------------------------------------------------------------------------------
* loop.sp: phase margins of both loops into the dummy cell
* ------------------------------------------------------------------------------
* Each loop broken in turn with the other closed. Figures (benches/post/ca_loop.py): pm_diff_deg,
* fc_diff_khz, pm_cm_deg, fc_cm_khz.
.include benches/cells/dummy_cell.spice
.include benches/cells/ca_loop_fixture.spice
XCELL we re ce dummy_cell
* numerics: 1 TOhm from every node to ground (rshunt), so that no matrix is singular while ngspice
* steps gmin and the sources: without it the operating point at slow_cold, +1 V failed once the
* switch block's parking gates got their RC (docs/failures.md, 61); figures agree with
* the runs without it to 0.001 deg where both converge
.option rshunt=1e12
.include benches/cells/ca_loop_control.spice
.end
