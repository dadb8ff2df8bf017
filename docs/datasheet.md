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
| Potential error over +-1 V, dummy cell | 1.03 mV | 5.98 mV at slow (open) | 3 mV | dc |
| Potential error sigma, 30 samples | 6.9 to 12.3 mV | (typ only) | 4 mV (open) | dc_point |
| Readout nonlinearity, 100 kOhm cell | 0.021 % FS | 0.051 % at slow_cold; none at slow (open) | 0.5 % FS | lin |
| Transimpedance | 79.2 kOhm | 71.1 (fast) to 87.9 (slow) kOhm | | lin |
| Wake-up to 2 mV of 0.5 V | 53.1 us | 74.4 us at slow_cold | 100 us | wake |
| Hold error 20 us after READY | 1.08 mV | 2.96 mV at slow_cold | 3 mV | wake |
| Overshoot at release | 7.6 % | 29.6 % at slow_cold (open) | 10 % | wake |
| Phase margin, differential loop, dummy cell | 59 to 75 deg | 58.9 deg at slow_cold | 50 deg | loop |
| Phase margin, common-mode loop, dummy cell | 76 to 90 deg | 73.2 deg at slow_cold | 50 deg | loop |
| Phase margin, differential loop, 100 kOhm cell | | 40.3 deg at fast, +1 V (open) | 50 deg | loop_res |
| Readout loops (DDA and AGND follower) | 63.3 deg | 59.9 deg at fast | 50 deg | dda_loop |
| Active supply current at 0.5 V | 77.3 uA | | 130 uA | wake |
| Power-down current at 85 C | 0.87 nA | 2.46 nA at fast | 100 nA | pd |
| Power-down current with VDDD absent, 85 C | 0.87 nA | 2.54 nA at slow | 100 nA | pd |
| Bias start-up from power-down | 0.12 us | 0.22 us at slow | 10 us | bias_start |
| Input current noise, 1 Hz to 1 kHz (.noise estimate) | 1.06 nA rms | | 100 pA (stretch) | noise |

## Curves

Wake-up from power-down, whole circuit with the sequencer (typ): the cell is parked at 0 V, the
loops start with the command held at AGND, the command is released at 16 us, the double layer
charges at the current the output swing allows, and READY rises at 76 us.

![wake](wake.png)

Systematic potential error against the command into the dummy cell, four corners:

![dc error](dc_error.png)

Readout deviation from its least-squares line into the 100 kOhm cell (slow is drawn although its
sweep does not count: its potential misses the command by 7.8 mV near +1 V):

![readout](readout.png)

Differential loop gain into the dummy cell at vcmd = 0, four corners (Middlebrook's double
injection at both outputs):

![loop](loop.png)
