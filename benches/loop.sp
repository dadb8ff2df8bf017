* ------------------------------------------------------------------------------
* loop.sp: phase margins of both loops into the dummy cell
* ------------------------------------------------------------------------------
* Each loop broken in turn with the other closed. Figures (benches/post/ca_loop.py): pm_diff_deg,
* fc_diff_khz, pm_cm_deg, fc_cm_khz.
.include benches/cells/dummy_cell.spice
.include benches/cells/ca_loop_fixture.spice
XCELL we re ce dummy_cell
* numerics: the operating point from a power-up transient (docs/failures.md, 96)
.include benches/cells/powerup_op.spice
.include benches/cells/ca_loop_control.spice
.end
