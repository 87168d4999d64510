slicer resolution time, held decisions, kickback and energy
* ------------------------------------------------------------------------------
* slicer.sp     slicer resolution, held decisions, kickback and energy
* ------------------------------------------------------------------------------
* The slicer under test shares inp and inn with a second slicer clocked on
* the opposite strobe edge, as in the lane. inp is the far end of a 60 ohm
* line terminated by 60 ohm to VDDQ, with the pad's ESD load, and inn is
* Vref on the ladder's 5 pF plate. Each q drives a deserialiser flop clocked
* on the other strobe edge, as in des8.
*
* Decision k is taken at the DUT clock edge near 0.5 ns + k ns. One
* transient carries two schedules.
*
* Resolution, decisions 0 to 9. The data moves 0.3 ns before each edge and
* holds through the evaluation and the next precharge, with the overdrive
* inp - inn below (mV).
*
*   Decision    0    1    2    3    4    5    6    7    8    9
*   Overdrive  +50   -5   +5   -5   +5  -50   +5   -5  +50  -50
*
* Held decisions, decisions 10 to 15. As in the lane, a new bit arrives every
* 500 ps, about 250 ps after each slicer's clock crosses, so the input of
* each slicer reverses in the middle of its evaluation phase. A is the bit at
* the DUT edge and B the bit of the other slicer, which the DUT sees from the
* middle of its evaluation to the middle of its precharge. FS is full swing,
* 0.23 VDDQ either side of Vref, as at the lane's slicer input. The small
* levels hold for 750 ps before their edge, so the preamplifier has settled
* on them.
*
*   Decision    10   11   12   13   14   15
*   A          -FS   +5  +FS   -5  +FS  -FS
*   B           +5  -FS   -5  +FS  -FS  +FS
*
* The decision must stay on its side until the next DUT edge: through the
* rest of the clock-high phase, des8's capture and the precharge.
*
* Both slicers' input pairs pull Vref by about 1 % of every data step each,
* and the plate keeps that for several nanoseconds. The transient is
* therefore run twice. The first pass measures each bit's error at the pins,
* and the second, which is written out, corrects the line for it.
* rotdq.slicer_measure turns the file written here into figures.
*
* The offset has its own deck, slicer_offset.sp, on this circuit line for
* line, so that its mismatch samples run the bisection alone. Keep both
* circuits equal; a test compares them.

* ---------------------------------------------------------------- supplies
* Only Vvdd feeds the slicer under test; the rest sit on bench supplies.
Vvdd     vdd      0  {vdd}
Vaux     vaux     0  {vdd}
Vvddq    vddq     0  {vddq}

* ---------------------------------------------------------------- strobe
* Kit buffers give both strobe phases a real edge; the probe source counts
* the charge that the slicer's clock pin takes.
Vpulse   clk_in   0  PULSE(0 {vdd} 0.5n 30p 30p 470p 1n)
Vpulseb  clkb_in  0  PULSE({vdd} 0 0.5n 30p 30p 470p 1n)
Xclk     clk_drv  clk_in   vaux 0 sg13g2_buf_4
Xclkb    clkb     clkb_in  vaux 0 sg13g2_buf_4
CW1      clk_drv  0  5f
CW2      clkb     0  5f
Vprobe   clk_drv  clk  0

* ---------------------------------------------------------------- Vref
* vref_dac at the lane's code 32 is 0.75 VDDQ behind U/6 of its rppd unit
* (1.3 kohm) onto a 5 pF plate. The stand-in is that unit six times in
* parallel and the same plate, so it follows the resistor corner. The ladder
* itself costs a fifth more CPU time here for the same Vref.
Vtap     tap      0  {0.75*vddq}
XRtree   tap      vref  0  rppd w=1u l=30u b=0 m=6
XC1      vref     0  cap_cmim w=58u l=58u
RW1      vref     inn  2
CW3      vref     0  20f
CW4      inn      0  20f

* ---------------------------------------------------------------- data line
* The termination halves every step of the line source, so Vstep holds
* twice the overdrive; the control section writes its points. Vlevel puts
* inp at the Vref level.
Vlevel   level    0      0.6
Vstep    line     level  PWL(0 0 1n 0)
Rline    line     inp    60
Rterm    vddq     inp    60
Xpad     inp      vddq   0  pad_esd

* ---------------------------------------------------------------- slicers
Xdut     inp  inn  clk   q   qb   vdd   0  slicer
Xother   inp  inn  clkb  q2  qb2  vaux  0  slicer

* ---------------------------------------------------------------- loads
* des8 takes each slicer's q through one buffer into four capture latches,
* one open at a time.
Xbuffer   q        rise_in  rise_in_b  vaux  0  des_buffer
Xload     rise_in  clkb     clk      0  capture    capture_b    vaux  0  des_latch
Xload_a   rise_in  0        vaux     0  idle_a     idle_a_b     vaux  0  des_latch
Xload_b   rise_in  0        vaux     0  idle_b     idle_b_b     vaux  0  des_latch
Xload_c   rise_in  0        vaux     0  idle_c     idle_c_b     vaux  0  des_latch
Xbuffer2  q2       fall_in  fall_in_b  vaux  0  des_buffer
Xload2    fall_in  clk_drv  clkb     0  capture2   capture2_b   vaux  0  des_latch
Xload2_a  fall_in  0        vaux     0  idle2_a    idle2_a_b    vaux  0  des_latch
Xload2_b  fall_in  0        vaux     0  idle2_b    idle2_b_b    vaux  0  des_latch
Xload2_c  fall_in  0        vaux     0  idle2_c    idle2_c_b    vaux  0  des_latch
CW5      q    0  2f
CW6      q2   0  2f

.control
set num_threads=1
* Vectors made before the first analysis live in the constant plot.
compose overdrive values 0.05 (-0.005) 0.005 (-0.005) 0.005 (-0.05) 0.005 (-0.005) 0.05 (-0.05)
* Held bits, two a decision (A then B): full swing by its sign, or the
* small level in V where the sign is 0.
compose hold_full  values (-1) 0 0 (-1) 1 0 0 1 1 (-1) (-1) 1
compose hold_small values 0 0.005 0.005 0 0 (-0.005) (-0.005) 0 0 0 0 0
let hold_level = 0*hold_full
let error = 0*overdrive
let hold_error = 0*hold_full
let points = vector(86)
let vref_level = 0
let line_level = 0
let full_swing = 0
let pass = 0
let k = 0
let j = 0
let base = 0
let change = 0
let previous = 0
let index = 0
op
let vref_level = v(inn)
let line_level = 2*v(inn) - v(vddq)
let full_swing = 0.23*v(vddq)
setplot const
alter Vlevel dc = $&line_level
let hold_level = full_swing*hold_full + hold_small
echo "vref_v = $&vref_level"

* ---------------------------------------------------------------- schedules
* Decision k's resolution data holds from k + 0.25 ns to k + 1.2 ns. Held
* bit j changes at 10.35 ns + j x 0.5 ns on a 50 ps ramp centred there,
* about 250 ps after the clock crossings (the kit buffer adds about 100 ps
* to the source edges at 10.5 ns + j x 0.5 ns).
set wr_singlescale
set wr_vecnames
while pass < 2
  let points[0] = 0
  let points[1] = 2*(overdrive[0] - error[0])
  let k = 1
  while k < 10
    let base = 4*k - 2
    let points[base] = k*1n + 0.2n
    let points[base + 1] = 2*(overdrive[k - 1] - error[k - 1])
    let points[base + 2] = k*1n + 0.25n
    let points[base + 3] = 2*(overdrive[k] - error[k])
    let k = k + 1
  end
  let previous = points[37]
  let j = 0
  while j < 12
    let base = 38 + 4*j
    let change = 10.35n + j*0.5n
    let points[base] = change - 25p
    let points[base + 1] = previous
    let points[base + 2] = change + 25p
    let points[base + 3] = 2*(hold_level[j] - hold_error[j])
    let previous = points[base + 3]
    let j = j + 1
  end
  alter @Vstep[pwl] = points
  tran 1p 16.7n 0 5p
  if pass eq 0
    * Each bit's error shortly before its own slicer's clock crossing
    linearize v(inp) v(inn)
    let k = 0
    while k < 10
      let index = floor((k*1n + 0.45n)/1p + 0.5)
      let error[k] = v(inp)[index] - v(inn)[index] - overdrive[k]
      let k = k + 1
    end
    let j = 0
    while j < 12
      let index = floor((10.55n + j*0.5n)/1p + 0.5)
      let hold_error[j] = v(inp)[index] - v(inn)[index] - hold_level[j]
      let j = j + 1
    end
  end
  let pass = pass + 1
end
wrdata slicer_wave.txt v(clk) v(q) v(qb) v(inp) v(inn) i(Vvdd) i(Vprobe) v(vdd)

shell sh $ROOT/benches/cpu_time.sh
.endc

.end
