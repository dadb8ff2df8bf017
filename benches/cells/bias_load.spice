* ------------------------------------------------------------------------------
* bias_load.spice: the blocks' diode loads on the bias outputs
* ------------------------------------------------------------------------------
* What the bias's outputs drive. Each receiving block takes its 2 uA reference into a
* diode-connected PMOS from VDD (4u/4u, the size the blocks use for their IB input), plus an
* estimated 50 fF of wire from the bias to the block.
.subckt bias_load VDD VSS IB_CA IB_CM IB_DDA
XPCA IB_CA  IB_CA  VDD VDD sg13_hv_pmos w=4u l=4u
XPCM IB_CM  IB_CM  VDD VDD sg13_hv_pmos w=4u l=4u
XPDA IB_DDA IB_DDA VDD VDD sg13_hv_pmos w=4u l=4u
XW1 IB_CA VSS cparasitic c=50f
XW2 IB_CM VSS cparasitic c=50f
XW3 IB_DDA VSS cparasitic c=50f
.ends bias_load
