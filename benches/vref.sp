vref_dac levels over 64 codes and settling under slicer load
* ------------------------------------------------------------------------------
* vref.sp     Vref levels over 64 codes and settling
* ------------------------------------------------------------------------------
* The DC sweep takes one operating point per code. Two transients follow,
* each from the operating point at its first code: 0 to 63 at 10 ns (full
* scale), and 31 to 32 at 30 ns and back at 55 ns (one code across the
* midscale carry, where every bit switches). Both slicers load vref as in the
* lane and fire on opposite edges of a 1 GHz strobe, so their kickback is in
* the waveforms. rotdq.vref reads the files written here and prints the
* settling figures.
*
* The data leaves its low operating-point level at the start, and the
* slicers' input pairs lift vref by about 1 mV at typical as its mean moves.
* This decays with the ladder's time constant, and the one-code transient
* waits 30 ns for it before its first step.

* ---------------------------------------------------------------- windows
.param edge=50p
.param full_start=10n full_stop=80n
.param step_start=30n step_back=55n step_stop=80n
.csparam edge={edge} full_start={full_start} full_stop={full_stop}
.csparam step_start={step_start} step_back={step_back} step_stop={step_stop}

* ---------------------------------------------------------------- supplies
Vvdd     vdd     0  {vdd}
Vvddq    vddq    0  {vddq}
Vslicer  vdd_rx  0  {vdd}

* ---------------------------------------------------------------- code bits
* The core drives the code through about 1 kohm with 50 ps edges. The
* control section sets each source's DC value and waveform by alter.
Vd0    d0  0   DC 0 PWL(0 0 1n 0)
Vd1    d1  0   DC 0 PWL(0 0 1n 0)
Vd2    d2  0   DC 0 PWL(0 0 1n 0)
Vd3    d3  0   DC 0 PWL(0 0 1n 0)
Vd4    d4  0   DC 0 PWL(0 0 1n 0)
Vd5    d5  0   DC 0 PWL(0 0 1n 0)
Rd0    d0  c0  1k
Rd1    d1  c1  1k
Rd2    d2  c2  1k
Rd3    d3  c3  1k
Rd4    d4  c4  1k
Rd5    d5  c5  1k
CW0    c0  0   5f
CW1    c1  0   5f
CW2    c2  0   5f
CW3    c3  0   5f
CW4    c4  0   5f
CW5    c5  0   5f

* ---------------------------------------------------------------- block
Xdac   c0 c1 c2 c3 c4 c5 vref vddq 0 vref_dac

* ---------------------------------------------------------------- line to the slicers
RW1    vref      vref_far  2
CW6    vref      0         20f
CW7    vref_far  0         20f

* ---------------------------------------------------------------- strobe
* The rising-edge slicer decides at 0.5 ns + k ns and the falling-edge one
* half a period later. Both strobes start low so that both slicers sit in
* precharge at every operating point; an evaluating StrongARM gives the
* operating point a metastable solution, and with it a wrong Vref. Kit
* buffers give the strobe real edges.
Vstrobe   strobe_in    0  PULSE(0 {vdd} 0.5n 30p 30p 470p 1n)
Vstrobeb  strobeb_in   0  PULSE(0 {vdd} 1.0n 30p 30p 470p 1n)
Xstrobe   strobe   strobe_in   vdd  0  sg13g2_buf_4
Xstrobeb  strobeb  strobeb_in  vdd  0  sg13g2_buf_4
CW8       strobe   0  5f
CW9       strobeb  0  5f

* ---------------------------------------------------------------- data
* Pattern 1100 at 2 Gb/s between the lane's low and high levels, through
* 50 ohm, so each slicer alternates its decision and its kickback.
Vdata    data_source  0  PULSE({0.52*vddq} {0.99*vddq} 0.25n 60p 60p 940p 2n)
Rdata    data_source  data  50
CW10     data  0  20f

* ---------------------------------------------------------------- slicers
Xrise    data vref_far strobe  q_rise rise_b vdd_rx 0 slicer
Xfall    data vref_far strobeb q_fall fall_b vdd_rx 0 slicer
CW11     q_rise  0  5f
CW12     rise_b  0  5f
CW13     q_fall  0  5f
CW14     fall_b  0  5f

.control
set num_threads=1
* Vectors made before the first analysis live in the constant plot.
let vdd_value = 0
let supply = 0
let supply_current = 0
let full_end = 0
let step_end = 0
let back_end = 0
op
let vdd_value = v(vdd)
let supply = v(vddq)
setplot const
let full_end = full_start + edge
let step_end = step_start + edge
let back_end = step_back + edge

* ---------------------------------------------------------------- DC sweep
* The operating point takes each bit source's DC value, set here by alter.
let levels = vector(64)
let code = 0
while code < 64
  let weight = 1
  let index = 0
  while index < 6
    let level_bit = vdd_value*(floor(code/weight) - 2*floor(code/(2*weight)))
    alter Vd$&index dc = $&level_bit
    let weight = 2*weight
    let index = index + 1
  end
  op
  let levels[code] = v(vref)
  if -i(Vvddq) gt supply_current
    let supply_current = -i(Vvddq)
  end
  let code = code + 1
end
setplot const

* ---------------------------------------------------------------- levels file
echo "supply_v $&supply" > vref_levels.txt
let code = 0
while code < 64
  let level = levels[code]
  echo "$&code $&level" >> vref_levels.txt
  let code = code + 1
end
let supply_ua = 1e6*supply_current
echo "supply_ua = $&supply_ua"

* ---------------------------------------------------------------- full scale
* Each transient's operating point takes the bit sources' DC values, so
* those are set to the first code too.
set wr_singlescale
set wr_vecnames
alter Vd0 dc = 0
alter Vd1 dc = 0
alter Vd2 dc = 0
alter Vd3 dc = 0
alter Vd4 dc = 0
alter Vd5 dc = 0
alter @Vd0[pwl] = [ 0 0 $&full_start 0 $&full_end $&vdd_value ]
alter @Vd1[pwl] = [ 0 0 $&full_start 0 $&full_end $&vdd_value ]
alter @Vd2[pwl] = [ 0 0 $&full_start 0 $&full_end $&vdd_value ]
alter @Vd3[pwl] = [ 0 0 $&full_start 0 $&full_end $&vdd_value ]
alter @Vd4[pwl] = [ 0 0 $&full_start 0 $&full_end $&vdd_value ]
alter @Vd5[pwl] = [ 0 0 $&full_start 0 $&full_end $&vdd_value ]
tran 50p $&full_stop
wrdata vref_full.txt v(vref_far) v(strobe) v(strobeb)

* ---------------------------------------------------------------- one code
setplot const
alter Vd0 dc = $&vdd_value
alter Vd1 dc = $&vdd_value
alter Vd2 dc = $&vdd_value
alter Vd3 dc = $&vdd_value
alter Vd4 dc = $&vdd_value
alter Vd5 dc = 0
alter @Vd0[pwl] = [ 0 $&vdd_value $&step_start $&vdd_value $&step_end 0 $&step_back 0 $&back_end $&vdd_value ]
alter @Vd1[pwl] = [ 0 $&vdd_value $&step_start $&vdd_value $&step_end 0 $&step_back 0 $&back_end $&vdd_value ]
alter @Vd2[pwl] = [ 0 $&vdd_value $&step_start $&vdd_value $&step_end 0 $&step_back 0 $&back_end $&vdd_value ]
alter @Vd3[pwl] = [ 0 $&vdd_value $&step_start $&vdd_value $&step_end 0 $&step_back 0 $&back_end $&vdd_value ]
alter @Vd4[pwl] = [ 0 $&vdd_value $&step_start $&vdd_value $&step_end 0 $&step_back 0 $&back_end $&vdd_value ]
alter @Vd5[pwl] = [ 0 0 $&step_start 0 $&step_end $&vdd_value $&step_back $&vdd_value $&back_end 0 ]
tran 50p $&step_stop
wrdata vref_step.txt v(vref_far) v(strobe) v(strobeb)

* ---------------------------------------------------------------- windows file
* Name, start, end, code before and after, waveform file.
echo "full $&full_start $&full_stop 0 63 vref_full.txt" > vref_windows.txt
echo "step_up $&step_start $&step_back 31 32 vref_step.txt" >> vref_windows.txt
echo "step_down $&step_back $&step_stop 32 31 vref_step.txt" >> vref_windows.txt
rusage totiter traniter
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
