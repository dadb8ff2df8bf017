* ------------------------------------------------------------------------------
* loop_cells.sp: phase margins of both loops into each cell of the family
* ------------------------------------------------------------------------------
* As benches/loop.sp (each loop broken in turn with the other closed, Middlebrook's double
* injection), into the cell picked by the parameter cell (benches/cells/cell_family.spice: 1 dummy,
* 2 dl100n, 3 dl1u, 4 res, 5 low, 6 re100k_dummy, 7 re100k_res), at the command vcmd; into the low
* cell the command is vcmd x 0.02 (+-1 V reads +-20 mV, 20 uA).
* The sweep starts at 0.1 Hz: the 1 uF cell's pole lies near 7.6 Hz, and benches/post/ca_loop.py
* needs the loop's phase within +-135 deg at the lowest frequency; 500 points a decade as the
* other loop benches (the notch of docs/failures.md, 13).
* Figures (benches/post/ca_loop.py --suffix _cells): pm_diff_cells_deg, fc_diff_cells_khz,
* pm_cm_cells_deg, fc_cm_cells_khz.
.param vcmd=0 cell=1
.include benches/cells/ca_loop_fixture.spice
.param family_cell={cell}
.include benches/cells/cell_family.spice
* numerics: rshunt, as benches/loop.sp
.option rshunt=1e12
.control
set loop_fstart = 0.1
.endc
.include benches/cells/ca_loop_control.spice
.end
