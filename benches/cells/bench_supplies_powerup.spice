* ------------------------------------------------------------------------------
* bench_supplies_powerup.spice: the wake bench's supplies, ramped from 0 V
* ------------------------------------------------------------------------------
* Bench supplies of the wake bench: as bench_supplies.spice, but VDD, VDDD and AGND rise from 0
* over the first microsecond, so the run starts from the power-down state that the IP itself
* reaches (every enable low, electrodes parked at AGND) rather than from an operating point, which
* ngspice does not always find with every gate at a rail and nodes between off devices.
VDD   vdd   0 PWL(0 0 1u {vdd})
VDDD  vddd  0 PWL(0 0 1u {vddd})
VAG   agsrc 0 PWL(0 0 1u {vdd/2})
RAG   agsrc agnd 1k
CIOUT iout  0 5p
