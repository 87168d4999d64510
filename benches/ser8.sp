ser8 serialiser at 2 Gb/s
* ------------------------------------------------------------------------------
* ser8.sp     8:1 serialiser bench: bits, margins, duty cycle
* ------------------------------------------------------------------------------

* timing
.param tclk=1n tedge=50p trel=4.75n
.param tw=6.7n tword=4n

.include $ROOT/cells/parents/ser8.spice

* supply
Vdd vdd 0 {vdd}

* clock, 1 GHz through a kit buffer
Vclk clks 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
Xclkbuf clk clks vdd 0 sg13g2_buf_4

* reset, released in the low half of a clk cycle
Vrst rsts 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd})
Xrstbuf rst_n rsts vdd 0 sg13g2_buf_2

* words
* Word n reaches the buffers at tw + n*tword and the ser8 pins 0.8 to 1.2 ns
* after the rising tx_clk250 edge that launches it. Words 0 to 7 walk a one from d0 to d7,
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
option klu
save v(vdd) v(clk) v(d0) v(y) v(tx_clk250) v(xs.ck500) v(dqs_t) v(dqs_c)
+ v(xs.xhr.d0r) v(xs.xhr.d1r) v(xs.n0246) v(xs.n1357)
tran 2p 91n 0 10p
linearize
let vsup = v(vdd)[0]

* ---------------------------------------------------------------- grid
let h = 2p
let vth = vsup/2
let tclk = 1n
let clkv = v(clk)
let txv = v(tx_clk250)

* clk edges at the pin, taken well after start-up; every other clk edge is
* placed from these two and the period
let i = floor(20n/h)
while clkv[i] gt vth
  let i = i + 1
end
while clkv[i] lt vth
  let i = i + 1
end
let i = i - 1
let rise0 = time[i] + h*(vth - clkv[i])/(clkv[i+1] - clkv[i])
let i = i + 1
while clkv[i] gt vth
  let i = i + 1
end
let i = i - 1
let fall0 = time[i] + h*(vth - clkv[i])/(clkv[i+1] - clkv[i])
let clkdcd = abs(fall0 - rise0 - tclk/2)
let fall0 = fall0 - tclk*floor(rise0/tclk)
let rise0 = rise0 - tclk*floor(rise0/tclk)

* first tx_clk250 edge, and the clk edge that launched it (found through
* ck500, which rises well inside one clk cycle)
let i = 0
while txv[i] lt vth
  let i = i + 1
end
let i = i - 1
let tx0 = time[i] + h*(vth - txv[i])/(txv[i+1] - txv[i])
let c500 = v(xs.ck500)
let i = 0
while c500[i] lt vth
  let i = i + 1
end
let launch = rise0 + tclk*floor((time[i] - rise0)/tclk)

* word 0 at d0, its rising edge
let d0v = v(d0)
let i = floor(2n/h)
while d0v[i] lt vth
  let i = i + 1
end
let i = i - 1
let word0 = time[i] + h*(vth - d0v[i])/(d0v[i+1] - d0v[i])

* ---------------------------------------------------------------- crossings
* Half-cycle windows from rise0 - T/8; each holds at most one crossing of the
* nodes below. A window with more than one is counted as a glitch.
let base = rise0 - tclk/8
let half = tclk/2
let mfirst = floor((launch + 1n - base)/half)
let mlast = floor((time[length(time)-1] - 0.5n - base)/half)
let nwin = mlast + 1
let glitches = 0
let xd0r = vector(nwin)*0
let xd1r = vector(nwin)*0
let xin0 = vector(nwin)*0
let xin1 = vector(nwin)*0
let xy = vector(nwin)*0
let xdqs = vector(nwin)*0
let xdqsc = vector(nwin)*0
let s = 0
while s lt 7
  if s eq 0
    let sig = v(xs.xhr.d0r)
  end
  if s eq 1
    let sig = v(xs.xhr.d1r)
  end
  if s eq 2
    let sig = v(xs.n0246)
  end
  if s eq 3
    let sig = v(xs.n1357)
  end
  if s eq 4
    let sig = v(y)
  end
  if s eq 5
    let sig = v(dqs_t)
  end
  if s eq 6
    let sig = v(dqs_c)
  end
  let xt = vector(nwin)*0
  let m = mfirst
  while m le mlast
    let i1 = floor((base + m*half)/h)
    let i2 = floor((base + (m+1)*half)/h)
    let hi = sig[i1,i2] gt vth
    let n = length(hi)
    let nh = mean(hi)*n
    let nx = mean(abs(hi[1,n-1] - hi[0,n-2]))*(n-1)
    if nx gt 1
      let glitches = glitches + 1
    end
    if nx eq 1
      if hi[0] eq 0
        let i = i1 + n - nh - 1
      else
        let i = i1 + nh - 1
      end
      let xt[m] = time[i] + h*(vth - sig[i])/(sig[i+1] - sig[i])
    end
    let m = m + 1
  end
  if s eq 0
    let xd0r = xt
  end
  if s eq 1
    let xd1r = xt
  end
  if s eq 2
    let xin0 = xt
  end
  if s eq 3
    let xin1 = xt
  end
  if s eq 4
    let xy = xt
  end
  if s eq 5
    let xdqs = xt
  end
  if s eq 6
    let xdqsc = xt
  end
  let s = s + 1
end

* ---------------------------------------------------------------- hrmux margins
* d0r must settle before the falling edge that opens its window, d1r before
* the rising edge; both are timed from the clk pin.
let d0margin = tclk
let d1margin = tclk
let setup = tclk
let hold = tclk
let m = mfirst
while m le mlast
  if xd0r[m] gt 0
    let p = xd0r[m] - rise0 - tclk*floor((xd0r[m] - rise0)/tclk)
    let c = half - p
    if c lt d0margin
      let d0margin = c
    end
  end
  if xd1r[m] gt 0
    let p = xd1r[m] - fall0 - tclk*floor((xd1r[m] - fall0)/tclk)
    let c = half - p
    if c lt d1margin
      let d1margin = c
    end
  end
  if xin0[m] gt 0
    let p = xin0[m] - rise0 - tclk*floor((xin0[m] - rise0)/tclk)
    let c = p
    if c lt hold
      let hold = c
    end
    let c = tclk - p
    if c lt setup
      let setup = c
    end
  end
  if xin1[m] gt 0
    let p = xin1[m] - rise0 - tclk*floor((xin1[m] - rise0)/tclk)
    let c = p
    if c lt hold
      let hold = c
    end
    let c = tclk - p
    if c lt setup
      let setup = c
    end
  end
  let m = m + 1
end

* ---------------------------------------------------------------- y edges
* Boundary b (between stream bits b-1 and b) falls in window 2*n0 + 9 + b,
* n0 being the launch cycle counted from rise0.
let mb = 2*floor((launch - rise0)/tclk + 0.5) + 9
let latency = xy[mb] - tx0
let tout = xy[mb] - launch - 4.5n
let missing = 0
if xy[mb] eq 0
  let missing = 1
  let tout = tclk/4
end

* ---------------------------------------------------------------- bits at y
* Bit b of the stream (word floor(b/8), position b mod 8) starts at
* launch + 4.5 ns + b*500 ps + tout and is sampled in its middle.
* tout, from clk to y, is taken from the first edge of word 0.
compose words values 1 2 4 8 16 32 64 128 64 48 20 79 52 87 190 112 85 85 85 85
let nbits = 8*length(words)
let stream = vector(nbits)*0
let yv = v(y)
let errors = 0
let b = 0
while b lt nbits
  let w = words[floor(b/8)]
  let j = b - 8*floor(b/8)
  let stream[b] = floor(w/2^j) - 2*floor(w/2^(j+1))
  let i = floor((launch + 4.5n + b*half + tout + tclk/4)/h + 0.5)
  let got = yv[i] gt vth
  if got ne stream[b]
    let errors = errors + 1
  end
  let b = b + 1
end

* narrowest single high and single low bit
let minhigh = tclk
let minlow = tclk
let b = 1
while b lt nbits - 1
  if stream[b] ne stream[b-1] and stream[b] ne stream[b+1]
    let c = xy[mb + b + 1] - xy[mb + b]
    if stream[b] eq 1 and c lt minhigh
      let minhigh = c
    end
    if stream[b] eq 0 and c lt minlow
      let minlow = c
    end
  end
  let b = b + 1
end

* 1010 in words 16 to 19: boundaries 128 to 159 all switch
let hsum = 0
let lsum = 0
let dsum = 0
let dqsh = 0
let dqsl = 0
let skew = 0
let pairskew = 0
let b = 128
while b lt 159
  let e0 = xy[mb + b]
  let e1 = xy[mb + b + 1]
  let q0 = xdqs[mb + b]
  let q1 = xdqs[mb + b + 1]
  if e0 eq 0 or e1 eq 0 or q0 eq 0 or q1 eq 0
    let missing = missing + 1
  end
  if b eq 2*floor(b/2)
    let hsum = hsum + e1 - e0
    let dqsh = dqsh + q1 - q0
  else
    let lsum = lsum + e1 - e0
    let dqsl = dqsl + q1 - q0
  end
  let c = abs(e0 - q0)
  if c gt skew
    let skew = c
  end
  let c = abs(q0 - xdqsc[mb + b])
  if c gt pairskew
    let pairskew = c
  end
  let b = b + 1
end
let highbit = hsum/16
let lowbit = lsum/15
let dcd = abs(highbit - lowbit)/2
let dqsdcd = abs(dqsh/16 - dqsl/15)/2

* ---------------------------------------------------------------- report
let ps = 1e12
echo "ser8.errors = $&errors"
echo "ser8.bits = $&nbits"
let x = d0margin*ps
echo "ser8.hr_d0_margin_ps = $&x"
let x = d1margin*ps
echo "ser8.hr_d1_margin_ps = $&x"
let x = setup*ps
echo "ser8.hr_setup_ps = $&x"
let x = hold*ps
echo "ser8.hr_hold_ps = $&x"
let x = dcd*ps
echo "ser8.dcd_ps = $&x"
let x = highbit*ps
echo "ser8.high_bit_ps = $&x"
let x = lowbit*ps
echo "ser8.low_bit_ps = $&x"
let x = minhigh*ps
echo "ser8.min_high_bit_ps = $&x"
let x = minlow*ps
echo "ser8.min_low_bit_ps = $&x"
let x = clkdcd*ps
echo "ser8.clk_dcd_ps = $&x"
let x = dqsdcd*ps
echo "ser8.dqs_dcd_ps = $&x"
let x = skew*ps
echo "ser8.dqs_skew_ps = $&x"
let x = pairskew*ps
echo "ser8.dqs_pair_skew_ps = $&x"
let x = (tx0 - launch)*ps
echo "ser8.tx250_delay_ps = $&x"
let x = (word0 - tx0)*ps
echo "ser8.word_after_tx250_ps = $&x"
let x = latency*ps
echo "ser8.latency_ps = $&x"
echo "ser8.glitches = $&glitches"
echo "ser8.missing_edges = $&missing"
rusage all
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
