* ------------------------------------------------------------------------------
* blk_dda.sp: the model's DDA block: gain, offset and swing
* ------------------------------------------------------------------------------
* For the model's readout, IOUT = AGND + G * Rsense * I + offset (benches/post/model_params.py).
* The DDA is fed as the IP feeds it: IB from odepot_bias (BIAS on; the other two outputs into
* PMOS diodes like the CA's and the CM OTA's inputs), REF from AGND through the bench's 1 kOhm,
* SP = AGND + vd and SN = AGND, each through 10 kOhm (half the sense resistor's source impedance),
* OUT into 5 pF (the next stage). Two DC sweeps of vd:
*   blk_dda_lin.txt    vd over +-0.25 V (the sense voltage of +-10 uA is +-0.2 V, +-0.22 V at wcs,
*                      plus margin): a least-squares line gives G and the offset at OUT
*   blk_dda_swing.txt  vd over +-0.8 V, far past the pairs' linear range: OUT's limits, the
*                      swing at which the model clips IOUT
* Both tables: vd = V(SP) - V(SN), vo = V(OUT) - V(REF). The header (corner .lib, .temp, vdd)
* and the leaf cells are included above this text by benches/model/params.sh.
VDD   vdd   0 {vdd}
VAG   ag    0 {vdd/2}
RRF   ag    ref 1k
VBIAS bsrc  0 {vdd}
VBIASB bbsrc 0 0
RBIAS bsrc  bias  50
RBIASB bbsrc biasb 50
XBIAS vdd 0 bias biasb ibca ibcm ib odepot_bias
* the CA's and the CM OTA's bias inputs: diode-connected PMOS, as in benches/cells/bias_load.spice
XPCA  ibca ibca vdd vdd sg13_hv_pmos w=4u l=4u
XPCM  ibcm ibcm vdd vdd sg13_hv_pmos w=4u l=4u
VRUN  runs  0 {vdd}
VRUNB runbs 0 0
RRUN  runs  run  50
RRUNB runbs runb 50
VSN   sns   0 {vdd/2}
VD    sps   sns 0
RSP   sps   sp  10k
RSN   sns   sn  10k
XDUT  vdd 0 sp sn ref out ib run runb odepot_dda
CL    out   0   5p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VD -0.25 0.25 0.005
let vd = v(sp) - v(sn)
let vo = v(out) - v(ref)
wrdata blk_dda_lin.txt vd vo
dc VD -0.8 0.8 0.02
let vd = v(sp) - v(sn)
let vo = v(out) - v(ref)
wrdata blk_dda_swing.txt vd vo
.endc
.end
