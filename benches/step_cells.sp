* ------------------------------------------------------------------------------
* step_cells.sp: a 20 mV command step into each cell of the family
* ------------------------------------------------------------------------------
* The whole IP, enables held on (as benches/disturb.sp), holding 0 V on the cell picked by the
* parameter cell (benches/cells/cell_family.spice: 1 dummy, 2 dl100n, 3 dl1u, 4 res, 5 low,
* 6 re100k_dummy, 7 re100k_res). At 10 us the command steps from 0 to +20 mV with a 1 us edge
* through the bench's 1 kOhm command source. The record starts from the operating point; its
* length and largest step follow the cell's time scale (tstop, tmax below).
* Figures (benches/post/step_cells.py): overshoot_pct, V(WE) - V(RE) beyond the commanded 20 mV,
* in % of the step; ring_pct and f_ring_khz, the decrement of the least damped ring (as
* benches/post/disturb.py measures it, on the cell's time scale); t_settle_us, from the step to
* within 2 % of it for good, against the final value of a record that has settled (not printed,
* with the reason, if the record has not).
.param vcmd=0 cell=1 vstep=0.02 tstep0=10u
.include benches/cells/odepot_top.spice
.include benches/cells/bench_supplies.spice
.include benches/cells/bench_enables_on.spice
.param family_cell={cell}
.include benches/cells/cell_family.spice
* record length and largest time step a cell, each record some 2.5 to 4 times the slowest settling
* seen at the five corners (extracted), so that its last quarter, where the post script asks for a
* settled value, lies past it: dl100n rings near 1 kHz and settles within 4.4 ms (12 ms at 1 us);
* dl1u rings near 0.4 kHz and settles within 37 ms (100 ms at 10 us); into the low cell the loop
* crosses near 1 kHz and the lead zero's tail settles within 1 ms (3 ms at 200 ns); res and
* re100k_res settle within 120 us but keep a slow tail (400 us), dummy and re100k_dummy within
* 40 us (250 us; docs/failures.md, 86); the common-mode loop's ring near 0.6 MHz behind 100 kOhm
* of RE resolved by 20 ns steps (80 a period)
.param tstop={family_cell == 2 ? 12m : family_cell == 3 ? 100m : family_cell == 5 ? 3m : family_cell == 4 ? 400u : family_cell == 7 ? 400u : 250u}
.param tmax={family_cell == 2 ? 1u : family_cell == 3 ? 10u : family_cell == 5 ? 200n : 20n}
.csparam tstop={tstop}
.csparam tmax={tmax}
VCM   cmsrc agsrc PWL(0 {vcmd} {tstep0} {vcmd} {tstep0+1u} {vcmd+vstep})
RCM   cmsrc vcmd 1k
XDUT  vdd 0 vddd agnd vcmd we re ce iout bias_en cm_en diff_rel odepot
* numerics: rshunt from every node to ground (docs/failures.md, 61), 1 TOhm into dl1u and 100 TOhm
* into the other cells: at slow_cold the operating point fails into dl1u with 100 TOhm and into the
* low cell with 1 TOhm (gmin and source stepping, then the transient start); each value converges
* at all 35 points where the other fails at one (docs/failures.md, 90)
.param rsh={family_cell == 3 ? 1e12 : 1e14}
.option rshunt={rsh}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(we) v(re) v(agnd) v(cmsrc) v(agsrc)
tran $&tmax $&tstop 0 $&tmax
let diff = v(we) - v(re)
let cmd = v(cmsrc) - v(agsrc)
wrdata step_cells.txt diff cmd
.endc
.end
