* ------------------------------------------------------------------------------
* odepot_sw: command switch and electrode parking switches
* ------------------------------------------------------------------------------
* Ports: VDD VSS VCMD AGND CMD WE CE REL RELB RUN RUNB
*   CMD = REL ? VCMD : AGND   (hv transmission gates; CMD only drives the CA's input gates, so
*                             the gates' resistance carries no DC current and makes no error),
*                             through a 6 us RC that ramps the released command
*   WE, CE parked at AGND while RUN is low, each through 10 kOhm of rppd in series with its gate
*   (the gates driven through an RC of 0.5 us, so that they close slowly):
*   the double layer is discharged at no more than about 100 uA (1 V across the two parking paths
*   and the cell's 10 kOhm), and nothing floats or drifts in power-down (design review DR5, DR7).
* Gate sizes: W 2 / L 0.5 (n) and W 4 / L 0.4 (p): a few kOhm on, against gate loads of tens of fF
* (CMD) or 10 kOhm in series (parking); the off-state leakage at 85 C is some pA each.

.subckt odepot_sw VDD VSS VCMD AGND CMD WE CE REL RELB RUN RUNB
* command released: VCMD -> CMDS while REL is high
XMC1N VCMD REL  CMDS VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMC1P VCMD RELB CMDS VDD sg13_hv_pmos w=4u l=0.4u ng=1
* command held: AGND -> CMDS while REL is low
XMC2N AGND RELB CMDS VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMC2P AGND REL  CMDS VDD sg13_hv_pmos w=4u l=0.4u ng=1
* release ramp (design review DR4): CMDS -> 600 kOhm rppd (w 0.5 l 1150) -> CMD, 10 pF MIM from
* CMD to AGND: the released step reaches the CA as an exponential of 6 us, so the double layer
* charges at some tens of uA instead of whatever the outputs' rails allow, and nothing winds up.
* CMD drives gates only: no DC current, no error; kT/C of 10 pF is 20 uV rms.
XRCMD CMDS CMD  VSS rppd w=0.5u l=1150u b=0 m=1
XCCMD CMD  AGND cap_cmim w=82u l=82u
* parking WE: WE -- 10 kOhm -- gate -- AGND while RUN is low (rppd w 1 l 38: 38 sq)
XRPW  WE   NPW  VSS rppd w=1u l=38u b=0 m=1
XMPWN NPW  PKN  AGND VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMPWP NPW  PKP  AGND VDD sg13_hv_pmos w=4u l=0.4u ng=1
* parking CE
XRPC  CE   NPC  VSS rppd w=1u l=38u b=0 m=1
XMPCN NPC  PKN  AGND VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMPCP NPC  PKP  AGND VDD sg13_hv_pmos w=4u l=0.4u ng=1
* the parking gates close slowly (design review DR7; docs/failures.md, 61): a switch that closed
* before the cell's 10 kOhm and CE's parking path carry the current would let the double layer's
* charge flow into the RE and CE pads (2 pF each plus gates), and the cell current peak at 1 V
* over WE's path alone. Each gate pair is
* fed through 125 kOhm of rppd (w 0.5 l 240: 480 sq) onto 4 pF of MIM (52 x 52 um): a 0.5 us
* ramp, so the switches close over some 100 ns and the pads draw a few uA; the discharge ends
* about 1 us later (reset_discharge). No DC path: the caps hold the gates at the rails.
XRGN  RUNB PKN  VSS rppd w=0.5u l=240u b=0 m=1
XCGN  PKN  VSS  cap_cmim w=52u l=52u
XRGP  RUN  PKP  VSS rppd w=0.5u l=240u b=0 m=1
XCGP  PKP  VSS  cap_cmim w=52u l=52u
* wire loads
XW1 CMDS VSS cparasitic c=30f
XW2 NPW VSS cparasitic c=10f
XW3 NPC VSS cparasitic c=10f
.ends odepot_sw
