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
| dc: potential error (3 mV) | 1.05 mV | 2.17 mV | 0.13 mV |
| lin: potential over the +-1 V sweep into 100 kOhm (3 mV) | **39.4 mV** at -1 V (cell current -9.61 uA) | **9.5 mV** | 0.07 mV, nonlinearity 0.014 % |
| loop: differential margin (50 deg) | 68.4 to 74.0 deg | 66.9 to 74.3 deg | 59.7 to 68.1 deg |
| loop: common-mode margin (50 deg) | 69.0 to 76.0 deg | 69.3 to 75.9 deg | 51.3 to 64.1 deg |
| wake: settle to 2 mV (100 us) | **107.3 us** | **106.2 us** | 85.8 us |
| wake: hold 20 us after READY (3 mV) | 2.70 mV | 2.49 mV | **3.00 mV** |
| wake: common-mode slot (5 mV) | 1.38 mV | 1.39 mV | 1.73 mV |
| pd: power-down at 85 C, VDDD absent too (100 nA) | 1.52 nA | 0.15 nA | 3.27 nA |
| bias_start (10 us) | 0.18 us | 0.23 us | 0.07 us |
| ctl: wrong levels (0) | 0 | 0 | 0 |
| dda_loop: readout loops (50 deg) | 58.3 deg | **no operating point** | 67.3 deg |

What stopped working or missed at a crossing, all still open (signoff/pending, crossings):
- At 3.0 V with low resistors (bcs), the class-AB reach falls short: the potential misses the
  command into 100 kOhm at -1 V (39 mV with fast devices, 9.5 mV with slow), and the wake-up tail
  makes settling take 106 to 107 us. The X nodes' common-mode sense degeneration is rhigh, whose
  bcs value is 25 % low, and its product with the sense current sets the reach.
- Fast devices with high passives hold 3.00 mV 20 us after READY (at the limit): the lead zero's tail (docs/
  failures.md, 15) with rhigh at its wcs value.
- dda_loop found no operating point at slow_passives_low (ngspice: 'timestep too small' in the
  transient operating point); the DDA was not looked at further there.
