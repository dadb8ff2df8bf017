* ------------------------------------------------------------------------------
* ctl.sp: odepot_ctl levels, chaining, VDDD loss and static current
* ------------------------------------------------------------------------------
* Inputs come from VDDD-level sources through 50 Ohm with 5 ns edges; each output drives 0.3 pF
* (switch gates and wire). Timeline (us):
*   0-10   VDD ramps up with VDDD = 0 and the inputs at 0           check at 18
*   20-21  VDDD ramps up, inputs 0                                  check at 28
*   30-46  the eight input combinations, 2 us each                  check at the end of each
*   46-50  all inputs high                                          check at 49.5
*   50-51  VDDD collapses, the inputs fall with it                  check at 58
*   60-61  VDDD returns, inputs 0                                   check at 68
* Static current from VDD in windows where nothing switches.
.include ip/odepot_ctl.spice
.param tvd = 10u
VVDD  vdd  0 PWL(0 0 10u {vdd})
VVDDD vddd 0 PWL(0 0 20u 0 21u {vddd} 50u {vddd} 51u 0 90u 0 91u {vddd})
* inputs: slot k (k = 0..7) from 30 + 2k us holds bits (BIAS_EN, CM_EN, DIFF_REL) = k;
* all three high from 46 us; they fall with VDDD at 50 us and stay low
VBE  sbe  0 PWL(0 0 38u 0 38.005u {vddd} 50u {vddd} 51u 0)
VCE  sce  0 PWL(0 0 34u 0 34.005u {vddd} 38u {vddd} 38.005u 0 42u 0 42.005u {vddd} 50u {vddd} 51u 0)
VDR  sdr  0 PWL(0 0 32u 0 32.005u {vddd} 34u {vddd} 34.005u 0 36u 0 36.005u {vddd} 38u {vddd} 38.005u 0
+ 40u 0 40.005u {vddd} 42u {vddd} 42.005u 0 44u 0 44.005u {vddd} 50u {vddd} 51u 0)
RBE sbe be 50
RCE sce ce 50
RDR sdr dr 50
XDUT vdd vddd 0 be ce dr bias biasb run runb rel relb odepot_ctl
XC1 bias  0 cap_cmim w=14u l=14u
XC2 biasb 0 cap_cmim w=14u l=14u
XC3 run   0 cap_cmim w=14u l=14u
XC4 runb  0 cap_cmim w=14u l=14u
XC5 rel   0 cap_cmim w=14u l=14u
XC6 relb  0 cap_cmim w=14u l=14u
.save v(vdd) v(bias) v(biasb) v(run) v(runb) v(rel) v(relb) i(VVDD) i(VVDDD) v(vddd) v(xdut.vlost) v(xdut.xlb.xa) v(xdut.xlb.xb)
.control
set num_threads=1
tran 2n 130u
let ivdd = -i(VVDD)
* check times and expected (BIAS, RUN, REL)
compose tck values 18u 28u 31.9u 33.9u 35.9u 37.9u 39.9u 41.9u 43.9u 45.9u 49.5u 58u 98u
compose eb  values 0 0 0 0 0 0 1 1 1 1 1 0 0
compose er  values 0 0 0 0 0 0 0 0 1 1 1 0 0
compose el  values 0 0 0 0 0 0 0 0 0 1 1 0 0
* sentinels: a failed measurement leaves them, and every check that uses them counts as an error
* (a failed measure may also read 0); a run that stopped early fails every check
let tend = time[length(time)-1]
let vd = -1
meas tran vd find v(vdd) at=129u
let lo = -1
let hi = 1e9
if vd gt 0 and tend ge 129.9u
  let lo = 0.1*vd
  let hi = 0.9*vd
end
let nerr = 0
let nchk = 0
let k = 0
while k < length(tck)
  let tk = tck[k]
  let vb = -1
  let vbb = -1
  let vr = -1
  let vrb = -1
  let vl = -1
  let vlb = -1
  meas tran vb  find v(bias)  at=$&tk
  meas tran vbb find v(biasb) at=$&tk
  meas tran vr  find v(run)   at=$&tk
  meas tran vrb find v(runb)  at=$&tk
  meas tran vl  find v(rel)   at=$&tk
  meas tran vlb find v(relb)  at=$&tk
  let ok_b = 0
  let ok_r = 0
  let ok_l = 0
  let ok_b = (eb[k] gt 0.5 and vb gt hi and vbb lt lo and vbb ge 0) or (eb[k] lt 0.5 and vb lt lo and vb ge 0 and vbb gt hi)
  let ok_r = (er[k] gt 0.5 and vr gt hi and vrb lt lo and vrb ge 0) or (er[k] lt 0.5 and vr lt lo and vr ge 0 and vrb gt hi)
  let ok_l = (el[k] gt 0.5 and vl gt hi and vlb lt lo and vlb ge 0) or (el[k] lt 0.5 and vl lt lo and vl ge 0 and vlb gt hi)
  let nerr = nerr + 3 - ok_b - ok_r - ok_l
  let nchk = nchk + 3
  let k = k + 1
end
* static current from VDD: power-up with VDDD absent, all off, all on, after VDDD collapsed,
* after VDDD returned (printed only when the run reached its end)
meas tran i_pu  avg ivdd from=15u to=19u
meas tran i_off avg ivdd from=26u to=29u
meas tran i_on  avg ivdd from=48u to=49.9u
meas tran i_lost avg ivdd from=80u to=89.9u
meas tran i_back avg ivdd from=120u to=129.9u
* BIAS's rising edge into 0.3 pF (10-90%)
let tr1 = -1
let tr2 = -1
meas tran tr1 when v(bias)=$&lo rise=1 from=37.9u
meas tran tr2 when v(bias)=$&hi rise=1 from=37.9u
let ctl_errors = nerr
echo "ctl_checks = $&nchk"
echo "ctl_errors = $&ctl_errors"
if tend ge 129.9u
  let i_static_na = abs(i_pu)
  if abs(i_off) gt i_static_na
    let i_static_na = abs(i_off)
  end
  if abs(i_lost) gt i_static_na
    let i_static_na = abs(i_lost)
  end
  if abs(i_back) gt i_static_na
    let i_static_na = abs(i_back)
  end
  let i_static_na = i_static_na*1e9
  echo "i_static_na = $&i_static_na"
end
if tend ge 129.9u
  let i_on_na = abs(i_on)*1e9
  echo "i_on_na = $&i_on_na"
end
if tend ge 129.9u and tr1 gt 0 and tr2 gt tr1
  let t_edge_ns = (tr2 - tr1)*1e9
  echo "t_edge_ns = $&t_edge_ns"
end
.endc
.end
