* ------------------------------------------------------------------------------
* drive.sp: the bridge's drive into 2 kOhm and overload recovery
* ------------------------------------------------------------------------------
* The core (odepot_core: the CA with the common-mode OTA) with its bias and command switch, wired
* as in odepot, enables at their 3.3 V levels from sources. The readout is left out: the CE path
* of the planned +-100 uA range will switch a lower sense resistor (signoff/pending, range_switch),
* and the 10 uA range's 20 kOhm would cap the CE current near 75 uA whatever the bridge can do.
* The load (bench elements): OUTN -- 2 kOhm (the 100 uA range's sense resistor: 0.2 V at full
* scale, as 20 kOhm at 10 uA) -- CE -- 1 kOhm -- RE -- 2 kOhm -- WE, 2 pF of pad on each electrode.
* VAP and VAN read each output's current (positive out of the output, into the cell).
* 1. dc: VCMD swept from -1 to +1 V in 5 mV steps, up to 500 uA asked of the outputs. Positive
*    commands make OUTP source and OUTN sink, negative ones the reverse.
* 2. tran at the command vcmd (+-40 mV: 20 uA, inside the reach that the drive row asks and
*    inside the first cut's, so that the recovery is judged apart from the reach): a 100 Ohm
*    shunt across WE-RE from 10 to 30 us asks 400 uA, beyond the bridge's reach, so the outputs
*    and the X nodes go to their limits; the shunt opens at 30 us and the loop must come back.
*    Record to 180 us; the recovery window (30 to 179 us) must end settled (benches/post/drive.py
*    refuses it otherwise). A positive command makes OUTP source at the limit, a negative one sink.
* Figures (benches/post/drive.py): i_outp_src_ua, i_outp_snk_ua, i_outn_src_ua, i_outn_snk_ua, the
* largest current each output sources or sinks over the part of the sweep, from 0 V outward, where
* |V(WE) - V(RE) - vcmd| stays within 3 mV (the specification's error); i_drive_ua, the least of
* the four (design review R6). i_over_ua: OUTP's current at the end of the overload (the limit).
* t_rec_us: from the shunt's opening to the last time V(WE) - V(RE) is more than 2 mV from the
* command; over_mv: its largest excursion past the command after the opening (windup shows as
* both).
.param vcmd=0.04
.include benches/cells/odepot_top.spice
* supplies as in benches/cells/bench_supplies.spice, without its IOUT load (no readout here)
VDD   vdd   0 {vdd}
VAG   agsrc 0 {vdd/2}
RAG   agsrc agnd 1k
* the dc sweep replaces its value and restores it for the transient
VCM   cmsrc agsrc {vcmd}
RCM   cmsrc vcmd 1k
VBIAS bias  0 {vdd}
VBIASB biasb 0 0
VRUN  run   0 {vdd}
VRUNB runb  0 0
XBIAS vdd 0 bias biasb ib_ca ib_cm ib_dda odepot_bias
* the readout's bias input, left without its block: a PMOS diode as the DDA's (4u/4u)
XPDA  ib_dda ib_dda vdd vdd sg13_hv_pmos w=4u l=4u
XSW   vdd 0 vcmd agnd cmd we ce run runb run runb odepot_sw
XCORE vdd 0 cmd agnd wec re outn ib_ca ib_cm run runb run runb odepot_core
VAP   wec we 0
VAN   outn outnc 0
* the low-impedance cell (bench elements)
RSEN  outnc ce 2k
RSOL  ce re 1k
RCELL re we 2k
CPWE  we 0 2p
CPRE  re 0 2p
CPCE  ce 0 2p
* the overload: a 100 Ohm shunt across WE-RE, closed from 10 to 30 us
VSH   shc 0 PWL(0 0 10u 0 10.02u 1 30u 1 30.02u 0)
SSH   we shn shc 0 swshunt
RSH   shn re 100
.model swshunt sw vt=0.5 vh=0 ron=1 roff=1e12
* numerics: 1e15 Ohm from every node to ground (rshunt). Without it the sweep's first operating
* point failed at fast_hot_low on the extracted core (KLU failed it at slow_cold); at typ and
* slow_cold, where both run, the figures agree to 0.01 uA and 0.01 us
.option rshunt=1e15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VCM -1 1 5m
let vcmd = v(vcmd) - v(agnd)
let iop = i(vap)
let ion = i(van)
wrdata drive_dc.txt vcmd we re iop ion
* 10 ns steps at most: the loops cross over near 0.5 to 2 MHz
tran 10n 180u 0 10n
let vcmd = v(vcmd) - v(agnd)
let iop = i(vap)
let sh = v(shc)
wrdata drive_tran.txt vcmd we re iop sh
.endc
.end
