loop: phase margins of the differential and common-mode loops into the dummy cell, at vcmd
* Each loop broken in turn with the other closed. Figures (benches/post/ca_loop.py): pm_diff_deg,
* fc_diff_khz, pm_cm_deg, fc_cm_khz.
.include benches/cells/dummy_cell.spice
.include benches/cells/ca_loop_fixture.spice
XCELL we re ce dummy_cell
.include benches/cells/ca_loop_control.spice
.end
