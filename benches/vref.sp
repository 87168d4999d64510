vref_dac 64-code sweep and settling
* ------------------------------------------------------------------------------
* vref.sp     Vref levels over 64 codes and settling
* ------------------------------------------------------------------------------
* DC: each code in turn, operating point, level at vref.
* Transient: code 0, then 63 at 10 ns (full scale), 31 at 250 ns and 32 at
* 500 ns (one code across a group boundary, both tree levels switch).

* ---------------------------------------------------------------- codes
.param codea=0 codeb=63 codec=31 coded=32
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

* ---------------------------------------------------------------- supplies
Vvdd   vdd   0  {vdd}
Vvddq  vddq  0  {vddq}

* ---------------------------------------------------------------- code bits
* Core logic drives the code; kit buffers on vdd give real edges.
Vd0  d0  0  DC 0 PWL(0 {vdd*bit(codea,1)}  10n {vdd*bit(codea,1)}  10.05n {vdd*bit(codeb,1)}  250n {vdd*bit(codeb,1)}  250.05n {vdd*bit(codec,1)}  500n {vdd*bit(codec,1)}  500.05n {vdd*bit(coded,1)})
Vd1  d1  0  DC 0 PWL(0 {vdd*bit(codea,2)}  10n {vdd*bit(codea,2)}  10.05n {vdd*bit(codeb,2)}  250n {vdd*bit(codeb,2)}  250.05n {vdd*bit(codec,2)}  500n {vdd*bit(codec,2)}  500.05n {vdd*bit(coded,2)})
Vd2  d2  0  DC 0 PWL(0 {vdd*bit(codea,4)}  10n {vdd*bit(codea,4)}  10.05n {vdd*bit(codeb,4)}  250n {vdd*bit(codeb,4)}  250.05n {vdd*bit(codec,4)}  500n {vdd*bit(codec,4)}  500.05n {vdd*bit(coded,4)})
Vd3  d3  0  DC 0 PWL(0 {vdd*bit(codea,8)}  10n {vdd*bit(codea,8)}  10.05n {vdd*bit(codeb,8)}  250n {vdd*bit(codeb,8)}  250.05n {vdd*bit(codec,8)}  500n {vdd*bit(codec,8)}  500.05n {vdd*bit(coded,8)})
Vd4  d4  0  DC 0 PWL(0 {vdd*bit(codea,16)} 10n {vdd*bit(codea,16)} 10.05n {vdd*bit(codeb,16)} 250n {vdd*bit(codeb,16)} 250.05n {vdd*bit(codec,16)} 500n {vdd*bit(codec,16)} 500.05n {vdd*bit(coded,16)})
Vd5  d5  0  DC 0 PWL(0 {vdd*bit(codea,32)} 10n {vdd*bit(codea,32)} 10.05n {vdd*bit(codeb,32)} 250n {vdd*bit(codeb,32)} 250.05n {vdd*bit(codec,32)} 500n {vdd*bit(codec,32)} 500.05n {vdd*bit(coded,32)})
Xbuf0  c0  d0  vdd  0  sg13g2_buf_1
Xbuf1  c1  d1  vdd  0  sg13g2_buf_1
Xbuf2  c2  d2  vdd  0  sg13g2_buf_1
Xbuf3  c3  d3  vdd  0  sg13g2_buf_1
Xbuf4  c4  d4  vdd  0  sg13g2_buf_1
Xbuf5  c5  d5  vdd  0  sg13g2_buf_1
CW0    c0  0   5f
CW1    c1  0   5f
CW2    c2  0   5f
CW3    c3  0   5f
CW4    c4  0   5f
CW5    c5  0   5f

* ---------------------------------------------------------------- block
Xdac   c0 c1 c2 c3 c4 c5 vref vddq 0 vref_dac

* ---------------------------------------------------------------- load
* Gates of the two slicers' inn transistors and the line to them.
CW6    vref  0  40f
RW1    vref  vref_far  2
CW7    vref_far  0  10f

.control
set num_threads=1
* Vectors made before the first analysis live in the constant plot.
let vdd_value = 0
let supply = 0
let supply_current = 0
op
let vdd_value = v(vdd)
setplot const

* ---------------------------------------------------------------- DC sweep
* The operating point takes each bit source's DC value, set here by alter.
let levels = vector(64)
let code = 0
while code < 64
  let weight = 1
  let index = 0
  while index < 6
    let level_bit = vdd_value*(floor(code/weight) - 2*floor(code/(2*weight)))
    alter Vd$&index dc = $&level_bit
    let weight = 2*weight
    let index = index + 1
  end
  op
  let levels[code] = v(vref)
  let supply = v(vddq)
  if -i(Vvddq) gt supply_current
    let supply_current = -i(Vvddq)
  end
  let level = levels[code]
  echo "vref.code$&code = $&level"
  let code = code + 1
end

setplot const

* ---------------------------------------------------------------- levels and steps
* A code counts as a new level when it rises more than 0.5 mV.
let rising = 1
let step_max = 0
let index = 1
while index < 64
  let step = levels[index] - levels[index - 1]
  if step gt 0.5e-3
    let rising = rising + 1
  end
  if abs(step) gt step_max
    let step_max = abs(step)
  end
  let index = index + 1
end
let step_max_mv = 1e3*step_max
let low_frac = levels[0]/supply
let high_frac = levels[63]/supply
let lsb = (levels[63] - levels[0])/63
echo "vref.levels = $&rising"
echo "vref.step_max_mv = $&step_max_mv"
echo "vref.low_frac = $&low_frac"
echo "vref.high_frac = $&high_frac"
let supply_ua = 1e6*supply_current
echo "vref.supply_ua = $&supply_ua"

* ---------------------------------------------------------------- nearest 0.76 VDDQ
let best = 0
let index = 0
while index < 64
  if abs(levels[index] - 0.76*supply) lt abs(levels[best] - 0.76*supply)
    let best = index
  end
  let index = index + 1
end
echo "vref.code_076 = $&best"

* ---------------------------------------------------------------- settling
* Settled means within half an LSB of the code's DC level from the sweep.
tran 0.1n 700n
let tolerance = 0.5*lsb
let wave = v(vref)
let final_full = levels[63]
let final_step = levels[32]
let outside_full = (abs(wave - final_full) gt tolerance) * (time gt 10n) * (time lt 250n)
let outside_step = (abs(wave - final_step) gt tolerance) * (time gt 500n) * (time lt 700n)
let settle_full_ns = 1e9*(vecmax(outside_full*time) - 10n)
let settle_step_ns = 1e9*(vecmax(outside_step*time) - 500n)
* Still outside at the end of a window means never settled: print a failure.
if settle_full_ns gt 235
  let settle_full_ns = 1e6
end
if settle_step_ns gt 195
  let settle_step_ns = 1e6
end
echo "vref.settle_full_ns = $&settle_full_ns"
echo "vref.settle_step_ns = $&settle_step_ns"
.endc

.end
