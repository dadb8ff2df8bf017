* ------------------------------------------------------------------------------
* noise_ca.sp: the control amplifier's potential noise, 1 Hz to 1 kHz
* ------------------------------------------------------------------------------
* The whole IP, enables held on, holding 0 V on the dummy cell. .noise of V(WE) - V(RE), referred
* to the command source VCM (the potential loop's input, through the bench's 1 kOhm), 1 Hz to
* 1 kHz: the cell potential's own noise as a source in series with the command. It includes the
* two 1 kOhm bench resistors (VCMD, AGND; 0.13 uV rms each over 1 kHz) and every block of the IP.
* Figure: vn_ca_uv, uV rms. An estimate from .noise at the operating point; the closed command
* switch's own thermal noise may read low in .noise (a fully-on hv gate), and ngspice's default
* solver is kept (KLU breaks .noise).
.include benches/cells/odepot_top.spice
.include benches/cells/dummy_cell.spice
.include benches/cells/bench_supplies.spice
.include benches/cells/bench_enables_on.spice
VCM   cmsrc agsrc dc 0 ac 1
RCM   cmsrc vcmd 1k
XDUT  vdd 0 vddd agnd vcmd we re ce iout bias_en cm_en diff_rel odepot
XCELL we re ce dummy_cell
.control
set num_threads=1
noise v(we,re) VCM dec 20 1 1k
setplot noise2
let vn_ca_uv = 1e6 * inoise_total
let vn_out_uv = 1e6 * onoise_total
echo "vn_ca_uv = $&vn_ca_uv"
echo "vn_out_uv = $&vn_out_uv"
.endc
.end
