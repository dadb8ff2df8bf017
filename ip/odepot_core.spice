* ------------------------------------------------------------------------------
* odepot_core: the drawn core, the CA with the common-mode OTA
* ------------------------------------------------------------------------------
* The drawn core, the control amplifier (odepot_ca) with the common-mode OTA
* (odepot_cmota). The CA's OUTP is the WE pin; CMC stays inside.
* Ports: VDD VSS CMD AGND WE RE OUTN IB_CA IB_CM RUN RUNB BIAS BIASB
* The common-mode loop: RE (INN) against AGND (INP) -> CMC -> both CA outputs (a rising CMC raises
* both), so RE sits at AGND; the differential loop holds V(WE) - V(RE) at V(CMD) - V(AGND).

.subckt odepot_core VDD VSS CMD AGND WE RE OUTN IB_CA IB_CM RUN RUNB BIAS BIASB
XCA VDD VSS CMD WE RE AGND WE OUTN CMC IB_CA RUN RUNB BIAS BIASB odepot_ca
XCM VDD VSS AGND RE CMC IB_CM RUN RUNB odepot_cmota
* estimated wire load of CMC, between the two blocks
XW1 CMC VSS cparasitic c=30f
.ends odepot_core
