* ------------------------------------------------------------------------------
* pd.sp: power-down supply current, from a transient
* ------------------------------------------------------------------------------
* All supplies rise from 0 over the first 1 us (uic), as in the wake bench, so that no latch is
* left in an operating point's metastable state.
*   copy 1: VDDD present, the three enables low throughout                    -> i_pd_na
*   copy 2: VDDD absent (0 V) throughout, VDD up                                -> i_pd_vddd_never_na
*   copy 3: VDDD present and the enables high from 2 us (IP on, cell at 0.5 V) until 15 us, then VDDD
*           collapses to 0 within 1 us and the enables fall with it             -> i_pd_vddd_lost_na
* Each is the mean VDD current from 380 to 400 us (the nodes that only leakage sets need some
* hundreds of us after power-up: 230 nA at 55 us, 36 nA at 155 us, 0.8 nA at 395 us, typ 85 C). i_pd_vddd_off_na is the larger of copies 2 and 3
* (design review DR8: the control block holds everything off while VDDD is absent).
.include benches/cells/odepot_top.spice
.include benches/cells/dummy_cell.spice
.include benches/cells/bench_supplies_powerup.spice
VCM   cmsrc agsrc 0.5
* copy 1
RCM   cmsrc vcmd 1k
VEN   ensrc 0 0
REN1  ensrc bias_en  50
REN2  ensrc cm_en    50
REN3  ensrc diff_rel 50
XDUT  vdd 0 vddd agnd vcmd we re ce iout bias_en cm_en diff_rel odepot
XCELL we re ce dummy_cell
* copy 2: its own VDD source (for its current) and no VDDD
VDD2  vdd2  0 PWL(0 0 1u {vdd})
RAG2  agsrc agnd2 1k
RCM2  cmsrc vcmd2 1k
CIOUT2 iout2 0 5p
XDUT2 vdd2 0 0 agnd2 vcmd2 we2 re2 ce2 iout2 bias_en cm_en diff_rel odepot
XCELL2 we2 re2 ce2 dummy_cell
* copy 3: VDDD and the enables collapse at 15 us
VDD3  vdd3  0 PWL(0 0 1u {vdd})
VDDD3 vddd3 0 PWL(0 0 1u {vddd} 15u {vddd} 16u 0)
VEN3  en3s  0 PWL(0 0 2u 0 2.005u {vddd} 15u {vddd} 16u 0)
REN31 en3s  bias_en3  50
REN32 en3s  cm_en3    50
REN33 en3s  diff_rel3 50
RAG3  agsrc agnd3 1k
RCM3  cmsrc vcmd3 1k
CIOUT3 iout3 0 5p
XDUT3 vdd3 0 vddd3 agnd3 vcmd3 we3 re3 ce3 iout3 bias_en3 cm_en3 diff_rel3 odepot
XCELL3 we3 re3 ce3 dummy_cell
* trapezoidal integration here: with gear (the configuration's) ngspice stopped at copy 3's enable
* edges at slow, slow_cold and fast_hot_low ('timestep too small' as a level shifter flips, on the
* extracted core); at typ and fast, where both run, the currents agree to 0.02 %
.option method=trap
.control
set num_threads=1
save i(vdd) i(vdd2) i(vdd3)
tran 0.5u 400u uic
meas tran ipd1 avg i(vdd) from=380u to=400u > /dev/null
meas tran ipd2 avg i(vdd2) from=380u to=400u > /dev/null
meas tran ipd3 avg i(vdd3) from=380u to=400u > /dev/null
let i_pd_na = -1e9 * ipd1
let i_pd_vddd_never_na = -1e9 * ipd2
let i_pd_vddd_lost_na = -1e9 * ipd3
let i_pd_vddd_off_na = max(i_pd_vddd_never_na, i_pd_vddd_lost_na)
echo "i_pd_na = $&i_pd_na"
echo "i_pd_vddd_never_na = $&i_pd_vddd_never_na"
echo "i_pd_vddd_lost_na = $&i_pd_vddd_lost_na"
echo "i_pd_vddd_off_na = $&i_pd_vddd_off_na"
.endc
.end
