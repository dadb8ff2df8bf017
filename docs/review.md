# Review table

The project's only review table: every finding of the design reviews in the team's shared
folder, ../shared/design-review.md beside the checkout (the review of the architecture, DR1 to
DR12; the review of the first cut, R1 to R7; the review of the plan for the corners, the layout
and the model, P1 to P5), the two cases of the second design review of the plan (S1, S2),
which were kept in doc/design_review.rst before they were folded in here, and what the project's
own runs found (F1 to F3), and the review of the drawn IP against real electrodes (E1 to E7),
whose fixes are still to come. Each row gives the
failing case as the review found it, a severity, the fix, and the run or test that shows it
handled, or "open" with what is left.

Severity: **high**, a locked row of the specification, the cell's safety, or a check that could
pass a faulty design; **medium**, a project row, a budget of the plan, or margin that a second
seed or corner could take away; **low**, a stretch goal, planning or housekeeping.

Where the figures come from. "First cut": the schematic, from `signoff run signoff/odepot.toml`
on 2026-12-24 before the fixes of R1 to R6, at the four corners of that lock (typ, slow, slow_cold, fast), as
the README's results table and signoff/pending recorded them; "crossings": docs/crossings.md. The
runs of benches/disturb.sp and benches/drive.sp are `signoff sim signoff/odepot.toml disturb
--corner C --out build/signoff/benches.X -j 1` (and `drive`), on the schematic of the design in the
tree on 2026-12-24 (the first cut's CA and CM OTA, ip/odepot_ca.spice as of commit 051d376), each
at every command of its rows. "The five-corner run of commit 7390280": `signoff run
signoff/odepot.toml` in a clean clone of that commit (CI), at the five corners of the lock, the run
of the README's results and of the datasheet's table of every row at every corner.

## Review of the architecture (DR)

| Id | Finding and failing case | Severity | Fix | Shown by | Status |
|---|---|---|---|---|---|
| DR1 | The two loops fought through the dummy cell: a CA comparing the command with WE alone; each output common-mode move moved WE, and the pair of loops rang with a damping near 0.1; no settle to 2 mV in under 300 us without a lead zero | high | The CA sums (CMD - AGND) - (WE - RE) with two matched complementary pairs (ip/odepot_ca.spice; docs/failures.md, 5): a common-mode move of WE and RE cancels inside one pair | bench loop, rows pm_differential and pm_common_mode: first cut 64.9 to 80.2 deg and 51.6 to 78.2 deg at every corner and command; bench wake settles at every corner (row wake_time) | met on the first cut and in the five-corner run of commit 7390280 on the redesigned CA (pm_differential at least 55.4 deg, pm_common_mode at least 62.0 deg, wake_time at most 82.6 us) |
| DR2 | The readout overranged at the slow corners: rppd at wcs makes 20 kOhm 22 kOhm, and with G = 5 IOUT needed AGND +- 1.1 V, 0.4 V from the rails at ss, 3.0 V | high | DDA gain 4 (ip/odepot_dda.spice) | bench lin at slow and slow_cold, row readout_nonlinearity: first cut 0.042 % and 0.047 %, 87.9 and 86.7 kOhm, the current reaches +-10.0 uA | met on the first cut; at fast_hot_low in the five-corner run of commit 7390280 (readout_nonlinearity 0.022 %) |
| DR3 | The common-mode loop's sign was fixed on one side only: a usual folded-cascode CMC input made the loop positive, RE and OUTN latched to a rail at cm_en | high | A rising CMC raises both outputs, written into ip/odepot_ca.spice and ip/odepot_cmota.spice | bench dc prints re_err_max_mv (RE against AGND); row error_systematic: first cut 0.30 to 1.46 mV | met on the first cut and in the five-corner run of commit 7390280 (error_systematic at most 1.51 mV) |
| DR4 | The command's step at release overdrove the cell: at slow_cold a 1 V step drove OUTN to its rail, CMC wound up, and the potential overshot by 0.1 to 0.2 V | high | CMC clamped in odepot_cmota; the release ramps the command (odepot_sw: 600 kOhm and 10 pF, 6 us); project row wake_overshoot (10 %) | bench wake, row wake_overshoot at +0.5 V: at most 7.6 %; bench release (-1 V), row release_overshoot_neg: typ 10.3, slow 21.1, slow_cold 23.5, fast 9.5, fast_hot_low 20.8 % (`signoff sim ... release`, schematic, five corners) | met at +0.5 V for a wake 2.3 us after power-up, and at slow_cold after 300 us of power-down (0 %, as after 2.3 us; run build/signoff/long_pd3 on commit fd3d8f6); missed at -1 V: the 6 us ramp asks more double-layer current than OUTN can push, and CMC's upper clamp sits near 2 V at ss, 0 C (docs/failures.md, 60; a 12 us ramp gave 0 % on a copy, costs the fast wake); open, signoff/pending (release_overshoot_neg) |
| DR5 | Both loops closed on a drifted cell: electrodes floating on 6 pF in power-down drifted, and the loops pulled them back through the double layer, tens to hundreds of mV in the slot meant to hold 0 V | medium | odepot_sw parks WE and CE at AGND through 10 kOhm while RUN is low | bench wake prints cm_slot_cell_mv; project row cm_slot_cell_potential (5 mV): first cut 1.43 to 2.74 mV | met for a wake 2.3 us after power-up, on the first cut and in the five-corner run of commit 7390280 (cm_slot_cell_potential at most 2.52 mV); fails after 300 us of power-down (F10) |
| DR6 | An open reference electrode put the supply across the cell: RE open, CMC rails, CE goes to a rail while WE holds the command, up to 2.5 to 3 V and about 100 uA of electrolysis | high | The CMC clamp in odepot_cmota bounds CE; an electrode-fault detector is the first mode beyond the specification | benches re_open (dummy cell, +-1 V) and re_open_low (2 kOhm cell, +-20 mV, enables from the sequencer in d_cosim), a bench switch opening RE with 1 nA into the floating pin, `signoff run signoff/odepot.toml` (commit d778111), schematic, five corners: \|V(CE)-V(WE)\| 2.35 to 2.77 V, interface 2.32 to 2.74 V, supply 72.6 to 176.1 uA, return 46.1 to 169.0 us; 2 kOhm cell 0.155 to 0.233 V and 51.6 to 77.5 uA (met), supply 123.9 to 178.2 uA, return 306.5 to 495.8 us | missed: the CMC clamp bounds CMC, not the outputs' common mode; three attempts (a WE-OUTN clamp, a weaker one, RE held by 10 MOhm) did not bound it (docs/failures.md, 62); rows re_open_* in signoff/pending; the detector stays later work (electrode_fault) |
| DR7 | A reset in operation skipped the ordered power-down: RST_N at -1 V drops every enable and the electrodes float with 1 nC on the double layer | medium | Parking through 10 kOhm or more (odepot_sw) discharges the double layer at most 100 uA; the parking gates close through a 0.5 us RC (125 kOhm rppd, 4 pF MIM), so the charge flows through the cell and both parking paths instead of into the RE and CE pads; RST_N asynchronous in rtl/odepot_seq.sv | bench reset (RST_N at -1 V held on the dummy cell), `signoff run signoff/odepot.toml` (commit d778111), schematic: back within 10 mV in 134.0 to 167.2 us (row reset_discharge, 170 us from the parking path's worst tau); peak cell current 25.5 to 32.5 uA against 36.1 (row reset_peak_current; 36.6 to 47.8 uA with fast gates); reset test seq_reset; seq_bench's reset at -1 V on the model | met (docs/failures.md, 61) |
| DR8 | The level shifters had no defined state while VDDD was absent: the analog could stay on (about 100 uA against 100 nA) or release the command with no common-mode slot | high | odepot_ctl chains the enables on the 3.3 V side and holds BIAS, RUN and REL low while VDDD is absent | bench ctl, row control_levels: 0 wrong levels over 39 checks; bench pd, row powerdown_vddd_absent: first cut at most 2.54 nA at 85 C | met on the first cut; at fast_hot_low in the five-corner run of commit 7390280 (control_levels 0, powerdown_vddd_absent 1.56 nA) |
| DR9 | The settling slot ignored the cell's pole: a 50 kHz loop with the cell's pole inside it left a slow doublet tail, 60 to 100 us for 0.5 V at slow against a 45 us slot | high | With DR1's structure, a lead zero near the cell's pole and crossovers of 30 to 100 kHz | bench loop crossovers; bench wake, row wake_time: first cut 55.3 to 97.9 us, read before the tail ended (R1: 116.9 us at fast) | open in the plan's form: the tail and READY's count are handled as R2 and P5 |
| DR10 | The readout's divider loaded AGND: its current returned through the AGND pin's 1 kOhm, 0.8 to 2 mV of RE shift at +1 V on the dummy cell, 8 mV on the resistive cell | medium | The divider's foot returns to an on-chip follower of AGND (odepot_dda) | bench lin prints agnd_pin_ua; project row agnd_pin_current (0.1 uA): first cut at most 1.7 pA | met on the first cut and in the five-corner run of commit 7390280 (agnd_pin_current at most 2.4 pA) |
| DR11 | The sigma would have been taken of a magnitude: the sigma of \|e\| reads 0.6 of the sigma of e, so a 6.6 mV design reads 4 mV | high | benches/post/dc_point.py prints the signed error | test tests/test_meas.py::test_dc_point_signed_sigma holds a known mixed-sign set | met |
| DR12 | The slots ruled out the 50 us stretch goal: 2 + 12 + 16 cycles and a 12.5 us slew left 7.5 us to settle | low | Slots of 6 and 8 cycles (rtl/odepot_seq.sv); bias start-up target 4 us | bench seq_cosim (release at 16.2 us), bench bias_start (0.08 to 0.22 us); stretch row wake_time_fast: first cut 55.3 us at typ, missed at every corner | stretch missed (printed, gates nothing); the settle itself is R2 |

## Review of the first cut (R)

R1 to R6 were fixed on the schematic: each row gives the fix and the figures of the final run
(`signoff run signoff/odepot.toml`, commit 568e29d's circuit, five corners), with what stays open.

| Id | Finding and failing case | Severity | Fix | Shown by | Status |
|---|---|---|---|---|---|
| R1 | The wake-up's final value was taken before the tail ended: the mean of the last 2 us of a 128 us record; at fast the error is still 1.4 mV at 128 us; with the record run to 400 us, t_settle_us at fast is 116.9 us against 97.9 printed, and the locked row wake_time misses | high | The wake deck runs 400 us, and benches/post/meas.py (wake) refuses a record whose V(WE) - V(RE) still moves by more than 0.2 mV over its last 50 us (commit 051d376) | tests tests/test_meas.py::test_wake_slow_tail_refused (a slow tail the 2 us rule passes and the new rule refuses) and test_wake_short_record_fails; bench wake, row wake_time: 54.0 / 82.5 / 63.4 / 63.2 / 68.9 us at typ / fast / slow / slow_cold / fast_hot_low (`signoff run signoff/odepot.toml` on the circuit of commit 568e29d (schematic, five corners)) | fixed |
| R2 | The slow tail is the compensation's doublet: after the fast part the error decays with a time constant near 40 us (the lead zero's 4.1 kHz); the plant pole it should cancel moves with the output stage's conductance, so tuning Rz moves the miss from corner to corner; 1 V steps into 100 kOhm leave 8 to 13 mV after 100 us | high | Output transconductors at L 2 (Zout some 6 kOhm, a steadier share of the cell's series resistance), Rz of rppd tracking the sense resistor and gm1, the X nodes' quiescent level from a replica (docs/failures.md, 18 to 22); READY after 80 cycles (slowest settle from diff_rel plus 20 %); project row t_ready | bench wake: settle at most 82.5 us (fast; the plan's 80 us missed there by 2.5 us, met at the four other corners); row t_ready 96.2 us at every corner (limit 100); supply 93.5 uA at typ (`signoff run signoff/odepot.toml` on the circuit of commit 568e29d (schematic, five corners)) | fixed, but for the plan's 80 us at fast |
| R3 | The loops ring into the resistive cell: a 0.5 uA, 20 ns step into WE of the 100 kOhm cell at fast, -1 V, swings V(WE) - V(RE) by +11 then -18 mV and rings for 4 us; RE against AGND rings too; margins 36.5 and 27.2 deg from loop_res | high | 0.3 pF across Rz (the CA integrates again above 150 kHz, so the resistive-cell loop rolls off before the output poles); the X common-mode loop, which rang near 0.5 MHz, compensated by 1.2 pF from each X node to VTP; the disturbance bench and its row (docs/failures.md, 22) | bench loop_res: differential 55.6 to 108.8 deg, common mode 50.8 to 76.0 deg (rows met); bench disturb (row disturb_ringing, at most 20 %): 1.6 to 21.9 %, three of 15 over (21.9 at fast, +1 V; 21.4 at slow_cold, -1 V; 20.3 at fast_hot_low, -1 V) (`signoff run signoff/odepot.toml` on the circuit of commit 568e29d (schematic, five corners)); tests tests/test_meas_step.py | margins fixed; disturb_ringing open, in signoff/pending |
| R4 | A legal corner misses by 39 mV: at ff, 3.0 V, 85 C with low passives the potential was 39.4 mV off at -1 V into 100 kOhm and the wake-up took 107 us (crossings); the X nodes' common-mode sense degeneration is rhigh, 25 % low at bcs, and sets the reach | high | The lock's fifth corner fast_hot_low (commit b34f5b1); the X nodes' level held at a replica of the output sources (a ratio of the bias current, no resistor's absolute value), and the reach no longer bounded by the sense (minimum-current class AB, docs/failures.md, 21, 22) | every row at fast_hot_low: readout_potential_follows 1.35 mV there (schematic, `signoff sim ... lin --corner fast_hot_low`), wake 68.9 us (`signoff run signoff/odepot.toml` on the circuit of commit 568e29d (schematic, five corners)); docs/crossings.md rerun | fixed |
| R5 | The sigma has no margin: 3.945 mV at +1 V against 4 mV, while a 30-sample sigma has a standard error near 13 % | medium | Folding sources at 3 uA with more area, tails and their resistors at four times the area, PMOS tails out of triode at +1 V, inputs W 14 (docs/failures.md, 24) | bench dc_point, row error_sigma, 30 fixed-seed samples: 3.59 mV at +1 V, 2.22 to 3.59 mV over the three commands (`signoff run signoff/odepot.toml` on the circuit of commit 568e29d (schematic, five corners)); the plan's 3.4 mV missed; a run with another seed found an outlier sample on an earlier design (not looked at); with the same CA, other draws at +1 V: 3.92 mV (clean-clone CI of commit 7390280; the CA is unchanged, and the switch block's four new devices presumably change the draw: not checked), 3.45 mV (`signoff sim ... dc_point --seed 2`, same commit), 3.21 mV extracted (`make extracted` on the layout of commit e95bab7): the 30-sample figure spreads about +-0.4 mV, so the margin to 4 mV is thin; on the project's extraction of the core 3.61 mV at +1 V (`signoff run signoff/odepot.toml` on commit 7561065, the row's first run extracted in full) | met against the limit, the 3.4 mV target open |
| R6 | The output's drive is not shown: the plan calls the bridge class AB with several times its quiescent current on demand, and the planned +-100 uA range needs at least 100 uA; no bench showed the peak current or the recovery from it | medium | The X common-mode loop holds the higher X node at a replica's level, so the driving side is free (minimum-current class AB); mirrors 1:5.5 and steal devices W 1.2 keep the common-mode loop in range (docs/failures.md, 19, 21, 23) | bench drive: reach 186 uA at typ, 196 uA at slow_cold (row i_drive_min_ua met); recovery 85.7 to 100.3 us (row drive_recovery, 50 us): the lead zero's doublet into a resistive cell, not a windup; three attempts (docs/failures.md, 25, 26: 93.8, 82.2, 71.0 us, the last at 49.97 deg of resistive margin) | drive fixed; recovery out of reach with this compensation, printed unmet in signoff/pending |
| R7 | Two review tables and configurations that CI never runs: docs/review.md and doc/design_review.rst both held findings, neither with a severity; signoff/wip-*.toml and benches/probe.sp sat in the tree and ran nowhere | low | This table, with severities, holds every finding; doc/design_review.rst folded in (S1, S2 below) and removed; signoff/wip-bias.toml, wip-dda.toml, wip-seq.toml and benches/probe.sp removed, and the .gitignore line that hid signoff/wip-*.toml (below) | this file; `git log` of the removal | fixed |

Unrun configurations (R7). signoff/wip-bias.toml, wip-dda.toml and wip-seq.toml were the first
cut's working subsets (bias and control, the DDA, the sequencer): every bench they name
(bias_start, ctl, dda_loop, seq_cosim, seq_reset, seq_flow) is also a bench of
signoff/odepot.toml with the same deck and post script, so CI already runs them at every corner;
they added no row of their own, and as configurations they included the locked limits without the
benches that those rows need, so `signoff run` on them could only fail. Removed, with the line
`signoff/wip-*.toml` of .gitignore, which hides any later one from `git status`. benches/probe.sp
prints the sense resistor's value (rs_kohm) at one operating point; no row reads it, and bench lin
already measures the readout's whole transimpedance (gain_kohm) at every corner, which is the
figure the resistor sets; the model bench (benches/model/) holds the transimpedance within the
window that the resistor's corners allow. Remove it.

## Review of the plan for the corners, the layout and the model (P)

| Id | Finding and failing case | Severity | Fix | Shown by | Status |
|---|---|---|---|---|---|
| P1 | The model's check could not fail: a model fitted to the readout sweep it is then compared on agrees within the transistors' nonlinearity (0.05 % FS) whatever its code; a shorted sense segment moves both alike | high | Parameters from block benches alone, the comparison against the whole circuit, a transimpedance row, and a planted fault that the blocks can't follow | bench model (parameters from block benches alone; the whole circuit's readout sweep into 100 kOhm), row model_agreement 0.026 to 0.276 % FS over five corners; row readout_transimpedance 71.13 to 87.91 kOhm in the 70.9 to 88.1 window; fault model_dda_on_re (the DDA reading RE, not CE): 50.6 % and 119.2 kOhm at typ (the patched copy run alone), caught by the faults check | fixed |
| P2 | The open-RE run could not fail: "CE and WE within the rails" holds for any CMOS output, while DR6's hazard is the voltage across the cell | high | Bound \| rows re_open_cell_voltage, re_open_interface (dummy cell) and re_open_low_cell_voltage, re_open_low_current (2 kOhm cell), bound 1.5 V (the command range and half again: the clamp sets none) | the rows can fail and do: 2.3 to 2.8 V into the dummy cell (signoff/pending); the 2 kOhm cell's voltage and current met at every corner (commit d778111) | the RE-open row | the rows built; the dummy cell's misses pending after three attempts (docs/failures.md, 62) |
| P3 | The cures for the tail fought the resistive cell: a crossover raised fivefold into the dummy cell raises the flat loop gain into 100 kOhm toward the output pole (R2, R3) | medium | Pin the plant's pole, track it with the zero, bound the crossover by the resistive margin (architecture.md, phase-margin budget) | loop, loop_res, disturb and wake at five corners on the final design: the crossover into the dummy cell stayed near 25 to 35 kHz, the resistive-cell loop rolls off through 0.3 pF across Rz (docs/failures.md, 22): both margins met, settle at most 82.5 us | fixed |
| P4 | The layout could not start before the topology froze: items that change the CA's output stage would break hand-written wires after they land | low | One owner of the CA's netlist; the layout draws what stands first (OTA, pair arrays, resistor and MIM arrays, plumbing), the CA's wiring after the freeze | scripts/layout_core.py reads every size from ip/*.spice; four CA redesigns (R1 to R6) drew and passed DRC and LVS without an edit (signoff/odepot_core.toml, SIGNOFF PASS on the circuit of commit 8637a50) | fixed; every row of signoff/odepot.toml now runs on the drawn core's extraction (F1) |
| P5 | READY could come after 100 us with no row failing: a count of the slowest settle plus 20 % from diff_rel puts READY near 112 us for an 80 us settle; only the settle was judged | medium | A project row holding EN to READY (t_ready_us) within 100 us at every corner | bench wake prints t_ready_us; row t_ready (at most 100 us): 96.2 us at every corner with the count of 80 cycles by the rule | fixed |

## Review of the drawn IP against real electrodes (E)

One reviewer's findings on the IP with its core drawn, from copies of the project's benches with
one cell or stimulus changed (schematic, `signoff sim`; ../shared/design-review.md gives each case
in full). The rows give the case as found, the fix the review asks and, in the last column, what was done. Not rerun
here on the extracted core, except where a row of this project's runs says so.

| # | Failing case | Severity | Fix | Run or test | Status |
|---|---|---|---|---|---|
| E1 | The differential loop is compensated for one double layer: the dummy cell with 100 nF instead of 1 nF gives pm_differential 14.8 deg at typ (14.1 at fast, 15.6 at slow), and a 20 mV step overshoots 67 % and rings at 1.1 kHz for milliseconds | high | A compensation whose margin does not rest on the cell's pole, over a stated double-layer range | the reviewer's copy of bench loop with CDL 100 nF (schematic); now the rows pm_differential_cells, step_cells_overshoot and step_cells_ringing (benches loop_cells and step_cells, cells dl100n and dl1u, every corner, extracted; docs/benches.md, 4.1), pending; CI of commit 5655df0 (clean clone, extracted): dl100n 10.6 to 15.6 deg, dl1u 4.1 to 19.9 deg | open: out of reach with a linear compensation of this loop that keeps the dummy's wake-up (docs/loops.md, sections 3 and 4: three attempts, best 38.7 deg into dl100n with the dummy then at 17.4 deg; docs/failures.md, 71); the IP states a range of some 5 to 6 nF on 10 kOhm (datasheet 6.7); rows pending |
| E2 | A resistive reference electrode collapses the common-mode loop: 100 kOhm in series with RE, 100 kOhm cell, fast, +1 V: pm_common_mode 13.8 deg at 787 kHz (50.8 without), ringing decrement 75.8 % | high | A common-mode crossover below the pole of the RE resistance and the RE pin's capacitance, or a lower-capacitance RE input | the reviewer's copy of bench loop_res with 100 kOhm in the RE lead (schematic); now the row pm_common_mode_cells (bench loop_cells, cells re100k_dummy and re100k_res, every corner, extracted; docs/benches.md, 4.1), pending; CI of commit 5655df0 (clean clone, extracted), bench loop_cells | fixed: the common-mode OTA's lead 150 kOhm with 10 pF (docs/failures.md, 70); the common-mode margin into the re100k cells at least 48.1 deg where read (slow_cold, -1 V), 67.3 deg into re100k_res at fast, +1 V; the RE pin's capacitance it holds is some 2 to 3 pF (C2) |
| E3 | The readout goes silent when CE is polarised: a source in series with CE, -5 uA, slow_cold: error 69 nA at AGND + 0.35 V, 345 nA at 1.95 V, zero from 2.45 V, with the potential held | high | A sense input whose range covers the CA's output range | the reviewer's copy of bench lin with a source in series with CE (schematic) | open |
| E4 | The offset sigma misses at the corners: 4.56 mV at slow_cold, -1 V (13 of 30 samples beyond 3 mV), 3.88 mV at fast_hot_low, +1 V; the row judges typ alone | high | More gm1 for its current (an input scheme whose pairs see no large differential voltage), the sigma shown at every corner | the reviewer's dc_point runs with 30 samples at slow_cold and fast_hot_low (schematic); at typ, extracted: 3.61 mV at +1 V (CI of commit b85c1f7); now the row error_sigma_corners (every corner, extracted; docs/benches.md, 4.1), pending; row error_sigma_corners in the CI of commit a7a28d9 (clean clone, extracted) | fixed: the common-mode OTA's tails W 10 L 20 (commit 6d3f72b; docs/failures.md, 87, with the offset of each group of devices and the larger devices tried): 3.86 mV at slow_cold, -1 V at worst, every one of the 15 points under 4 mV (signoff sim dc_point, 30 samples, extracted, run folder build/signoff/x_sig, and row error_sigma_corners in the clean-clone CI of commit b873cd7; was 4.90 mV); the undegenerated input stage (docs/failures.md, 72: 1.4 mV at +-1 V) broke the wake rows and was not adopted |
| E5 | Into the 100 kOhm cell READY comes early, after a kick: at fast READY rises with the potential 8.0 mV off (within 2 mV at 143 us); the common-mode slot puts +94.8 and -49.5 mV on the cell | medium | A quiet common-mode start and a loop that settles into any cell; the wake rows into the resistive cell too | the reviewer's copy of bench wake into the resistive cell (schematic) | open; the dummy cell's common-mode start made quiet (docs/failures.md, 93) |
| E6 | Budgets beyond typ: supply 93 to 157 uA over the commands at fast_hot_low (143 to 173 uA over 30 samples at +1 V; the row is typ only); the CA's own potential noise 29.4 uV rms from 1 Hz to 1 kHz | medium | The bridge's quiescent current held when an input half turns off; less degeneration | the reviewer's runs (schematic); now the rows supply_current_active_all (bench hold_supply, every corner and command) and noise_ca (bench noise_ca), extracted (docs/benches.md, 4.1), pending; CI of commit 5655df0 (clean clone, extracted), benches hold_supply and noise_ca | open: the stage of docs/failures.md, 72 held 105 to 107 uA at fast_hot_low and 18.6 uV at +-1 V; 159.7 uA at fast_hot_low, +1 V and 28.9 uV at typ (CI of commit 96f9bb6); rows pending. Causes found (docs/failures.md, 88 and 89): the noise is the top folding sources' flicker and the degenerated stage's resistors (some 9 to 10 uV alone: out of reach of this stage); the supply is the X loop's offset when the PMOS halves' tails go into triode at +1 V (more X-loop gain: 139.6 uA but disturb 42 to 63 %, schematic) |
| E7 | The CA takes 0.717 mm2, 55 % of it empty beside short rows; one unfolded device (W 18 L 140) sets the width, routing takes 45 % of the height | low | Fold long devices, rows side by side, fewer MOhm (0.2 to 0.25 mm2 within reach) | scripts/layout_core.py's drawing, CA 960.5 x 747.0 um (signoff/odepot_core.toml); signoff/odepot_core.toml, SIGNOFF PASS in the CI of commit 5655df0 | fixed: the compact floorplan (scripts/layout_core.py: units side by side in bands, serpentine resistors, shared channel tracks), CA 469.0 x 457.0 um (0.214 mm2), core 0.316 mm2; DRC, LVS and the layout rules clean |

## Review of the compensation for the electrode family (C)

One fresh reviewer, given the specification, the statement of the work asked for and the plan (docs/loops.md and a
summary of the design), worked the family through the IP at the worst corners on the extracted
core of commit 1373347 (the CA as before, the common-mode OTA with its new lead, the compact
floorplan), with the project's benches and copies of them with one thing changed (trial decks,
not committed). What it found sound: the family's margins at fast, fast_hot_low and slow_cold are
at least 45 deg into dummy, res, low and the re100k cells (but C2 and C3), dl100n (10.6 to
15.6 deg) and dl1u (4.0 to 19.9 deg) unmet as the plan says; steps into res and re100k settle
without overshoot in 67 to 73 us at +-1 V. Not run by it: slow and typ, steps and wake-up into
dl100n, dl1u and low, hold_supply, noise_ca, the sigma rows.

| # | Failing case | Severity | Fix | Run or test | Status |
|---|---|---|---|---|---|
| C1 | Waking into the resistive cells misses the wake-up rows: into res and re100k_res at fast, READY at 96.2 us with the potential 8.3 mV short of 0.5 V, 4.6 mV off 20 us later, within 2 mV at 144 us; the common-mode slot puts 111.6 mV on res and -398.9 mV on re100k_res (RE slewing from 2.0 to 0.65 V); 1.5 mV into the dummy | high | Wake rows on the family; a common-mode slot that puts no potential on any cell; the lead's tail cured before READY | the reviewer's copy of bench wake with the cell from cell_family.spice, fast, extracted | open (E5: the modes' work) |
| C2 | With 10 pF on the RE pin behind 100 kOhm (pad, ESD, wiring), the common-mode margin falls: re100k_dummy 36.3 deg at fast_hot_low, -1 V (54.5 at 2 pF), 39.0 at slow_cold, -1 V, 48.9 at fast, +1 V; re100k_res 57.1 deg at fast, +1 V | medium | A family cell with 10 pF on RE in the rows, the largest RE capacitance stated; a lower crossover at -1 V and slow_cold, or an RE buffer | the reviewer's copy of bench loop_cells with the RE pad's capacitance a parameter, extracted | open; the datasheet states the 2 pF of the family |
| C3 | No bench reads gain margin: the common-mode loop into re100k_res has 71.4 deg of phase margin but reaches -180 deg near 0.8 MHz with about 11 dB of gain margin at fast, +1 V; the differential loop into re100k_dummy about 17 dB | medium | The gain margin printed by benches/post/ca_loop.py and a row (at least 10 dB) | the reviewer's reading of loop_cells' tables (fast, fast_hot_low, slow_cold), extracted | open |
| C4 | The differential margin is read from one antiphase break of both outputs, not the return ratio of either output's path: breaking OUTP alone is refused at every point (T at -180 deg at DC, or its phase climbing to 200 to 223 deg), breaking OUTN alone reads -148.7 and -183.1 deg into the dummy at fast | medium | A break where both outputs' paths meet (inside the CA), or stability from closed-loop poles at every point; docs/loops.md to say why the antiphase T stands for the margin | the reviewer's copy of bench loop with one output broken, fast, extracted | open |
| C5 | The step rows run at 0 V only; at -1 V the ring at fast is three times larger: dummy 3.5 % overshoot, 15.3 % decrement at 39.5 kHz, re100k_dummy 2.5 and 14.0 % (limit 20 %); 0 at +1 V | low | step_cells at -1, 0 and +1 V | the reviewer's run of bench step_cells at +-1 V, fast, extracted | open: three commands triple the bench's share of CI (some 20 minutes more); the figures above are the record |
| C6 | docs/loops.md section 5 gave schematic trial figures as if they held extracted: at slow_cold, -1 V the common-mode margins read 4.5 to 5.3 deg lower extracted (dummy 60.4, re100k_dummy 55.7 deg), the crossover (65 to 75 kHz) is at the lead zero (71 kHz), not above it; the differential margin into re100k_res at fast, +1 V reads 53.4 deg, not 62.4; the res crossover at fast, -1 V 870 kHz, above section 3's 0.8 MHz | low | Restate from extracted runs, or label each figure | the reviewer's runs of loop_cells at slow_cold and fast, extracted | fixed: docs/loops.md section 6 gives the extracted figures of the run named there |
| C7 | Stale records: signoff/pending's disturb_ringing cited 21.8 % at fast, +1 V (7.45 % extracted now); docs/benches.md 4.1's family baseline is on commit 0895678 | low | Rerun and update | the reviewer's run of disturb at fast, extracted | fixed: pending and docs/benches.md from the run of the current design named there |

## Found in the project's own runs (F)

The findings of the project's own runs while the IP moved onto its drawn core's extraction. "The
extracted run": `signoff run signoff/odepot.toml` on commit 7561065 (every row at five corners,
the drawn core from the project's extraction, the other blocks from their schematics).

| # | Failing case | Severity | Fix | Run or test | Status |
|---|---|---|---|---|---|
| F1 | CI could not run the IP on the extracted core: on Magic's netlist one operating point took 117 s, a loop_res run more than 6 min, and a clean clone under a load of 11 to 12 ran 5082 s and failed (re_open_low at typ, -20 mV, stopped at signoff's 30 min; the met rows re_open_low_cell_voltage and re_open_low_current gave no value) | high | The project's extraction (scripts/merge_rppd.py: Magic's floating resistor-body nets removed exactly, resistor segments merged two a device; docs/failures.md, 66 and 67); records cut to what their figures read (wake 300 us, reset 340 us, re_open and re_open_low at 100 ns steps, re_open_low from the operating point; 68); CI runs the tests, the core's sign-off and the IP's side by side | docs/benches.md (the extraction against Magic's on dc, loop_res and wake; the bench-time table, longest run 167 s at typ); the extracted run: 947 s for all rows at five corners; CI of commit b85c1f7 in a clean clone with an empty HOME: green in 1088 s, every row extracted (SIGNOFF OPEN, 34 of 43, faults 3 of 3; the core SIGNOFF PASS) | fixed |
| F2 | A merged netlist can pass for an extraction while moving the figures: one device a resistor put the rppd model's whole body capacitance at its ends and read 84.7 deg against Magic's 76.7 (loop_res, typ, -1 V) | medium | Two segments a device; the comparison with Magic's netlist kept in docs/benches.md | docs/benches.md: margins within 0.07 deg of Magic's at typ and 0.015 deg at fast; tests/test_merge_rppd.py (known answers: merged length, capacitance moved by position, star-mesh values, refused input) | fixed |
| F3 | On the extracted core three benches stopped where the schematic ran: pd at slow, slow_cold and fast_hot_low ('timestep too small' at copy 3's enable edges: the locked row supply_current_powerdown gave no value), drive at fast_hot_low (no operating point), and the planted fault model_dda_on_re was not caught (the faulty circuit's readout sweep found no operating point at slow_cold, and a crash is no catch) | high | pd with trapezoidal integration; drive and lin with 1e15 Ohm to ground from every node (rshunt); each deck says why, and that the figures agree where both ran (docs/failures.md, 69) | the extracted run (the failures); `signoff sim` of pd at five corners, drive at typ, slow_cold and fast_hot_low, lin at five corners and the faulty lin at five corners with the changed decks (all gave values); CI of commit b85c1f7 in a clean clone: every run of pd, drive and the fault gave values, model_dda_on_re caught | fixed |
| F4 | A loop gain that turns once round read as a margin of 420 to 441 deg: the common-mode loop into dl100n and dl1u (differential loop closed), and both loops' T with the new input stage's first cut (372 to 423 deg) | high | phase_margin refuses a T whose phase passes +180 deg below a crossing; such a point gives no figure and fails | tests/test_meas.py; bench loop_cells (docs/failures.md, 72 and 80) | fixed (measurement); the circuit's side open with E1 |
| F5 | The differential loop's T from 0.1 Hz is negative at DC at fast and slow, -1 V (dummy, res and their re100k cells): a right-half-plane pole near 0.2 Hz with the loop open, which the locked loop bench, from 10 Hz, does not see | medium | Find the slow positive feedback (the output common mode and the mirrors' surplus are suspects, docs/failures.md, 72 (d)) | bench loop_cells, CI of commit 5655df0 (four points without a figure) | open |
| F6 | On the compact floorplan's extraction, operating points were lost: core_dc at slow (a singular matrix on a segment's net), one dc_point mismatch sample at typ, 0 V, and step_cells into dl1u at slow_cold | medium | rshunt in core_dc and dc_point (docs/failures.md, 79, 84); step_cells' point still open | signoff/odepot_core.toml and the CI of commit 5655df0; step_cells: the CI of commit 11cedc9 (the low cell's point lost at slow_cold instead) and `signoff sim step_cells` at 35 points (run folder step_rsh), then the CI of commit b873cd7 | fixed: step_cells sets its rshunt a cell, 1 TOhm into dl1u and 100 TOhm into the others; all 35 points give figures (docs/failures.md, 90) |
| F7 | Every bench ran on two threads: ngspice here links OpenMP and its num_threads defaults to 2, against the one thread a run that docs/benches.md states (a dc_point operating point: 5.3 s of CPU in 3.2 s) | low | `set num_threads=1` first in every deck's .control | a dc_point run by hand with both settings (same output); wake, disturb and loop at typ printing the same figures (run folders thr1a, thr1c against timing); docs/benches.md, section 2; docs/failures.md, 85 | fixed; the CI's length hardly fell (1711 s on commit b873cd7, 1715 s before) |
| F8 | Wake-up to -1 or +1 V took 97 to 182 us (limit 100), READY up to 17.5 mV off | high | Quiet common-mode start (docs/failures.md, 93); release ramp and Miller tail open (91) | bench release, row wake_time_ends | open, pending |
| F9 | 100-sample sigma 4.66 mV at slow_cold, -1 V; CMC at its floor once | high | OTA pair 250 kOhm, 0.2 uA mirror surplus, larger bottom folding sources (failures 95, 96) | CI of commit 96f9bb6 | fixed: 3.05 / 3.19 mV at slow_cold |
| F10 | Documents hid failing cases: slow-corner sigma "not measured", READY "within 2 mV" at every command, common-mode slot after 300 us of power-down (typ 6.14, fast 10.51 mV; limit 5) | medium | Stated where read | run wake_pd | fixed; slot open |

## Second design review of the plan (S)

Cases found by reading the plan and the specification, each checked with the shortest simulation
that showed it (formerly doc/design_review.rst).

| Id | Finding and failing case | Severity | Fix | Shown by | Status |
|---|---|---|---|---|---|
| S1 | No controlled crossover into the 100 kOhm cell: the lead zero cancels the dummy cell's pole, but the resistive cell has none, so the differential loop's gain stays flat above the zero and only the amplifier's parasitic poles bring it down; it crossed near 1 to 1.5 MHz, where the pads' pole (2 pF against 100 kOhm) sits | high | Bench loop_res breaks both loops into the resistive cell at every corner and command; project rows pm_differential_resistive and pm_common_mode_resistive (50 deg); C2 = 0.5 pF from each X node to VDD adds a pole above the zero | first cut: differential 50.5 to 82.7 deg except 36.5 deg at fast, -1 V; common mode 51.9 to 82.8 deg except 46.8 (typ) and 27.2 deg (fast) at -1 V, and no value at slow, -1 V, where the common-mode branch's return ratio starts at 178 deg (docs/failures.md, 15 and 16); with 0.3 pF across Rz and the X loop's feedforward (docs/failures.md, 22): differential 55.6 to 108.8 deg, common mode 50.8 to 76.0 deg at every corner and command (`signoff run`, schematic, commit 568e29d) | fixed, as R3 |
| S2 | The nonlinearity row passed when the cell never reached +-10 uA: a stage that clips at part of the range gives points that lie on the fitted line, so the fit alone reads linear | high | benches/post/meas.py (lin) gives no nl_pct_fs unless V(WE) - V(RE) follows the command within 3 mV over the whole +-1 V sweep and the cell current reaches +-9.9 uA at both ends; project row readout_potential_follows holds the potential error itself to 3 mV | tests tests/test_meas.py::test_lin_clipped_gives_no_nl and test_lin_potential_not_following_gives_no_nl; bench lin, row readout_potential_follows: it caught slow (7.8 mV near +1 V) before the folding stage got headroom; first cut 0.25 to 1.53 mV at the four corners, 39.4 mV at fast_hot_low conditions (crossings, R4) | met at the first cut's four corners; fast_hot_low is R4 |
