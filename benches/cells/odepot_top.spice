* ------------------------------------------------------------------------------
* odepot_top.spice: the levels above the leaf blocks, for whole-IP benches
* ------------------------------------------------------------------------------
* The levels above the leaf blocks, for benches of the whole IP: the top, the drawn core and the
* enable control. The leaf blocks (odepot_ca, odepot_cmota, odepot_rsense, odepot_dda, odepot_bias,
* odepot_sw, odepot_ls) come from signoff's library list.
.include ip/odepot.spice
.include ip/odepot_core.spice
.include ip/odepot_ctl.spice
