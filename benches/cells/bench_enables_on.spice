* ------------------------------------------------------------------------------
* bench_enables_on.spice: static enables for benches that hold the IP on
* ------------------------------------------------------------------------------
* For the benches that hold the IP on (not the wake bench): the sequencer's three
* outputs high at VDDD, each through 50 Ohm.
VEN   ensrc 0 {vddd}
REN1  ensrc bias_en  50
REN2  ensrc cm_en    50
REN3  ensrc diff_rel 50
