* ------------------------------------------------------------------------------
* release.sp: whole circuit waking to a command of -1 V or +1 V, dummy cell
* ------------------------------------------------------------------------------
* The wake-up at the ends of the command range (vcmd = -1 or +1 V; the wake bench does the same
* with +0.5 V): the largest steps the specification allows, so the double layer asks the most charge
* (1 nC) and the outputs swing the furthest. At -1 V WE sits 1 V under AGND and OUTN, carrying the
* charging current through the 20 kOhm sense resistor, is driven toward VDD, where at 3.0 V the
* output sources have the least headroom (slow_cold); +1 V is the mirror image on the sinking side.
* Set-up as benches/wake.sp: the sequencer (rtl/odepot_seq.sv, build/rtl/odepot_seq.vvp from
* `make rtl`) in d_cosim (Icarus), 1 MHz clock, bridged at VDDD with 5 ns edges through 50 Ohm;
* supplies rise over the first 1 us with every enable low (uic), RST_N is released at 1.3 us, EN
* rises at 3.3 us. VCMD = AGND + vcmd through 1 kOhm.
* The record runs 400 us so that its final value is a settled one (benches/post/wake.py refuses a
* record whose V(WE) - V(RE) still moves by more than 0.2 mV over its last 50 us).
* Figures (benches/post/wake.py --cmd vcmd): t_settle_us (EN to the last exit from 2 mV of the
* final value), overshoot_pct (the largest excursion of V(WE) - V(RE) beyond the command after EN,
* in % of the step), ready_err_mv (how far from the final value the potential is when READY
* rises), t_ready_us, hold_err_mv and i_active_ua.
.param vcmd=-1
.include benches/cells/odepot_top.spice
.include benches/cells/dummy_cell.spice
.include benches/cells/bench_supplies_powerup.spice
.include benches/cells/seq_drive.spice
VCM   cmsrc agsrc {vcmd}
RCM   cmsrc vcmd 1k
Vrst  rst_s 0 PWL(0 0 1.3u 0 1.305u {vddd})
Rrst  rst_s rst_n 50
XDUT  vdd 0 vddd agnd vcmd we re ce iout bias_en cm_en diff_rel odepot
XCELL we re ce dummy_cell
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(ready) v(we) v(re) i(vdd)
shell test -f $ROOT/build/rtl/odepot_seq.vvp
if $shellstatus <> 0
  echo "Error: build/rtl/odepot_seq.vvp not found under the ROOT folder (make rtl)"
  quit 1
end
* tmax 20 ns, as the wake bench (larger steps let ngspice step back in time, which Icarus refuses)
tran 0.1u 400u 0 20n uic
let ivdd = -i(vdd)
wrdata release.txt en ready we re ivdd
.endc
.end
