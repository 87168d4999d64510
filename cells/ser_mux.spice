* ------------------------------------------------------------------------------
* ser_mux.spice     2:1 retiming mux of the 8:4 and 4:2 stages
* ------------------------------------------------------------------------------

* y carries d0 while clk is low and d1 while clk is high. Both inputs change
* after the rising clk edge, so d1 passes a latch that closes on that edge.

.subckt ser_mux d0 d1 clk y vdd vss

* clock phases
XPC0 ckb clk vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XNC0 ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u
XPC1 ckp ckb vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XNC1 ckp ckb vss vss sg13_lv_nmos w=0.5u l=0.13u

* d1 latch, transparent while clk low
XNL0 d1 ckb la vss sg13_lv_nmos w=0.5u l=0.13u
XPL0 d1 ckp la vdd sg13_lv_pmos w=0.8u l=0.13u
XPL1 lab la vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XNL1 lab la vss vss sg13_lv_nmos w=0.5u l=0.13u
XPL2 lk lab vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPL3 la ckb lk vdd sg13_lv_pmos w=0.3u l=0.13u
XNL3 la ckp lkn vss sg13_lv_nmos w=0.3u l=0.13u
XNL2 lkn lab vss vss sg13_lv_nmos w=0.3u l=0.13u

* d0 driver
XPD0 d0b d0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XND0 d0b d0 vss vss sg13_lv_nmos w=0.5u l=0.13u

* select
XNX0 d0b ckb m vss sg13_lv_nmos w=0.8u l=0.13u
XPX0 d0b ckp m vdd sg13_lv_pmos w=1.2u l=0.13u
XNX1 lab ckp m vss sg13_lv_nmos w=0.8u l=0.13u
XPX1 lab ckb m vdd sg13_lv_pmos w=1.2u l=0.13u

* output
XPY0 y m vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XNY0 y m vss vss sg13_lv_nmos w=1.0u l=0.13u

* wire load
CW0 ckb vss 1f
CW1 ckp vss 1f
CW2 m vss 0.5f

.ends ser_mux
