des8 bench: PRBS7 words through the 1:8 deserialiser
* ------------------------------------------------------------------------------
* des8.sp     deserialiser words, capture and word timing
* ------------------------------------------------------------------------------
* Serial stream b0, b1, ... is PRBS7 (x^7 + x^6 + 1, register all ones), 112
* bits. Slicer R carries the even bits and slicer F the odd ones. Each bit
* settles 100 or 200 ps after its own clock crossing, the two ends of the
* slicer's settling range: 200 ps for every third bit of each slicer (R from
* its bit 0, F from its bit 1) and 100 ps for the others, so every capture
* latch meets a late start followed by an early end. The run writes
* des8_wave.txt, from which rotdq.des_check takes the words, the capture
* margins, the word margins about rx_clk250 and the time each latch enable
* pair is fully on. The deck itself prints the clock pin loads, taken as the
* charge each pin draws over one rising edge divided by the supply.

.include $ROOT/cells/parents/des8.spice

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
* b(2n) from 1.025 ns + n x 1 ns + 100 or 200 ps; 50 ps ramps
Vrise_source  rise_source  0  PWL(
+ 0.000n 0        1.200n 0        1.250n {vdd}    5.100n {vdd}    5.150n 0        11.100n 0
+ 11.150n {vdd}   12.100n {vdd}   12.150n 0       17.100n 0       17.150n {vdd}   19.200n {vdd}
+ 19.250n 0       23.100n 0       23.150n {vdd}   24.100n {vdd}   24.150n 0       25.200n 0
+ 25.250n {vdd}   26.100n {vdd}   26.150n 0       29.100n 0       29.150n {vdd}   33.100n {vdd}
+ 33.150n 0       35.100n 0       35.150n {vdd}   36.100n {vdd}   36.150n 0       39.100n 0
+ 39.150n {vdd}   40.200n {vdd}   40.250n 0       41.100n 0       41.150n {vdd}   43.200n {vdd}
+ 43.250n 0       45.100n 0       45.150n {vdd}   48.100n {vdd}   48.150n 0       49.200n 0
+ 49.250n {vdd}   50.100n {vdd}   50.150n 0       51.100n 0       51.150n {vdd}   52.200n {vdd}
+ 52.250n 0       54.100n 0       54.150n {vdd}
+ )
Xdrive_rise   d_rise       rise_source  vdd vss sg13g2_buf_4

* ---------------------------------------------------------------- slicer F data, odd bits
* b(2n + 1) from 1.525 ns + n x 1 ns + 100 or 200 ps; 50 ps ramps
Vfall_source  fall_source  0  PWL(
+ 0.000n 0        1.600n 0        1.650n {vdd}    4.600n {vdd}    4.650n 0        7.600n 0
+ 7.650n {vdd}    8.700n {vdd}    8.750n 0        10.600n 0       10.650n {vdd}   11.700n {vdd}
+ 11.750n 0       13.600n 0       13.650n {vdd}   15.600n {vdd}   15.650n 0       16.600n 0
+ 16.650n {vdd}   18.600n {vdd}   18.650n 0       19.600n 0       19.650n {vdd}   20.700n {vdd}
+ 20.750n 0       21.600n 0       21.650n {vdd}   23.700n {vdd}   23.750n 0       24.600n 0
+ 24.650n {vdd}   28.600n {vdd}   28.650n 0       29.700n 0       29.750n {vdd}   31.600n {vdd}
+ 31.650n 0       34.600n 0       34.650n {vdd}   36.600n {vdd}   36.650n 0       37.600n 0
+ 37.650n {vdd}   38.700n {vdd}   38.750n 0       40.600n 0       40.650n {vdd}   41.700n {vdd}
+ 41.750n 0       42.600n 0       42.650n {vdd}   45.600n {vdd}   45.650n 0       46.600n 0
+ 46.650n {vdd}   49.600n {vdd}   49.650n 0       51.600n 0       51.650n {vdd}   53.700n {vdd}
+ 53.750n 0       55.600n 0       55.650n {vdd}   56.700n {vdd}   56.750n 0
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
save v(vdd) v(clk) v(clkb) v(rst_n) v(d_rise) v(d_fall) v(rx_clk250)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xdut.window_m0) v(xdut.window_m1) v(xdut.window_m2) v(xdut.window_m3)
+ v(xdut.window_s0) v(xdut.window_s1) v(xdut.window_s2) v(xdut.window_s3)
+ v(xdut.window_word)
+ v(xdut.window_m0_b) v(xdut.window_m1_b) v(xdut.window_m2_b) v(xdut.window_m3_b)
+ v(xdut.window_s0_b) v(xdut.window_s1_b) v(xdut.window_s2_b) v(xdut.window_s3_b)
+ v(xdut.window_word_b)
+ vclk_meter#branch vclkb_meter#branch
tran 5p 59n 0 10p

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

* ---------------------------------------------------------------- waveforms for the checks
set wr_singlescale
set wr_vecnames
wrdata des8_wave.txt v(vdd) v(clk) v(clkb) v(d_rise) v(d_fall) v(rx_clk250)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xdut.window_m0) v(xdut.window_m1) v(xdut.window_m2) v(xdut.window_m3)
+ v(xdut.window_s0) v(xdut.window_s1) v(xdut.window_s2) v(xdut.window_s3)
+ v(xdut.window_word)
+ v(xdut.window_m0_b) v(xdut.window_m1_b) v(xdut.window_m2_b) v(xdut.window_m3_b)
+ v(xdut.window_s0_b) v(xdut.window_s1_b) v(xdut.window_s2_b) v(xdut.window_s3_b)
+ v(xdut.window_word_b)

* ---------------------------------------------------------------- cost
inventory
rusage all
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
