* ------------------------------------------------------------------------------
* powerup_op.spice: operating point from a power-up transient
* ------------------------------------------------------------------------------
* For loop and loop_res. ngspice's optran in place of Newton (no Newton, gmin or source stepping):
* every source ramped from 0 over 200 us, then held to 2 ms; op and each ac take the state up.
* Newton's op found no solution at slow_cold, +1 V on the extracted core; where it converges the
* margins agree within 0.012 deg (docs/failures.md, 96). Not for cells whose double layer would
* not settle in 2 ms (100 nF, 1 uF).
.control
optran 0 0 0 0.5u 2m 200u
.endc
