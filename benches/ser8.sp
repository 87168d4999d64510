ser8 serialiser at 2 Gb/s
* ------------------------------------------------------------------------------
* ser8.sp     8:1 serialiser bench: bits, margins, duty cycle
* ------------------------------------------------------------------------------

* timing
.param tclk=1n tedge=50p trel=4.75n
.param tw=6n tword=4n ts=0.35n

* supply
Vdd vdd 0 {vdd}

* clock, 1 GHz through a kit buffer
Vclk clks 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
Xclkbuf clk clks vdd 0 sg13g2_buf_4

* reset, released in the low half of a clk cycle
Vrst rsts 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd})
Xrstbuf rst_n rsts vdd 0 sg13g2_buf_2

* words
* Word n reaches the buffers at tw + n*tword, about 0.7 ns after the rising
* tx_clk250 edge that launches it. Words 0 to 7 walk a one from d0 to d7,
* words 8 to 15 hold 64 bits of PRBS7 and words 16 to 19 are 0x55 (1010 at y).
* The control block holds the same list.
Vw0 w0s 0 pwl(0 0
+ {tw+0*tword} 0 {tw+0*tword+tedge} {vdd}
+ {tw+1*tword} {vdd} {tw+1*tword+tedge} 0
+ {tw+11*tword} 0 {tw+11*tword+tedge} {vdd}
+ {tw+12*tword} {vdd} {tw+12*tword+tedge} 0
+ {tw+13*tword} 0 {tw+13*tword+tedge} {vdd}
+ {tw+14*tword} {vdd} {tw+14*tword+tedge} 0
+ {tw+16*tword} 0 {tw+16*tword+tedge} {vdd}
+ {tw+20*tword} {vdd} {tw+20*tword+tedge} 0)
Vw1 w1s 0 pwl(0 0
+ {tw+1*tword} 0 {tw+1*tword+tedge} {vdd}
+ {tw+2*tword} {vdd} {tw+2*tword+tedge} 0
+ {tw+11*tword} 0 {tw+11*tword+tedge} {vdd}
+ {tw+12*tword} {vdd} {tw+12*tword+tedge} 0
+ {tw+13*tword} 0 {tw+13*tword+tedge} {vdd}
+ {tw+15*tword} {vdd} {tw+15*tword+tedge} 0)
Vw2 w2s 0 pwl(0 0
+ {tw+2*tword} 0 {tw+2*tword+tedge} {vdd}
+ {tw+3*tword} {vdd} {tw+3*tword+tedge} 0
+ {tw+10*tword} 0 {tw+10*tword+tedge} {vdd}
+ {tw+15*tword} {vdd} {tw+15*tword+tedge} 0
+ {tw+16*tword} 0 {tw+16*tword+tedge} {vdd}
+ {tw+20*tword} {vdd} {tw+20*tword+tedge} 0)
Vw3 w3s 0 pwl(0 0
+ {tw+3*tword} 0 {tw+3*tword+tedge} {vdd}
+ {tw+4*tword} {vdd} {tw+4*tword+tedge} 0
+ {tw+11*tword} 0 {tw+11*tword+tedge} {vdd}
+ {tw+12*tword} {vdd} {tw+12*tword+tedge} 0
+ {tw+14*tword} 0 {tw+14*tword+tedge} {vdd}
+ {tw+15*tword} {vdd} {tw+15*tword+tedge} 0)
Vw4 w4s 0 pwl(0 0
+ {tw+4*tword} 0 {tw+4*tword+tedge} {vdd}
+ {tw+5*tword} {vdd} {tw+5*tword+tedge} 0
+ {tw+9*tword} 0 {tw+9*tword+tedge} {vdd}
+ {tw+11*tword} {vdd} {tw+11*tword+tedge} 0
+ {tw+12*tword} 0 {tw+12*tword+tedge} {vdd}
+ {tw+20*tword} {vdd} {tw+20*tword+tedge} 0)
Vw5 w5s 0 pwl(0 0
+ {tw+5*tword} 0 {tw+5*tword+tedge} {vdd}
+ {tw+6*tword} {vdd} {tw+6*tword+tedge} 0
+ {tw+9*tword} 0 {tw+9*tword+tedge} {vdd}
+ {tw+10*tword} {vdd} {tw+10*tword+tedge} 0
+ {tw+12*tword} 0 {tw+12*tword+tedge} {vdd}
+ {tw+13*tword} {vdd} {tw+13*tword+tedge} 0
+ {tw+14*tword} 0 {tw+14*tword+tedge} {vdd}
+ {tw+16*tword} {vdd} {tw+16*tword+tedge} 0)
Vw6 w6s 0 pwl(0 0
+ {tw+6*tword} 0 {tw+6*tword+tedge} {vdd}
+ {tw+7*tword} {vdd} {tw+7*tword+tedge} 0
+ {tw+8*tword} 0 {tw+8*tword+tedge} {vdd}
+ {tw+9*tword} {vdd} {tw+9*tword+tedge} 0
+ {tw+11*tword} 0 {tw+11*tword+tedge} {vdd}
+ {tw+12*tword} {vdd} {tw+12*tword+tedge} 0
+ {tw+13*tword} 0 {tw+13*tword+tedge} {vdd}
+ {tw+14*tword} {vdd} {tw+14*tword+tedge} 0
+ {tw+15*tword} 0 {tw+15*tword+tedge} {vdd}
+ {tw+20*tword} {vdd} {tw+20*tword+tedge} 0)
Vw7 w7s 0 pwl(0 0
+ {tw+7*tword} 0 {tw+7*tword+tedge} {vdd}
+ {tw+8*tword} {vdd} {tw+8*tword+tedge} 0
+ {tw+14*tword} 0 {tw+14*tword+tedge} {vdd}
+ {tw+15*tword} {vdd} {tw+15*tword+tedge} 0)
Xwb0 d0 w0s vdd 0 sg13g2_buf_2
Xwb1 d1 w1s vdd 0 sg13g2_buf_2
Xwb2 d2 w2s vdd 0 sg13g2_buf_2
Xwb3 d3 w3s vdd 0 sg13g2_buf_2
Xwb4 d4 w4s vdd 0 sg13g2_buf_2
Xwb5 d5 w5s vdd 0 sg13g2_buf_2
Xwb6 d6 w6s vdd 0 sg13g2_buf_2
Xwb7 d7 w7s vdd 0 sg13g2_buf_2

* serialiser
Xs d0 d1 d2 d3 d4 d5 d6 d7 clk rst_n y tx_clk250 core_clk vdd 0 ser8

* strobe replicas
Xdqst vdd 0 clk dqs_t vdd 0 ser_hrmux
Xdqsc 0 vdd clk dqs_c vdd 0 ser_hrmux

* loads
Cy y 0 20f
Cdqst dqs_t 0 20f
Cdqsc dqs_c 0 20f
Ctx tx_clk250 0 10f
Ccore core_clk 0 10f

.control
set num_threads=1
save v(clk) v(rst_n) v(d0) v(y) v(tx_clk250) v(core_clk) v(dqs_t) v(dqs_c)
+ v(xs.xhr.d0r) v(xs.xhr.d1r) v(xs.n0246) v(xs.n1357)
tran 2p 91n 0 10p
linearize

* ---------------------------------------------------------------- grid
let h = 2p
let vth = vdd/2
let period = 1n
let tclk = 1n
let clkv = v(clk)
let yv = v(y)
let txv = v(tx_clk250)
let d0v = v(d0)

* first edges, found by scanning the grid
* rise(v, from): first index at or after 'from' where v crosses vth upward
let i = 0
while clkv[i] lt vth
  let i = i + 1
end
let i = i - 1
let rise0 = time[i] + h*(vth - clkv[i])/(clkv[i+1] - clkv[i])

let i = 0
while txv[i] lt vth
  let i = i + 1
end
let i = i - 1
let tx0 = time[i] + h*(vth - txv[i])/(txv[i+1] - txv[i])
let launch = rise0 + tclk*floor((tx0 - rise0)/tclk)
let fall0 = rise0 + tclk/2

echo "tx0 $&tx0 launch $&launch rise0 $&rise0"
.endc
.end
