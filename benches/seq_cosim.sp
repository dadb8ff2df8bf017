* ------------------------------------------------------------------------------
* seq_cosim.sp: the sequencer alone in ngspice through d_cosim
* ------------------------------------------------------------------------------
* The sequencer (rtl/odepot_seq.sv, default slots 6, 8, 80, 40) runs from build/rtl/odepot_seq.vvp
* (make -f rtl/rtl.mk rtl). CLK 1 MHz, RST_N and EN from PWL sources, all at VDDD levels with
* 5 ns edges through 50 Ohm. Run it with `signoff sim signoff/odepot.toml seq_cosim --corner typ`,
* which replaces $ROOT and supplies vddd.
*
* Stimulus (the clock rises at 0.5 us + k us; EN moves 0.2 us before a clock edge):
*   RST_N released at 2.3 us
*   wake 1:  EN rises 10.3 us, falls 120.3 us (from READY: full shutdown, measured)
*   wake 2:  EN rises 180.3 us, falls 230.3 us (during SETTLE), rises again 250.3 us (during
*            SHUTDOWN, cm_en still on: back through the full CM slot), falls 340.3 us
* Figures: t_bias_us, t_cm_us, t_rel_us, t_ready_us from EN's first rise; t_off_rel_us,
* t_off_cm_us, t_off_bias_us from EN's first fall (all at VDDD/2); seq_errors counts order
* violations: enables out of order at any settled instant (ready without diff_rel, diff_rel
* without cm_en, cm_en without bias_en, sampled 0.5 us after each clock edge), events out of
* order, ready and diff_rel not falling together, a CM slot shorter than CM_CYCLES before
* diff_rel after the re-entry, an edge count other than the stimulus gives (glitches), and a
* missing measurement.

.include benches/cells/odepot_seq_cosim.spice

Vvddd vddd 0 {vddd}
Vclk clk_s 0 PULSE(0 {vddd} 0.5u 5n 5n 495n 1u)
Rclk clk_s clk 50
Vrst rst_s 0 PWL(0 0 2.3u 0 2.305u {vddd})
Rrst rst_s rst_n 50
Ven en_s 0 PWL(0 0 10.3u 0 10.305u {vddd} 120.3u {vddd} 120.305u 0
+ 180.3u 0 180.305u {vddd} 230.3u {vddd} 230.305u 0 250.3u 0 250.305u {vddd}
+ 340.3u {vddd} 340.305u 0)
Ren en_s en 50
* input pins: a flop's D or clock input plus a short wire
Cclk clk 0 10f
Crst rst_n 0 10f
Cen en 0 10f

Xseq clk rst_n en bias_en cm_en diff_rel ready vddd 0 odepot_seq_cosim

* next stage: a level shifter's VDDD-side inverter plus wire, about 50 fF each
Cbias bias_en 0 50f
Ccm cm_en 0 50f
Crel diff_rel 0 50f
Crdy ready 0 50f

.control
set num_threads=1
save v(vddd) v(en) v(bias_en) v(cm_en) v(diff_rel) v(ready)
* d_cosim opens $ROOT/build/rtl/odepot_seq.vvp (signoff links it into the run folder).
* meas results go to /dev/null: only the figures below are printed as name = number.
shell test -f $ROOT/build/rtl/odepot_seq.vvp
if $shellstatus <> 0
* Icarus would wait forever on a missing file: stop here, non-zero
  echo "Error: build/rtl/odepot_seq.vvp not found under the ROOT folder (make -f rtl/rtl.mk rtl)"
  quit 1
end
tran 1u 390u
let h = v(vddd)[0]/2
* CM_CYCLES of rtl/odepot_seq.sv (default)
let cm_cycles = 8
let nerr = 0
let nmiss = 0

* --- wake-up 1 ---
let t_en1 = -1
let t_b1 = -1
let t_c1 = -1
let t_r1 = -1
let t_y1 = -1
meas tran t_en1 when v(en)=$&h rise=1 > /dev/null
meas tran t_b1 when v(bias_en)=$&h rise=1 > /dev/null
meas tran t_c1 when v(cm_en)=$&h rise=1 > /dev/null
meas tran t_r1 when v(diff_rel)=$&h rise=1 > /dev/null
meas tran t_y1 when v(ready)=$&h rise=1 > /dev/null
if t_en1 < 0
  let nmiss = nmiss + 1
end
if t_b1 < 0
  let nmiss = nmiss + 1
end
if t_c1 < 0
  let nmiss = nmiss + 1
end
if t_r1 < 0
  let nmiss = nmiss + 1
end
if t_y1 < 0
  let nmiss = nmiss + 1
end
if nmiss = 0
  let t_bias_us = (t_b1 - t_en1)*1e6
  let t_cm_us = (t_c1 - t_en1)*1e6
  let t_rel_us = (t_r1 - t_en1)*1e6
  let t_ready_us = (t_y1 - t_en1)*1e6
  echo "t_bias_us = $&t_bias_us"
  echo "t_cm_us = $&t_cm_us"
  echo "t_rel_us = $&t_rel_us"
  echo "t_ready_us = $&t_ready_us"
  if t_b1 >= t_c1
    let nerr = nerr + 1
  end
  if t_c1 >= t_r1
    let nerr = nerr + 1
  end
  if t_r1 >= t_y1
    let nerr = nerr + 1
  end
end

* --- shutdown 1 ---
let nmiss1 = nmiss
let t_enf = -1
let t_or = -1
let t_oy = -1
let t_oc = -1
let t_ob = -1
meas tran t_enf when v(en)=$&h fall=1 > /dev/null
meas tran t_or when v(diff_rel)=$&h fall=1 > /dev/null
meas tran t_oy when v(ready)=$&h fall=1 > /dev/null
meas tran t_oc when v(cm_en)=$&h fall=1 > /dev/null
meas tran t_ob when v(bias_en)=$&h fall=1 > /dev/null
if t_enf < 0
  let nmiss = nmiss + 1
end
if t_or < 0
  let nmiss = nmiss + 1
end
if t_oy < 0
  let nmiss = nmiss + 1
end
if t_oc < 0
  let nmiss = nmiss + 1
end
if t_ob < 0
  let nmiss = nmiss + 1
end
if nmiss = nmiss1
  let t_off_rel_us = (t_or - t_enf)*1e6
  let t_off_cm_us = (t_oc - t_enf)*1e6
  let t_off_bias_us = (t_ob - t_enf)*1e6
  echo "t_off_rel_us = $&t_off_rel_us"
  echo "t_off_cm_us = $&t_off_cm_us"
  echo "t_off_bias_us = $&t_off_bias_us"
* ready and diff_rel fall on one clock edge
  if abs(t_oy - t_or) > 0.1u
    let nerr = nerr + 1
  end
  if t_or >= t_oc
    let nerr = nerr + 1
  end
  if t_oc >= t_ob
    let nerr = nerr + 1
  end
end

* --- re-entry: EN's third rise comes during SHUTDOWN; diff_rel's third rise must follow a full
* --- CM slot (the 2-cycle synchroniser adds to it, so CM_CYCLES is the least delay)
let t_en3 = -1
let t_r3 = -1
meas tran t_en3 when v(en)=$&h rise=3 > /dev/null
meas tran t_r3 when v(diff_rel)=$&h rise=3 > /dev/null
if t_en3 < 0
  let nmiss = nmiss + 1
end
if t_r3 < 0
  let nmiss = nmiss + 1
end
if t_en3 > 0
  if t_r3 > 0
    if (t_r3 - t_en3) < cm_cycles*1u
      let nerr = nerr + 1
    end
  end
end

* --- edge counts: a glitch or a missing pulse changes them (rises expected: bias 2, cm 2,
* --- diff_rel 3, ready 2)
let np = length(time)
let n1 = np - 1
let n2 = np - 2
let bb = v(bias_en) gt h
let bc = v(cm_en) gt h
let br = v(diff_rel) gt h
let by = v(ready) gt h
let rb = floor(mean((bb[1,$&n1] - bb[0,$&n2]) gt 0)*n1 + 0.5)
let rc = floor(mean((bc[1,$&n1] - bc[0,$&n2]) gt 0)*n1 + 0.5)
let rr = floor(mean((br[1,$&n1] - br[0,$&n2]) gt 0)*n1 + 0.5)
let ry = floor(mean((by[1,$&n1] - by[0,$&n2]) gt 0)*n1 + 0.5)
let nedge = abs(rb - 2) + abs(rc - 2) + abs(rr - 3) + abs(ry - 2)
let nerr = nerr + nedge

* --- order at every settled instant: samples at whole microseconds, 0.5 us after each edge
set hv = $&h
linearize v(bias_en) v(cm_en) v(diff_rel) v(ready)
let sb = v(bias_en) gt $hv
let sc = v(cm_en) gt $hv
let sr = v(diff_rel) gt $hv
let sy = v(ready) gt $hv
let after = time gt 1.5u
let bad = ((sy and not sr) or (sr and not sc) or (sc and not sb)) and after
let norder = floor(mean(bad)*length(bad) + 0.5)
set nord = $&norder
setplot tran1
let norder = $nord
let nerr = nerr + norder

let seq_errors = nerr + nmiss
echo "rises seen: bias_en $&rb, cm_en $&rc, diff_rel $&rr, ready $&ry (expected 2 2 3 2); bad samples $&norder; missing measures $&nmiss"
echo "seq_errors = $&seq_errors"
.endc
.end
