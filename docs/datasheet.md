# Odepot datasheet

## 1. Overview

Odepot is a duty-cycled, fully differential potentiostat front end for an implantable
electrochemical sensor on IHP SG13G2 (3.3 V sg13_hv devices): it holds V(WE) - V(RE) at the command
over +-1.0 V, reads the cell current (+-10 uA) as a voltage on IOUT, and wakes from power-down to
READY in under 100 us, by a 1 MHz sequencer (rtl/odepot_seq.sv). The control amplifier drives WE and
CE in antiphase; the common-mode OTA holds RE at AGND. A real-number model (model/odepot_model.sv)
stands in for it in the chip's simulations.

### 1.1 Where each figure comes from

Every row of the specification and the project is run by `signoff run signoff/odepot.toml` at the
five corners of signoff/odepot.limits.toml: typ (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 85 C, wcs),
slow_cold (ss, 3.0 V, 0 C, wcs), fast (ff, 3.6 V, 0 C, bcs) and fast_hot_low (ff, 3.0 V, 85 C,
bcs). Sections 4 and 5 and the curves of section 6 name the run they come from and whether it
simulated the schematic (with junction areas and estimated wire loads) or the drawn core's extracted
layout; `make docs RUN=build/signoff/NAME` remakes them from a run. The drawn core's own row is
from its extracted layout (signoff/odepot_core.toml); the CV curve is from the model. Section 8
lists what is not characterised.

## 2. Pins

### 2.1 The IP's pins

Each pin of the IP (ip/odepot.spice), with its direction, the supply its levels refer to, its range
and what it connects to:

| Pin | Direction | Supply | Range | Connects to |
|---|---|---|---|---|
| VDD | supply | | 3.0 to 3.6 V | the chip's analog supply |
| VSS | supply | | 0 V | analog ground of the supply (substrate) |
| VDDD | supply | | 1.08 to 1.32 V | the sequencer's digital supply; the enables' level shifters' low side |
| AGND | input | VDD | VDD/2 | the chip's analog mid-supply; the IP draws under 0.1 uA DC from it (row agnd_pin_current) |
| VCMD | input | VDD | AGND +- 1.0 V | the command (a DAC); V(WE) - V(RE) = V(VCMD) - V(AGND) once released |
| WE | output (electrode) | VDD | AGND +- 1.0 V and more | the working electrode (2 pF of pad in every bench) |
| RE | input (electrode) | VDD | near AGND | the reference electrode; high impedance (the CA's and CM OTA's gates) |
| CE | output (electrode) | VDD | VSS to VDD | the counter electrode, through the 20 kOhm sense resistor |
| IOUT | output | VDD | AGND +- 1.6 V (clipped) | AGND + 4 x 20 kOhm x I, I > 0 out of WE through the cell; to an ADC (5 pF in every bench) |
| BIAS_EN, CM_EN, DIFF_REL | inputs | VDDD | 0 / VDDD | the enables from the sequencer (odepot_seq), in this order |

### 2.2 The sequencer's pins

The sequencer's own pins (rtl/odepot_seq.sv, VDDD domain): clk (1 MHz), rst_n (asynchronous assert,
synchronous release), en, and the outputs bias_en, cm_en, diff_rel, ready.

## 3. Modes and sequence

### 3.1 Modes

The IP's modes, the enables that select each and what the IP does in it:

| Mode | BIAS_EN CM_EN DIFF_REL | What the IP does |
|---|---|---|
| Power-down | 0 0 0 | every block off; WE and CE parked at AGND through about 10 kOhm each (the cell discharges); IOUT at VSS |
| Bias | 1 0 0 | the beta-multiplier bias starts (0.08 to 0.22 us, row bias_startup), and with it the control amplifier's bias lines |
| Common-mode slot | 1 1 0 | both loops run with the command held at AGND: RE to AGND, the cell held at 0 V; CMC starts near its operating point |
| Settle / active | 1 1 1 | the command released through a 6 us ramp; the loops settle |
| Ready | sequencer's READY | for the 0.5 V command, the potential within 2 mV of its final value; at -1 V and +1 V it can still be several mV off (3.2) |

### 3.2 Wake-up and shutdown

Wake-up (EN high, seen after a two-stage synchroniser: 2 to 3 us): bias_en for 6 cycles, then
cm_en for 8, then diff_rel; READY 80 cycles after diff_rel (the slowest corner's settle from the
release, 66.3 us at fast, plus 20 %). EN to READY is 96.2 us at every corner (row t_ready). This
count holds for the 0.5 V wake of the specification's row; at -1 V and +1 V the potential settles
later at most corners, and READY can rise with it still several mV off (row wake_time_ends,
section 5).
Shutdown (EN low): READY and diff_rel fall at once; cm_en stays 40 cycles so that the loops bring
the cell back to 0 V, then bias_en falls one cycle later. EN rising in the shutdown returns to the
common-mode slot with a full count. RST_N low drops every enable at once (the parking switches then
discharge the double layer; row reset_discharge). The sequencer's own bench (tests/seq_bench_tb.sv,
row sequencer_bench) checks this order, each slot's length, EN toggled faster than a slot, reset in
the sequence and at -1 V, and READY only after the model has settled within 2 mV.

## 4. Every row at every corner

The table below gives the worst value of each row at each corner over its sweep (commands, temperatures), with the
margin at the worst corner as a share of the limit; 'From' says schematic (transistors), extracted
core with the other blocks' schematics (the benches that hold the drawn core), or configured (logic
or a command bench). Rows in signoff/pending are listed there with their cause.
'no value': signoff writes no values for a row one of whose runs gave none.

<!-- corner table: generated by scripts/datasheet_tables.py from signoff's spec/values.csv -->
Generated by scripts/datasheet_tables.py from `signoff run signoff/odepot.toml` (build/signoff/odepot, 2026-12-26, SIGNOFF FAIL; CI of commit 4e329f7 in a clean clone, 4258 s, SIGNOFF FAIL: cmc_off_clamps gave no figure (one sample without an operating point) and was not yet pending; every other failing row pending), extracted core (odepot_ca and odepot_cmota from their layout, the other blocks schematic). Its configuration gives odepot_ca and odepot_cmota their layout, so every transistor figure is from the drawn core's extracted netlist (the project's extraction, docs/benches.md) with the other blocks' schematics; signoff's Status column says 'on the schematic' for every row, since the other blocks are not drawn. model_agreement compares the model with that circuit.

| Row | Limit | typ | slow | slow_cold | fast | fast_hot_low | Worst margin | From |
|---|---|---|---|---|---|---|---|---|
| function_typ | at most 3 mV | 0.177 |  |  |  |  | 94 % at typ | extracted core, other blocks schematic |
| function | at most 3 mV | 0.177 | 0.843 | 0.939 | 0.525 | 0.271 | 69 % at slow_cold | extracted core, other blocks schematic |
| error_systematic | at most 3 mV | 0.572 | 1.05 | 0.671 | 0.485 | 1.47 | 51 % at fast_hot_low | extracted core, other blocks schematic |
| error_sigma | at most 4 mV | 3.27 |  |  |  |  | 18 % at typ | extracted core, other blocks schematic |
| readout_nonlinearity | at most 0.5 % | 0.0202 | 0.0428 | 0.0476 | 0.0112 | 0.0224 | 90 % at slow_cold | extracted core, other blocks schematic |
| wake_time | at most 100 us | 49.1 | 77.7 | 76.6 | 81.8 | 63.7 | 18 % at fast | extracted core, other blocks schematic |
| wake_time_fast | at most 50 us (stretch) | 49.1 | 77.7 | 76.6 | 81.8 | 63.7 | missed at fast | extracted core, other blocks schematic |
| pm_differential | at least 50 deg | 61.1 | 59.9 | 60.1 | 55.8 | 62.2 | 12 % at fast | extracted core, other blocks schematic |
| pm_common_mode | at least 50 deg | 55.8 | 54.1 | 53.3 | 53.7 | 53.6 | 6.7 % at slow_cold | extracted core, other blocks schematic |
| pm_readout | at least 50 deg | 63.3 | 65.5 | 67 | 59.9 | 58.3 | 17 % at fast_hot_low | schematic |
| bias_startup | at most 10 us | 0.123 | 0.219 | 0.154 | 0.0798 | 0.178 | 98 % at slow | schematic |
| supply_current_active | at most 130 uA | 92.9 |  |  |  |  | 29 % at typ | extracted core, other blocks schematic |
| supply_current_powerdown | at most 100 nA | 0.469 | 0.314 | 0.314 | 2.12 | 1.36 | 98 % at fast | extracted core, other blocks schematic |
| model_agreement | at most 1 % | 0.0655 | 0.22 | 0.147 | 0.0254 | 0.278 | 72 % at fast_hot_low | extracted core, other blocks schematic |
| noise_current | at most 100 pA (stretch) | 1.04e+03 |  |  |  |  | missed at typ | extracted core, other blocks schematic |
| sequencer_bench | at most 0 | 0 |  |  |  |  | met | extracted core, other blocks schematic |
| sequencer_reset | at most 0 | 0 |  |  |  |  | met | configured |
| sequencer_route | at most 0 | 0 |  |  |  |  | met | configured |
| sequencer_setup_slack | at least 0 ns | 799 |  |  |  |  | 799 ns at typ | configured |
| sequencer_hold_slack | at least 0 ns | 0.142 |  |  |  |  | 0.142 ns at typ | configured |
| pm_differential_resistive | at least 50 deg | 74.2 | 80.1 | 79 | 57.3 | 69.6 | 15 % at fast | extracted core, other blocks schematic |
| pm_common_mode_resistive | at least 50 deg | 55.2 | 58.3 | 57.2 | 53 | 52.9 | 5.8 % at fast_hot_low | extracted core, other blocks schematic |
| readout_potential_follows | at most 3 mV | 0.521 | 1.04 | 0.6 | 0.428 | 1.39 | 54 % at fast_hot_low | extracted core, other blocks schematic |
| disturb_ringing | at most 20 % | 34.1 | 23.1 | 24.5 | 20.3 | 31.7 | missed at typ | extracted core, other blocks schematic |
| i_drive_min_ua | at least 100 uA | 186 |  | 194 |  |  | 86 % at typ | extracted core, other blocks schematic |
| drive_recovery | at most 50 us | 97.4 | 100 | 99.7 | 89.3 | 86.4 | missed at slow | extracted core, other blocks schematic |
| t_ready | at most 100 us | 96.2 | 96.2 | 96.2 | 96.2 | 96.2 | 3.8 % at fast | extracted core, other blocks schematic |
| wake_overshoot | at most 10 % | 0.0348 | 1.33 | 0 | 1.08 | 6.78 | 32 % at fast_hot_low | extracted core, other blocks schematic |
| cm_slot_cell_potential | at most 5 mV | 1.82 | 1.4 | 1.42 | 2.3 | 1.43 | 54 % at fast | extracted core, other blocks schematic |
| agnd_pin_current | at most 0.1 uA | 1.48e-08 | 1.64e-06 | 1.7e-08 | 1.65e-07 | 2.4e-06 | 100 % at fast_hot_low | extracted core, other blocks schematic |
| powerdown_vddd_absent | at most 100 nA | 0.47 | 0.329 | 0.329 | 2.13 | 1.37 | 98 % at fast | extracted core, other blocks schematic |
| sequencer_cosim | at most 0 | 0 | 0 | 0 | 0 | 0 | met | configured |
| control_levels | at most 0 | 0 | 0 | 0 | 0 | 0 | met | schematic |
| release_overshoot_neg | at most 10 % | 11.7 | 17.4 | 18.3 | 8.34 | 19.7 | missed at fast_hot_low | extracted core, other blocks schematic |
| wake_time_ends | at most 100 us | 139 | 160 | 162 | 96.5 | 150 | missed at slow_cold | extracted core, other blocks schematic |
| reset_discharge | at most 170 us | 147 | 167 | 160 | 134 | 142 | 1.7 % at slow | extracted core, other blocks schematic |
| reset_peak_current | at most 36.1 uA | 29.2 | 25.4 | 26.6 | 32.5 | 30.3 | 10 % at fast | extracted core, other blocks schematic |
| re_open_cell_voltage | at most 1.5 V | 2.61 | 2.42 | 2.44 | 2.77 | 2.48 | missed at fast | extracted core, other blocks schematic |
| re_open_interface | at most 1.5 V | 2.57 | 2.38 | 2.39 | 2.73 | 2.44 | missed at fast | extracted core, other blocks schematic |
| re_open_low_cell_voltage | at most 1.5 V | 0.193 | 0.156 | 0.165 | 0.232 | 0.183 | 85 % at fast | extracted core, other blocks schematic |
| re_open_low_current | at most 500 uA | 64.2 | 52 | 55.1 | 77.2 | 61.1 | 85 % at fast | extracted core, other blocks schematic |
| re_open_supply | at most 130 uA | 137 | 139 | 118 | 148 | 175 | missed at fast_hot_low | extracted core, other blocks schematic |
| re_open_low_supply | at most 130 uA | 154 | 138 | 131 | 177 | 170 | missed at fast | extracted core, other blocks schematic |
| re_open_return | at most 100 us | 99.7 | 156 | 168 | 98.7 | 120 | missed at slow_cold | extracted core, other blocks schematic |
| re_open_low_return | at most 100 us | 403 | 499 | 483 | 317 | 310 | missed at slow | extracted core, other blocks schematic |
| readout_transimpedance | 70.9 to 88.1 kOhm | 79.2 | 87.9 | 86.7 | 71.1 | 72.1 | 0.2 % at slow | extracted core, other blocks schematic |
| pm_differential_cells | at least 45 deg |  |  |  |  |  | no value | |
| pm_common_mode_cells | at least 45 deg |  |  |  |  |  | no value | |
| step_cells_overshoot | at most 10 % | 85.1 | 84.2 | 84.4 | 85.3 | 83.8 | missed at fast | extracted core, other blocks schematic |
| step_cells_ringing | at most 20 % | 86.2 | 85.7 | 85.7 | 85.8 | 80 | missed at typ | extracted core, other blocks schematic |
| supply_current_active_all | at most 130 uA | 117 | 123 | 101 | 120 | 156 | missed at fast_hot_low | extracted core, other blocks schematic |
| error_sigma_corners | at most 4 mV | 3.27 |  |  | 2.17 | 3.2 | 18 % at typ | extracted core, other blocks schematic |
| error_sigma_slow | at most 4 mV |  |  |  |  |  | no value | |
| cmc_off_clamps | 0.4 to 1.5 V |  |  |  |  |  | no value | |
| noise_ca | at most 10 uV | 29.4 |  |  |  |  | missed at typ | extracted core, other blocks schematic |
<!-- end of corner table -->

## 5. Main figures

<!-- main figures: generated by scripts/main_figures.py from signoff's spec/values.csv and signoff/pending -->
Generated by scripts/main_figures.py from `signoff run signoff/odepot.toml` (build/signoff/odepot, 2026-12-26, SIGNOFF FAIL; CI of commit 4e329f7 in a clean clone, 4258 s, SIGNOFF FAIL: cmc_off_clamps gave no figure (one sample without an operating point) and was not yet pending; every other failing row pending), extracted core (odepot_ca and odepot_cmota from their layout, the other blocks schematic): each figure's value at typ (the range when typ has several commands), its worst corner (the value nearest the limit over every corner and command, and where; for a limit with two bounds the least and the greatest) and its limit from the run's configuration. '(open)' marks a row pending in signoff/pending (a miss not fixed yet); 'not measured', a row the run has no value of. The drawn core's own row and its area are not in this run: they are written by hand in the table after this one.

| Figure | typ | worst corner | limit | bench |
|---|---|---|---|---|
| Potential error over +-1 V, dummy cell | 0.572 mV | 1.47 mV at fast_hot_low | at most 3 mV | dc |
| Potential error sigma, 30 samples (typ) | 1.87 mV at 0 V | 3.27 mV at typ, +1 V | at most 4 mV | dc_point |
| Potential error sigma, 100 samples (slow corners) |  | not measured (open) | at most 4 mV (slow, slow_cold) | dc_point |
| Readout nonlinearity, 100 kOhm cell | 0.0202 % FS | 0.0476 % FS at slow_cold | at most 0.5 % FS | lin |
| Potential error over the readout sweep, 100 kOhm cell | 0.521 mV | 1.39 mV at fast_hot_low | at most 3 mV | lin |
| Transimpedance | 79.2 kOhm | 71.1 (fast) to 87.9 (slow) kOhm | 70.9 to 88.1 kOhm | lin |
| Wake-up to 2 mV of 0.5 V (EN to settled) | 49.1 us | 81.8 us at fast | at most 100 us | wake |
| EN to READY | 96.2 us | 96.2 us at fast | at most 100 us | wake |
| Hold error 20 us after READY | 0.177 mV | 0.939 mV at slow_cold | at most 3 mV | wake |
| Overshoot at release | 0.0348 % | 6.78 % at fast_hot_low | at most 10 % | wake |
| Wake-up to 2 mV of -1 V or +1 V (EN to settled) | 70.9 to 139 us | 162 us at slow_cold, +1 V (open) | at most 100 us | release |
| Phase margin, differential loop, dummy cell | 61.1 to 72.7 deg | 55.8 deg at fast, -1 V | at least 50 deg | loop |
| Phase margin, common-mode loop, dummy cell | 55.8 to 76.7 deg | 53.3 deg at slow_cold, -1 V | at least 50 deg | loop |
| Phase margin, differential loop, 100 kOhm cell | 74.2 to 87.2 deg | 57.3 deg at fast, -1 V | at least 50 deg | loop_res |
| Phase margin, common-mode loop, 100 kOhm cell | 55.2 to 77.9 deg | 52.9 deg at fast_hot_low, 0 V | at least 50 deg | loop_res |
| Ringing after 0.5 uA into WE or RE, 100 kOhm cell (decrement) | 4.55 to 34.1 % | 34.1 % at typ, -1 V (open) | at most 20 % | disturb |
| Drive of each output, potential within 3 mV | 186 uA | 186 uA at typ, -40 mV | at least 100 uA (typ, slow_cold) | drive |
| Recovery after a 20 us overload | 96.9 to 97.4 us | 100 us at slow, -40 mV (open) | at most 50 us | drive |
| Readout loops (DDA and AGND follower) | 63.3 deg | 58.3 deg at fast_hot_low | at least 50 deg | dda_loop |
| Active supply current at 0.5 V | 92.9 uA |  | at most 130 uA | wake |
| Power-down current at 85 C | 0.469 nA | 2.12 nA at fast, 85 C | at most 100 nA | pd |
| Cell potential in the common-mode slot | 1.82 mV | 2.30 mV at fast | at most 5 mV | wake |
| Bias start-up from power-down | 0.123 us | 0.219 us at slow | at most 10 us | bias_start |
| Input current noise, 1 Hz to 1 kHz (.noise estimate) | 1038 pA |  | at most 100 pA (stretch) | noise |
| Model against the transistors, readout transfer, 100 kOhm cell | 0.0655 % FS | 0.278 % FS at fast_hot_low | at most 1 % FS | model |
| Readout transimpedance (whole circuit) | 79.2 kOhm | 71.1 (fast) to 87.9 (slow) kOhm | 70.9 to 88.1 kOhm | model |
| Sequencer's bench around the model: failures (8343 checks) | 0 |  | at most 0 | seq_bench |
| Overshoot at the release of -1 V | 11.7 % | 19.7 % at fast_hot_low, -1 V (open) | at most 10 % | release |
| Reset at -1 V: back within 10 mV | 147 us | 167 us at slow | at most 170 us | reset |
| Reset at -1 V: peak cell current | 29.2 uA | 32.5 uA at fast | at most 36.1 uA | reset |
| RE lead lost: voltage across the cell (dummy cell, +-1 V) | 2.52 to 2.61 V | 2.77 V at fast, -1 V (open) | at most 1.5 V | re_open |
| RE lead lost: supply current | 90.9 to 137 uA | 175 uA at fast_hot_low, +1 V (open) | at most 130 uA | re_open |
<!-- end of main figures -->

Overshoot at release: for a wake 2.3 us after power-up; after 300 us of power-down, checked at slow_cold alone, 0 %, as there (6.1).

The drawn core's own figures are not in the run of the table above: its systematic error is from
its extracted layout by signoff/odepot_core.toml's own run (CI of commit a7a28d9 in a clean clone,
SIGNOFF PASS) and its area from the layout; this table is written by hand and `make docs` leaves it as it is.

| Figure | typ | worst corner | limit | bench |
|---|---|---|---|---|
| Core alone, systematic error, extracted | 0.582 mV | 1.52 mV at fast_hot_low | at most 3 mV | core_dc (odepot_core.toml) |
| Drawn core's area (bounding box, from the layout) | 0.343 mm2 (CA 0.227 mm2, CM OTA 0.050 mm2) | | | odepot_core.toml |

## 6. Curves

<!-- curves: generated by scripts/datasheet_tables.py from the run's report -->
The curves of 6.1 to 6.4 are plotted by scripts/plot_wake.py (wake.png, typ) and scripts/plot_datasheet.py (dc_error.png, readout.png, loop.png) from the records of `signoff run signoff/odepot.toml` (build/signoff/odepot, 2026-12-26, SIGNOFF FAIL; CI of commit 4e329f7 in a clean clone, 4258 s, SIGNOFF FAIL: cmc_off_clamps gave no figure (one sample without an operating point) and was not yet pending; every other failing row pending), extracted core (odepot_ca and odepot_cmota from their layout, the other blocks schematic).
<!-- end of curves -->

### 6.1 Wake-up

Wake-up from power-down, whole circuit with the sequencer (typ, bench wake; `make wake` redraws it
from a run of its own). In the run named in 6 (extracted core): the cell is parked at 0 V, the loops
start with the command held at AGND, the command is released at 19.5 us, the double layer charges
through the release ramp (6 us) and the outputs' drive, and READY rises at 99.5 us (EN at 3.3 us).
The wake-up figures of sections 4 and 5 are for EN 2.3 us after the supplies rise. Woken after 300
us of power-down (checked at slow_cold alone: the wake bench's set-up with EN at 303.3 us, extracted
core, `signoff sim` on commit fd3d8f6, run build/signoff/long_pd3), the 0.5 V wake settles in
75.8 us with no overshoot, as the wake 2.3 us after the supplies at slow_cold. The
middle panel is the error against the final value on a +-10 mV scale with the 2 mV band (settled at
49.1 us from EN); the lower one the supply current, with its peak after each enable: 430 uA at
bias_en, 650 uA at cm_en (RUN lifting the OTA's Cz), 533 uA at diff_rel (short charging spikes), 93
uA once READY.

![wake](wake.png)

### 6.2 Systematic potential error

Systematic potential error against the command into the dummy cell, five corners:

![dc error](dc_error.png)

### 6.3 Readout

Readout deviation from its least-squares line into the 100 kOhm cell (in the run named in 6, the
potential error stays within 1.05 mV over the sweep at slow and 1.40 mV at fast_hot_low):

![readout](readout.png)

### 6.4 Loop gain

Loop gain and phase of both loops into the dummy cell at vcmd = 0, five corners (Middlebrook's
double injection; bench loop):

![loop](loop.png)

### 6.5 Layout

The drawn core (scripts/layout_core.py, `make layout-png`): the control amplifier's cell with the
common-mode OTA's below it; input pairs as common-centroid arrays with dummies, the resistor
segments and the MIMs. DRC clean and LVS matched (signoff/odepot_core.toml).

![layout](layout.png)

### 6.6 Cyclic voltammetry

Cyclic voltammetry from the model (`make cv RATE=100`: model/odepot_model.sv with its parameters
from the block simulations at typ, run folder build/signoff/cv.params, driving the Randles-Sevcik
cell model/rs_cell.sv; n = 1, A = 0.01 cm2, C = 1 mM, D = 7.6e-6 cm2/s, E0 = -0.3 V, 25 C; the
window 0 to -0.6 V). The cell's faradaic cathodic peak is -2.341 uA, 0.9997 of the Randles-Sevcik
value (2.342 uA), dEp 58.5 mV; the readout's, (IOUT - AGND) / 79.21 kOhm, is 1.017 of it, with
the DDA's offset (-1.6 mV, about -20 nA) and the double layer's charging current in it. At 10, 25
and 250 mV/s (`make cv RATE=10`, 25, 250; model) the faradaic peak is 1.0001, 1.0000 and 0.9994
of its analytic value (the ratio of the 250 to the 10 mV/s peak 4.997; tests/test_rs_cell.py drives
the cell alone in Icarus). The cell's n, A, C, D, E0, Cdl and Rs and any rate from 1 to 1000 mV/s
are make variables (README); `make cv RATE=10 AREA=0.0314 CONC=0.5 D=6.5e-6` (model) gives a
faradaic peak of 1.0000 of its analytic 1.075 uA.

![cv](cv.png)

### 6.7 Electrodes

The IP's loops into the electrode family of benches/cells/cell_family.spice; docs/loops.md writes
both loop gains with the cell as a parameter. The differential loop's lead zero sits near the
dummy cell's pole, and it holds 45 deg for double layers up to about 5 to 6 nF on 10 kOhm of
solution (trial runs on the schematic, docs/loops.md, section 4). It does not hold for 100 nF or
1 uF, and those rows stay unmet (signoff/pending). The common-mode loop's crossover lies below the
pole of a 100 kOhm reference electrode with the RE pin's capacitance. The table gives each cell's
worst figures over the five corners and the commands -1 and +1 V (the low cell at -20 and
+20 mV):

<!-- electrode family: generated by scripts/family_table.py from the run's records -->
Generated by scripts/family_table.py from `signoff run signoff/odepot.toml` (build/signoff/odepot, 2026-12-26, SIGNOFF FAIL; CI of commit 4e329f7 in a clean clone, 4258 s, SIGNOFF FAIL: cmc_off_clamps gave no figure (one sample without an operating point) and was not yet pending; every other failing row pending). Its configuration gives odepot_ca and odepot_cmota their layout, so every transistor figure is from the drawn core's extracted netlist (the project's extraction, docs/benches.md) with the other blocks' schematics; signoff's Status column says 'on the schematic' for every row, since the other blocks are not drawn. model_agreement compares the model with that circuit. For each cell: the least margin of each loop and the largest overshoot and ring decrement after the 20 mV step over the run's corners and commands, with where each is, as each point's post script printed them; a point without a figure is one whose check did not run or refused its data.

| Cell | Differential margin, least | Common-mode margin, least | Step overshoot, most | Step ring decrement, most | Points without a figure |
|---|---|---|---|---|---|
| dummy: 10 kOhm, 1 MOhm parallel 1 nF | 62.1 deg (typ, -1 V) | 53.3 deg (slow_cold, -1 V) | 2.9 % (fast_hot_low) | 6.85 % (typ) | 2 of 30 |
| dl100n: 10 kOhm, 1 MOhm parallel 100 nF | 10.6 deg (slow_cold, -1 V) | 53 deg (slow_cold, -1 V) | 68.5 % (fast) | 67.4 % (fast) | 12 of 30 |
| dl1u: 1 kOhm, 10 MOhm parallel 1 uF | 4.14 deg (slow_cold, -1 V) | 55 deg (slow_cold, -1 V) | 85.3 % (fast) | 86.2 % (typ) | 12 of 30 |
| res: 10 kOhm, 100 kOhm | 57.3 deg (fast, -1 V) | 59 deg (fast_hot_low, -1 V) | 0 % (typ) | 0 % (typ) | 2 of 30 |
| low: 1 kOhm, 1 kOhm (+-20 mV) | 102 deg (slow, -1 V) | 57.7 deg (fast_hot_low, -1 V) | 0 % (typ) | 0 % (typ) | 0 of 30 |
| re100k_dummy: the dummy, 100 kOhm in RE | 62 deg (typ, -1 V) | 48.2 deg (slow_cold, -1 V) | 2.91 % (fast_hot_low) | 6.69 % (typ) | 2 of 30 |
| re100k_res: res, 100 kOhm in RE | 52 deg (fast, +1 V) | 55.6 deg (fast_hot_low, -1 V) | 0 % (typ) | 0 % (typ) | 2 of 30 |
<!-- end of electrode family -->

Loop gain and phase of both loops into each cell at typ, +1 V (bench loop_cells):

![loop_cells](loop_cells.png)

## 7. Area

The drawn core (CA and CM OTA): 465.7 x 737.4 um bounding box, 0.343 mm2 (CA 465.7 x 487.2 um,
0.227 mm2; CM OTA 212.7 x 237.3 um, 0.050 mm2), from scripts/layout_core.py (`make layout-gds`;
signoff/odepot_core.toml's area figures, `make layout` on this commit's netlists).
The bias, switches, level shifters, control, sense resistor and DDA are not drawn yet.

## 8. What is not characterised

- The blocks other than the drawn core (bias, switches, level shifters, control, sense resistor and
  DDA) are not drawn: every row runs on the core's extraction (the project's, docs/benches.md)
  with those blocks' schematics and their estimated wire loads. The core's extraction holds its
  wiring capacitance, not its wiring resistance (Magic's capacitance extraction; the kit's rppd
  model carries each resistor's own).
- Mismatch beyond the 30-sample run of the potential error at typ; no mismatch run of the readout,
  the loops' margins or the wake-up.
- Noise in a clocked or duty-cycled operation: the input noise is a .noise estimate at typ
  (1.04 nA rms, 1 Hz to 1 kHz, against the 100 pA stretch goal).
- The electrode-fault detector (design review DR6) and the +-100 uA current range: not built. With
  the RE lead lost the cell voltage reaches 2.3 to 2.8 V (rows re_open_*, pending).
- Long-term drift, ageing, ESD and latch-up beyond the project's LU.b layout rule on the core.
- The model leaves out noise, mismatch, electrode faults, the outputs' current limit and the first
  microseconds of a large step; it is compared with the transistors on the readout transfer only
  (row model_agreement).

