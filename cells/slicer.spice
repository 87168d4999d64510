* ------------------------------------------------------------------------------
* slicer.spice     preamplified clocked comparator with SR latch
* ------------------------------------------------------------------------------
* Decides on the rising edge of clk, with q high when inp is above inn, and
* holds q and qb while clk is low and the comparator precharges.
*
* At the slow corner Vtn + |Vtp| lies within about 0.1 V of the supply, so a
* cross-coupled CMOS pair near mid-rail has almost no gain, and a few mV at
* the comparator input leave its outputs hanging there for hundreds of ps.
* Two static stages therefore amplify the input five- to eightfold first,
* and the comparator regenerates with its PMOS pair while the NMOS input
* pair still pulls its outputs down.

.subckt slicer inp inn clk q qb vdd vss

* ---------------------------------------------------------------- preamplifier
* The input gates see only static charge: no clocked kickback reaches the
* line or Vref. Their common source still moves with the data, and each
* slicer returns about 1 % of a data step to Vref through the inn gate.
XP1   pa_n   inp    ptail  vss  sg13_lv_nmos w=16u   l=0.3u   ng=8
XP2   pa_p   inn    ptail  vss  sg13_lv_nmos w=16u   l=0.3u   ng=8
XRL1  vdd    pa_n   vss    rppd w=2u  l=13.1u  b=0  m=1
XRL2  vdd    pa_p   vss    rppd w=2u  l=13.1u  b=0  m=1
XRT1  ptail  vss    vss    rppd w=1u  l=4u     b=0  m=1

* ---------------------------------------------------------------- second stage
XP3   pb_n   pa_p   qtail  vss  sg13_lv_nmos w=12u   l=0.3u   ng=4
XP4   pb_p   pa_n   qtail  vss  sg13_lv_nmos w=12u   l=0.3u   ng=4
XRL3  vdd    pb_n   vss    rppd w=2u  l=13.1u  b=0  m=1
XRL4  vdd    pb_p   vss    rppd w=2u  l=13.1u  b=0  m=1
XRT2  qtail  vss    vss    rppd w=1u  l=4u     b=0  m=1

* ---------------------------------------------------------------- comparator
* on falls when inp > inn, op when inp < inn. The input pair discharges the
* outputs directly, one stack less than a StrongARM, and the PMOS pair
* restores the loser once the winner is low. A cross-coupled NMOS pair is
* left out, since it made every corner slightly slower.
XM0   tail   clk    vss    vss  sg13_lv_nmos w=22u   l=0.13u  ng=4
XM1   on     pb_p   tail   vss  sg13_lv_nmos w=5.4u  l=0.13u  ng=2
XM2   op     pb_n   tail   vss  sg13_lv_nmos w=5.4u  l=0.13u  ng=2
XM3   on     op     vdd    vdd  sg13_lv_pmos w=8u    l=0.13u  ng=2
XM4   op     on     vdd    vdd  sg13_lv_pmos w=8u    l=0.13u  ng=2
XM5   on     clk    vdd    vdd  sg13_lv_pmos w=1.6u  l=0.13u  ng=1
XM6   op     clk    vdd    vdd  sg13_lv_pmos w=1.6u  l=0.13u  ng=1

* ---------------------------------------------------------------- SR latch
* Each output is pulled up straight from the comparator node that falls for
* it and pulled down through one inverter from the other node. Weak keepers
* hold the state while on and op are high.
XM7   set    on     vss    vss  sg13_lv_nmos w=1u    l=0.13u  ng=1
XM8   set    on     vdd    vdd  sg13_lv_pmos w=0.9u  l=0.13u  ng=1
XM9   reset  op     vss    vss  sg13_lv_nmos w=1u    l=0.13u  ng=1
XM10  reset  op     vdd    vdd  sg13_lv_pmos w=0.9u  l=0.13u  ng=1
XM11  q      on     vdd    vdd  sg13_lv_pmos w=2.4u  l=0.13u  ng=1
XM12  q      reset  vss    vss  sg13_lv_nmos w=1.6u  l=0.13u  ng=1
XM13  qb     op     vdd    vdd  sg13_lv_pmos w=2.4u  l=0.13u  ng=1
XM14  qb     set    vss    vss  sg13_lv_nmos w=1.6u  l=0.13u  ng=1
XM15  q      qb     vdd    vdd  sg13_lv_pmos w=0.3u  l=0.3u   ng=1
XM16  q      qb     vss    vss  sg13_lv_nmos w=0.3u  l=0.3u   ng=1
XM17  qb     q      vdd    vdd  sg13_lv_pmos w=0.3u  l=0.3u   ng=1
XM18  qb     q      vss    vss  sg13_lv_nmos w=0.3u  l=0.3u   ng=1

* ---------------------------------------------------------------- wire loads
CW1   pa_n   vss  1f
CW2   pa_p   vss  1f
CW3   pb_n   vss  1f
CW4   pb_p   vss  1f
CW5   on     vss  1f
CW6   op     vss  1f
CW7   q      vss  1f
CW8   qb     vss  1f

.ends slicer
