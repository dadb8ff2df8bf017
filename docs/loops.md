# Loops: both loop gains with the electrode as a parameter

This page writes the differential and the common-mode loop gain with the cell as a parameter. It
finds what the family of benches/cells needs and says which compensation the IP uses and why.
Figures marked "trial" come from `signoff sim --schematic` runs of copies of the loop bench with
one cell or one component changed, in a scratch folder. They were not committed (the product
benches and their runs are named in docs/benches.md and the datasheet).

## 1. The loops

The CA drives WE from OUTP directly and CE from OUTN through the 20 kOhm sense resistor. It sums
the error e = (CMD - WE) + (RE - AGND) into its folding nodes X1, X2, which a Miller network turns
into the outputs. The common-mode OTA compares RE with AGND and moves both outputs through CMC.

Differential loop, with the cell's RE-to-WE impedance Z_RW, its solution resistance R_s and the
outputs' impedance Z_o each:

    T_d(s) = A(s) * beta_d(s)
    beta_d(s) = Z_RW / (Z_RW + R_s + R_sense + 2 Z_o) * 1 / (1 + s R_RE C_RE)
    A(s) = gm1 * Z_c(s) * H_o(s),   Z_c(s) = 1/(s C_z) + R_z || 1/(s C_p)

H_o holds the output stage's poles (above 1 MHz). Z_c has a flat band K = gm1 R_z between
f_z = 1/(2 pi R_z C_z) and f_2 = 1/(2 pi R_z C_p), and integrates on both sides of it. R_RE is a
resistance in series with the reference electrode, and C_RE the RE pin's capacitance (the pad's
2 pF, wiring and gates: some 2.3 pF).

Common-mode loop, with the OTA's transconductance gm_c and the gain G(s) from CMC to the
outputs' common mode:

    T_c(s) = gm_c * (R_zc + 1/(s C_zc)) * G(s) / (1 + s R_RE C_RE)

The cell barely enters T_c: a common-mode move of both outputs moves RE by the same amount
through any cell. Only R_RE C_RE does, and the load that the cell puts on the outputs.

## 2. The family

The table gives, for each cell of benches/cells, the differential feedback factor at low
frequency and the pole that the double layer makes with the series resistance. It uses
R_sense + 2 Z_o of about 32 kOhm at typ.

| Cell | R_s | Z_RW | beta_d at DC | Cell pole f_p | RE pole |
|---|---|---|---|---|---|
| dummy | 10 kOhm | 1 MOhm parallel 1 nF | 0.96 | 4.0 kHz | - |
| dl100n | 10 kOhm | 1 MOhm parallel 100 nF | 0.96 | 40 Hz | - |
| dl1u | 1 kOhm | 10 MOhm parallel 1 uF | 1.00 | 4.8 Hz | - |
| res | 10 kOhm | 100 kOhm | 0.70 | - | - |
| low | 1 kOhm | 1 kOhm | 0.029 | - | - |
| re100k (dummy, res) | as dummy, res | | as dummy, res | as dummy, res | 0.7 MHz (100 kOhm, 2.3 pF) |

## 3. What the differential loop needs

- A resistive cell crosses over where the CA integrates above the band: f_c = beta_0 K f_2. The
  res cell (beta_0 = 0.70) crosses highest. That crossover must stay below the output poles, and
  with 100 kOhm in the RE lead below the RE pole: some 0.8 MHz at fast, about 0.35 MHz with the
  RE pole.
- A capacitive cell whose pole lies below f_z is a double integrator between f_p and f_z. It
  crosses at f_c = K f_p, with a margin of about atan(f_c / f_z) less the lag of f_2. So 45 deg
  needs K f_p >= f_z.
- The dummy (f_z placed near its pole) crosses at about K f_p,dummy and needs f_2 >= 2 K f_p,dummy
  for some 60 deg.

Together: f_c,res = 0.7 K f_2 >= 1.4 K^2 f_p,dummy <= 0.8 MHz, so K <= 12. Then the lead zero
must sit at f_z <= K f_p: 470 Hz for dl100n, 58 Hz for dl1u.

That is where the cost lies. Below f_z the CA integrates, so after a step a resistive cell keeps a
slow part of relative size 1 / (1 + beta_0 K) that decays with a time constant near
1 / (2 pi f_z) (a pole-zero doublet). For f_z = 470 Hz and K = 12:

- the dummy keeps 8 % of a step for some 0.34 ms, so a 0.5 V wake-up is tens of mV off at 100 us
  (t_ready fails);
- the low cell keeps 74 %, because its loop then crosses near 0.2 kHz.

Today's lead (K about 7.5, f_z about 4.5 kHz) covers f_p >= f_z / K, about 0.6 kHz: some 6 nF on
the dummy's 10 kOhm. The bound is the loop's, not a matter of sizes. It holds while the CA drives
the cell's voltage through the sense resistor, the CA is linear and time-invariant, and the
dummy's wake-up stays within 100 us.

## 4. Three attempts on the double layers

Each attempt was run on the schematic with the trial copies of bench loop.

| Attempt | Change | dl100n | dummy | res |
|---|---|---|---|---|
| 1 | today's lead (R_z 3.5 MOhm, C_z 10 pF, C_p 0.3 pF) | 13.5 deg (typ, +1 V), 14.1 (fast, +1 V), 15.6 (slow_cold, -20 mV) | 61.6 (fast, +1 V) | 71.8 (fast, +1 V) |
| 2 | f_z / 3: C_z 30 pF | 23.8 (typ, +1 V), 26.4 (fast, -1 V) | 80.8 (typ, +1 V), 61.4 (fast, -1 V) | 56.7 (fast, -1 V) |
| 3 | K x 3: R_z 10.5 MOhm, C_p 0.1 pF | 34.8 (typ, +1 V), 38.7 (fast, -1 V) | 33.4 (typ, +1 V), 17.4 (fast, -1 V) | 43.7 (fast, -1 V) |

Attempts 2 and 3 move dl100n as section 3 predicts. Attempt 3 breaks the dummy's locked margin
and the res cell's row long before dl100n reaches 45 deg. dl1u, with its pole 8 times lower,
reads below 10 deg in all three. Other ways were weighed, not built:

- The benchtop stability network (a capacitor from the outputs to the CA's RE input, a resistor
  in the RE line) damps the cell's zeros only if its corner lies below the lowest cell pole. That
  is 30 Hz for dl100n: some 500 pF on chip, and a potential loop slower than the wake-up allows.
- Adding the sense resistor's voltage to the error (a lead that scales with C_dl, since
  i = C_dl dV/dt) puts the same resistance, uncompensated, in series with the cell. At DC the
  res cell is then off by tens of mV at 10 uA, and the low cell holds a third of its command.
  High-passed, it leaves a slow tail of that size.
- A double-layer range set by the chip (a pin or register that switches C_z) would trade the
  wake-up for the range. For 100 nF it needs C_z near 150 pF a side.

So the IP keeps the dummy's lead and states its range. dl100n and dl1u stay in signoff/pending
with these three attempts, and their best figures are printed.

## 5. The common-mode loop and the reference electrode

E2's case was 100 kOhm in the RE lead into the res cell: pm_common_mode 13.8 deg at fast, +1 V.
The OTA's lead resistor R_zc sets the gain above its zero, and so the crossover where the outputs
are stiffest (fast, +1 V: 0.8 MHz before). The loop gain from CMC to the outputs moves some four
to five times between slow_cold, -1 V and fast, +1 V, so one R_zc sets both ends. Trial runs
(schematic):

| R_zc, C_zc | fast, +1 V: dummy / res / re100k_res / re100k_dummy | slow_cold, -1 V: same cells |
|---|---|---|
| 450 kOhm, 10 pF (before) | 64.4 / 50.8 / 13.8 / 35.3 deg | 79.2 / 76.0 / 57.4 / 68.3 deg |
| 150 kOhm, 10 pF (the IP) | 85.8 / 76.3 / 54.4 / - | 55.2 / 63.8 / 61.0 / 50.0 |
| 150 kOhm, 15 pF | 94.0 / 83.7 / 61.6 / 79.8 | 64.9 / 73.4 / 70.9 / 60.3 |

15 pF kept the zero (71 kHz) under the slowest crossover and read higher, but in the whole IP the
release of 0.5 V then overshot 12.1 to 12.6 % at slow_cold (wake_overshoot, max 10; extracted),
against 0.23 % with 10 pF (docs/failures.md, 70). The IP keeps 150 kOhm with 10 pF (zero
106 kHz). The differential loop into re100k_res recovers as well (28.0 deg before at fast, +1 V,
schematic): its low margin came from the common-mode loop's ring through RE, not from the RE pole
alone.

The family's RE cells hold the RE pad's 2 pF. With 10 pF on the RE pin behind 100 kOhm the
common-mode margin falls to 36.3 to 48.9 deg at fast_hot_low, slow_cold and fast (the review's
finding C2, with the lead of 15 pF): the IP's RE range is 100 kOhm with some 2 to 3 pF.

## 6. On the extracted core

The figures above are schematic trials. A fresh review (docs/review.md, C6) found them 4.5 to
5.3 deg above the extracted core's at slow_cold, -1 V; the run named below gives the extracted
figures of the IP as it stands.

The clean-clone CI of commit 5655df0 (`signoff run signoff/odepot.toml`, extracted core, bench
loop_cells from 0.1 Hz, five corners, -1 and +1 V) gives the least margin of each loop into each
cell, and where:

| Cell | Differential, least | Common mode, least | Points without a figure |
|---|---|---|---|
| dummy | 62.1 deg (typ, -1 V) | 53.3 deg (slow_cold, -1 V) | fast, -1 V |
| dl100n | 10.6 deg (slow_cold, -1 V) | 53.0 deg (slow_cold, -1 V) | six (the common-mode T turns once round) |
| dl1u | 4.1 deg (slow_cold, -1 V) | 54.9 deg (slow_cold, -1 V) | six (likewise) |
| res | 57.3 deg (fast, -1 V) | 59.0 deg (fast_hot_low, -1 V) | slow, -1 V |
| low (+-20 mV) | 101.5 deg (slow, -1 V) | 57.8 deg (fast_hot_low, -1 V) | none |
| re100k_dummy | 62.0 deg (typ, -1 V) | 48.1 deg (slow_cold, -1 V) | fast, -1 V |
| re100k_res | 51.9 deg (fast, +1 V) | 55.6 deg (fast_hot_low, -1 V) | slow, -1 V |

The four single points without a figure in the dummy, res and re100k cells are the differential
loop's T read negative at DC from 0.1 Hz (docs/failures.md, 81; the locked loop bench, from
10 Hz, reads 54.6 deg into the dummy at fast, -1 V). The res cell's crossover reaches 870 kHz at
fast, -1 V (the review's run), above section 3's round 0.8 MHz. In the time domain the same run
reads disturb's ring at 34.1 % at typ, -1 V (21.8 % at worst before the common-mode lead
changed): the RE step's differential response rings near the common-mode crossover at -1 V,
which the loop-gain margins (67 deg there on the schematic) do not show; the review's C4 asks why
one antiphase break stands for both loops.
