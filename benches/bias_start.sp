* ------------------------------------------------------------------------------
* bias_start.sp: bias start-up from power-down into the blocks' loads
* ------------------------------------------------------------------------------
* Supplies are up from t = 0. BIAS is low for 5 us, long enough for the power-down switches to
* hold every gate at its rail (the state the IP rests in), then BIAS rises (BIASB falls) with
* 5 ns edges through 50 Ohm. The run goes on for 40 us, four times the 10 us limit, and the
* final currents are taken over its last 5 us.
.include benches/cells/bias_load.spice
.param tr = 5u
VDDB vddb 0 {vdd}
VDDL vddl 0 {vdd}
VBIAS  bsrc  0 PWL(0 0 {tr} 0 {tr+5n} {vdd})
VBIASB bbsrc 0 PWL(0 {vdd} {tr} {vdd} {tr+5n} 0)
RBIAS  bsrc  bias  50
RBIASB bbsrc biasb 50
XDUT vddb 0 bias biasb ica icm idda odepot_bias
* zero-volt ammeters between the bias's outputs and their loads
VMCA  lca  ica  0
VMCM  lcm  icm  0
VMDDA ldda idda 0
XLOAD vddl 0 lca lcm ldda bias_load
.save i(VDDB) i(VMCA) i(VMCM) i(VMDDA) v(xdut.ng) v(xdut.sx)
.control
set num_threads=1
tran 2n 45u
let ica  = i(VMCA)
let icm  = i(VMCM)
let idda = i(VMDDA)
let ibias = -i(VDDB)
meas tran ica_f  avg ica  from=40u to=45u
meas tran icm_f  avg icm  from=40u to=45u
meas tran idda_f avg idda from=40u to=45u
meas tran ibias_f avg ibias from=40u to=45u
* time from BIAS's rise until each output last enters 95% of its final current
let ok = 1
if ica_f < 0.5u
  let ok = 0
end
if icm_f < 0.5u
  let ok = 0
end
if idda_f < 0.5u
  let ok = 0
end
if ok > 0
  let lca95 = 0.95*ica_f
  let lcm95 = 0.95*icm_f
  let lda95 = 0.95*idda_f
  let tca = -1
  let tcm = -1
  let tda = -1
  meas tran tca  when ica=lca95  rise=last
  meas tran tcm  when icm=lcm95  rise=last
  meas tran tda  when idda=lda95 rise=last
  if tca > 0
    if tcm > 0
      if tda > 0
        let tlast = tca
        if tcm > tlast
          let tlast = tcm
        end
        if tda > tlast
          let tlast = tda
        end
        let t_start_us = (tlast - 5u)*1e6
        echo "t_start_us = $&t_start_us"
      end
    end
  end
end
let ib_ua = ica_f*1e6
let i_bias_ua = ibias_f*1e6
echo "ib_ua = $&ib_ua"
echo "i_bias_ua = $&i_bias_ua"
.endc
.end
