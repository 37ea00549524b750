vasbq trim DAC step and range, OTA1 as a unity-gain buffer at DC
.param vdd=3.3

* SUPPLY AND BENCH CURRENT
vdd vdd 0 {vdd}
iref vdd ibias 10u

* BIAS, OTA1 AND DAC
xbias ibias 0 vbn vbcn vbp vbcp cmref vbn2 vbp2 cmref2 idac_sink vcm vdd 0 bias
xota inp inn outp outn cmc foldp foldn vbp vbcp vbcn vbn vdd 0 ota
xdac trim_s trim5 trim4 trim3 trim2 trim1 trim0 foldp foldn idac vbcp vdd 0 trimdac

* DAC REFERENCE CURRENT
* a 0 V meter for the current that the bias cell sinks from the DAC's diode, printed at code 0
vidac idac idac_sink 0

* UNITY FEEDBACK
* 1 TOhm from each output to the opposite input, so the differential output is the input-referred offset
rfbp outp inn 1e12
rfbn outn inp 1e12

* CMFB CONTROL NODE
* the SC CMFB has no DC path, so cmc is held by a source that the control loop searches
vcmc cmc_src 0 {vdd/2}
rcmc cmc_src cmc 1k

* TRIM CODE
* static pins from 1 kOhm drivers, set by the control loop
vts ts_src 0 0
vt5 t5_src 0 0
vt4 t4_src 0 0
vt3 t3_src 0 0
vt2 t2_src 0 0
vt1 t1_src 0 0
vt0 t0_src 0 0
rts ts_src trim_s 1k
rt5 t5_src trim5 1k
rt4 t4_src trim4 1k
rt3 t3_src trim3 1k
rt2 t2_src trim2 1k
rt1 t1_src trim1 1k
rt0 t0_src trim0 1k

* gmin is set well below the 1 TOhm feedback conductance. At the default 1e-12 S, operating points
* near the solution fail to converge at -40 C.
.option gmin=1e-15

.control
set num_threads=1

* VECTORS
* every vector is made before the first analysis, so it lives in the const plot and keeps its value
let vsup = 0
let code = -63
let rest = 0
let bit = 0
let level = 0
let lo = 0
let hi = 0
let found_lo = 0
let found_hi = 0
let grow = 0
let c_try = 0
let next = 0
let slope = -300
let err = 1
let err_last = 0
let c_last = 0
let iter = 0
let offset = 0
let previous = 0
let previous_code = 0
let step = 0
let cm_err_mv = 0
let step_max_mv = 0
let step_min_mv = 1e3
let backward = 0
let off_neg = 0
let off_m1 = 0
let off_0 = 0
let off_p1 = 0
let off_pos = 0
let idac_now = 0
let idac_ua = 0

op
let vsup = v(vdd)
let c_try = v(cmref)
destroy all

while code < 64

  * CODE TO PINS
  let level = vsup * (code lt 0)
  alter vts dc = level
  let rest = abs(code)
  let bit = rest - 2 * floor(rest / 2)
  let level = vsup * bit
  alter vt0 dc = level
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  let level = vsup * bit
  alter vt1 dc = level
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  let level = vsup * bit
  alter vt2 dc = level
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  let level = vsup * bit
  alter vt3 dc = level
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  let level = vsup * bit
  alter vt4 dc = level
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  let level = vsup * bit
  alter vt5 dc = level

  * CMC SEARCH
  * The root of outcm - cmc = vcm - cmref (the CMFB's DC condition) is bracketed by walking out
  * from the last code's cmc, then bisected. A Newton step on the secant slope replaces the
  * midpoint where it falls inside the bracket, because every operating point is a cold start.
  let lo = 0
  let hi = vsup
  let found_lo = 0
  let found_hi = 0
  let grow = 0.002
  let iter = 0
  let err = 1
  while iter < 60 and abs(err) > 1e-5
    alter vcmc dc = c_try
    op
    let err = (v(outp) + v(outn)) / 2 - v(cmc) - (v(vcm) - v(cmref))
    let offset = 1e3 * (v(outp) - v(outn))
    let idac_now = 1e6 * i(vidac)
    destroy all
    if err > 0
      let lo = c_try
      let found_lo = 1
    else
      let hi = c_try
      let found_hi = 1
    end
    if iter > 0 and abs(err) < 0.5 and abs(err_last) < 0.5 and c_try ne c_last
      if (err - err_last) / (c_try - c_last) < 0
        let slope = (err - err_last) / (c_try - c_last)
      end
    end
    let err_last = err
    let c_last = c_try
    let next = c_try - err / slope
    if found_lo = 1 and found_hi = 1
      if next <= lo or next >= hi or abs(err) > 0.5
        let next = (lo + hi) / 2
      end
    else
      if abs(err) > 0.5
        if abs(next - c_try) < grow
          if err > 0
            let next = c_try + grow
          else
            let next = c_try - grow
          end
        end
        let grow = 4 * grow
      end
      if next < 0
        let next = 0
      end
      if next > vsup
        let next = vsup
      end
    end
    let c_try = next
    let iter = iter + 1
  end
  let c_try = c_last
  echo code $&code offset_mv $&offset cmc $&c_try cm_err_v $&err ops $&iter

  * FIGURES
  if abs(err) * 1e3 > cm_err_mv
    let cm_err_mv = abs(err) * 1e3
  end
  * A positive code moves the offset positive, so every step up the codes must be positive. A step
  * of zero or below is a non-monotonic DAC and fails the run, however small it is.
  if code > -63
    let step = offset - previous
    if step > step_max_mv
      let step_max_mv = step
    end
    if step < step_min_mv
      let step_min_mv = step
    end
    if step <= 0
      let backward = backward + 1
      echo error: offset step from code $&previous_code to $&code is $&step mV, not positive
    end
  end
  if code = -63
    let off_neg = offset
  end
  if code = -1
    let off_m1 = offset
  end
  if code = 0
    let off_0 = offset
    let idac_ua = idac_now
  end
  if code = 1
    let off_p1 = offset
  end
  if code = 63
    let off_pos = offset
  end
  let previous = offset
  let previous_code = code
  let code = code + 1
end

let offset0_mv = off_0
let step0_mv = (abs(off_p1 - off_0) + abs(off_0 - off_m1)) / 2
let offset_pos_mv = off_pos - off_0
let offset_neg_mv = off_0 - off_neg
let range_min_mv = offset_pos_mv
if offset_neg_mv < offset_pos_mv
  let range_min_mv = offset_neg_mv
end
print offset0_mv step0_mv step_max_mv step_min_mv offset_pos_mv offset_neg_mv range_min_mv cm_err_mv idac_ua
if backward > 0
  echo error: $&backward offset steps are zero or negative
end
if cm_err_mv > 20
  echo error: output common mode misses the CMFB condition by $&cm_err_mv mV
end
.endc
.end
