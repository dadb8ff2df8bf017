* ------------------------------------------------------------------------------
* re_open_low.sp: RE lead lost while holding a command, 2 kOhm
* ------------------------------------------------------------------------------
* As benches/re_open.sp (read its header: the lead's switch, the pads, the 1 nA leakage into the
* floating pin in the direction of the command), into a low-impedance resistive cell (bench
* elements): CE -- 1 kOhm -- REC -- 2 kOhm -- WE, where whatever bounds the voltage across the
* cell sets the current through it.
* Commands +-20 mV (at in signoff/odepot.toml): 10 uA into the 2 kOhm, the 10 uA range's full
* scale, the most that the IP holds in this cell in normal operation (+-1 V would ask 500 uA).
* Start: the operating point, enables held on from the bench (the IP holds vcmd, settled). The lead
* opens at 20 us and comes back at 220 us; the record ends at 800 us: the return into this cell is
* the lead zero's slow tail (signoff/pending, re_open_low_return), and benches/post/re_open.py
* gives no figure unless the record ends 20 us inside the 2 mV band.
* Figures as re_open (benches/post/re_open.py); i_open_ua is the one this cell is for.
.param vcmd=0.02 ileak=1n
.include benches/cells/odepot_top.spice
.include benches/cells/bench_supplies.spice
.include benches/cells/bench_enables_on.spice
VCM   cmsrc agsrc {vcmd}
RCM   cmsrc vcmd 1k
XDUT  vdd 0 vddd agnd vcmd we re ce iout bias_en cm_en diff_rel odepot
* pads on the IP's side of the lead
CPWE  we 0 2p
CPRE  re 0 2p
CPCE  ce 0 2p
* the low-impedance cell (bench elements)
VIWE  we wec 0
RSOL  ce rec 1k
RCT   rec wec 2k
* the lead: closed while sw is high
VLEAD sw 0 PWL(0 1 20u 1 20.1u 0 220u 0 220.1u 1)
SRE   rec re sw 0 swlead
.model swlead sw vt=0.5 vh=0 ron=100 roff=1e12
* the floating pin's leakage while the lead is open (bench stimulus)
ILEAK 0 re PWL(0 0 20u 0 20.1u {ileak*sgn(vcmd)} 220u {ileak*sgn(vcmd)} 220.1u 0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(we) v(re) v(rec) v(ce) i(vdd) i(viwe) v(sw) v(cmsrc) v(agsrc)
* steps of at most 100 ns: no logic runs here, and the fastest ring of the loops into a resistive
* cell (about 0.5 MHz) gets 20 points a period (at typ, +20 mV, the figures agree with 20 ns steps
* to 0.01 uA and 0.01 us)
tran 20n 800u 0 100n
let ivdd = -i(vdd)
let icell = i(viwe)
let cmd = v(cmsrc) - v(agsrc)
wrdata re_open.txt we re rec ce ivdd icell sw cmd
.endc
.end
