* ------------------------------------------------------------------------------
* seq_drive.spice: the sequencer's clock, EN and d_cosim for benches
* ------------------------------------------------------------------------------
* The sequencer wired into a whole-circuit bench (wake, release, reset, re_open_low).
* Bench side, not part of the IP. rtl/odepot_seq.sv in d_cosim (benches/cells/odepot_seq_cosim.spice,
* build/rtl/odepot_seq.vvp from `make rtl`), clocked at 1 MHz, EN rising at 3.3 us; each source at
* VDDD through 50 Ohm with 5 ns edges, 10 fF on each logic input and 50 fF on READY.
* Nodes: clk, en, rst_n, bias_en, cm_en, diff_rel, ready, vddd. RST_N's own source stays in each
* bench (reset.sp pulls it low again at 130 us): Vrst rst_s 0 ... and Rrst rst_s rst_n 50.
.include benches/cells/odepot_seq_cosim.spice
Vclk  clk_s 0 PULSE(0 {vddd} 0.5u 5n 5n 495n 1u)
Rclk  clk_s clk 50
Ven   en_s 0 PWL(0 0 3.3u 0 3.305u {vddd})
Ren   en_s en 50
Cclk  clk 0 10f
Crst  rst_n 0 10f
Cen   en 0 10f
Crdy  ready 0 50f
Xseq  clk rst_n en bias_en cm_en diff_rel ready vddd 0 odepot_seq_cosim
