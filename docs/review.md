# Review table

Each finding of the design review of the plan (shared design-review.md), with the run or test
that shows it handled, or what still owes it. Figures are from the schematic, from
`signoff run signoff/odepot.toml` on 2026-12-24 unless another run is named.

| Finding | Handled by | Shown by | Status |
|---|---|---|---|
| DR1 loops fought through the cell | CA sums (CMD - AGND) - (WE - RE) with two matched complementary pairs (ip/odepot_ca.spice): a common-mode move cancels inside one pair | bench loop: both loops broken in turn at every corner and vcmd -1/0/+1, differential 64.9 to 80.2 deg, common mode 51.6 to 78.2 deg; bench wake settles at every corner (55.3 to 97.9 us) | met |
| DR2 readout overrange at slow | DDA gain 4 (odepot_dda) | bench lin at slow and slow_cold: 87.9 and 86.7 kOhm, current reaches +-10.0 uA; nonlinearity 0.042 % at slow, 0.047 % at slow_cold; potential within 1.6 mV over the sweep (row readout_potential_follows) | met |
| DR3 sign of the common-mode loop | rising CMC raises both outputs (odepot_ca, odepot_cmota), written in both files | bench dc prints re_err_max_mv; RE follows AGND at every corner, and the potential error is 0.30 to 1.46 mV (row error_systematic met) | met |
| DR4 overdrive and windup at release | the release ramps the command (odepot_sw: 600 kOhm and 10 pF, 6 us); CMC clamped in odepot_cmota; project row wake_overshoot (10 %) | overshoot 0.02 to 7.9 % at every corner (bench wake); the run at -1 V is not built yet | met at +0.5 V; -1 V run owed (signoff/pending, reset_run) |
| DR5 loops closed on a drifted cell | odepot_sw parks WE and CE at AGND through 10 kOhm while RUN is low | bench wake prints cm_slot_cell_mv; project row cm_slot_cell_potential (5 mV): 1.43 to 2.74 mV | met |
| DR6 open RE put the supply across the cell | CMC clamp in odepot_cmota bounds the steal current | no run with RE open yet; the fault detector is the first mode beyond the specification | owed (signoff/pending, electrode_fault) |
| DR7 reset skipped the ordered power-down | parking through 10 kOhm (odepot_sw); RST_N asynchronous in rtl/odepot_seq.sv | reset test seq_reset (0 unknown outputs); no wake run with reset at -1 V yet | owed (signoff/pending, reset_run) |
| DR8 shifters undefined without VDDD | odepot_ctl forces BIAS, RUN and REL low while VDDD is absent | bench ctl: 0 wrong levels over 39 checks (project row control_levels); bench pd copies with VDDD never present and lost after operation: at most 2.54 nA at 85 C (row powerdown_vddd_absent) | met |
| DR9 settling slot ignored the cell's pole | Miller lead zero near the cell's pole as the bridge drives it (4.1 kHz); crossovers 15 to 35 kHz, common mode 220 to 850 kHz | bench loop crossovers; bench wake 55.3 to 97.9 us at every corner; READY after 80 cycles (the plan's 'slowest settle plus 20%' would be 95: signoff/pending, ready_count) | met, READY count open |
| DR10 divider loaded AGND | the DDA's divider returns to its own AGND follower | bench lin prints agnd_pin_ua: at most 1.7 pA (slow); project row agnd_pin_current (0.1 uA) | met |
| DR11 sigma of a magnitude | dc_point prints the signed error | test test_dc_point_signed_sigma (tests/test_meas.py) holds a known mixed-sign set | met |
| DR12 slots ruled out the 50 us stretch | slots of 6 and 8 cycles (rtl/odepot_seq.sv); bias start-up 0.08 to 0.22 us | bench seq_cosim: release at 16.2 us; wake 55.3 us at typ, stretch row (50 us) missed at every corner | stretch missed (printed) |
