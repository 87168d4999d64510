strobe path cost, dqs_rx driving dly_line for 20 ns
* ------------------------------------------------------------------------------
* strobe_cost.sp     solver cost of dqs_rx and dly_line
* ------------------------------------------------------------------------------
* Hand-run deck, not a sign-off bench. Solver settings follow the lane deck,
* and the code is the lane's strobe code 42 (tap 5, fine 2).

* ---------------------------------------------------------------- supplies
Vdd       vdd       0         {vdd}
Vss       vss       0         0

* ---------------------------------------------------------------- strobe pair
Vinp      inp_src   0         pulse(0.62 {vddq} 0.2n 85p 32p 415p 1n)
Vinn      inn_src   0         pulse({vddq} 0.62 0.2n 32p 85p 468p 1n)
Rinp      inp_src   inp       50
Rinn      inn_src   inn       50

* ---------------------------------------------------------------- code 42
Vhigh     high      0         {vdd}
Rhigh     high      code_one  50
Rlow      vss       code_zero 50

* ---------------------------------------------------------------- device
Xrx       inp inn strobe vdd vss dqs_rx
Xline     strobe code_zero code_one code_zero code_one code_zero code_one code_zero code_zero
+         code_one line_out line_outb vdd vss dly_line
CWroute   strobe    vss       5f
CLout     line_out  vss       40f
CLoutb    line_outb vss       40f

.control
set num_threads=1
option noacct klu
tran 2p 20n 0 10p
rusage all
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
