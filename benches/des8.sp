des8 bench: PRBS7 words through the 1:8 deserialiser
* ------------------------------------------------------------------------------
* des8.sp     deserialiser words, word timing and clock loads
* ------------------------------------------------------------------------------
* Serial stream b0, b1, ... is PRBS7 (x^7 + x^6 + 1, register all ones), 112
* bits. Slicer R carries the even bits and slicer F the odd ones, each
* changing 150 ps after its own clock crossing and held for 1 ns. The run
* writes des8_wave.txt; rotdq.des_check samples q0..q7 on every rx_clk250
* rising edge, compares them with the stream and prints des8.errors,
* des8.words, des8.q_setup_ps and des8.q_hold_ps. The deck itself prints the
* clock pin loads, taken as the charge each pin draws over one rising edge
* divided by the supply.

* ---------------------------------------------------------------- supplies
Vdd       vdd  0  {vdd}
Vss       vss  0  0

* ---------------------------------------------------------------- strobe pair, 1 GHz
* clk crosses mid-supply at 1.025 ns + n x 1 ns, clkb 500 ps later
Vclk_source   clk_source   0  PULSE(0     {vdd}  1n  50p  50p  450p  1n)
Vclkb_source  clkb_source  0  PULSE({vdd} 0      1n  50p  50p  450p  1n)
Xdrive_clk    clk_meter    clk_source   vdd vss sg13g2_buf_4
Xdrive_clkb   clkb_meter   clkb_source  vdd vss sg13g2_buf_4

* Zero-volt meters for the pin charge
Vclk_meter    clk_meter    clk   0
Vclkb_meter   clkb_meter   clkb  0

* ---------------------------------------------------------------- reset
Vreset_source reset_source 0  PWL(0 0  3.30n 0  3.35n {vdd})
Xdrive_reset  rst_n        reset_source vdd vss sg13g2_buf_4

* ---------------------------------------------------------------- slicer R data, even bits
* b(2n) from 150 ps after clk crossing n to 150 ps after crossing n + 1
Vrise_source  rise_source  0  PWL(
+ 0.00n 0       1.15n 0       1.20n {vdd}   5.15n {vdd}   5.20n 0       11.15n 0
+ 11.20n {vdd}  12.15n {vdd}  12.20n 0      17.15n 0      17.20n {vdd}  19.15n {vdd}
+ 19.20n 0      23.15n 0      23.20n {vdd}  24.15n {vdd}  24.20n 0      25.15n 0
+ 25.20n {vdd}  26.15n {vdd}  26.20n 0      29.15n 0      29.20n {vdd}  33.15n {vdd}
+ 33.20n 0      35.15n 0      35.20n {vdd}  36.15n {vdd}  36.20n 0      39.15n 0
+ 39.20n {vdd}  40.15n {vdd}  40.20n 0      41.15n 0      41.20n {vdd}  43.15n {vdd}
+ 43.20n 0      45.15n 0      45.20n {vdd}  48.15n {vdd}  48.20n 0      49.15n 0
+ 49.20n {vdd}  50.15n {vdd}  50.20n 0      51.15n 0      51.20n {vdd}  52.15n {vdd}
+ 52.20n 0      54.15n 0      54.20n {vdd}
+ )
Xdrive_rise   d_rise       rise_source  vdd vss sg13g2_buf_4

* ---------------------------------------------------------------- slicer F data, odd bits
* b(2n + 1) from 150 ps after clkb crossing n, held 1 ns
Vfall_source  fall_source  0  PWL(
+ 0.00n 0       1.65n 0       1.70n {vdd}   4.65n {vdd}   4.70n 0       7.65n 0
+ 7.70n {vdd}   8.65n {vdd}   8.70n 0       10.65n 0      10.70n {vdd}  11.65n {vdd}
+ 11.70n 0      13.65n 0      13.70n {vdd}  15.65n {vdd}  15.70n 0      16.65n 0
+ 16.70n {vdd}  18.65n {vdd}  18.70n 0      19.65n 0      19.70n {vdd}  20.65n {vdd}
+ 20.70n 0      21.65n 0      21.70n {vdd}  23.65n {vdd}  23.70n 0      24.65n 0
+ 24.70n {vdd}  28.65n {vdd}  28.70n 0      29.65n 0      29.70n {vdd}  31.65n {vdd}
+ 31.70n 0      34.65n 0      34.70n {vdd}  36.65n {vdd}  36.70n 0      37.65n 0
+ 37.70n {vdd}  38.65n {vdd}  38.70n 0      40.65n 0      40.70n {vdd}  41.65n {vdd}
+ 41.70n 0      42.65n 0      42.70n {vdd}  45.65n {vdd}  45.70n 0      46.65n 0
+ 46.70n {vdd}  49.65n {vdd}  49.70n 0      51.65n 0      51.70n {vdd}  53.65n {vdd}
+ 53.70n 0      55.65n 0      55.70n {vdd}  56.65n {vdd}  56.70n 0
+ )
Xdrive_fall   d_fall       fall_source  vdd vss sg13g2_buf_4

* ---------------------------------------------------------------- device under test
Xdut d_rise d_fall clk clkb rst_n q0 q1 q2 q3 q4 q5 q6 q7 rx_clk250 vdd vss des8

* ---------------------------------------------------------------- loads
* 5 fF per bit for the rx_gear sampling register, 10 fF on the word clock
CL0    q0         vss  5f
CL1    q1         vss  5f
CL2    q2         vss  5f
CL3    q3         vss  5f
CL4    q4         vss  5f
CL5    q5         vss  5f
CL6    q6         vss  5f
CL7    q7         vss  5f
CL8    rx_clk250  vss  10f

.control
set num_threads=1
save v(vdd) v(rx_clk250) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) vclk_meter#branch vclkb_meter#branch
tran 5p 59n

* ---------------------------------------------------------------- clock pin loads
* Rising edges at the sources: clk at 11.0 ns, clkb at 11.5 ns
meas tran clk_charge   integ i(vclk_meter)   from=10.95n to=11.40n
meas tran clkb_charge  integ i(vclkb_meter)  from=11.45n to=11.90n
let supply         = vecmax(v(vdd))
let clk_load_ff    = clk_charge / supply * 1e15
let clkb_load_ff   = clkb_charge / supply * 1e15
echo "des8.clk_load_ff = $&clk_load_ff"
echo "des8.clkb_load_ff = $&clkb_load_ff"

* ---------------------------------------------------------------- clear under a running clock
* Highest output while rst_n is low and the strobe already toggles
let outputs = v(rx_clk250) + v(q0) + v(q1) + v(q2) + v(q3) + v(q4) + v(q5) + v(q6) + v(q7)
meas tran reset_peak   max outputs  from=1.5n  to=3.2n
let reset_peak_mv  = reset_peak * 1000
echo "des8.reset_peak_mv = $&reset_peak_mv"

* ---------------------------------------------------------------- waveforms for the word check
set wr_singlescale
set wr_vecnames
wrdata des8_wave.txt v(vdd) v(rx_clk250) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc

.end
