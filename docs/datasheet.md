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
Generated by scripts/datasheet_tables.py from `signoff run signoff/odepot.toml` (build/signoff/odepot, 2026-12-26, SIGNOFF OPEN; CI of commit 96f9bb6 in a clean clone, 2670 s, SIGNOFF OPEN: every failing row pending), extracted core (odepot_ca and odepot_cmota from their layout, the other blocks schematic). Its configuration gives odepot_ca and odepot_cmota their layout, so every transistor figure is from the drawn core's extracted netlist (the project's extraction, docs/benches.md) with the other blocks' schematics; signoff's Status column says 'on the schematic' for every row, since the other blocks are not drawn. model_agreement compares the model with that circuit.

| Row | Limit | typ | slow | slow_cold | fast | fast_hot_low | Worst margin | From |
|---|---|---|---|---|---|---|---|---|
| function_typ | at most 3 mV | 0.0241 |  |  |  |  | 99 % at typ | extracted core, other blocks schematic |
| function | at most 3 mV | 0.0241 | 0.572 | 0.776 | 0.57 | 0.789 | 74 % at fast_hot_low | extracted core, other blocks schematic |
| error_systematic | at most 3 mV | 0.24 | 0.36 | 0.284 | 0.208 | 0.793 | 74 % at fast_hot_low | extracted core, other blocks schematic |
| error_sigma | at most 4 mV | 2.99 |  |  |  |  | 25 % at typ | extracted core, other blocks schematic |
| readout_nonlinearity | at most 0.5 % | 0.0201 | 0.0424 | 0.0475 | 0.0111 | 0.0219 | 91 % at slow_cold | extracted core, other blocks schematic |
| wake_time | at most 100 us | 49.6 | 76.5 | 75.7 | 82.1 | 68.4 | 18 % at fast | extracted core, other blocks schematic |
| wake_time_fast | at most 50 us (stretch) | 49.6 | 76.5 | 75.7 | 82.1 | 68.4 | missed at fast | extracted core, other blocks schematic |
| pm_differential | at least 50 deg | 61 | 59.8 | 60 | 56.2 | 62.1 | 12 % at fast | extracted core, other blocks schematic |
| pm_common_mode | at least 50 deg | 62.2 | 63.8 | 63.2 | 60.6 | 59.8 | 20 % at fast_hot_low | extracted core, other blocks schematic |
| pm_readout | at least 50 deg | 63.3 | 65.5 | 67 | 59.9 | 58.3 | 17 % at fast_hot_low | schematic |
| bias_startup | at most 10 us | 0.123 | 0.219 | 0.154 | 0.0798 | 0.178 | 98 % at slow | schematic |
| supply_current_active | at most 130 uA | 95.7 |  |  |  |  | 26 % at typ | extracted core, other blocks schematic |
| supply_current_powerdown | at most 100 nA | 0.472 | 0.315 | 0.315 | 2.14 | 1.37 | 98 % at fast | extracted core, other blocks schematic |
| model_agreement | at most 1 % | 0.0521 | 0.144 | 0.111 | 0.0185 | 0.181 | 82 % at fast_hot_low | extracted core, other blocks schematic |
| noise_current | at most 100 pA (stretch) | 1.04e+03 |  |  |  |  | missed at typ | extracted core, other blocks schematic |
| sequencer_bench | at most 0 | 0 |  |  |  |  | met | extracted core, other blocks schematic |
| sequencer_reset | at most 0 | 0 |  |  |  |  | met | configured |
| sequencer_route | at most 0 | 0 |  |  |  |  | met | configured |
| sequencer_setup_slack | at least 0 ns | 799 |  |  |  |  | 799 ns at typ | configured |
| sequencer_hold_slack | at least 0 ns | 0.142 |  |  |  |  | 0.142 ns at typ | configured |
| pm_differential_resistive | at least 50 deg | 72.8 | 79.1 | 77.8 | 53.7 | 68.2 | 7.4 % at fast | extracted core, other blocks schematic |
| pm_common_mode_resistive | at least 50 deg | 61.3 | 63.7 | 63.1 | 59.7 | 59 | 18 % at fast_hot_low | extracted core, other blocks schematic |
| readout_potential_follows | at most 3 mV | 0.22 | 0.557 | 0.274 | 0.173 | 1.15 | 62 % at fast_hot_low | extracted core, other blocks schematic |
| disturb_ringing | at most 20 % | 18.7 | 21.1 | 21.7 | 17.6 | 21.7 | missed at slow_cold | extracted core, other blocks schematic |
| i_drive_min_ua | at least 100 uA | 194 |  | 201 |  |  | 94 % at typ | extracted core, other blocks schematic |
| drive_recovery | at most 50 us | 97.4 | 101 | 99.7 | 89.4 | 86.2 | missed at slow | extracted core, other blocks schematic |
| t_ready | at most 100 us | 96.2 | 96.2 | 96.2 | 96.2 | 96.2 | 3.8 % at fast | extracted core, other blocks schematic |
| wake_overshoot | at most 10 % | 0.0709 | 0 | 0 | 1.11 | 5.96 | 40 % at fast_hot_low | extracted core, other blocks schematic |
| cm_slot_cell_potential | at most 5 mV | 1.56 | 1.25 | 1.22 | 2.09 | 1.22 | 58 % at fast | extracted core, other blocks schematic |
| agnd_pin_current | at most 0.1 uA | 1.48e-08 | 1.64e-06 | 1.71e-08 | 1.65e-07 | 2.4e-06 | 100 % at fast_hot_low | extracted core, other blocks schematic |
| powerdown_vddd_absent | at most 100 nA | 0.473 | 0.331 | 0.331 | 2.15 | 1.38 | 98 % at fast | extracted core, other blocks schematic |
| sequencer_cosim | at most 0 | 0 | 0 | 0 | 0 | 0 | met | configured |
| control_levels | at most 0 | 0 | 0 | 0 | 0 | 0 | met | schematic |
| release_overshoot_neg | at most 10 % | 11.4 | 17 | 18 | 6.6 | 19.2 | missed at fast_hot_low | extracted core, other blocks schematic |
| wake_time_ends | at most 100 us | 139 | 164 | 164 | 96.9 | 150 | missed at slow_cold | extracted core, other blocks schematic |
| reset_discharge | at most 170 us | 147 | 167 | 160 | 134 | 142 | 1.7 % at slow | extracted core, other blocks schematic |
| reset_peak_current | at most 36.1 uA | 29.2 | 25.4 | 26.6 | 32.4 | 30.3 | 10 % at fast | extracted core, other blocks schematic |
| re_open_cell_voltage | at most 1.5 V |  |  |  |  |  | no value | |
| re_open_interface | at most 1.5 V |  |  |  |  |  | no value | |
| re_open_low_cell_voltage | at most 1.5 V | 0.194 | 0.157 | 0.166 | 0.233 | 0.186 | 84 % at fast | extracted core, other blocks schematic |
| re_open_low_current | at most 500 uA | 64.6 | 52.4 | 55.4 | 77.8 | 62 | 84 % at fast | extracted core, other blocks schematic |
| re_open_supply | at most 130 uA |  |  |  |  |  | no value | |
| re_open_low_supply | at most 130 uA | 158 | 142 | 135 | 182 | 175 | missed at fast | extracted core, other blocks schematic |
| re_open_return | at most 100 us |  |  |  |  |  | no value | |
| re_open_low_return | at most 100 us | 405 | 502 | 485 | 319 | 311 | missed at slow | extracted core, other blocks schematic |
| readout_transimpedance | 70.9 to 88.1 kOhm | 79.2 | 87.9 | 86.7 | 71.1 | 72.1 | 0.2 % at slow | extracted core, other blocks schematic |
| pm_differential_cells | at least 45 deg |  |  |  |  |  | no value | |
| pm_common_mode_cells | at least 45 deg |  |  |  |  |  | no value | |
| step_cells_overshoot | at most 10 % | 85.1 | 84.3 | 84.5 | 85.3 | 83.7 | missed at fast | extracted core, other blocks schematic |
| step_cells_ringing | at most 20 % | 86.2 | 85.7 | 85.7 | 85.8 | 79.5 | missed at typ | extracted core, other blocks schematic |
| supply_current_active_all | at most 130 uA | 120 | 125 | 103 | 123 | 160 | missed at fast_hot_low | extracted core, other blocks schematic |
| error_sigma_corners | at most 4 mV | 2.99 |  |  | 1.66 | 3.07 | 23 % at fast_hot_low | extracted core, other blocks schematic |
| error_sigma_slow | at most 4 mV |  | 3.15 | 3.19 |  |  | 20 % at slow_cold | extracted core, other blocks schematic |
| cmc_off_clamps | 0.4 to 1.5 V |  | 0.789 | 0.818 |  |  | 45 % at slow_cold | extracted core, other blocks schematic |
| noise_ca | at most 10 uV | 28.9 |  |  |  |  | missed at typ | extracted core, other blocks schematic |
<!-- end of corner table -->

## 5. Main figures

<!-- main figures: generated by scripts/main_figures.py from signoff's spec/values.csv and signoff/pending -->
Generated by scripts/main_figures.py from `signoff run signoff/odepot.toml` (build/signoff/odepot, 2026-12-26, SIGNOFF OPEN; CI of commit 96f9bb6 in a clean clone, 2670 s, SIGNOFF OPEN: every failing row pending), extracted core (odepot_ca and odepot_cmota from their layout, the other blocks schematic): each figure's value at typ (the range when typ has several commands), its worst corner (the value nearest the limit over every corner and command, and where; for a limit with two bounds the least and the greatest) and its limit from the run's configuration. '(open)' marks a row pending in signoff/pending (a miss not fixed yet); 'not measured', a row the run has no value of. The drawn core's own row and its area are not in this run: they are written by hand in the table after this one.

| Figure | typ | worst corner | limit | bench |
|---|---|---|---|---|
| Potential error over +-1 V, dummy cell | 0.240 mV | 0.793 mV at fast_hot_low | at most 3 mV | dc |
| Potential error sigma, 30 samples (typ) | 1.67 mV at 0 V | 2.99 mV at typ, +1 V | at most 4 mV | dc_point |
| Potential error sigma, 100 samples (slow corners) |  | 3.19 mV at slow_cold, +1 V | at most 4 mV (slow, slow_cold) | dc_point |
| Readout nonlinearity, 100 kOhm cell | 0.0201 % FS | 0.0475 % FS at slow_cold | at most 0.5 % FS | lin |
| Potential error over the readout sweep, 100 kOhm cell | 0.220 mV | 1.15 mV at fast_hot_low | at most 3 mV | lin |
| Transimpedance | 79.2 kOhm | 71.1 (fast) to 87.9 (slow) kOhm | 70.9 to 88.1 kOhm | lin |
| Wake-up to 2 mV of 0.5 V (EN to settled) | 49.6 us | 82.1 us at fast | at most 100 us | wake |
| EN to READY | 96.2 us | 96.2 us at slow_cold | at most 100 us | wake |
| Hold error 20 us after READY | 0.0241 mV | 0.789 mV at fast_hot_low | at most 3 mV | wake |
| Overshoot at release | 0.0709 % | 5.96 % at fast_hot_low | at most 10 % | wake |
| Wake-up to 2 mV of -1 V or +1 V (EN to settled) | 70.1 to 139 us | 164 us at slow_cold, +1 V (open) | at most 100 us | release |
| Phase margin, differential loop, dummy cell | 61.0 to 72.6 deg | 56.2 deg at fast, -1 V | at least 50 deg | loop |
| Phase margin, common-mode loop, dummy cell | 62.2 to 75.7 deg | 59.8 deg at fast_hot_low, 0 V | at least 50 deg | loop |
| Phase margin, differential loop, 100 kOhm cell | 72.8 to 87.2 deg | 53.7 deg at fast, -1 V | at least 50 deg | loop_res |
| Phase margin, common-mode loop, 100 kOhm cell | 61.3 to 77.4 deg | 59.0 deg at fast_hot_low, 0 V | at least 50 deg | loop_res |
| Ringing after 0.5 uA into WE or RE, 100 kOhm cell (decrement) | 3.69 to 18.7 % | 21.7 % at slow_cold, -1 V (open) | at most 20 % | disturb |
| Drive of each output, potential within 3 mV | 194 uA | 194 uA at typ, -40 mV | at least 100 uA (typ, slow_cold) | drive |
| Recovery after a 20 us overload | 97.0 to 97.4 us | 101 us at slow, -40 mV (open) | at most 50 us | drive |
| Readout loops (DDA and AGND follower) | 63.3 deg | 58.3 deg at fast_hot_low | at least 50 deg | dda_loop |
| Active supply current at 0.5 V | 95.7 uA |  | at most 130 uA | wake |
| Power-down current at 85 C | 0.472 nA | 2.14 nA at fast, 85 C | at most 100 nA | pd |
| Cell potential in the common-mode slot | 1.56 mV | 2.09 mV at fast | at most 5 mV | wake |
| Bias start-up from power-down | 0.123 us | 0.219 us at slow | at most 10 us | bias_start |
| Input current noise, 1 Hz to 1 kHz (.noise estimate) | 1038 pA |  | at most 100 pA (stretch) | noise |
| Model against the transistors, readout transfer, 100 kOhm cell | 0.0521 % FS | 0.181 % FS at fast_hot_low | at most 1 % FS | model |
| Readout transimpedance (whole circuit) | 79.2 kOhm | 71.1 (fast) to 87.9 (slow) kOhm | 70.9 to 88.1 kOhm | model |
| Sequencer's bench around the model: failures (8343 checks) | 0 |  | at most 0 | seq_bench |
| Overshoot at the release of -1 V | 11.4 % | 19.2 % at fast_hot_low, -1 V (open) | at most 10 % | release |
| Reset at -1 V: back within 10 mV | 147 us | 167 us at slow | at most 170 us | reset |
| Reset at -1 V: peak cell current | 29.2 uA | 32.4 uA at fast | at most 36.1 uA | reset |
| RE lead lost: voltage across the cell (dummy cell, +-1 V) |  | not measured (open) | at most 1.5 V | re_open |
| RE lead lost: supply current |  | not measured (open) | at most 130 uA | re_open |
<!-- end of main figures -->

Overshoot at release: for a wake 2.3 us after power-up; after 300 us of power-down 0 % (slow_cold) to 6.36 % (fast_hot_low) at the five corners (6.1).

Cell potential in the common-mode slot: for a wake 2.3 us after power-up; it fails at typ and fast after 300 us of power-down (6.1).

RE lead lost: no figure in this run, since its run at slow_cold, +1 V finds no operating point; the
other nine give 2.36 to 2.77 V across the cell and 75.3 to 178.5 uA of supply, both failing
(signoff/pending).

The drawn core's own figures are not in the run of the table above: its systematic error is from
its extracted layout by signoff/odepot_core.toml's own run (CI of commit 96f9bb6 in a clean clone,
SIGNOFF PASS) and its area from the layout; this table is written by hand and `make docs` leaves it as it is.

| Figure | typ | worst corner | limit | bench |
|---|---|---|---|---|
| Core alone, systematic error, extracted | 0.238 mV | 0.796 mV at fast_hot_low | at most 3 mV | core_dc (odepot_core.toml) |
| Drawn core's area (bounding box, from the layout) | 0.343 mm2 (CA 0.227 mm2, CM OTA 0.050 mm2) | | | odepot_core.toml |

## 6. Curves

<!-- curves: generated by scripts/datasheet_tables.py from the run's report -->
The curves of 6.1 to 6.4 are plotted by scripts/plot_wake.py (wake.png, typ) and scripts/plot_datasheet.py (dc_error.png, readout.png, loop.png) from the records of `signoff run signoff/odepot.toml` (build/signoff/odepot, 2026-12-26, SIGNOFF OPEN; CI of commit 96f9bb6 in a clean clone, 2670 s, SIGNOFF OPEN: every failing row pending), extracted core (odepot_ca and odepot_cmota from their layout, the other blocks schematic).
<!-- end of curves -->

### 6.1 Wake-up

Wake-up from power-down, whole circuit with the sequencer (typ, bench wake; `make wake` redraws it
from a run of its own). In the run named in 6 (extracted core): the cell is parked at 0 V, the loops
start with the command held at AGND, the command is released at 19.5 us, the double layer charges
through the release ramp (6 us) and the outputs' drive, and READY rises at 99.5 us (EN at 3.3 us).
The wake-up figures of sections 4 and 5 are for EN 2.3 us after the supplies rise. After 300 us of
power-down the common-mode slot puts more than 5 mV on the cell at typ and fast, which fails the row
cm_slot_cell_potential: 6.14 mV at typ and 10.51 mV at fast, against 1.55 mV at slow, 0.46 mV at
slow_cold and 1.30 mV at fast_hot_low (the wake bench's set-up with EN at 303.3 us and a 600 us
record, extracted core, `signoff sim` on the design of commit 4f7ba06, run build/signoff/wake_pd).
The 0.5 V wake there still settles in 48.4 us (typ) to 87.3 us (fast), with 6.36 % overshoot at
most (fast_hot_low; 0 % at slow_cold). The
middle panel is the error against the final value on a +-10 mV scale with the 2 mV band (settled at
49.6 us from EN); the lower one the supply current, with its peak after each enable: 434 uA at
bias_en, 661 uA at cm_en (RUN lifting the OTA's Cz), 533 uA at diff_rel (short charging spikes), 96
uA once READY.

![wake](wake.png)

### 6.2 Systematic potential error

Systematic potential error against the command into the dummy cell, five corners:

![dc error](dc_error.png)

### 6.3 Readout

Readout deviation from its least-squares line into the 100 kOhm cell (in the run named in 6, the
potential error stays within 0.557 mV over the sweep at slow and 1.15 mV at fast_hot_low):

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
Generated by scripts/family_table.py from `signoff run signoff/odepot.toml` (build/signoff/odepot, 2026-12-26, SIGNOFF OPEN; CI of commit 96f9bb6 in a clean clone, 2670 s, SIGNOFF OPEN: every failing row pending). Its configuration gives odepot_ca and odepot_cmota their layout, so every transistor figure is from the drawn core's extracted netlist (the project's extraction, docs/benches.md) with the other blocks' schematics; signoff's Status column says 'on the schematic' for every row, since the other blocks are not drawn. model_agreement compares the model with that circuit. For each cell: the least margin of each loop and the largest overshoot and ring decrement after the 20 mV step over the run's corners and commands, with where each is, as each point's post script printed them; a point without a figure is one whose check did not run or refused its data.

| Cell | Differential margin, least | Common-mode margin, least | Step overshoot, most | Step ring decrement, most | Points without a figure |
|---|---|---|---|---|---|
| dummy: 10 kOhm, 1 MOhm parallel 1 nF | 56.2 deg (fast, -1 V) | 63.2 deg (slow_cold, -1 V) | 3.01 % (fast_hot_low) | 6.91 % (typ) | 2 of 30 |
| dl100n: 10 kOhm, 1 MOhm parallel 100 nF | 10.6 deg (slow_cold, -1 V) | 63.2 deg (slow_cold, -1 V) | 68.6 % (fast) | 67.5 % (fast) | 10 of 30 |
| dl1u: 1 kOhm, 10 MOhm parallel 1 uF | 3.86 deg (slow_cold, -1 V) | 63.8 deg (slow_cold, -1 V) | 85.3 % (fast) | 86.2 % (typ) | 12 of 30 |
| res: 10 kOhm, 100 kOhm | 53.7 deg (fast, -1 V) | 68.7 deg (fast_hot_low, -1 V) | 0 % (typ) | 0 % (typ) | 0 of 30 |
| low: 1 kOhm, 1 kOhm (+-20 mV) | 102 deg (slow, -1 V) | 62.8 deg (fast_hot_low, -1 V) | 0 % (typ) | 0 % (typ) | 0 of 30 |
| re100k_dummy: the dummy, 100 kOhm in RE | 56.1 deg (fast, -1 V) | 51.8 deg (fast_hot_low, -1 V) | 3.02 % (fast_hot_low) | 6.82 % (typ) | 2 of 30 |
| re100k_res: res, 100 kOhm in RE | 49.5 deg (fast, +1 V) | 57.5 deg (fast, +1 V) | 0 % (typ) | 0 % (typ) | 2 of 30 |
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
- Mismatch of the readout, the loops' margins and the wake-up. The potential error's sigma is run
  with 30 samples at typ, fast and fast_hot_low and with 100 at slow and slow_cold, where it holds
  (section 5).
- Noise in a clocked or duty-cycled operation: the input noise is a .noise estimate at typ
  (1.04 nA rms, 1 Hz to 1 kHz, against the 100 pA stretch goal).
- The electrode-fault detector (design review DR6) and the +-100 uA current range: not built. With
  the RE lead lost the cell voltage reaches 2.3 to 2.8 V (rows re_open_*, pending).
- Long-term drift, ageing, ESD and latch-up beyond the project's LU.b layout rule on the core.
- The model leaves out noise, mismatch, electrode faults, the outputs' current limit and the first
  microseconds of a large step; it is compared with the transistors on the readout transfer only
  (row model_agreement).

