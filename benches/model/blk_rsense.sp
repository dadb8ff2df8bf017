* ------------------------------------------------------------------------------
* blk_rsense.sp: the model's sense-resistor block at the corner
* ------------------------------------------------------------------------------
* A DC current of -12 to +12 uA (the full scale and a margin) flows from B (held at AGND = vdd/2,
* where the CE pin sits) through the resistor to A, the direction of a positive cell current
* (from the CE pin into OUTN). The body terminal is VSS, as in the IP. Table blk_rsense.txt:
* ir (A, B to A), vba = V(B) - V(A); a least-squares line gives Rsense (benches/post/model_params.py).
VB    b 0 {vdd/2}
IT    a 0 0
XRS   a b 0 odepot_rsense
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc IT -12u 12u 1u
let ir = -i(VB)
let vba = v(b) - v(a)
wrdata blk_rsense.txt ir vba
.endc
.end
