ser8 serialiser at 2 Gb/s
* ------------------------------------------------------------------------------
* ser8.sp     8:1 serialiser bench: bits, lone pulses, retiming
* ------------------------------------------------------------------------------
* Six words pass ser8 once after reset: two PRBS7 words, then four words
* of lone 1s and lone 0s in both slots. The run writes ser8_wave.txt,
* from which rotdq.ser_check takes the bits, the width of every lone pulse in
* each slot, the margins of the final mux inputs and the strobe replicas'
* skew. The word list and its times are rotdq.ser_check.WORDS, word n at the
* buffers from 4.7 ns + n x 4 ns.

.include $ROOT/cells/parents/ser8.spice

* ---------------------------------------------------------------- supply
Vdd    vdd   0  {vdd}

* ---------------------------------------------------------------- clock, 1 GHz through a kit buffer
Vclk     clks  0  PULSE(0 {vdd} 0 50p 50p 450p 1n)
Xclkbuf  clk   clks  vdd 0 sg13g2_buf_4

* ---------------------------------------------------------------- reset
* Released in the low half of a clk cycle, 250 ps clear of both edges
Vrst     rsts   0  PWL(0 0  2.75n 0  2.80n {vdd})
Xrstbuf  rst_n  rsts  vdd 0 sg13g2_buf_2

* ---------------------------------------------------------------- words
* The first tx_clk250 rising edge comes 3.5 to 3.9 ns into the run (fast to
* slow corner), so each word reaches the pins 0.8 to 1.2 ns after its edge.
Vw0  w0s  0  PWL(
+ 0 0            4.70n 0        4.75n {vdd}    8.70n {vdd}    8.75n 0        12.70n 0
+ 12.75n {vdd}   16.70n {vdd}   16.75n 0       24.70n 0       24.75n {vdd}   28.70n {vdd}
+ 28.75n 0
+ )
Vw1  w1s  0  PWL(
+ 0 0            4.70n 0        4.75n {vdd}    8.70n {vdd}    8.75n 0        16.70n 0
+ 16.75n {vdd}   24.70n {vdd}   24.75n 0
+ )
Vw2  w2s  0  PWL(
+ 0 0            4.70n 0        4.75n {vdd}    8.70n {vdd}    8.75n 0        20.70n 0
+ 20.75n {vdd}   28.70n {vdd}   28.75n 0
+ )
Vw3  w3s  0  PWL(
+ 0 0            4.70n 0        4.75n {vdd}    8.70n {vdd}    8.75n 0        20.70n 0
+ 20.75n {vdd}   28.70n {vdd}   28.75n 0
+ )
Vw4  w4s  0  PWL(
+ 0 0            4.70n 0        4.75n {vdd}    8.70n {vdd}    8.75n 0        12.70n 0
+ 12.75n {vdd}   16.70n {vdd}   16.75n 0       24.70n 0       24.75n {vdd}   28.70n {vdd}
+ 28.75n 0
+ )
Vw5  w5s  0  PWL(
+ 0 0            4.70n 0        4.75n {vdd}    12.70n {vdd}   12.75n 0       16.70n 0
+ 16.75n {vdd}   24.70n {vdd}   24.75n 0
+ )
Vw6  w6s  0  PWL(
+ 0 0            4.70n 0        4.75n {vdd}    8.70n {vdd}    8.75n 0        20.70n 0
+ 20.75n {vdd}   28.70n {vdd}   28.75n 0
+ )
Vw7  w7s  0  PWL(
+ 0 0            16.70n 0       16.75n {vdd}   28.70n {vdd}   28.75n 0
+ )
Xwb0  d0  w0s  vdd 0 sg13g2_buf_2
Xwb1  d1  w1s  vdd 0 sg13g2_buf_2
Xwb2  d2  w2s  vdd 0 sg13g2_buf_2
Xwb3  d3  w3s  vdd 0 sg13g2_buf_2
Xwb4  d4  w4s  vdd 0 sg13g2_buf_2
Xwb5  d5  w5s  vdd 0 sg13g2_buf_2
Xwb6  d6  w6s  vdd 0 sg13g2_buf_2
Xwb7  d7  w7s  vdd 0 sg13g2_buf_2

* ---------------------------------------------------------------- serialiser and strobe replicas
Xs     d0 d1 d2 d3 d4 d5 d6 d7 clk rst_n y tx_clk250 core_clk vdd 0 ser8
Xdqst  vdd 0 clk dqs_t vdd 0 ser_hrmux
Xdqsc  0 vdd clk dqs_c vdd 0 ser_hrmux

* ---------------------------------------------------------------- loads
Cy      y          0  20f
Cdqst   dqs_t      0  20f
Cdqsc   dqs_c      0  20f
Ctx     tx_clk250  0  10f
Ccore   core_clk   0  10f

.control
set num_threads=1
option klu
save v(vdd) v(clk) v(y) v(dqs_t) v(dqs_c) v(tx_clk250)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(xs.xhr.ckp) v(xs.xhr.d0r) v(xs.xhr.d1r) v(xs.n0246) v(xs.n1357)
tran 2p 33n 0 10p

* ---------------------------------------------------------------- waveforms for the check
set wr_singlescale
set wr_vecnames
wrdata ser8_wave.txt v(vdd) v(clk) v(y) v(dqs_t) v(dqs_c) v(tx_clk250)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(xs.xhr.ckp) v(xs.xhr.d0r) v(xs.xhr.d1r) v(xs.n0246) v(xs.n1357)

* ---------------------------------------------------------------- cost
rusage all
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
