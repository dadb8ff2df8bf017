# Design failures: readout DDA (odepot_dda) and its loop bench

1. **Input pairs fully steered at full scale.** First cut: undegenerated pMOS pairs
   (40/4 um at 2 uA a side, gm/ID about 14) steer their whole tail current well before the
   200 mV that full scale puts across them (10 uA in 20 kOhm). dda_loop at typ showed the DDA's
   loop gain falling from 68 dB at AGND to 57 dB at AGND +- 0.8 V (open-loop 69 dB, under the
   70 dB asked at ss, 3.0 V), and the crossover falling from 500 to 134 kHz as the pairs' Gm
   collapsed. Fix: 75 kOhm rppd degeneration per leg (Gm = 1/(2 Rs + 2/gm), about 4.5 uS and
   within about 10% at 0.2 V) and, for gain, a first stage with a high-impedance load; loop
   gain then flat within 1.5 dB over the three levels.
2. **The nMOS mirror dominated the noise.** With the degenerated pairs (Gm 4.5 uS) a square
   4/4 um cascode mirror (gm about 40 uS) referred its flicker noise to the input nine times
   amplified: .noise at typ gave 57 uV rms at SP - SN over 1 Hz to 1 kHz, 40 uV of it from the
   two mirror devices. Fix: a long, narrow mirror (4/16 um, no cascode): 20 uV rms. The
   stretch goal (1.9 uV) stays unmet: the 160 um2 pMOS inputs alone give about 4 uV each.
3. **A long mirror without cascode lost gain at ss, 85 C.** With a 4/40 um mirror and the
   output nMOS at L = 4 um, Y (the output device's Vgs, 0.87 V) left the mirror's output
   device about 0.3 V from triode; at slow the DDA's loop gain fell to 55 dB (open-loop
   67 dB) and the output offset grew to -9 mV. Fix: mirror 4/16 um (lower Vdsat) and output
   nMOS L = 8 um (higher Vgs at Y): loop gain 68 dB at slow (open-loop about 80 dB).
4. **Follower margin at the low output level.** At OUT = AGND - 0.8 V the follower sources the
   divider's 1.3 uA, which starved its class-A nMOS (2.5 uA bias): 53.6 deg at typ. Fix:
   3 uA output bias and 1.5 pF Miller capacitor: 65 to 71 deg over the corners run.
5. **Bench: a loop inside one subcircuit can't be broken from a deck.** The divider and the
   follower sit inside odepot_dda, whose ports are fixed. Fix: ip/odepot_dda.spice holds three
   subcircuits (amplifier, follower, divider) and odepot_dda wires them; dda_loop wires the
   same parts with probes between them, and instantiates odepot_dda itself once to show
   the same output level (out_blk_mv = out_hi_mv). signoff includes a cell's whole file only
   when the deck instantiates the listed cell by name, so that fourth copy is also what
   brings the parts in.
