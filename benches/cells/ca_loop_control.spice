* ------------------------------------------------------------------------------
* ca_loop_control.spice: the loop benches' analysis by Middlebrook's double injection
* ------------------------------------------------------------------------------
* The analysis of the loop benches: the operating point, then four AC runs. With the voltage
* injected, Tv = -v(return)/v(forward); with the current injected, Ti = -i(return)/i(forward);
* T = (Tv Ti - 1) / (Tv + Ti + 2) (Middlebrook), positive at low frequency for negative feedback.
* Tables loop_diff.txt and loop_cm.txt: frequency, |T| (linear), continuous phase of T (deg).
* 500 points a decade: the differential loop gain has a notch near 500 kHz (|T| about 0.002) whose
* phase turns by 165 deg within one step at 100 points a decade (docs/failures.md, 13).
* The sweep starts at the variable loop_fstart (Hz), 10 unless a deck sets it in a .control block
* before this file (a cell whose pole lies lower needs the loop's phase from lower down).
.control
set num_threads=1
if $?loop_fstart = 0
  set loop_fstart = 10
end
set wr_singlescale
set wr_vecnames
op
alter @vip[acmag]=1
alter @vin[acmag]=-1
ac dec 500 $loop_fstart 100meg
let tvd = -(v(op)-v(on))/(v(we)-v(outn))
alter @vip[acmag]=0
alter @vin[acmag]=0
alter @iip[acmag]=1
alter @iin[acmag]=-1
ac dec 500 $loop_fstart 100meg
let idm = i(vip)-i(vin)
let tid = -idm/(idm+2)
let tdm = (ac1.tvd*tid - 1)/(ac1.tvd + tid + 2)
let tmag = mag(tdm)
let tph = 180/pi*cph(tdm)
wrdata loop_diff.txt tmag tph
alter @iip[acmag]=0
alter @iin[acmag]=0
alter @vic[acmag]=1
ac dec 500 $loop_fstart 100meg
let tvc = -v(cmcd)/v(cmcl)
alter @vic[acmag]=0
alter @iic[acmag]=1
ac dec 500 $loop_fstart 100meg
let icm = i(vic)
let tic = -icm/(icm+1)
let tcm = (ac3.tvc*tic - 1)/(ac3.tvc + tic + 2)
let tmag = mag(tcm)
let tph = 180/pi*cph(tcm)
wrdata loop_cm.txt tmag tph
.endc
