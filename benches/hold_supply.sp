* ------------------------------------------------------------------------------
* hold_supply.sp: supply current while holding a command, dummy cell
* ------------------------------------------------------------------------------
* The whole IP, enables held on (bench_enables_on), holding vcmd on the dummy cell: the holding
* state, loops closed. The record starts from the operating point and runs 20 us with the
* command held; the figure is a transient's mean, as the idle currents of the other benches.
* Figures: i_hold_ua, the mean VDD current from 10 to 20 us; i_hold_op_ua, the operating point's,
* for comparison; i_hold_move_ua, the largest minus the least 1 us mean over that window (a
* state still moving would show there).
.param vcmd=0
.include benches/cells/odepot_top.spice
.include benches/cells/dummy_cell.spice
.include benches/cells/bench_supplies.spice
.include benches/cells/bench_enables_on.spice
VCM   cmsrc agsrc {vcmd}
RCM   cmsrc vcmd 1k
XDUT  vdd 0 vddd agnd vcmd we re ce iout bias_en cm_en diff_rel odepot
XCELL we re ce dummy_cell
* numerics: the KLU solver with nodesets: with the default solver op found no solution at
* slow_cold, +1 V on the extracted core, and KLU alone none at fast, +1 V (docs/failures.md, 96)
.option klu
.include benches/cells/whole_ip_nodesets.spice
.control
set num_threads=1
save i(vdd)
op
let i_hold_op_ua = -1e6 * i(vdd)
echo "i_hold_op_ua = $&i_hold_op_ua"
tran 10n 20u 0 100n
let ivdd = -i(vdd)
meas tran i_hold avg ivdd from=10u to=20u
let i_hold_ua = 1e6 * i_hold
echo "i_hold_ua = $&i_hold_ua"
let m1 = 0
let mmin = 1
let mmax = -1
let k = 10
while k < 20
  let ta = k * 1u
  let tb = (k + 1) * 1u
  meas tran m1 avg ivdd from=$&ta to=$&tb
  if m1 < mmin
    let mmin = m1
  end
  if m1 > mmax
    let mmax = m1
  end
  let k = k + 1
end
let i_hold_move_ua = 1e6 * (mmax - mmin)
echo "i_hold_move_ua = $&i_hold_move_ua"
.endc
.end
