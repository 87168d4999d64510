strobe receiver, delay and duty cycle
* ------------------------------------------------------------------------------
* dqs_rx.sp     dqs_rx delay, duty-cycle error and edges
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
Vdd       vdd       0         {vdd}
Vss       vss       0         0

* ---------------------------------------------------------------- strobe pair
* 0.62 V to VDDQ, rising 85 ps, falling 32 ps, from 50 ohm. Each transition
* of the pair starts every 500 ps, so the differential crossings are 50 %.
Vinp      inp_src   0         pulse(0.62 {vddq} 0.2n 85p 32p 415p 1n)
Vinn      inn_src   0         pulse({vddq} 0.62 0.2n 32p 85p 468p 1n)
Rinp      inp_src   inp       50
Rinn      inn_src   inn       50

* ---------------------------------------------------------------- device
Xrx       inp inn out vdd vss dqs_rx

* ---------------------------------------------------------------- dly_line input and route
* dly_line at code 0; its input stage is the same at every code.
Vcode     code      0         0
Rcode     code      code_pin  50
Xline     out code_pin code_pin code_pin code_pin code_pin code_pin code_pin code_pin
+         code_pin line_out line_outb vdd vss dly_line
CWroute   out       vss       5f
CLout     line_out  vss       40f
CLoutb    line_outb vss       40f

.control
set num_threads=1
* The last edge timed, out's fourth rise, comes at 3.4 ns at typical and
* 3.5 ns at slow. The run stops at 4 ns; the step stays 2 ps, the lesser of
* tstep and a fiftieth of the run, as it was for 5 ns.
tran 2p 4n

* third and fourth cycle, after the bias has settled
let half  = v(vdd)[0] / 2
let vdiff = v(inp) - v(inn)
let swing = v(vdd)[0]
let low   = 0.1 * swing
let high  = 0.9 * swing
let in_rise  = -1
let in_fall  = -1
let in_next  = -1
let out_rise = -1
let out_fall = -1
let out_next = -1
let rise_time = -1
let fall_time = -1
meas tran in_rise   when vdiff=0 rise=3
meas tran in_fall   when vdiff=0 fall=3
meas tran in_next   when vdiff=0 rise=4
meas tran out_rise  when v(out)=$&half rise=3
meas tran out_fall  when v(out)=$&half fall=3
meas tran out_next  when v(out)=$&half rise=4
meas tran rise_time trig v(out) val=$&low rise=3 targ v(out) val=$&high rise=3
meas tran fall_time trig v(out) val=$&high fall=3 targ v(out) val=$&low fall=3

let failures = 0
if (in_rise < 0) | (in_fall < 0) | (in_next < 0) | (out_rise < 0) | (out_fall < 0) | (out_next < 0)
  let failures = 1
end
if (rise_time < 0) | (fall_time < 0)
  let failures = 1
end

* duty-cycle error is the change of high time from the pair to out
let delay_rise_ps = (out_rise - in_rise) * 1e12
let delay_fall_ps = (out_fall - in_fall) * 1e12
let delay_ps      = (delay_rise_ps + delay_fall_ps) / 2
let high_in_ps    = (in_fall - in_rise) * 1e12
let high_out_ps   = (out_fall - out_rise) * 1e12
let dcd_ps        = high_out_ps - high_in_ps
let period_ps     = (out_next - out_rise) * 1e12
let rise_ps       = rise_time * 1e12
let fall_ps       = fall_time * 1e12

echo failures = $&failures
echo delay_ps = $&delay_ps
echo delay_rise_ps = $&delay_rise_ps
echo delay_fall_ps = $&delay_fall_ps
echo dcd_ps = $&dcd_ps
echo high_in_ps = $&high_in_ps
echo period_ps = $&period_ps
echo rise_ps = $&rise_ps
echo fall_ps = $&fall_ps
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
