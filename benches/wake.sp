* ------------------------------------------------------------------------------
* wake.sp: whole circuit from power-down to 0.5 V held
* ------------------------------------------------------------------------------
* The sequencer (rtl/odepot_seq.sv, build/rtl/odepot_seq.vvp from `make rtl`) runs in d_cosim
* (Icarus), clocked at 1 MHz, its outputs bridged at VDDD with 5 ns edges through 50 Ohm into the
* IP's enables. The supplies rise over the first 1 us with every enable low (uic: no operating
* point), so the IP starts from the power-down state it reaches itself, electrodes parked at AGND;
* RST_N is released at 1.3 us and EN rises at 3.3 us. VCMD = AGND + 0.5 V through 1 kOhm.
* The record runs 300 us, so that its final value is a settled one: wake.py refuses a record whose
* V(WE) - V(RE) still moves by more than 0.2 mV over its last 50 us (design review R1). At every
* corner (extracted core) t_settle_us read from 300 us lies within 0.02 us of its value from 400 us.
* Figures (benches/post/wake.py): t_settle_us (EN's rise to the last time V(WE) - V(RE) is more
* than 2 mV from its final value), t_ready_us, hold_err_mv (|V(WE) - V(RE) - 0.5 V| 20 us after
* READY rises: no READY, no value), i_active_ua (mean VDD current from READY + 10 us to + 20 us),
* overshoot_pct (design review DR4). From the deck: cm_slot_cell_mv, the largest |V(WE) - V(RE)|
* while the loops run with the command held at AGND (design review DR5).
.include benches/cells/odepot_top.spice
.include benches/cells/dummy_cell.spice
.include benches/cells/bench_supplies_powerup.spice
.include benches/cells/seq_drive.spice
VCM   cmsrc agsrc 0.5
RCM   cmsrc vcmd 1k
Vrst  rst_s 0 PWL(0 0 1.3u 0 1.305u {vddd})
Rrst  rst_s rst_n 50
XDUT  vdd 0 vddd agnd vcmd we re ce iout bias_en cm_en diff_rel odepot
XCELL we re ce dummy_cell
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(ready) v(we) v(re) v(bias_en) v(cm_en) v(diff_rel) v(vddd) i(vdd)
shell test -f $ROOT/build/rtl/odepot_seq.vvp
if $shellstatus <> 0
  echo "Error: build/rtl/odepot_seq.vvp not found under the ROOT folder (make rtl)"
  quit 1
end
* tmax 20 ns: with larger steps ngspice at times went back in time after a rejected step, which
* the Icarus shim refuses ('time reversal', seen at slow_cold with none, and at slow with 50 ns)
tran 0.1u 300u 0 20n uic
let ivdd = -i(vdd)
let ecell = abs(v(we) - v(re))
let half = v(vddd)[length(v(vddd))-1]/2
let cmon = (v(cm_en) gt half) * (v(diff_rel) lt half)
let cmcell = ecell * cmon
let cm_slot_cell_mv = 1000 * vecmax(cmcell)
echo "cm_slot_cell_mv = $&cm_slot_cell_mv"
wrdata wake.txt en ready we re ivdd bias_en cm_en diff_rel
.endc
.end
