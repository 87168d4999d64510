strobe delay line, delay against code
* ------------------------------------------------------------------------------
* strobe.sp     dly_line delay, steps and skew over codes
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- code
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0 bit6=0 bit7=0

* ---------------------------------------------------------------- supplies
Vdd       vdd       0         {vdd}
Vss       vss       0         0

* ---------------------------------------------------------------- strobe clock
* 1 GHz, 50 % duty, through a kit buffer as dqs_rx would drive it
Vclock    clock_src 0         pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
Rclock    clock_src clock_pad 50
Xclock    in        clock_pad vdd vss sg13g2_buf_4

* ---------------------------------------------------------------- code bits
Vbit0     bit0_src  0         {vdd*bit0}
Vbit1     bit1_src  0         {vdd*bit1}
Vbit2     bit2_src  0         {vdd*bit2}
Vbit3     bit3_src  0         {vdd*bit3}
Vbit4     bit4_src  0         {vdd*bit4}
Vbit5     bit5_src  0         {vdd*bit5}
Vbit6     bit6_src  0         {vdd*bit6}
Vbit7     bit7_src  0         {vdd*bit7}
Rbit0     bit0_src  bit0_pad  50
Rbit1     bit1_src  bit1_pad  50
Rbit2     bit2_src  bit2_pad  50
Rbit3     bit3_src  bit3_pad  50
Rbit4     bit4_src  bit4_pad  50
Rbit5     bit5_src  bit5_pad  50
Rbit6     bit6_src  bit6_pad  50
Rbit7     bit7_src  bit7_pad  50
Xbit0     c0        bit0_pad  vdd vss sg13g2_buf_1
Xbit1     c1        bit1_pad  vdd vss sg13g2_buf_1
Xbit2     c2        bit2_pad  vdd vss sg13g2_buf_1
Xbit3     c3        bit3_pad  vdd vss sg13g2_buf_1
Xbit4     c4        bit4_pad  vdd vss sg13g2_buf_1
Xbit5     c5        bit5_pad  vdd vss sg13g2_buf_1
Xbit6     c6        bit6_pad  vdd vss sg13g2_buf_1
Xbit7     c7        bit7_pad  vdd vss sg13g2_buf_1

* ---------------------------------------------------------------- device
Xline     in c0 c1 c2 c3 c4 c5 c6 c7 out outb vdd vss dly_line

* ---------------------------------------------------------------- slicer and des8 clock loads
CLout     out       vss       40f
CLoutb    outb      vss       40f

.control
set num_threads=1

* Taps 0, 1, 15, 16 and 31 run every fine code, the others their first code
* only, in rising code order so that adjacent codes follow each other.
let delay     = vector(256) * 0 - 1
let fall      = vector(256) * 0 - 1
let skew      = vector(256) * 0
let failures  = 0
let runs      = 0
let step_max  = -1e9
let step_min  = 1e9
let steps     = 0
let dcd_worst = 0
let skew_worst = 0
let previous  = -10

foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let tapnum = $tap
  let fines = 1
  if (tapnum = 0) | (tapnum = 1) | (tapnum = 15) | (tapnum = 16) | (tapnum = 31)
    let fines = 8
  end
  let fine = 0
  while fine < fines
    let code = 8 * tapnum + fine

    * code bits
    let b0 = fine - 2 * floor(fine / 2)
    let b1 = floor(fine / 2) - 2 * floor(fine / 4)
    let b2 = floor(fine / 4)
    let b3 = tapnum - 2 * floor(tapnum / 2)
    let b4 = floor(tapnum / 2) - 2 * floor(tapnum / 4)
    let b5 = floor(tapnum / 4) - 2 * floor(tapnum / 8)
    let b6 = floor(tapnum / 8) - 2 * floor(tapnum / 16)
    let b7 = floor(tapnum / 16)
    alterparam bit0 = $&b0
    alterparam bit1 = $&b1
    alterparam bit2 = $&b2
    alterparam bit3 = $&b3
    alterparam bit4 = $&b4
    alterparam bit5 = $&b5
    alterparam bit6 = $&b6
    alterparam bit7 = $&b7
    reset
    tran 5p 6.2n

    * second edge of each kind, after the line has run one cycle
    let half = v(vdd)[0] / 2
    let rise_delay = -1
    let fall_delay = -1
    let skew_rise = -1e9
    let skew_fall = -1e9
    meas tran rise_delay trig v(in) val=$&half rise=2 targ v(out)  val=$&half rise=2
    meas tran fall_delay trig v(in) val=$&half fall=2 targ v(out)  val=$&half fall=2
    meas tran skew_rise  trig v(out) val=$&half rise=2 targ v(outb) val=$&half fall=2
    meas tran skew_fall  trig v(out) val=$&half fall=2 targ v(outb) val=$&half rise=2
    let runs = runs + 1
    let valid = 1
    if (rise_delay <= 0) | (fall_delay <= 0) | (skew_rise < -1e8) | (skew_fall < -1e8)
      let failures = failures + 1
      let valid = 0
    end

    * a failed code leaves its figures out and breaks the step sequence
    if valid = 1
      let delay[code] = rise_delay * 1e12
      let fall[code]  = fall_delay * 1e12
      let skew_code = abs(skew_rise) * 1e12
      if abs(skew_fall) * 1e12 > skew_code
        let skew_code = abs(skew_fall) * 1e12
      end
      let skew[code] = skew_code
      if skew_code > skew_worst
        let skew_worst = skew_code
      end
      let dcd_code = (fall_delay - rise_delay) * 1e12
      if abs(dcd_code) > abs(dcd_worst)
        let dcd_worst = dcd_code
      end
      if code = previous + 1
        let step = delay[code] - delay[previous]
        let steps = steps + 1
        if step > step_max
          let step_max = step
        end
        if step < step_min
          let step_min = step
        end
      end
      let previous = code
    else
      let previous = -10
    end
    let delay_code = delay[code]
    echo strobe.delay_ps_code$&code = $&delay_code
    destroy all
    let fine = fine + 1
  end
end

* ---------------------------------------------------------------- figures
* The fine span is counted over 8 steps, 8/7 of the code 7 less code 0 delay,
* because the seam step is one coarse stage less 7 steps.
let range_ps   = delay[255] - delay[0]
let coarse_ps  = (delay[248] - delay[0]) / 31
let span_sum   = 0
let ratio_min  = 1e9
let ratio_max  = -1e9
foreach tap 0 1 15 16 31
  let base = 8 * $tap
  let span = (delay[base + 7] - delay[base]) * 8 / 7
  let span_sum = span_sum + span
  let local = coarse_ps
  if $tap < 31
    let local = delay[base + 8] - delay[base]
  end
  let ratio = span / local
  if ratio < ratio_min
    let ratio_min = ratio
  end
  if ratio > ratio_max
    let ratio_max = ratio
  end
end
let fine_span_ps = span_sum / 5
let fine_ratio   = fine_span_ps / coarse_ps
let dcd_code0    = fall[0] - delay[0]
let insertion_ps = delay[0]

echo strobe.runs = $&runs
echo strobe.failures = $&failures
echo strobe.steps_measured = $&steps
echo strobe.range_ps = $&range_ps
echo strobe.step_max_ps = $&step_max
echo strobe.step_min_ps = $&step_min
echo strobe.coarse_ps = $&coarse_ps
echo strobe.fine_span_ps = $&fine_span_ps
echo strobe.fine_ratio = $&fine_ratio
echo strobe.fine_ratio_min = $&ratio_min
echo strobe.fine_ratio_max = $&ratio_max
echo strobe.insertion_ps = $&insertion_ps
echo strobe.dcd_code0_ps = $&dcd_code0
echo strobe.dcd_worst_ps = $&dcd_worst
echo strobe.skew_ps = $&skew_worst
.endc
.end
