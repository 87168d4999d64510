* ------------------------------------------------------------------------------
* ser_hrmux.spice     final half-rate mux with retimed inputs
* ------------------------------------------------------------------------------

* y carries d0 while clk is low and d1 while clk is high. Both inputs are
* sampled on the rising clk edge; d1 then waits in a latch that opens on the
* falling edge, so each mux input settles half a cycle before its window.

.subckt ser_hrmux d0 d1 clk y vdd vss

* clock phases
* ckb takes an always-on transmission gate in place of the second inverter
* that ckp has, and a weak cross-coupled pair pulls the two crossings
* together. Skew here moves y edges with the data.
XPC0 cka clk vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=2
XNC0 cka clk vss vss sg13_lv_nmos w=1.5u l=0.13u
XPC1 ckp cka vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=2
XNC1 ckp cka vss vss sg13_lv_nmos w=1.5u l=0.13u
XNC2 cka vdd ckb vss sg13_lv_nmos w=1.5u l=0.13u
XPC2 cka vss ckb vdd sg13_lv_pmos w=3.0u l=0.13u ng=2
XPC3 ckb ckp vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XNC3 ckb ckp vss vss sg13_lv_nmos w=0.4u l=0.13u
XPC4 ckp ckb vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XNC4 ckp ckb vss vss sg13_lv_nmos w=0.4u l=0.13u

* d0 flop, master
XNA0 d0 ckb ma vss sg13_lv_nmos w=0.6u l=0.13u
XPA0 d0 ckp ma vdd sg13_lv_pmos w=0.9u l=0.13u
XPA1 mab ma vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNA1 mab ma vss vss sg13_lv_nmos w=0.6u l=0.13u
XPA2 mak mab vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPA3 ma ckb mak vdd sg13_lv_pmos w=0.3u l=0.13u
XNA3 ma ckp makn vss sg13_lv_nmos w=0.3u l=0.13u
XNA2 makn mab vss vss sg13_lv_nmos w=0.3u l=0.13u

* d0 flop, slave
XNB0 mab ckp sa vss sg13_lv_nmos w=0.6u l=0.13u
XPB0 mab ckb sa vdd sg13_lv_pmos w=0.9u l=0.13u
XPB1 d0r sa vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XNB1 d0r sa vss vss sg13_lv_nmos w=1.0u l=0.13u
XPB2 sak d0r vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPB3 sa ckp sak vdd sg13_lv_pmos w=0.3u l=0.13u
XNB3 sa ckb sakn vss sg13_lv_nmos w=0.3u l=0.13u
XNB2 sakn d0r vss vss sg13_lv_nmos w=0.3u l=0.13u

* d1 flop, master
XNE0 d1 ckb me vss sg13_lv_nmos w=0.6u l=0.13u
XPE0 d1 ckp me vdd sg13_lv_pmos w=0.9u l=0.13u
XPE1 meb me vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNE1 meb me vss vss sg13_lv_nmos w=0.6u l=0.13u
XPE2 mek meb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPE3 me ckb mek vdd sg13_lv_pmos w=0.3u l=0.13u
XNE3 me ckp mekn vss sg13_lv_nmos w=0.3u l=0.13u
XNE2 mekn meb vss vss sg13_lv_nmos w=0.3u l=0.13u

* d1 flop, slave
XNF0 meb ckp se vss sg13_lv_nmos w=0.6u l=0.13u
XPF0 meb ckb se vdd sg13_lv_pmos w=0.9u l=0.13u
XPF1 d1f se vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNF1 d1f se vss vss sg13_lv_nmos w=0.6u l=0.13u
XPF2 sek d1f vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPF3 se ckp sek vdd sg13_lv_pmos w=0.3u l=0.13u
XNF3 se ckb sekn vss sg13_lv_nmos w=0.3u l=0.13u
XNF2 sekn d1f vss vss sg13_lv_nmos w=0.3u l=0.13u

* d1 latch, transparent while clk low
XNG0 d1f ckb la vss sg13_lv_nmos w=0.6u l=0.13u
XPG0 d1f ckp la vdd sg13_lv_pmos w=0.9u l=0.13u
XPG1 lab la vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XNG1 lab la vss vss sg13_lv_nmos w=0.6u l=0.13u
XPG2 lak lab vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPG3 la ckb lak vdd sg13_lv_pmos w=0.3u l=0.13u
XNG3 la ckp lakn vss sg13_lv_nmos w=0.3u l=0.13u
XNG2 lakn lab vss vss sg13_lv_nmos w=0.3u l=0.13u
XPG4 d1r lab vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XNG4 d1r lab vss vss sg13_lv_nmos w=1.0u l=0.13u

* select
XNX0 d0r ckb m vss sg13_lv_nmos w=1.2u l=0.13u
XPX0 d0r ckp m vdd sg13_lv_pmos w=1.8u l=0.13u
XNX1 d1r ckp m vss sg13_lv_nmos w=1.2u l=0.13u
XPX1 d1r ckb m vdd sg13_lv_pmos w=1.8u l=0.13u

* output
XPY0 mb m vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XNY0 mb m vss vss sg13_lv_nmos w=1.0u l=0.13u
XPY1 y mb vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=4
XNY1 y mb vss vss sg13_lv_nmos w=3.0u l=0.13u ng=2

* wire load
CW0 cka vss 1f
CW1 ckb vss 2f
CW2 ckp vss 2f
CW3 m vss 1f

.ends ser_hrmux
