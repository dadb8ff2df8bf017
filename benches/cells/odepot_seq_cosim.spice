* ------------------------------------------------------------------------------
* odepot_seq_cosim.spice: the sequencer in ngspice through d_cosim
* ------------------------------------------------------------------------------
* The wake-up sequencer (rtl/odepot_seq.sv) in ngspice through d_cosim and Icarus.
* Bench side, not part of the IP. Build the simulation first: make -f rtl/rtl.mk rtl
* (build/rtl/odepot_seq.vvp, top odepot_seq_cosim, din = {en, rst_n, clk},
* dout = {ready, diff_rel, cm_en, bias_en}).
*
* Bit order (probed on ngspice-45 with ivlng: a module with dout = {1'b1, din} and one input
* high at a time): the FIRST node of the input list is din's MSB, and the FIRST node of the
* output list is dout's MSB. Hence [EN RST_N CLK] and [READY DIFF_REL CM_EN BIAS_EN] below;
* benches/seq_cosim.sp fails (seq_errors) if the order is ever wrong.
*
* Finding the compiled file from any run folder: sim_args names it under $ROOT, which signoff
* replaces by the project root (and links the file into the run folder, since ngspice lowers the
* case of a path in sim_args). Build it first with `make rtl`.
*
* Inputs: adc_bridge with its threshold at VDDD/2. Outputs: dac_bridge at VDDD levels with 5 ns
* edges (XSPICE default is 1 ns), unknown shown at VDDD/2, each through 50 Ohm to its pin.
* VDDD and VSS are the pins of the logic supply; the bridges take their levels from the
* parameter vddd (XSPICE bridges have no supply pins), so no current flows in them here.
.subckt odepot_seq_cosim CLK RST_N EN BIAS_EN CM_EN DIFF_REL READY VDDD VSS
aadc [EN RST_N CLK] [d_en d_rst_n d_clk] seq_adc
.model seq_adc adc_bridge in_low={vddd/2} in_high={vddd/2}
adut [d_en d_rst_n d_clk] [d_ready d_rel d_cm d_bias] seq_dut
.model seq_dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/odepot_seq.vvp"] delay=1n
adac [d_ready d_rel d_cm d_bias] [o_ready o_rel o_cm o_bias] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=5n t_fall=5n
* 50 Ohm: the output resistance of a small standard-cell buffer at VDDD
Rready o_ready READY    50
Rrel   o_rel   DIFF_REL 50
Rcm    o_cm    CM_EN    50
Rbias  o_bias  BIAS_EN  50
.ends odepot_seq_cosim
