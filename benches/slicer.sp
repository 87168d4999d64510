slicer decision delay, polarity, kickback and energy
* ------------------------------------------------------------------------------
* slicer.sp     slicer delay, polarity, kickback and energy
* ------------------------------------------------------------------------------
* The slicer under test shares inp and inn with a second slicer clocked on
* the opposite strobe edge, as in the lane. inn is the real Vref (vref_dac at
* code 34, 2 pF). inp is a copy of the Vref level from the operating point
* plus the overdrive, through 50 ohm. Decision k happens at the clock edge
* near 0.5 ns + k ns.
*
* Decision   1    2    3    4    5    6    7    8    9    10
* Overdrive  -50  +50  -5   +5   -5   +5   +5   -50  +5   -5    mV
* Decision 0 is +50 mV and sets the starting state.

* ---------------------------------------------------------------- supplies
* Only Vvdd feeds the slicer under test; the rest sit on bench supplies.
Vvdd    vdd     0  {vdd}
Vclk    vclk    0  {vdd}
Vaux    vaux    0  {vdd}
Vvddq   vddq    0  {vddq}

* ---------------------------------------------------------------- clocks
* Kit buffers give the strobe its real edge; the probe source counts the
* charge the slicer's clock pin takes.
Vpulse  clk_in  0  PULSE(0 {vdd} 0.5n 30p 30p 470p 1n)
Vpulseb clkb_in 0  PULSE({vdd} 0 0.5n 30p 30p 470p 1n)
Xclk    clk_drv  clk_in  vclk 0 sg13g2_buf_4
Xclkb   clkb     clkb_in vclk 0 sg13g2_buf_4
CW1     clk_drv  0  5f
CW2     clkb     0  5f
Vprobe  clk_drv  clk  0

* ---------------------------------------------------------------- Vref
* Code 34 = 100010, the code nearest 0.76 VDDQ. The code is static, so
* plain sources hold it.
Vc0     c0  0  0
Vc1     c1  0  {vdd}
Vc2     c2  0  0
Vc3     c3  0  0
Vc4     c4  0  0
Vc5     c5  0  {vdd}
Xref    c0 c1 c2 c3 c4 c5 inn  vddq 0 vref_dac
CW3     inn  0  10f

* ---------------------------------------------------------------- data input
* Vcopy is set to the Vref level of the operating point by alter.
Vovd    ovd  0  PWL(0 0.05
+ 1.1n  0.05  1.15n -0.05   2.1n -0.05  2.15n  0.05   3.1n  0.05  3.15n -0.005
+ 4.1n -0.005 4.15n  0.005  5.1n  0.005 5.15n -0.005  6.1n -0.005 6.15n  0.005
+ 7.1n  0.005 7.15n  0.005  8.1n  0.005 8.15n -0.05   9.1n -0.05  9.15n  0.005
+ 10.1n 0.005 10.15n -0.005)
Vcopy   data ovd  0.9
Rdata   data inp_probe  50
Vinp    inp_probe inp  0
CW4     inp  0  5f

* ---------------------------------------------------------------- slicers
Xdut    inp inn clk  q  qb  vdd  0 slicer
Xother  inp inn clkb q2 qb2 vaux 0 slicer

* ---------------------------------------------------------------- loads
* Deserialiser flip-flop inputs and their wires.
Xloadq  q_load   q   vaux 0 sg13g2_inv_1
Xloadqb qb_load  qb  vaux 0 sg13g2_inv_1
Xload2  q2_load  q2  vaux 0 sg13g2_inv_1
Xload2b qb2_load qb2 vaux 0 sg13g2_inv_1
CW5     q    0  5f
CW6     qb   0  5f
CW7     q2   0  5f
CW8     qb2  0  5f

.control
set num_threads=1
* Vectors made before the first analysis live in the constant plot.
let half = 0
let supply = 0
let vref_level = 0
op
let half = 0.5*v(vdd)
let supply = v(vdd)
let vref_level = v(inn)
setplot const
alter Vcopy dc = $&vref_level
compose overdrive values 0.05 (-0.05) 0.05 (-0.005) 0.005 (-0.005) 0.005 0.005 (-0.05) 0.005 (-0.005)
let tcq_5 = 0
let tcq_50 = 0
let errors = 0
let checks = 0
let positive_ok = 1
let negative_ok = 1
let kick_at_decision = 0

* ---------------------------------------------------------------- transient
* Resampled on a 1 ps grid: a crossing time is the window start plus the
* time spent before the crossing, so no meas is needed inside the loop.
tran 1p 11.5n 0 10p
linearize v(clk) v(q) v(inn) vvdd#branch vprobe#branch vinp#branch
let step = time[1] - time[0]
let kick_wave = v(inn) - vref_level

* ---------------------------------------------------------------- per decision
let k = 1
while k < 11
  let edge = 0.5n + k*1n
  let start = edge - 0.2n
  let window = (time ge start) and (time lt start + 0.6n)
  let clock_time = start + step*mean(window*(v(clk) lt half))*length(time)
  * delay, only where q changes
  if overdrive[k]*overdrive[k - 1] lt 0
    if overdrive[k] gt 0
      let q_time = start + step*mean(window*(v(q) lt half))*length(time)
    else
      let q_time = start + step*mean(window*(v(q) gt half))*length(time)
    end
    let tcq = q_time - clock_time
    * q already there at the window start, or not there at its end: failed
    if (q_time lt start + 2*step) or (q_time gt start + 0.6n - 2*step)
      let tcq = 1
    end
    if abs(overdrive[k]) lt 0.01
      if tcq gt tcq_5
        let tcq_5 = tcq
      end
    else
      if tcq gt tcq_50
        let tcq_50 = tcq
      end
    end
  end
  * polarity at the deserialiser's capture and just before the next decision
  let probe = edge + 0.5n
  while probe lt edge + 1n
    let level = v(q)[floor(probe/step + 0.5)]
    let wrong = ((overdrive[k] gt 0) and (level lt half)) or ((overdrive[k] lt 0) and (level gt half))
    let errors = errors + wrong
    let checks = checks + 1
    if wrong
      if overdrive[k] gt 0
        let positive_ok = 0
      else
        let negative_ok = 0
      end
    end
    let probe = probe + 0.45n
  end
  * kickback on inn at the decision instant
  let kick = kick_wave[floor(clock_time/step + 0.5)]
  if abs(kick) gt kick_at_decision
    let kick_at_decision = abs(kick)
  end
  let k = k + 1
end

* ---------------------------------------------------------------- kickback peak
let running = (time ge 1n) and (time lt 11n)
let kick_peak_mv = 1e3*vecmax(abs(running*kick_wave))
let kick_decision_mv = 1e3*kick_at_decision

* ---------------------------------------------------------------- energy
* Ten whole clock cycles from the slicer's own supply.
let charge = step*mean(running*vvdd#branch)*length(time)
let energy_fj = -1e15*charge*supply/10

* ---------------------------------------------------------------- input loads
* Clock pin: charge over one rising edge. inp: charge for the 100 mV step
* at 1.1 ns, taken by both slicers (one precharging, one holding) and 5 fF
* of wire.
let clock_edge = (time ge 5.3n) and (time lt 5.9n)
let clk_load_ff = 1e15*step*mean(clock_edge*vprobe#branch)*length(time)/supply
let input_step = (time ge 1.1n) and (time lt 1.45n)
let inp_load_pair_ff = -1e15*step*mean(input_step*vinp#branch)*length(time)/0.1

let tcq_5mv_ps = 1e12*tcq_5
let tcq_50mv_ps = 1e12*tcq_50
echo "slicer.tcq_5mv_ps = $&tcq_5mv_ps"
echo "slicer.tcq_50mv_ps = $&tcq_50mv_ps"
echo "slicer.q_pos5_ok = $&positive_ok"
echo "slicer.q_neg5_ok = $&negative_ok"
echo "slicer.errors = $&errors"
echo "slicer.checks = $&checks"
echo "slicer.kickback_mv = $&kick_decision_mv"
echo "slicer.kickback_peak_mv = $&kick_peak_mv"
echo "slicer.energy_fj = $&energy_fj"
echo "slicer.clk_load_ff = $&clk_load_ff"
echo "slicer.inp_load_pair_ff = $&inp_load_pair_ff"
.endc

.end
