* ------------------------------------------------------------------------------
* odepot_ls: 1.2 V to 3.3 V level shifter, static-current free
* ------------------------------------------------------------------------------
* 1.2 V (VDDD, 1.08 to 1.32 V) to 3.3 V level shifter. OUT = IN at VDD level, OUTB its
* complement. Cross-coupled PMOS latch set and reset by hv NMOS pull-downs driven from IN and
* from its VDDD-side complement INB: no static current in either state.
* With VDDD absent (IN = INB = 0) the latch keeps its state: odepot_ctl handles that case.
.subckt odepot_ls VDD VDDD VSS IN OUT OUTB
* VDDD-side inverter (low-voltage devices, 1.2 V domain): INB = not IN
XNI INB IN VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XPI INB IN VDDD VDDD sg13_lv_pmos w=1u   l=0.13u
* pull-downs: hv NMOS driven with only 1.08 V at the slow corner (VT up to ~0.8 V), so wide
* (4u/0.45u) against the weak latch PMOS below
XN1 XA IN  VSS VSS sg13_hv_nmos w=4u l=0.45u
XN2 XB INB VSS VSS sg13_hv_nmos w=4u l=0.45u
* latch PMOS: weak (0.3u/1u) so a pull-down with ~0.3 V of overdrive wins the contention
XP1 XA XB VDD VDD sg13_hv_pmos w=0.3u l=1u
XP2 XB XA VDD VDD sg13_hv_pmos w=0.3u l=1u
* latch NMOS keepers: hold the low node at VSS when IN and INB are both low (VDDD absent);
* they never oppose a pull-down, 0.3u/1u
XK1 XA XB VSS VSS sg13_hv_nmos w=0.3u l=1u
XK2 XB XA VSS VSS sg13_hv_nmos w=0.3u l=1u
* output inverters: OUT = not XA (IN high pulls XA low), OUTB = not XB. 1u/2u (n/p) give
* edges of a few ns into 0.3 pF of switch gates and wire
XNO OUT  XA VSS VSS sg13_hv_nmos w=1u l=0.45u
XPO OUT  XA VDD VDD sg13_hv_pmos w=2u l=0.4u
XNB OUTB XB VSS VSS sg13_hv_nmos w=1u l=0.45u
XPB OUTB XB VDD VDD sg13_hv_pmos w=2u l=0.4u
* power-up preference: CPU couples XA up with VDD (and XB stays low on its wire load), so the
* latch comes up in the 'off' state (OUT low) when VDD ramps with IN and INB both at 0;
* 13 fF against ~10 fF of node capacitance
XCPU XA VDD cap_cmim w=3u l=3u
* estimated wire loads on the latch nodes
XCWA XA VSS cparasitic c=2f
XCWB XB VSS cparasitic c=2f
.ends odepot_ls
