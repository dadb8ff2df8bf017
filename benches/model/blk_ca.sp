* ------------------------------------------------------------------------------
* blk_ca.sp: the model's CA block in its loop fixture
* ------------------------------------------------------------------------------
* The fixture wires the CA, the CM OTA, the bias, the switch, the sense resistor and the DDA as the
* IP does, with static enables and every probe at 0 (so both loops closed); the load is the
* specification's dummy cell. Two runs:
*   ca_dc.txt    VCM (the command) swept over +-1 V: vcmd, we, re, agnd; a least-squares line of
*                V(WE) - V(RE) against vcmd gives the loop's DC gain and offset, and the mean of
*                V(RE) - V(AGND) the common-mode loop's offset
*   ca_step.txt  the command steps from 0 to 0.5 V at 2 us (through the bench's 1 kOhm and the
*                switch's release ramp): time, cell = V(WE) - V(RE), cmd = V(CMD) - V(AGND), over
*                300 us, long enough for the slow part that the wake record shows; the fit of the
*                fast and slow parts is in benches/post/model_params.py
.include benches/cells/dummy_cell.spice
.include benches/cells/ca_loop_fixture.spice
XCELL we re ce dummy_cell
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VCM -1 1 0.05
let vcmd = v(cmsrc) - v(agsrc)
wrdata ca_dc.txt vcmd we re agnd
alter @vcm[pulse] = [ 0 0.5 2u 5n 5n 1 2 ]
save v(we) v(re) v(agnd) v(cmd)
tran 20n 302u 0 50n
let cell = v(we) - v(re)
let cmd = v(cmd) - v(agnd)
wrdata ca_step.txt cell cmd
.endc
.end
