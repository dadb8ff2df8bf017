# Crossings

The specification asks each block's shortest bench to be run once, outside CI, at the crossings
its ranges allow. `make crossings` runs them with benches/crossings/crossings.toml, which adds three
corners to the project's configuration. Figures below are from the schematic, from one such run
on 2026-12-24 (`signoff sim benches/crossings/crossings.toml BENCH --corner C --samples 0`, the
design as committed with this file).

| Corner | Devices, supply, temperature, passives |
|---|---|
| fast_hot_low | ff, 3.0 V, 85 C, resistors and capacitors bcs |
| slow_passives_low | ss, 3.0 V, 85 C, resistors and capacitors bcs (slow devices against low passives) |
| fast_passives_high | ff, 3.6 V, 0 C, resistors and capacitors wcs (fast devices against high passives) |

| Bench (limit) | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|
| dc: potential error (3 mV) | 0.87 mV | 2.26 mV | 0.15 mV |
| lin: potential over the +-1 V sweep into 100 kOhm (3 mV) | **41.9 mV** at -1 V (cell current -9.58 uA) | **10.7 mV** | 0.08 mV, nonlinearity 0.014 % |
| loop: differential margin (50 deg) | 68.3 to 73.9 deg | 66.5 to 74.1 deg | 59.3 to 68.1 deg |
| loop: common-mode margin (50 deg) | 68.5 to 75.5 deg | 70.4 to 74.9 deg | 52.0 to 64.2 deg |
| wake: settle to 2 mV (100 us) | **108.3 us** | **107.1 us** | 88.3 us |
| wake: hold 20 us after READY (3 mV) | 2.90 mV | 2.65 mV | **3.29 mV** |
| wake: common-mode slot (5 mV) | 2.10 mV | 2.96 mV | 4.86 mV |
| pd: power-down at 85 C, VDDD absent too (100 nA) | 1.50 nA | 0.15 nA | 3.25 nA |
| bias_start (10 us) | 0.18 us | 0.23 us | 0.07 us |
| ctl: wrong levels (0) | 0 | 0 | 0 |
| dda_loop: readout loops (50 deg) | 58.3 deg and more | **no operating point** | 67.3 deg and more |

What stopped working or missed at a crossing, all still open (signoff/pending, crossings):
- At 3.0 V with low resistors (bcs), the class-AB reach falls short: the potential misses the
  command into 100 kOhm at -1 V (42 mV with fast devices, 11 mV with slow), and the wake-up tail
  makes settling take 107 to 108 us. The X nodes' common-mode sense degeneration is rhigh, whose
  bcs value is 25 % low, and its product with the sense current sets the reach.
- Fast devices with high passives hold 3.29 mV 20 us after READY: the lead zero's tail (docs/
  failures.md, 15) with rhigh at its wcs value.
- dda_loop found no operating point at slow_passives_low (ngspice: 'timestep too small' in the
  transient operating point); the DDA was not looked at further there.
