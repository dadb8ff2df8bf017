* ------------------------------------------------------------------------------
* bench_supplies.spice: supplies, AGND and loads of the whole-IP benches
* ------------------------------------------------------------------------------
* Bench supplies and loads common to the whole-IP benches:
* VDD and VDDD from the corner; AGND = VDD/2 through 1 kOhm (the sensor chip's reference, with its
* source impedance, so any current the IP draws from AGND shows as error); the IOUT load, 5 pF (the
* next stage's sampling input). The command VCMD is agsrc + a sweep source, also through 1 kOhm.
VDD   vdd   0 {vdd}
VDDD  vddd  0 {vddd}
VAG   agsrc 0 {vdd/2}
RAG   agsrc agnd 1k
CIOUT iout  0 5p
