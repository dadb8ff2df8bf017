* ------------------------------------------------------------------------------
* odepot: the potentiostat front end, top level
* ------------------------------------------------------------------------------
* Ports: VDD VSS VDDD AGND VCMD WE RE CE IOUT BIAS_EN CM_EN DIFF_REL
*   VDD 3.0 to 3.6 V; VDDD 1.2 V (the sequencer's domain); AGND = VDD/2 from the chip
*   VCMD       the command, AGND +- 1 V: V(WE) - V(RE) = V(VCMD) - V(AGND) once released
*   WE RE CE   the electrodes: WE driven by the CA's OUTP, CE by OUTN through the sense resistor
*   IOUT       AGND + 4 * 20 kOhm * I, I > 0 flowing out of WE through the cell into CE
*   BIAS_EN CM_EN DIFF_REL  enables at VDDD levels, from the sequencer (odepot_seq)
* The blocks below are one file each under ip/.

.subckt odepot VDD VSS VDDD AGND VCMD WE RE CE IOUT BIAS_EN CM_EN DIFF_REL
XCTL  VDD VDDD VSS BIAS_EN CM_EN DIFF_REL BIAS BIASB RUN RUNB REL RELB odepot_ctl
XBIAS VDD VSS BIAS BIASB IB_CA IB_CM IB_DDA odepot_bias
XSW   VDD VSS VCMD AGND CMD WE CE REL RELB RUN RUNB odepot_sw
XCORE VDD VSS CMD AGND WE RE OUTN IB_CA IB_CM RUN RUNB BIAS BIASB odepot_core
* sense resistor: CE current flows from the CE pin (SP) into OUTN (SN)
XRS   OUTN CE VSS odepot_rsense
XDDA  VDD VSS CE OUTN AGND IOUT IB_DDA RUN RUNB odepot_dda
* estimated wire loads of the main nets between blocks (the kit's cparasitic)
XW1 WE    VSS cparasitic c=100f
XW2 CE    VSS cparasitic c=100f
XW3 RE    VSS cparasitic c=80f
XW4 OUTN  VSS cparasitic c=60f
XW5 CMD   VSS cparasitic c=40f
XW6 AGND  VSS cparasitic c=100f
XW7 IOUT  VSS cparasitic c=60f
XW8 IB_CA VSS cparasitic c=30f
XW9 IB_CM VSS cparasitic c=30f
XW10 IB_DDA VSS cparasitic c=30f
XW11 RUN  VSS cparasitic c=40f
XW12 RUNB VSS cparasitic c=40f
.ends odepot
