# Benches: records, wall times and the extraction they run on

Every row of signoff/odepot.toml runs with the drawn core's two blocks (odepot_ca, odepot_cmota)
from their extraction and the other blocks from their schematics. This page gives each bench's
record and wall time, and compares the project's extraction, which the benches simulate, with
Magic's.

## 1. The project's extraction

`make extracted-nets` runs `signoff extract` on the drawn core's blocks (Magic, build/extracted/)
and then scripts/merge_rppd.py, which writes the netlists that signoff/odepot.toml names in its
`extracted` keys (build/merged/); signoff checks each against its schematic by LVS and against
Magic's capacitance (it must hold at least half). The script makes two reductions, both on
resistors and capacitors only:

- Magic gives each rppd segment's body a net of its own that touches only capacitors (306 in the
  CA, 19 in the CM OTA), tied to ground by signoff through 1e15 Ohm. These floating nets made the
  operating point slow and fragile with ngspice's default solver. They carry no current at DC, so
  the star-mesh transform removes them exactly; the capacitors under 1e-20 F it leaves between far
  nodes are dropped (5e-20 F in all on the CA). The netlist keeps 5.67 of Magic's 9.66 pF on the
  CA (58.7 %) and 0.285 of 0.508 pF on the CM OTA (56.2 %): what goes is the floating bodies' own
  capacitance, which the kit's rppd model already carries on each resistor (its area and perimeter
  terms).
- The long resistors are drawn as 100 um segments joined by metal (306 in the CA). Two segments
  are merged into one device, with the joint's capacitance moved to the device's ends in
  proportion to where it lies and the two contact resistances it removes kept as 0.27 um of
  length (the script's header gives the arithmetic). The CA keeps 154 rppd devices.

The table below compares the three netlists at typ on the benches where speed and accuracy are
at stake: dc (the operating point), loop_res (the phase margins that move most with the
resistors' distributed capacitance) and wake (the whole circuit with the sequencer). Each figure
is from `signoff sim` on the named netlist (extracted core, other blocks schematic), at typ:
Magic's netlist run with `.options klu` (its operating point takes minutes with the default
solver), the project's with ngspice's default solver.

| Figure (typ) | Magic's netlist | Floating nets removed only | Project's (two segments a device) |
|---|---|---|---|
| dc: err_max_mv | 0.58501 | | 0.58496 |
| dc: re_err_max_mv | 1.8164 | | 1.8163 |
| loop_res -1 V: pm_diff_res_deg | 76.666 | 76.666 | 76.696 |
| loop_res -1 V: pm_cm_res_deg | 69.264 | 69.264 | 69.237 |
| loop_res 0 V: pm_diff_res_deg | 75.238 | 75.238 | 75.283 |
| loop_res 0 V: pm_cm_res_deg | 68.582 | 68.582 | 68.554 |
| loop_res +1 V: pm_diff_res_deg | 94.094 | | 94.164 |
| loop_res +1 V: pm_cm_res_deg | 59.357 | | 59.343 |
| wake: t_settle_us | 54.018 | | 54.016 |
| wake: cm_slot_cell_mv | 4.4400 | | 4.4428 |
| wake: hold_err_mv | 0.17448 | | 0.17414 |
| wake: i_active_ua | 92.818 | | 92.817 |

Removing the floating nets alone moves no margin by more than 0.001 deg (its +1 V run was stopped
unfinished: the star-mesh fill left 36,000 capacitors before the 1e-20 F cut). Merging two
segments a device moves the margins by at most 0.07 deg; four a device moved them by up to
0.23 deg and one device a resistor by up to 8 deg (pm_diff_res_deg 84.7 against 76.7 at -1 V:
the rppd model puts a device's whole body capacitance at its two ends, 0.3 pF on X1 for the 3.5
MOhm Rz). At fast, the corner of the thinnest margins, the two thinnest (differential at -1 V,
common mode at +1 V) differ by 0.015 and 0.003 deg:

| Figure (fast) | Magic's netlist | Project's |
|---|---|---|
| loop_res -1 V: pm_diff_res_deg | 50.537 | 50.552 |
| loop_res +1 V: pm_cm_res_deg | 50.467 | 50.464 |

Runs: build/signoff/ folders cmp_magic and cmp_magic_fast (Magic's, klu), cmp_k1 (floating nets removed), ac5 and
wrr5 (the project's netlist, five corners), on the layout of commit af6cf78's drawing script;
dc on Magic's netlist from run time_x1 (default solver). Not kept (build/ is not committed).

## 2. Wall time of each bench

The table below gives, for each run of each bench at typ, what it simulates and its wall time on
the schematic and on the extracted core (`make bench-times`, which writes it).

<!-- bench times -->
<!-- end of bench times -->
