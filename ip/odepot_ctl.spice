* ------------------------------------------------------------------------------
* odepot_ctl: level-shifted enables from the VDDD sequencer
* ------------------------------------------------------------------------------
* Three level shifters; on the 3.3 V side BIAS = bias_en and VDDD present, RUN = BIAS and cm_en,
* REL = RUN and diff_rel, each with its complement. All static CMOS: no static current in power-down.
*
* VDDD-loss guard (DR8): with VDDD at 0 the level shifters keep whatever state they had (or
* came up in). The node VLOST is pulled low by MNDET (gate VDDD) while VDDD is present and pulled
* up by the long PMOS MPW; it forces BIAS, and so RUN and REL, low while VDDD is absent. The
* pull-up branch is enabled only while the bias level shifter holds 'on' (MPEN), so in power-down
* it draws nothing; while the bias is on it draws the current of MPW (tens of nA, next to the
* bias's 4 uA). The pull-up cannot be held to a few nA over the corners: see MPW.
.subckt odepot_ctl VDD VDDD VSS BIAS_EN CM_EN DIFF_REL BIAS BIASB RUN RUNB REL RELB
XLB VDD VDDD VSS BIAS_EN  BO BOB odepot_ls
XLC VDD VDDD VSS CM_EN    CO COB odepot_ls
XLR VDD VDDD VSS DIFF_REL RO ROB odepot_ls
* --- VDDD-loss guard ---
* MPEN: branch enable, on only while the bias shifter holds 'on' (BOB low)
XMPEN VE BOB VDD VDD sg13_hv_pmos w=0.3u l=0.4u
* MPW1/MPW2: weak pull-up, gates on VDDD: VSG = VDD - VDDD (about 2.1 V) while VDDD is present,
* VDD when it is lost. Two 0.3u/100u in series (W/L = 1/670) keep the branch to ~50 nA in strong
* inversion, where the current follows the corners mildly; once VDDD is lost they pull VLOST up
* in tens of ns. A subthreshold pull-up of a few nA would spread by 1000x over the corners.
XMPW1 VW   VDDD VE VDD sg13_hv_pmos w=0.3u l=100u
XMPW2 VLOST VDDD VW VDD sg13_hv_pmos w=0.3u l=100u
* MNDET: holds VLOST low while VDDD is present (1.08 V of gate drive at slow, far above MPW)
XMNDET VLOST VDDD VSS VSS sg13_hv_nmos w=1u l=0.45u
* MNRST: VLOST to VSS while the bias shifter holds 'off', so no gate floats in power-down
XMNRST VLOST BOB VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* VOK = not VLOST
XNOK VOK VLOST VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XPOK VOK VLOST VDD VDD sg13_hv_pmos w=0.5u l=0.4u
* --- BIAS = BO and VOK: NAND2 then inverter; BIASB = not BIAS ---
XNB1 NBX BO  NB1 VSS sg13_hv_nmos w=1u l=0.45u
XNB2 NB1 VOK VSS VSS sg13_hv_nmos w=1u l=0.45u
XPB1 NBX BO  VDD VDD sg13_hv_pmos w=0.5u l=0.4u
XPB2 NBX VOK VDD VDD sg13_hv_pmos w=0.5u l=0.4u
* output drivers (1u/2u, n/p): a few ns into 0.3 pF
XNBO BIAS  NBX  VSS VSS sg13_hv_nmos w=1u l=0.45u
XPBO BIAS  NBX  VDD VDD sg13_hv_pmos w=2u l=0.4u
XNBB BIASB BIAS VSS VSS sg13_hv_nmos w=1u l=0.45u
XPBB BIASB BIAS VDD VDD sg13_hv_pmos w=2u l=0.4u
* --- RUN = BIAS and CO ---
XNR1 NRX BIAS NR1 VSS sg13_hv_nmos w=1u l=0.45u
XNR2 NR1 CO   VSS VSS sg13_hv_nmos w=1u l=0.45u
XPR1 NRX BIAS VDD VDD sg13_hv_pmos w=0.5u l=0.4u
XPR2 NRX CO   VDD VDD sg13_hv_pmos w=0.5u l=0.4u
XNRO RUN  NRX VSS VSS sg13_hv_nmos w=1u l=0.45u
XPRO RUN  NRX VDD VDD sg13_hv_pmos w=2u l=0.4u
XNRB RUNB RUN VSS VSS sg13_hv_nmos w=1u l=0.45u
XPRB RUNB RUN VDD VDD sg13_hv_pmos w=2u l=0.4u
* --- REL = RUN and RO ---
XNL1 NLX RUN NL1 VSS sg13_hv_nmos w=1u l=0.45u
XNL2 NL1 RO  VSS VSS sg13_hv_nmos w=1u l=0.45u
XPL1 NLX RUN VDD VDD sg13_hv_pmos w=0.5u l=0.4u
XPL2 NLX RO  VDD VDD sg13_hv_pmos w=0.5u l=0.4u
XNLO REL  NLX VSS VSS sg13_hv_nmos w=1u l=0.45u
XPLO REL  NLX VDD VDD sg13_hv_pmos w=2u l=0.4u
XNLB RELB REL VSS VSS sg13_hv_nmos w=1u l=0.45u
XPLB RELB REL VDD VDD sg13_hv_pmos w=2u l=0.4u
* estimated wire loads on the guard node
XCWV VLOST VSS cparasitic c=2f
.ends odepot_ctl
