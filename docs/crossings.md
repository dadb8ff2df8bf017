# Crossings

The specification asks each block's shortest bench to be run once, outside CI, at the crossings
its ranges allow. `make crossings` runs them with benches/crossings/crossings.toml, which adds three
corners to the project's configuration. Figures below are from the schematic, from one such run
on 2026-12-24 (`signoff sim benches/crossings/crossings.toml BENCH --corner C --samples 0`, commit
568e29d's circuit, the same as the design committed with this file; the first run stopped at the
DDA's missing operating point, and the rest ran one by one with the same command).

| Corner | Devices, supply, temperature, passives |
|---|---|
| fast_hot_low | ff, 3.0 V, 85 C, resistors and capacitors bcs |
| slow_passives_low | ss, 3.0 V, 85 C, resistors and capacitors bcs (slow devices against low passives) |
| fast_passives_high | ff, 3.6 V, 0 C, resistors and capacitors wcs (fast devices against high passives) |

| Bench (limit) | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|
| dc: potential error (3 mV) | 1.51 mV | 1.97 mV | 0.40 mV |
| lin: potential over the +-1 V sweep into 100 kOhm (3 mV) | 1.35 mV, nonlinearity 0.022 % | 2.18 mV, 0.060 % | 0.34 mV, 0.014 % |
| loop: differential margin (50 deg) | 61.1 to 70.8 deg | 60.2 to 71.2 deg | 53.3 to 58.4 deg |
| loop: common-mode margin (50 deg) | 62.7 to 80.9 deg | 64.2 to 80.5 deg | 64.2 to 82.2 deg |
| wake: settle to 2 mV (100 us) | 68.9 us | 69.0 us | 79.8 us |
| wake: overshoot at release (10 %) | 7.6 % | **10.6 %** | 0 % |
| wake: hold 20 us after READY (3 mV) | 0.30 mV | 0.26 mV | 0.81 mV |
| wake: EN to READY (100 us) | 96.2 us | 96.2 us | 96.2 us |
| wake: common-mode slot (5 mV) | 2.63 mV | 1.40 mV | 1.93 mV |
| pd: power-down at 85 C, VDDD absent too (100 nA) | 1.56 nA | 0.17 nA | 2.74 nA |
| bias_start (10 us) | 0.18 us | 0.23 us | 0.07 us |
| ctl: wrong levels (0) | 0 | 0 | 0 |
| dda_loop: readout loops (50 deg) | 58.3 deg | **no operating point** | 67.3 deg |

What stopped working or missed at a crossing (signoff/pending, crossings):
- The 39 mV miss into 100 kOhm at 3.0 V with low passives (the first cut's, from the rhigh-set
  class-AB reach) is gone: 1.35 and 2.18 mV; the wake-up settles in 69 to 80 us at every crossing.
- Slow devices with low passives overshoot 10.6 % at release (limit 10 %; 5.6 % at slow and slow_cold
  on the locked corners): open.
- dda_loop found no operating point at slow_passives_low (ngspice: 'timestep too small' in the
  transient operating point), as in the first run; the DDA was not looked at further there: open.
