divider chain: release at eight clk phases
* ------------------------------------------------------------------------------
* clk_div2.sp     divider chain: first edges after reset release
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* The reset source rises 2 ns + tph into the run, tph after a clk source
* edge, at eight phases 125 ps apart. Each run must show ck500 launched by
* the first clk rising edge after the release, tx_clk250 and core_clk within
* 1.5 ns of that edge; a divider that misses its first input edge adds 2 ns
* (tx_clk250) or 4 ns (core_clk).

* ---------------------------------------------------------------- timing
.param tclk=1n tedge=50p
.csparam tedge={tedge} supply={vdd}

.include $ROOT/cells/parents/ser8.spice

* ---------------------------------------------------------------- supply
Vdd      vdd    0  {vdd}

* ---------------------------------------------------------------- clock, 1 GHz through a kit buffer
Vclk     clks   0  PULSE(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
Xclkbuf  clk    clks  vdd 0 sg13g2_buf_4

* ---------------------------------------------------------------- reset
* The control section sets the release of each phase.
Vrst     rsts   0  PWL(0 0 2n 0 {2n+tedge} {vdd})
Xrstbuf  rst_n  rsts  vdd 0 sg13g2_buf_2

* ---------------------------------------------------------------- serialiser, words held low
Xs  0 0 0 0 0 0 0 0 clk rst_n y tx_clk250 core_clk vdd 0 ser8

* ---------------------------------------------------------------- loads
Cy       y          0  20f
Ctx      tx_clk250  0  10f
Ccore    core_clk   0  10f

.control
set num_threads=1
option klu
save v(vdd) v(clk) v(rst_n) v(xs.ck500) v(tx_clk250) v(core_clk)

* ---------------------------------------------------------------- eight release phases
let ps = 1e12
let tclk = 1n
let errors = 0
let worst250 = 0
let worstcore = 0
let k = 0
let start = 0
let finish = 0
* Set each release on the source itself: alterparam and reset would read
* the whole deck again for every phase, about a CPU second each.
foreach tph 62.5p 187.5p 312.5p 437.5p 562.5p 687.5p 812.5p 937.5p
  let start = 2n + $tph
  let finish = start + tedge
  alter @Vrst[pwl] = [ 0 0 $&start 0 $&finish $&supply ]
  tran 2p 6.5n 0 10p
  let vth = v(vdd)[0]/2
  meas tran rel when v(rst_n)=vth rise=1
  meas tran r0 when v(clk)=vth rise=1
  meas tran t500 when v(xs.ck500)=vth rise=1
  meas tran t250 when v(tx_clk250)=vth rise=1
  meas tran t125 when v(core_clk)=vth rise=1

  * clk edge before the release and clk edge that launched ck500
  let before = r0 + tclk*floor((rel - r0)/tclk)
  let launch = r0 + tclk*floor((t500 - r0)/tclk)
  let cycles = floor((launch - before)/tclk + 0.5)
  let phase = (rel - before)*ps
  let d250 = (t250 - launch)*ps
  let d125 = (t125 - launch)*ps
  echo "release $&phase ps after clk: launched by edge $&cycles, tx_clk250 $&d250 ps, core_clk $&d125 ps"
  * An edge before the launch is a runt out of reset
  if cycles ne 1 or d250 lt 0 or d125 lt d250 or d250 gt 1500 or d125 - d250 gt 1500
    let errors = errors + 1
  end
  if d250 gt worst250
    let worst250 = d250
  end
  if d125 gt worstcore
    let worstcore = d125
  end
  let k = k + 1
end
* ---------------------------------------------------------------- report
echo "phases = $&k"
echo "phase_errors = $&errors"
echo "tx250_delay_ps = $&worst250"
echo "core_delay_ps = $&worstcore"
rusage all
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
