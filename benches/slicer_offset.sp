slicer input offset by clocked bisection
* ------------------------------------------------------------------------------
* slicer_offset.sp     slicer input offset by clocked bisection
* ------------------------------------------------------------------------------
* The circuit is the slicer bench's, line for line: the slicer under test
* beside the second slicer on the opposite strobe edge, the terminated line
* with the pad's ESD load, Vref on the ladder's plate and des8's latches as
* the load. Keep it equal to that of slicer.sp, so that the offset row
* judges the circuit of the resolution rows; a test compares them. Mismatch
* is drawn device by device in netlist order, so a sample of this deck
* draws what the same sample of slicer.sp draws.
*
* Only the bisection runs here, so each mismatch sample costs nine 2 ns
* transients. rotdq.slicer_measure --offset turns the file written here
* into the offset figure.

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
* The termination halves every step of the line source, so the control
* section moves Vlevel by twice the difference tried. Vstep stays at zero.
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
* Each of the ten operating points failed 100 direct Newton iterations
* before gmin stepping found it. Going to gmin stepping at once saves them.
option noopiter
* Vectors made before the first analysis live in the constant plot.
let supply     = 0
let line_level = 0
let low        = -0.02
let high       = 0.02
let middle     = 0
let line_value = 0
let decision   = 0
let index      = 0
op
let supply = v(vdd)
let line_level = 2*v(inn) - v(vddq)
setplot const

* ---------------------------------------------------------------- offset
* Bisection over +-20 mV in nine steps. Each step holds a DC difference for
* two decisions and reads the second at the deserialiser's capture time.
shell rm -f slicer_offset.txt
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
