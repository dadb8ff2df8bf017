# Odepot datasheet (schematic; the core drawn)

Every figure in the tables and curves is from the schematic, from one run of
`signoff run signoff/odepot.toml` on 2026-12-24 (commit 3d9dc57's circuit), at the five corners
of signoff/odepot.limits.toml: typ (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 85 C, wcs), slow_cold (ss,
3.0 V, 0 C, wcs), fast (ff, 3.6 V, 0 C, bcs) and fast_hot_low (ff, 3.0 V, 85 C, bcs). The drawn
core's own row (its systematic error in a fixture) is from its extracted layout, from
`signoff run signoff/odepot_core.toml`; the whole IP's rows are not yet run on the extracted core.
The plots are made from the run's tables by scripts/plot_datasheet.py and scripts/plot_wake.py
(wake at typ) and scripts/plot_layout.py. The full table is in the README.

## Pins

| Pin | Role |
|---|---|
| VDD, VSS | 3.0 to 3.6 V analog supply |
| VDDD | 1.2 V digital supply of the sequencer (1.08 to 1.32 V) |
| AGND | analog ground from the sensor chip, VDD/2; the IP draws under 2 pA DC from it (bench lin) |
| VCMD | command, AGND +- 1.0 V: V(WE) - V(RE) = V(VCMD) - V(AGND) once released |
| WE, RE, CE | electrodes (2 pF of pad each in every bench) |
| IOUT | AGND + 4 x 20 kOhm x I, I > 0 out of WE through the cell (5 pF load in every bench) |
| BIAS_EN, CM_EN, DIFF_REL | enables from the sequencer, VDDD levels |

## Main figures

| Figure | typ | worst corner | limit | bench |
|---|---|---|---|---|
| Potential error over +-1 V, dummy cell | 0.58 mV | 1.51 mV at fast_hot_low | 3 mV | dc |
| Potential error sigma, 30 samples (typ) | 2.22 mV (vcmd 0) | 3.59 mV at vcmd +1 V | 4 mV | dc_point |
| Readout nonlinearity, 100 kOhm cell | 0.020 % FS | 0.048 % at slow_cold | 0.5 % FS | lin |
| Potential error over the readout sweep, 100 kOhm cell | | 1.35 mV at fast_hot_low | 3 mV | lin |
| Transimpedance | 79.2 kOhm | 71.1 (fast) to 87.9 (slow) kOhm | | lin |
| Wake-up to 2 mV of 0.5 V (EN to settled) | 54.0 us | 82.5 us at fast | 100 us | wake |
| EN to READY | 96.2 us | 96.2 us | 100 us | wake |
| Hold error 20 us after READY | 0.15 mV | 0.88 mV at slow_cold | 3 mV | wake |
| Overshoot at release | 0.12 % | 7.6 % at fast_hot_low | 10 % | wake |
| Phase margin, differential loop, dummy cell | | 55.4 deg at fast, -1 V | 50 deg | loop |
| Phase margin, common-mode loop, dummy cell | | 62.0 deg at typ, +1 V | 50 deg | loop |
| Phase margin, differential loop, 100 kOhm cell | | 55.6 deg at fast, -1 V | 50 deg | loop_res |
| Phase margin, common-mode loop, 100 kOhm cell | | 50.8 deg at fast, +1 V | 50 deg | loop_res |
| Ringing after 0.5 uA into WE or RE, 100 kOhm cell (decrement) | 4.7 to 15.7 % | 21.9 % at fast, +1 V (open) | 20 % | disturb |
| Drive of each output, potential within 3 mV | 186 uA | 119 uA at fast_hot_low | 100 uA (typ, slow_cold) | drive |
| Recovery after a 20 us overload | 96.3 us | 100.3 us at slow (open) | 50 us | drive |
| Readout loops (DDA and AGND follower) | | 58.3 deg at fast_hot_low | 50 deg | dda_loop |
| Active supply current at 0.5 V | 93.5 uA | | 130 uA | wake |
| Power-down current at 85 C | | 2.58 nA at fast | 100 nA | pd |
| Cell potential in the common-mode slot | | 2.63 mV at fast_hot_low | 5 mV | wake |
| Bias start-up from power-down | | 0.22 us at slow | 10 us | bias_start |
| Input current noise, 1 Hz to 1 kHz (.noise estimate) | 1.04 nA rms | | 100 pA (stretch) | noise |
| Core alone, systematic error, extracted | 0.59 mV | 1.53 mV at fast_hot_low | 3 mV | core_dc (odepot_core.toml) |
| Drawn core's area (bounding box, from the layout) | 0.81 mm2 (CA 0.59 mm2, CM OTA 0.031 mm2) | | | odepot_core.toml |

## Curves

Wake-up from power-down, whole circuit with the sequencer (typ): the cell is parked at 0 V, the
loops start with the command held at AGND, the command is released at 16 us, the double layer
charges through the release ramp (6 us) and the outputs' drive, and READY rises at 96 us (80
cycles after the release: the slowest corner's settle from the release, 66.3 us at fast, plus
20 %).

![wake](wake.png)

Systematic potential error against the command into the dummy cell, five corners:

![dc error](dc_error.png)

Readout deviation from its least-squares line into the 100 kOhm cell (at slow the
potential error stays within 1.6 mV over the sweep):

![readout](readout.png)

Differential loop gain into the dummy cell at vcmd = 0, five corners (Middlebrook's double
injection at both outputs):

![loop](loop.png)

The drawn core (scripts/layout_core.py, `make layout-png`): the control amplifier's cell with the
common-mode OTA's beside it; input pairs as common-centroid arrays with dummies, the resistor
segments and the MIMs. DRC clean and LVS matched (signoff/odepot_core.toml).

![layout](layout.png)
