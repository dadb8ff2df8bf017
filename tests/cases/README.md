# Test cases written for this project

Small inputs of tests/test_meas.py (the other cases are generated inside the tests):
- dc_garbled.txt: a dc table with a letter O for a zero in one number; must fail.
- dc_short_line.txt: a dc table with a field missing on one line; must fail.
- dc_point_sweep.txt: vcmd, we, re at -1, 0, +1 V with signed errors -0.8, +0.3, +1.2 mV.
