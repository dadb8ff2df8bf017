pd: supply current in power-down, enables low, from a transient
* Figures: i_pd_na, the mean VDD current over the last 20 us of a 60 us run with the three enables
* low (VDDD present); i_pd_vddd_off_na, the same with VDDD at 0 (design review DR8: the control
* block holds everything off while the digital supply is absent), from a second copy of the IP.
.include benches/cells/odepot_top.spice
.include benches/cells/dummy_cell.spice
.include benches/cells/bench_supplies.spice
VCM   cmsrc agsrc 0.5
RCM   cmsrc vcmd 1k
VEN   ensrc 0 0
REN1  ensrc bias_en  50
REN2  ensrc cm_en    50
REN3  ensrc diff_rel 50
XDUT  vdd 0 vddd agnd vcmd we re ce iout bias_en cm_en diff_rel odepot
XCELL we re ce dummy_cell
* second copy: VDDD absent (0 V), its own supply source for the current, its own cell
VDD2  vdd2  0 {vdd}
VDDD2 vddd2 0 0
RAG2  agsrc agnd2 1k
RCM2  cmsrc vcmd2 1k
CIOUT2 iout2 0 5p
XDUT2 vdd2 0 vddd2 agnd2 vcmd2 we2 re2 ce2 iout2 bias_en cm_en diff_rel odepot
XCELL2 we2 re2 ce2 dummy_cell
.control
tran 0.1u 60u
meas tran ipd avg i(vdd) from=40u to=60u
meas tran ipd2 avg i(vdd2) from=40u to=60u
let i_pd_na = -1e9 * ipd
let i_pd_vddd_off_na = -1e9 * ipd2
echo "i_pd_na = $&i_pd_na"
echo "i_pd_vddd_off_na = $&i_pd_vddd_off_na"
.endc
.end
