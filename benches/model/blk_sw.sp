* ------------------------------------------------------------------------------
* blk_sw.sp: the model's switch block: parking and release ramp
* ------------------------------------------------------------------------------
* Two copies of the switch block, fed by ideal bench sources (AGND = vdd/2 directly):
*   X1 parked (RUN and REL low): 10 uA is driven into its WE pin and -10 uA into its CE pin;
*      r_park = (V(WE) - V(AGND)) / 10 uA, taken at the end of the run (the DC state)
*   X2 running with the command released (RUN and REL high): VCMD steps from AGND to AGND + 0.5 V
*      at 2 us through the bench's 1 kOhm, CMD loaded by 0.2 pF (the CA's input gates and wire);
*      the table blk_sw_ramp.txt holds time and cmd = V(CMD) - V(AGND), from which
*      benches/post/model_params.py takes the ramp's time constant.
VAG   ag 0 {vdd/2}
VDD   vdd 0 {vdd}
VH    hi 0 {vdd}
VL    lo 0 0
IPW   0 we1 10u
IPC   0 ce1 -10u
X1    vdd 0 ag ag cmd1 we1 ce1 lo hi lo hi odepot_sw
VCS   cmsrc ag PULSE(0 0.5 2u 5n 5n 1 2)
RCM   cmsrc vcmd2 1k
X2    vdd 0 vcmd2 ag cmd2 we2 ce2 hi lo hi lo odepot_sw
CCMD  cmd2 0 0.2p
RWE2  we2 ag 100k
RCE2  ce2 ag 100k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 62u 0 20n
let cmd = v(cmd2) - v(ag)
wrdata blk_sw_ramp.txt cmd
meas tran vpark avg v(we1) from=60u to=62u
meas tran vag avg v(ag) from=60u to=62u
let r_park_ohm = (vpark - vag)/10u
echo "r_park_ohm = $&r_park_ohm"
.endc
.end
