# Test cases written for this project

Small inputs of tests/test_meas.py (the other cases are generated inside the tests):
- dc_garbled.txt: a dc table with a letter O for a zero in one number; must fail.
- dc_short_line.txt: a dc table with a field missing on one line; must fail.
- dc_point_sweep.txt: vcmd, we, re at -1, 0, +1 V with signed errors -0.8, +0.3, +1.2 mV.

Generated at test time (never committed as layouts):
- make_rule_cases.py writes the small GDS cases of tests/test_rule_scripts.py, a passing and a
  failing one for each of the project's layout rules (scripts/rules/lu_b.py, wide_metal.py):
  LU.b along a row and diagonally from a tie's corner, each wide-metal spacing rule just inside and
  just outside its space, a run too short to count, and a narrow stub beside a wide line.
