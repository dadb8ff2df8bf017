# Odepot datasheet (first cut, schematic)

Every figure here is from the schematic (no layout is drawn yet), from one run of
`signoff run signoff/odepot.toml` on 2026-12-24 (verdict SIGNOFF OPEN), at the corners of
signoff/odepot.limits.toml: typ (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 85 C, wcs), slow_cold (ss,
3.0 V, 0 C, wcs) and fast (ff, 3.6 V, 0 C, bcs). The plots are made from that run's tables by
scripts/plot_datasheet.py and scripts/plot_wake.py. The full table is in the README.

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
| Potential error over +-1 V, dummy cell | 0.30 mV | 1.46 mV at slow | 3 mV | dc |
| Potential error sigma, 30 samples | 2.38 mV (vcmd 0), 3.19 (-1 V) | 3.95 mV at vcmd +1 V | 4 mV | dc_point |
| Readout nonlinearity, 100 kOhm cell | 0.020 % FS | 0.047 % at slow_cold | 0.5 % FS | lin |
| Potential error over the readout sweep, 100 kOhm cell | 0.26 mV | 1.53 mV at slow | 3 mV | lin |
| Transimpedance | 79.2 kOhm | 71.1 (fast) to 87.9 (slow) kOhm | | lin |
| Wake-up to 2 mV of 0.5 V | 55.3 us | 97.9 us at fast | 100 us | wake |
| Hold error 20 us after READY | 0.61 mV | 2.22 mV at slow_cold | 3 mV | wake |
| Overshoot at release | 0.27 % | 7.9 % at slow_cold | 10 % | wake |
| Phase margin, differential loop, dummy cell | 71 to 79 deg | 64.9 deg at slow_cold | 50 deg | loop |
| Phase margin, common-mode loop, dummy cell | 59 to 74 deg | 51.6 deg at slow_cold, +1 V | 50 deg | loop |
| Phase margin, differential loop, 100 kOhm cell | 50.9 to 70.0 deg | 36.5 deg at fast, -1 V (open) | 50 deg | loop_res |
| Phase margin, common-mode loop, 100 kOhm cell | 46.8 to 63.0 deg | 27.2 deg at fast, -1 V (open) | 50 deg | loop_res |
| Readout loops (DDA and AGND follower) | 63.3 deg | 59.9 deg at fast | 50 deg | dda_loop |
| Active supply current at 0.5 V | 76.2 uA | | 130 uA | wake |
| Power-down current at 85 C | 0.52 nA | 2.53 nA at fast | 100 nA | pd |
| Power-down current with VDDD absent, 85 C | 0.52 nA | 2.54 nA at fast | 100 nA | pd |
| Cell potential in the common-mode slot | 1.55 mV | 2.74 mV at slow_cold | 5 mV | wake |
| Bias start-up from power-down | 0.12 us | 0.22 us at slow | 10 us | bias_start |
| Input current noise, 1 Hz to 1 kHz (.noise estimate) | 1.04 nA rms | | 100 pA (stretch) | noise |

## Curves

Wake-up from power-down, whole circuit with the sequencer (typ): the cell is parked at 0 V, the
loops start with the command held at AGND, the command is released at 16 us, the double layer
charges through the release ramp (6 us), and READY rises at 96 us.

![wake](wake.png)

Systematic potential error against the command into the dummy cell, four corners:

![dc error](dc_error.png)

Readout deviation from its least-squares line into the 100 kOhm cell (at slow the
potential error stays within 1.6 mV over the sweep):

![readout](readout.png)

Differential loop gain into the dummy cell at vcmd = 0, four corners (Middlebrook's double
injection at both outputs):

![loop](loop.png)
