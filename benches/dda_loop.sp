* ------------------------------------------------------------------------------
* dda_loop.sp: loop gains of the readout DDA and its follower
* ------------------------------------------------------------------------------
* Three copies of odepot_dda's own wiring (odepot_dda_amp, odepot_dda_fol, odepot_dda_div,
* exactly as in ip/odepot_dda.spice) with the DDA's output at AGND - 0.8 V, AGND and AGND + 0.8 V,
* set by the differential input (-0.2, 0, +0.2 V through 2 x 10 kOhm, the 20 kOhm of the sense
* resistor). Each loop is broken by a probe (0 V source in series, 0 A current source into
* the driving side) and measured by Middlebrook's double injection in two AC runs:
*   Tv = -V(x)/V(y)                 (voltage injected, x = driving side, y = loaded side)
*   Ti = (1 - I(Vprobe))/I(Vprobe)  (1 A injected into x; I(Vprobe) is the share into y)
*   T  = (Tv*Ti - 1)/(Tv + Ti + 2)
* T is written as |T| (linear) and its continuous phase in degrees (0 at low frequency for a
* negative-feedback loop); benches/post/dda_loop.py prints the phase margins and crossovers.
* OUT carries 5 pF (the next stage's sampling input). REF comes from AGND through 1 kOhm.
* A fourth copy, odepot_dda itself (no probes), at +0.2 V in must sit where copy 3 sits:
* out_blk_mv against out_hi_mv shows that the copies are wired as the block is.

VDD  vdd  0 {vdd}
VAG  ag   0 {vdd/2}
* bias current sunk from the IB pins as odepot_bias does (2 uA each copy)
IB1  ib1  0 2u
IB2  ib2  0 2u
IB3  ib3  0 2u
* enables through 50 Ohm (static here)
VRUN  runs  0 {vdd}
VRUNB runbs 0 0
RRUN  runs  run  50
RRUNB runbs runb 50

* ---- the block itself, closed as the IP uses it (level check of the same parts) ----
VP0  sps0 0 {vdd/2 + 0.1}
VN0  sns0 0 {vdd/2 - 0.1}
RSP0 sps0 sp0 10k
RSN0 sns0 sn0 10k
RRF0 ag   ref0 1k
IB0  ib0  0 2u
X0   vdd 0 sp0 sn0 ref0 out0 ib0 run runb odepot_dda
CL0  out0 0 5p

* ---- copy 1: OUT = AGND - 0.8 V (SP - SN = -0.2 V) ----
VP1  sps1 0 {vdd/2 - 0.1}
VN1  sns1 0 {vdd/2 + 0.1}
RSP1 sps1 sp1 10k
RSN1 sns1 sn1 10k
RRF1 ag   ref1 1k
XA1  vdd 0 sp1 sn1 foot1 tap1 oa1 ib1 run runb odepot_dda_amp
XF1  vdd 0 ref1 foot1 fo1 ib1 runb odepot_dda_fol
XD1  out1 tap1 foot1 0 odepot_dda_div
CL1  out1 0 5p
* DDA loop probe: amplifier output (x) to OUT (y)
VPD1 oa1 out1 dc 0 ac 0
IPD1 0   oa1  dc 0 ac 0
* follower loop probe: follower output (x) to FOOT (y)
VPF1 fo1 foot1 dc 0 ac 0
IPF1 0   fo1   dc 0 ac 0

* ---- copy 2: OUT = AGND ----
VP2  sps2 0 {vdd/2}
VN2  sns2 0 {vdd/2}
RSP2 sps2 sp2 10k
RSN2 sns2 sn2 10k
RRF2 ag   ref2 1k
XA2  vdd 0 sp2 sn2 foot2 tap2 oa2 ib2 run runb odepot_dda_amp
XF2  vdd 0 ref2 foot2 fo2 ib2 runb odepot_dda_fol
XD2  out2 tap2 foot2 0 odepot_dda_div
CL2  out2 0 5p
VPD2 oa2 out2 dc 0 ac 0
IPD2 0   oa2  dc 0 ac 0
VPF2 fo2 foot2 dc 0 ac 0
IPF2 0   fo2   dc 0 ac 0

* ---- copy 3: OUT = AGND + 0.8 V (SP - SN = +0.2 V) ----
VP3  sps3 0 {vdd/2 + 0.1}
VN3  sns3 0 {vdd/2 - 0.1}
RSP3 sps3 sp3 10k
RSN3 sns3 sn3 10k
RRF3 ag   ref3 1k
XA3  vdd 0 sp3 sn3 foot3 tap3 oa3 ib3 run runb odepot_dda_amp
XF3  vdd 0 ref3 foot3 fo3 ib3 runb odepot_dda_fol
XD3  out3 tap3 foot3 0 odepot_dda_div
CL3  out3 0 5p
VPD3 oa3 out3 dc 0 ac 0
IPD3 0   oa3  dc 0 ac 0
VPF3 fo3 foot3 dc 0 ac 0
IPF3 0   fo3   dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out0 oa1 out1 fo1 foot1 oa2 out2 fo2 foot2 oa3 out3 fo3 foot3 ag vpd1#branch vpd2#branch vpd3#branch vpf1#branch vpf2#branch vpf3#branch
op
* output levels against AGND, in mV (a check that the level is where it is meant to be)
let lo = (v(out1) - v(ag))*1000
let mid = (v(out2) - v(ag))*1000
let hi = (v(out3) - v(ag))*1000
echo "out_lo_mv = $&lo"
echo "out_mid_mv = $&mid"
echo "out_hi_mv = $&hi"
let blk = (v(out0) - v(ag))*1000
echo "out_blk_mv = $&blk"
* run 1: voltage injection into the DDA loops
alter @vpd1[acmag] = 1
alter @vpd2[acmag] = 1
alter @vpd3[acmag] = 1
ac dec 40 0.1 300meg
set pdv = $curplot
let tv1 = -v(oa1)/v(out1)
let tv2 = -v(oa2)/v(out2)
let tv3 = -v(oa3)/v(out3)
* run 2: current injection into the DDA loops
alter @vpd1[acmag] = 0
alter @vpd2[acmag] = 0
alter @vpd3[acmag] = 0
alter @ipd1[acmag] = 1
alter @ipd2[acmag] = 1
alter @ipd3[acmag] = 1
ac dec 40 0.1 300meg
let ti1 = (1 - i(vpd1))/i(vpd1)
let ti2 = (1 - i(vpd2))/i(vpd2)
let ti3 = (1 - i(vpd3))/i(vpd3)
let t1 = ({$pdv}.tv1*ti1 - 1)/({$pdv}.tv1 + ti1 + 2)
let t2 = ({$pdv}.tv2*ti2 - 1)/({$pdv}.tv2 + ti2 + 2)
let t3 = ({$pdv}.tv3*ti3 - 1)/({$pdv}.tv3 + ti3 + 2)
let tmag = mag(t1)
let tph = cph(t1)*180/pi
wrdata loop_dda_lo.txt tmag tph
let tmag = mag(t2)
let tph = cph(t2)*180/pi
wrdata loop_dda_mid.txt tmag tph
let tmag = mag(t3)
let tph = cph(t3)*180/pi
wrdata loop_dda_hi.txt tmag tph
* run 3: voltage injection into the follower loops
alter @ipd1[acmag] = 0
alter @ipd2[acmag] = 0
alter @ipd3[acmag] = 0
alter @vpf1[acmag] = 1
alter @vpf2[acmag] = 1
alter @vpf3[acmag] = 1
ac dec 40 0.1 300meg
set pfv = $curplot
let tv1 = -v(fo1)/v(foot1)
let tv2 = -v(fo2)/v(foot2)
let tv3 = -v(fo3)/v(foot3)
* run 4: current injection into the follower loops
alter @vpf1[acmag] = 0
alter @vpf2[acmag] = 0
alter @vpf3[acmag] = 0
alter @ipf1[acmag] = 1
alter @ipf2[acmag] = 1
alter @ipf3[acmag] = 1
ac dec 40 0.1 300meg
let ti1 = (1 - i(vpf1))/i(vpf1)
let ti2 = (1 - i(vpf2))/i(vpf2)
let ti3 = (1 - i(vpf3))/i(vpf3)
let t1 = ({$pfv}.tv1*ti1 - 1)/({$pfv}.tv1 + ti1 + 2)
let t2 = ({$pfv}.tv2*ti2 - 1)/({$pfv}.tv2 + ti2 + 2)
let t3 = ({$pfv}.tv3*ti3 - 1)/({$pfv}.tv3 + ti3 + 2)
let tmag = mag(t1)
let tph = cph(t1)*180/pi
wrdata loop_fol_lo.txt tmag tph
let tmag = mag(t2)
let tph = cph(t2)*180/pi
wrdata loop_fol_mid.txt tmag tph
let tmag = mag(t3)
let tph = cph(t3)*180/pi
wrdata loop_fol_hi.txt tmag tph
.endc
.end
