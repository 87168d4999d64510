drv_edge: drv_array pad edges into the lane load stand-in
* ------------------------------------------------------------------------------
* drv_edge.sp     drv_array 20-80 % pad edges at 2 Gb/s
* ------------------------------------------------------------------------------

* Code nearest 40 ohm at typical, from drv_dc
.param code = 34

* ---------------------------------------------------------------- supplies
Vvdd      vdd      0      {vdd}
Vvddq     vddq     0      {vddq}
Vvss      vss      0      0

* ---------------------------------------------------------------- data source
* 1010 at 2 Gb/s through a small kit buffer in place of the serialiser output
Vdata     data_src 0      pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
Rdata     data_src data   50
Xbuffer   din data vdd vss sg13g2_buf_2

* ---------------------------------------------------------------- static code
Vcode0    code0    0      {vdd*(floor(code/1)  - 2*floor(code/2))}
Vcode1    code1    0      {vdd*(floor(code/2)  - 2*floor(code/4))}
Vcode2    code2    0      {vdd*(floor(code/4)  - 2*floor(code/8))}
Vcode3    code3    0      {vdd*(floor(code/8)  - 2*floor(code/16))}
Vcode4    code4    0      {vdd*(floor(code/16) - 2*floor(code/32))}
Vcode5    code5    0      {vdd*(floor(code/32) - 2*floor(code/64))}
Rcode0    code0    c0     50
Rcode1    code1    c1     50
Rcode2    code2    c2     50
Rcode3    code3    c3     50
Rcode4    code4    c4     50
Rcode5    code5    c5     50

* ---------------------------------------------------------------- driver and pad
Xdriver   din c0 c1 c2 c3 c4 c5 pad vddq vdd vss drv_array
Xpad      pad vddq vss pad_esd

* ---------------------------------------------------------------- line stand-in and termination
* 25 ohm and 1 pF stand in for the 3 mm line and the far pad; 60 ohm rppd to VDDQ
Rline     pad      far    25
Cline     far      0      1p
XRterm    far      vddq   vss      rppd w=20u l=4.4u b=0 m=1

.csparam supply = {vdd}
.csparam middle = {0.65*vddq}

.control
set num_threads=1
tran 1p 6n

* ---------------------------------------------------------------- levels
* Each level is read 100 ps before the pad leaves it, so the gate kick at the
* start of an edge does not count as a level.
meas tran middle_fall when v(pad)=$&middle fall=1 td=4n
meas tran middle_rise when v(pad)=$&middle rise=1 td=$&middle_fall
let before_fall = middle_fall - 100p
let before_rise = middle_rise - 100p
meas tran level_high find v(pad) at=$&before_fall
meas tran level_low  find v(pad) at=$&before_rise
let span = level_high - level_low
let upper = level_low + 0.8 * span
let lower = level_low + 0.2 * span

* ---------------------------------------------------------------- edges
meas tran fall_upper when v(pad)=$&upper fall=1 td=$&before_fall
meas tran fall_lower when v(pad)=$&lower fall=1 td=$&before_fall
meas tran rise_lower when v(pad)=$&lower rise=1 td=$&before_rise
meas tran rise_upper when v(pad)=$&upper rise=1 td=$&before_rise
let fall = (fall_lower - fall_upper) * 1e12
let rise = (rise_upper - rise_lower) * 1e12

* ---------------------------------------------------------------- pre-driver energy
* 1010 toggles every bit, so this is the worst pattern
meas tran charge integ i(Vvdd) from=4n to=5n
let energy = -charge * supply * 1e12 / 2

echo "fall_ps = $&fall"
echo "rise_ps = $&rise"
echo "low_v = $&level_low"
echo "high_v = $&level_high"
echo "predriver_pj_per_bit = $&energy"

shell sh $ROOT/benches/cpu_time.sh
.endc
.end
