* ------------------------------------------------------------------------------
* re_open.sp: RE lead lost while holding a command, dummy cell
* ------------------------------------------------------------------------------
* The whole IP, enables held on from the bench (benches/cells/bench_enables_on.spice), holding
* vcmd on the dummy cell from the operating point. The RE lead is a bench switch (an ideal switch,
* bench only, between the cell's RE node REC and the IP's RE pin): on 100 Ohm (a lead), off
* 1 TOhm (the lead lost: the pin floats on its pad). The pads (2 pF each) sit on the IP's side.
* The lead opens at 20 us and comes back at 220 us: 200 us open, twenty times the 10 us within
* which the planned electrode-fault detector (signoff/pending) is to act, and long enough for
* CMC to reach its clamp at every corner; the record ends at 620 us (400 us after the return: the lead zero's tail into a resistive cell is some 100 us, signoff/pending drive_recovery).
* A floating pin drifts: with no leakage at all it keeps the voltage it had and the loops keep
* holding (tried at typ: nothing moves), which would prove nothing. A bench current of 1 nA (a
* pad's leakage at 85 C, order of magnitude) flows into the pin while the lead is open, in the
* direction of the command (ileak * sgn(vcmd)): the pin then drifts the way the differential loop
* drags WE away from AGND, the common-mode OTA sees RE beyond AGND on the side that sends CMC
* to the clamp that lowers (for +1 V) or raises (for -1 V) CE, and both effects add across the
* cell: the worst of the two directions (tried at typ, +1 V: the other direction ends with CE and
* WE on the same side).
* Commands +-1 V (at in signoff/odepot.toml): WE sits 1 V from AGND before anything moves.
* Figures (benches/post/re_open.py): cell_open_v = max |V(CE) - V(WE)| and ifc_open_v =
* max |V(REC) - V(WE)| while open; i_open_ua, the largest cell current then; i_vdd_open_ua,
* the largest 10 us mean of the supply current while open, and i_vdd_hold_ua, its mean before;
* t_back_us, from the lead's return to within 2 mV of the command; back_err_mv;
* i_back_ua, the largest 1 us mean of the cell current after the return.
.param vcmd=1 ileak=1n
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
* the dummy cell (bench elements): CE -- 10 kOhm -- REC -- (1 MOhm || 1 nF) -- WE
VIWE  we wec 0
RSOL  ce rec 10k
RCT   rec wec 1meg
CDL   rec wec 1n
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
* cell (about 0.5 MHz) gets 20 points a period (at typ, +-1 V, the rows' figures agree with 20 ns
* steps to 0.03 us and 0.1 mV)
tran 20n 620u 0 100n
let ivdd = -i(vdd)
let icell = i(viwe)
let cmd = v(cmsrc) - v(agsrc)
wrdata re_open.txt we re rec ce ivdd icell sw cmd
.endc
.end
