* ------------------------------------------------------------------------------
* noise.sp: readout input current noise, 1 Hz to 1 kHz
* ------------------------------------------------------------------------------
* A 1 A AC current source across the cell (out of WE, into CE, as a cell current flows) is the
* input; .noise at IOUT referred through the transimpedance gives the input current noise.
* Figure: in_rms_pa. An estimate from .noise at the operating point: ngspice has no periodic noise
* analysis, and the closed command switch's own thermal noise may read low in .noise.
.include benches/cells/odepot_top.spice
.include benches/cells/dummy_cell.spice
.include benches/cells/bench_supplies.spice
.include benches/cells/bench_enables_on.spice
VCM   cmsrc agsrc 0
RCM   cmsrc vcmd 1k
XDUT  vdd 0 vddd agnd vcmd we re ce iout bias_en cm_en diff_rel odepot
XCELL we re ce dummy_cell
IIN   we ce dc 0 ac 1
.control
set num_threads=1
noise v(iout) IIN dec 20 1 1k
setplot noise2
let in_rms_pa = 1e12 * inoise_total
echo "in_rms_pa = $&in_rms_pa"
.endc
.end
