slicer resolution time, offset, kickback and energy
* ------------------------------------------------------------------------------
* slicer.sp     slicer resolution time, offset, kickback and energy
* ------------------------------------------------------------------------------
* The slicer under test shares inp and inn with a second slicer clocked on
* the opposite strobe edge, as in the lane. inp is the far end of a 60 ohm
* line terminated by 60 ohm to VDDQ, with the pad's ESD load, and inn is
* Vref on its 2 pF hold capacitor. Each q drives a deserialiser flop clocked
* on the other strobe edge, as in des8.
*
* Decision k is taken at the DUT clock edge near 0.5 ns + k ns, with the
* overdrive inp - inn below (mV). The data moves 0.3 ns before each edge.
*
*   Decision    0    1    2    3    4    5    6    7    8    9
*   Overdrive  +50   -5   +5   -5   +5  -50   +5   -5  +50  -50
*
* Both slicers' input pairs pull Vref by about 2 % of every data step, and
* the hold capacitor keeps that for tens of nanoseconds. The schedule is
* therefore run twice. The first pass measures each decision's error at the
* pins, and the second, which is written out, corrects the line for it.
* The offset then comes from a bisection on a DC input difference.
* rotdq.slicer_measure turns the files written here into figures.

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
* vref_dac holds Vref on four 0.5 pF cap_cmim plates behind its switch tree.
* An AC run of vref_dac at code 34 gives 14 kohm out of it at typical and
* 19 kohm at slow; the tap is a bench source at 0.76 VDDQ behind a plain
* 15 kohm.
Vtap     tap      0  {0.76*vddq}
Rtree    tap      vref  15k
XC1      vref     0  cap_cmim w=18.25u l=18.25u
XC2      vref     0  cap_cmim w=18.25u l=18.25u
XC3      vref     0  cap_cmim w=18.25u l=18.25u
XC4      vref     0  cap_cmim w=18.25u l=18.25u
CW3      vref     0  5f
RW1      vref     inn  2
CW4      inn      0  10f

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
* des8 takes each slicer's q on the other strobe edge.
Xload    q    clkb     vaux  capture   vaux  0  des_ff
Xload2   q2   clk_drv  vaux  capture2  vaux  0  des_ff
CW5      q    0  2f
CW6      q2   0  2f

.control
set num_threads=1
* Vectors made before the first analysis live in the constant plot.
compose overdrive values 0.05 (-0.005) 0.005 (-0.005) 0.005 (-0.05) 0.005 (-0.005) 0.05 (-0.05)
let error = 0*overdrive
let points = vector(38)
let supply = 0
let vref_level = 0
let line_level = 0
let pass = 0
let k = 0
let base = 0
let low = -0.02
let high = 0.02
let middle = 0
let line_value = 0
let decision = 0
let index = 0
op
let supply = v(vdd)
let vref_level = v(inn)
let line_level = 2*v(inn) - v(vddq)
setplot const
alter Vlevel dc = $&line_level
echo "vref_v = $&vref_level"

* ---------------------------------------------------------------- resolution
* Decision k's data holds from k + 0.25 ns to k + 1.2 ns.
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
  alter @Vstep[pwl] = points
  tran 1p 10.2n 0 5p
  if pass eq 0
    linearize v(inp) v(inn)
    let k = 0
    while k < 10
      let index = floor((k*1n + 0.45n)/1p + 0.5)
      let error[k] = v(inp)[index] - v(inn)[index] - overdrive[k]
      let k = k + 1
    end
  end
  let pass = pass + 1
end
wrdata slicer_wave.txt v(clk) v(q) v(qb) v(inp) v(inn) i(Vvdd) i(Vprobe) v(vdd)

* ---------------------------------------------------------------- offset
* Bisection over +-20 mV in nine steps. Each step holds a DC difference for
* two decisions and reads the second at the deserialiser's capture time.
alter @Vstep[pwl] = [ 0 0 1n 0 ]
shell rm -f slicer_offset.txt
let index = 0
while index < 9
  let middle = 0.5*(low + high)
  let line_value = line_level + 2*middle
  alter Vlevel dc = $&line_value
  tran 5p 2n 0 10p
  let decision = v(q)[length(v(q)) - 1] gt 0.5*supply
  echo "$&middle $&decision" >> slicer_offset.txt
  if decision
    let high = middle
  else
    let low = middle
  end
  let index = index + 1
end

shell sh $ROOT/benches/cpu_time.sh
.endc

.end
