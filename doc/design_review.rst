Second design review of the plan: cases that held
=================================================

Cases found by reading the plan and the specification, each checked here with the shortest
simulation that shows it. Figures are from the schematic (`signoff run signoff/odepot.toml`, or
`signoff sim` of the bench named).

Case 1: no controlled crossover into the 100 kOhm cell
------------------------------------------------------

The lead zero cancels the dummy cell's pole, but the resistive cell has none, so the differential
loop's gain stays flat above the zero and only the amplifier's parasitic poles bring it down. It
held: the loop into the resistive cell crosses near 1 to 1.5 MHz, where the output pads' pole
(2 pF against the cell's 100 kOhm) sits.

What was done: the bench ``loop_res`` breaks both loops into the resistive cell at every corner
and at commands -1, 0 and +1 V, and the project's rows ``pm_differential_resistive`` and
``pm_common_mode_resistive`` hold both margins to 50 degrees. The compensation now includes a
pole above the zero (0.5 pF from each X node to VDD) beside the Miller lead zero. The differential
margin is 50.5 to 82.7 degrees except at fast, vcmd = -1 V (36.5 degrees); the common-mode margin
into the resistive cell is 46.8 and 27.2 degrees at -1 V (typ, fast), and at slow, -1 V, the
common-mode branch's return ratio is negative at 10 Hz, so no single-break margin is given there.
The case stays open and is listed in ``signoff/pending``.

Case 2: the nonlinearity row passes when the cell never reaches +-10 uA
-----------------------------------------------------------------------

A stage that clips at part of the range gives points that lie on the fitted line, so the fit
alone reads linear. It held for the plan's measurement.

What was done: ``benches/post/lin.py`` gives no ``nl_pct_fs`` unless V(WE) - V(RE) follows the
command within 3 mV over the whole +-1 V sweep and the cell current reaches +-9.9 uA at both
ends; a test feeds it a case clipped at -5 uA and one whose potential strays, and both give no
value. The project's row ``readout_potential_follows`` holds the potential error itself to 3 mV.
It first caught the slow corner (7.8 mV near +1 V, no nonlinearity figure); after the folding
stage was given headroom the potential stays within 1.6 mV at every corner and both rows are met.
