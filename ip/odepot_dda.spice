* ------------------------------------------------------------------------------
* odepot_dda: readout differential difference amplifier (DDA), gain 4
* ------------------------------------------------------------------------------
* Gain G = 1 + R2/R1 = 4.
*
*   OUT - FOOT = G * (V(SP) - V(SN)),  FOOT = follower of REF (AGND)
*
* Pair A (SP, SN) senses the 20 kOhm sense resistor; pair B (FOOT, TAP) senses the
* rppd divider OUT -R2- TAP -R1- FOOT. Both pairs are pMOS (flicker noise, input range
* around AGND) and sum into one nMOS mirror; a Miller-compensated nMOS common-source
* stage drives OUT (5 pF next stage). The divider's foot returns to an on-chip unity
* follower of REF, so REF sees gates only (no DC current through the bench's 1 kOhm).
*
* Bias: IB is sunk (2 uA) by odepot_bias; MB, a diode-connected pMOS from VDD, sets the
* gate line IB; every pMOS current source mirrors it, the nMOS mirrors bias themselves.
* Currents (design): IB 2 + pair A 4 + pair B 4 + output 12 = 22 uA; follower 1 + 3 = 4 uA
* (a hand transient at ff, 3.6 V, 85 C drew 26 uA from VDD, IB included).
*
* RUN low (RUNB high): IB is pulled to VDD (every pMOS source off), the nMOS mirror and
* stage-2 gates are pulled to VSS, and OUT is held at VSS (so is FOOT, through the divider).
* The three parts are subcircuits so that the loop bench can break each loop between them;
* odepot_dda below is the only wiring of them that the IP uses.

* ---------------------------------------------------------------------------------------
* The DDA amplifier. Pair A: INP (SP) and INN (SN). Pair B: FP (FOOT) and FN (TAP).
* Balance: I(INP)+I(FP) = I(INN)+I(FN)  ->  V(INP)-V(INN) = V(FN)-V(FP).
* Each pair is degenerated (75 kOhm rppd per leg, 0.15 V drop) so that it stays linear to
* 200 mV differential: Gm = 1/(2 Rs + 2/gm) = 4.5 uS, within about 10% at 0.2 V.
* The nMOS mirror is long (L = 16 um) for gain and low noise.
.subckt odepot_dda_amp VDD VSS INP INN FP FN OUT IB RUN RUNB
* bias: diode at the IB pin (2 uA sunk); W/L 5/3 per unit, weak-moderate inversion, so the
* tails keep saturation with 0.15 V across them at 3.0 V, inputs at AGND + 0.3 V
XMB   IB   IB   VDD VDD sg13_hv_pmos w=5u  l=3u ng=1
* MOFF pulls IB (the pMOS gate line) to VDD in power-down (small: leakage only)
XMOFF IB   RUN  VDD VDD sg13_hv_pmos w=1u  l=0.4u ng=1
* tails: 2 units each = 4 uA per pair
XTA   SA   IB   VDD VDD sg13_hv_pmos w=10u l=3u ng=2
XTB   SB   IB   VDD VDD sg13_hv_pmos w=10u l=3u ng=2
* pair A: 40/4 um (160 um2: sigma(dVT) 0.36 mV; flicker), 2 uA each, gm/ID about 14;
* RA1/RA2 75 kOhm rppd (w 0.5 um, 2 x 73 um) degenerate it
XRA1  SA   SA1  VDD rppd w=0.5u l=73u b=1
XRA2  SA   SA2  VDD rppd w=0.5u l=73u b=1
XA1   Y    INP  SA1 SA1 sg13_hv_pmos w=40u l=4u ng=4
XA2   X    INN  SA2 SA2 sg13_hv_pmos w=40u l=4u ng=4
* pair B: same as pair A (equal Gm: the gain is set by the divider alone)
XRB1  SB   SB1  VDD rppd w=0.5u l=73u b=1
XRB2  SB   SB2  VDD rppd w=0.5u l=73u b=1
XB1   Y    FP   SB1 SB1 sg13_hv_pmos w=40u l=4u ng=4
XB2   X    FN   SB2 SB2 sg13_hv_pmos w=40u l=4u ng=4
* nMOS mirror, 4 uA a side: long and narrow (W/L 0.25, 64 um2) so that its gm and its
* flicker noise stay small against the degenerated pairs' Gm (docs/failures.md, 41);
* L = 16 um gives the first stage its gain without a cascode
XN1   X    X    VSS VSS sg13_hv_nmos w=4u  l=16u ng=1
XN2   Y    X    VSS VSS sg13_hv_nmos w=4u  l=16u ng=1
* output stage: nMOS, 12 uA, L = 8 um so that Y (its Vgs) keeps the mirror's output device
* 0.3 V out of triode at ss 85 C (docs/failures.md, 42)
XN3   OUT  Y    VSS VSS sg13_hv_nmos w=12u l=8u ng=2
* pMOS source 6 units = 12 uA: 2.2 V/us into 5.5 pF; 0.6 V from VDD at AGND + 0.9 V
XP3   OUT  IB   VDD VDD sg13_hv_pmos w=30u l=3u ng=6
* Miller compensation: Cc 0.8 pF MIM with feedback 1/4 puts the crossover near
* 0.25 Gm / (2 pi Cc) = 0.4 MHz, below the mirror pole and the output pole gm3 / 5 pF;
* RZ about 10 kOhm (rppd) against the right-half-plane zero
XRZ   Y    YZ   VSS rppd w=1u l=19u b=1
XCC   YZ   OUT  cap_cmim w=23u l=23u
* power-down: mirror and stage-2 gates to VSS; OUT held at VSS (minimum devices)
XOX   X    RUNB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XOY   Y    RUNB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XOO   OUT  RUNB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* estimated wire loads
XWX   X    VSS  cparasitic c=10f
XWY   Y    VSS  cparasitic c=10f
XWO   OUT  VSS  cparasitic c=30f
.ends odepot_dda_amp

* ---------------------------------------------------------------------------------------
* Unity follower of REF driving the divider's foot: two-stage, class-A output sinking up
* to 3 uA (the divider carries at most 0.88 V / 600 kOhm = 1.5 uA).
* INP = REF, INN = its own output (closed in odepot_dda; the loop bench breaks it there).
.subckt odepot_dda_fol VDD VSS INP INN OUT IB RUNB
* tail 1 uA (half a bias unit)
XT    S    IB   VDD VDD sg13_hv_pmos w=2.5u l=3u ng=1
* pair 0.5 uA each, 20/2: sigma(dVT) 1 mV (adds 1 mV at IOUT, not multiplied by G)
XP1   Y    INP  S   S   sg13_hv_pmos w=20u l=2u ng=2
XP2   X    INN  S   S   sg13_hv_pmos w=20u l=2u ng=2
* nMOS mirror, 0.5 uA each, long for gain
XN1   X    X    VSS VSS sg13_hv_nmos w=2u  l=4u ng=1
XN2   Y    X    VSS VSS sg13_hv_nmos w=2u  l=4u ng=1
* output: nMOS 6x the mirror (3 uA), pMOS source 3 uA (1.5 units): at OUT = AGND - 0.9 V
* the divider takes 1.5 uA and the nMOS keeps 1.5 uA (its gm sets the output pole)
XN3   OUT  Y    VSS VSS sg13_hv_nmos w=12u l=4u ng=2
XP3   OUT  IB   VDD VDD sg13_hv_pmos w=7.5u l=3u ng=1
* Miller: 1.5 pF MIM and about 20 kOhm rppd; unity feedback, crossover near 1 MHz
XRZ   Y    YZ   VSS rppd w=1u l=38u b=1
XCC   YZ   OUT  cap_cmim w=32u l=32u
* power-down
XOX   X    RUNB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XOY   Y    RUNB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XWX   X    VSS  cparasitic c=5f
XWY   Y    VSS  cparasitic c=5f
XWO   OUT  VSS  cparasitic c=20f
.ends odepot_dda_fol

* ---------------------------------------------------------------------------------------
* Divider OUT -R2- TAP -R1- FOOT from four equal rppd units (about 150 kOhm each,
* w 0.5 um, 4 legs of 73 um): R1 = 1 unit, R2 = 3 units, G = 4 set by a ratio of units.
* 600 kOhm total: 1.5 uA at 0.88 V; tap noise R1||R2 = 112 kOhm, 43 nV/rtHz.
.subckt odepot_dda_div OUT TAP FOOT VSS
XR1   TAP  FOOT VSS rppd w=0.5u l=73u b=3
XR2a  OUT  t1   VSS rppd w=0.5u l=73u b=3
XR2b  t1   t2   VSS rppd w=0.5u l=73u b=3
XR2c  t2   TAP  VSS rppd w=0.5u l=73u b=3
XWT   TAP  VSS  cparasitic c=10f
XWF   FOOT VSS  cparasitic c=10f
.ends odepot_dda_div

* ---------------------------------------------------------------------------------------
.subckt odepot_dda VDD VSS SP SN REF OUT IB RUN RUNB
XAMP  VDD VSS SP SN FOOT TAP OUT IB RUN RUNB odepot_dda_amp
XFOL  VDD VSS REF FOOT FOOT IB RUNB odepot_dda_fol
XDIV  OUT TAP FOOT VSS odepot_dda_div
.ends odepot_dda
