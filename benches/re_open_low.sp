* ------------------------------------------------------------------------------
* re_open_low.sp: RE lead lost while holding a command, 2 kOhm
* ------------------------------------------------------------------------------
* As benches/re_open.sp (read its header: the lead's switch, the pads, the 1 nA leakage into the
* floating pin in the direction of the command), into a low-impedance resistive cell (bench
* elements): CE -- 1 kOhm -- REC -- 2 kOhm -- WE, where whatever bounds the voltage across the
* cell sets the current through it.
* Commands +-20 mV (at in signoff/odepot.toml): 10 uA into the 2 kOhm, the 10 uA range's full
* scale, the most that the IP holds in this cell in normal operation (+-1 V would ask 500 uA).
* Start: ngspice found no operating point with this cell (typ -20 mV, slow, fast: gmin and source
* stepping fail), so the run starts as the wake bench does, from the power-down state that the IP
* reaches itself (benches/cells/bench_supplies_powerup.spice, uic), and the sequencer wakes it
* (READY near 100 us). Bench sources for the enables, with 5 ns edges through 50 Ohm, stopped
* ngspice at the bias_en edge at some corners ('timestep too small' in a level shifter; the
* sequencer's bridges drive the same edges without it: docs/failures.md, 63). The
* lead opens at 400 us and comes back at 600 us; the record ends at
* 1600 us. Into this resistive cell the IP settles slowly (the lead zero's tail where no cell pole
* cancels it, as signoff/pending's drive_recovery): at typ, +20 mV, V(WE) - V(RE) is still 1.5 mV
* short at 300 us and within 0.1 mV only after some 1 ms. benches/post/re_open.py gives no figure
* unless the hold is within 2 mV of the command (and moves by at most 0.2 mV) over the 10 us before
* the opening.
* Figures as re_open (benches/post/re_open.py); i_open_ua is the one this cell is for.
.param vcmd=0.02 ileak=1n
.include benches/cells/odepot_top.spice
.include benches/cells/bench_supplies_powerup.spice
VCM   cmsrc agsrc {vcmd}
RCM   cmsrc vcmd 1k
.include benches/cells/seq_drive.spice
* the sequencer drives the enables, as in the wake and reset benches (benches/cells/seq_drive.spice);
* RST_N released at 1.3 us
Vrst  rst_s 0 PWL(0 0 1.3u 0 1.305u {vddd})
Rrst  rst_s rst_n 50
XDUT  vdd 0 vddd agnd vcmd we re ce iout bias_en cm_en diff_rel odepot
* pads on the IP's side of the lead
CPWE  we 0 2p
CPRE  re 0 2p
CPCE  ce 0 2p
* the low-impedance cell (bench elements)
VIWE  we wec 0
RSOL  ce rec 1k
RCT   rec wec 2k
* the lead: closed while sw is high
VLEAD sw 0 PWL(0 1 400u 1 400.1u 0 600u 0 600.1u 1)
SRE   rec re sw 0 swlead
.model swlead sw vt=0.5 vh=0 ron=100 roff=1e12
* the floating pin's leakage while the lead is open (bench stimulus)
ILEAK 0 re PWL(0 0 400u 0 400.1u {ileak*sgn(vcmd)} 600u {ileak*sgn(vcmd)} 600.1u 0)
.control
set wr_singlescale
set wr_vecnames
save v(we) v(re) v(rec) v(ce) i(vdd) i(viwe) v(sw) v(cmsrc) v(agsrc)
shell test -f $ROOT/build/rtl/odepot_seq.vvp
if $shellstatus <> 0
  echo "Error: build/rtl/odepot_seq.vvp not found under the ROOT folder (make rtl)"
  quit 1
end
tran 0.1u 1600u 0 20n uic
let ivdd = -i(vdd)
let icell = i(viwe)
let cmd = v(cmsrc) - v(agsrc)
wrdata re_open.txt we re rec ce ivdd icell sw cmd
.endc
.end
