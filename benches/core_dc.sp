* ------------------------------------------------------------------------------
* core_dc.sp: the drawn core alone, WE-RE error over +-1 V
* ------------------------------------------------------------------------------
* The core as drawn (signoff gives it the extracted netlist of build/gds/odepot_core.gds), fed by
* the IP's own bias block (ip/odepot_bias.spice, schematic, enabled), whose currents follow the
* corner as they do in the whole circuit (an ideal 2 uA would not); its third output into the
* DDA's 4u/4u input diode. RUN and BIAS at VDD, RUNB and BIASB at VSS; the sense resistor
* odepot_rsense from OUTN to CE, and the dummy cell. AGND at vdd/2 and the command AGND + vcmd,
* each through 1 kOhm, as in benches/dc.sp.
* Figures (benches/post/dc.py): err_max_mv = max |V(WE) - V(RE) - vcmd|, re_err_max_mv.
.include ip/odepot_bias.spice
.include ip/odepot_rsense.spice
.include benches/cells/dummy_cell.spice
VDD   vdd   0 {vdd}
VAG   agsrc 0 {vdd/2}
RAG   agsrc agnd 1k
VCM   cmsrc agsrc 0
RCM   cmsrc cmd 1k
VRUN  run   0 {vdd}
VRUNB runb  0 0
XBIAS vdd 0 run runb ib_ca ib_cm ib_dda odepot_bias
XPDA  ib_dda ib_dda vdd vdd sg13_hv_pmos w=4u l=4u
XDUT  vdd 0 cmd agnd we re outn ib_ca ib_cm run runb run runb odepot_core
XRS   outn ce 0 odepot_rsense
XCELL we re ce dummy_cell
* numerics: 1 TOhm from every node to ground (rshunt): Magic's netlist of the core gives each rppd
* segment's body a net that touches only capacitors, and at slow the operating point stopped on a
* singular matrix there (docs/failures.md, 79)
.option rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VCM -1 1 0.05
let vcmd = v(cmsrc) - v(agsrc)
wrdata core_dc.txt vcmd we re agnd
.endc
.end
