* ------------------------------------------------------------------------------
* reset.sp: RST_N falling while -1 V is held, dummy cell
* ------------------------------------------------------------------------------
* The whole circuit with the sequencer, as benches/wake.sp: the sequencer (rtl/odepot_seq.sv,
* build/rtl/odepot_seq.vvp from `make rtl`) in d_cosim (Icarus), 1 MHz clock, bridged at VDDD with
* 5 ns edges through 50 Ohm; supplies rise over the first 1 us with every enable low (uic); RST_N
* is released at 1.3 us, EN rises at 3.3 us, VCMD = AGND - 1 V through 1 kOhm. READY rises near
* 100 us; at 130 us, with the cell held at -1 V (the release bench: within 0.5 mV of -1 V by then
* at typ), RST_N falls (5 ns edge through 50 Ohm) and stays low. The sequencer drops every enable at
* once (asynchronous reset), odepot_ctl drops RUN and REL, and odepot_sw parks WE and CE at AGND,
* each through 10 kOhm of rppd and a transmission gate: the double layer (1 nF at -1 V, 1 nC)
* discharges through WE's parking path, AGND, CE's parking path and the 10 kOhm solution
* resistance, with the 1 MOhm charge-transfer resistance across it.
* The dummy cell is written out here (bench elements, as benches/cells/dummy_cell.spice) so that
* 0 V sources read the current in the WE lead (the cell current: RE draws none, so it is also
* the CE lead's) and in the double layer. Its RE node is the IP's RE pin: V(WE) - V(RE) is the
* double layer's own voltage, apart from the 0 V source.
* The record runs to 340 us: 210 us after RST_N's fall, some 6 time constants of the parking path,
* and 20 us beyond a discharge of the row's 170 us (reset.py asks 20 us inside the band).
* Figures (benches/post/reset.py): t_reset_10mv_us, from RST_N's fall to the last time that
* |V(WE) - V(RE)| or the double layer's |V| is more than 10 mV; cell_end_mv (largest of the two
* at the record's end); i_reset_peak_ua, the largest |cell current| from RST_N's fall to the end;
* i_dl_peak_ua, the double layer's; v_reset_mv, V(WE) - V(RE) when RST_N falls (-1000 when held);
* t_ready_us.
.include benches/cells/odepot_top.spice
.include benches/cells/bench_supplies_powerup.spice
.include benches/cells/seq_drive.spice
VCM   cmsrc agsrc -1
RCM   cmsrc vcmd 1k
Vrst  rst_s 0 PWL(0 0 1.3u 0 1.305u {vddd} 130u {vddd} 130.005u 0)
Rrst  rst_s rst_n 50
XDUT  vdd 0 vddd agnd vcmd we re ce iout bias_en cm_en diff_rel odepot
* the dummy cell (bench elements): CE -- 10 kOhm -- RE -- (1 MOhm || 1 nF) -- WE, 2 pF pads
VIWE  we wec 0
RSOL  ce re 10k
RCT   re wec 1meg
CDL   re ndl 1n
VIDL  ndl wec 0
CPWE  we 0 2p
CPRE  re 0 2p
CPCE  ce 0 2p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rst_n) v(en) v(ready) v(we) v(re) v(wec) i(viwe) i(vidl)
shell test -f $ROOT/build/rtl/odepot_seq.vvp
if $shellstatus <> 0
  echo "Error: build/rtl/odepot_seq.vvp not found under the ROOT folder (make rtl)"
  quit 1
end
* tmax 20 ns, as the wake bench (larger steps let ngspice step back in time, which Icarus refuses)
tran 0.1u 340u 0 20n uic
let icell = i(viwe)
let idl = i(vidl)
let vdl = v(wec) - v(re)
wrdata reset.txt rst_n en ready we re vdl icell idl
.endc
.end
