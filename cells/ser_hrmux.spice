* ------------------------------------------------------------------------------
* ser_hrmux.spice     final half-rate mux, retimed, duty corrected
* ------------------------------------------------------------------------------
* y carries d0 while clk is low and d1 while clk is high. Both inputs are
* sampled on the rising clk edge; d1 then waits in a latch that opens on the
* falling edge, so each mux input settles half a cycle before its window.
*
* The select does not take the duty cycle of clk. clk passes two inverters
* whose pull-downs are starved, the first by starve_rise (it times the
* rising edge of ckp) and the second by starve_fall (the falling edge). Two
* small copies of the select pass the rails in place of data; their averages
* differ by the difference of the two slot widths, and the amplified
* difference strengthens one inverter and weakens the other until the slots
* match. The loop settles within about 5 ns of the first clk edge and
* leaves under a fourth of the input duty error. The strobe replicas are this
* same cell, so dqs keeps the data's timing.

.subckt ser_hrmux d0 d1 clk y vdd vss

* ---------------------------------------------------------------- starved inverters
* The second inverter is twice the first, so each drives the same load.
XPD0   ckn         clk          vdd         vdd  sg13_lv_pmos  w=1.0u  l=0.13u
XND0   ckn         clk          rise_n      vss  sg13_lv_nmos  w=1.0u  l=0.13u
XND1   rise_n      starve_rise  vss         vss  sg13_lv_nmos  w=1.0u  l=0.5u
XND2   ckn         clk          vss         vss  sg13_lv_nmos  w=0.15u l=0.13u
XPD1   clkc        ckn          vdd         vdd  sg13_lv_pmos  w=2.0u  l=0.13u
XND3   clkc        ckn          fall_n      vss  sg13_lv_nmos  w=2.0u  l=0.13u
XND4   fall_n      starve_fall  vss         vss  sg13_lv_nmos  w=2.0u  l=0.5u
XND5   clkc        ckn          vss         vss  sg13_lv_nmos  w=0.3u  l=0.13u

* ---------------------------------------------------------------- clock phases
* ckb takes an always-on transmission gate in place of the second inverter
* that ckp has, and a weak cross-coupled pair pulls the two crossings
* together. Skew here moves y edges with the data.
XPC0   cka         clkc         vdd         vdd  sg13_lv_pmos  w=3.0u  l=0.13u ng=2
XNC0   cka         clkc         vss         vss  sg13_lv_nmos  w=1.5u  l=0.13u
XPC1   ckp         cka          vdd         vdd  sg13_lv_pmos  w=3.0u  l=0.13u ng=2
XNC1   ckp         cka          vss         vss  sg13_lv_nmos  w=1.5u  l=0.13u
XNC2   cka         vdd          ckb         vss  sg13_lv_nmos  w=1.5u  l=0.13u
XPC2   cka         vss          ckb         vdd  sg13_lv_pmos  w=3.0u  l=0.13u ng=2
XPC3   ckb         ckp          vdd         vdd  sg13_lv_pmos  w=0.8u  l=0.13u
XNC3   ckb         ckp          vss         vss  sg13_lv_nmos  w=0.4u  l=0.13u
XPC4   ckp         ckb          vdd         vdd  sg13_lv_pmos  w=0.8u  l=0.13u
XNC4   ckp         ckb          vss         vss  sg13_lv_nmos  w=0.4u  l=0.13u

* ---------------------------------------------------------------- slot sense
* copy_zero is high in the d0 slot and copy_one in the d1 slot. The copies
* open at the same select edges as the data pass gates; averages of ckp and
* ckb alone miss how those gates open and left 11 ps between the slots.
XNR0   vdd         ckb          copy_zero   vss  sg13_lv_nmos  w=0.4u  l=0.13u
XPR0   vdd         ckp          copy_zero   vdd  sg13_lv_pmos  w=0.6u  l=0.13u
XNR1   vss         ckp          copy_zero   vss  sg13_lv_nmos  w=0.4u  l=0.13u
XPR1   vss         ckb          copy_zero   vdd  sg13_lv_pmos  w=0.6u  l=0.13u
XNR2   vss         ckb          copy_one    vss  sg13_lv_nmos  w=0.4u  l=0.13u
XPR2   vss         ckp          copy_one    vdd  sg13_lv_pmos  w=0.6u  l=0.13u
XNR3   vdd         ckp          copy_one    vss  sg13_lv_nmos  w=0.4u  l=0.13u
XPR3   vdd         ckb          copy_one    vdd  sg13_lv_pmos  w=0.6u  l=0.13u
XPR4   drive_zero  copy_zero    vdd         vdd  sg13_lv_pmos  w=0.6u  l=0.13u
XNR4   drive_zero  copy_zero    vss         vss  sg13_lv_nmos  w=0.3u  l=0.13u
XPR5   drive_one   copy_one     vdd         vdd  sg13_lv_pmos  w=0.6u  l=0.13u
XNR5   drive_one   copy_one     vss         vss  sg13_lv_nmos  w=0.3u  l=0.13u

* Two RC sections of 10k and 100f on each side; one section of 20k would
* leave 0.15 V of ripple at the amplifier. The 84 fF across each second
* resistor adds a zero that damps the loop at the slow corner.
XRS0   drive_zero  sense_p1     vss  rppd      w=0.5u  l=18.5u b=0 m=1
XCS0   sense_p1    vss               cap_cmim  w=8u    l=8u
XRS1   sense_p1    sense_p      vss  rppd      w=0.5u  l=18.5u b=0 m=1
XCZ0   sense_p1    sense_p           cap_cmim  w=7.5u  l=7.5u
XCS1   sense_p     vss               cap_cmim  w=8u    l=8u
XRS2   drive_one   sense_n1     vss  rppd      w=0.5u  l=18.5u b=0 m=1
XCS2   sense_n1    vss               cap_cmim  w=8u    l=8u
XRS3   sense_n1    sense_n      vss  rppd      w=0.5u  l=18.5u b=0 m=1
XCZ1   sense_n1    sense_n           cap_cmim  w=7.5u  l=7.5u
XCS3   sense_n     vss               cap_cmim  w=8u    l=8u

* ---------------------------------------------------------------- start
* A stopped clock leaves one copy high and the other low, so the filters
* start at the rails and the loop would first drive the select 100 ps off.
* While either first-section node is below an NMOS threshold, halt stays
* high and shorts the second sections together, and the amplifier sees no
* difference. The loop then settles within about 5 ns of the first clk edge.
XMS0   halt        sense_p1     detect      vss  sg13_lv_nmos  w=1.0u  l=0.13u
XMS1   detect      sense_n1     vss         vss  sg13_lv_nmos  w=1.0u  l=0.13u
XMH0   halt        vss          vdd         vdd  sg13_lv_pmos  w=0.3u  l=2.0u
XMS2   sense_p     halt         sense_n     vss  sg13_lv_nmos  w=2.0u  l=0.13u

* ---------------------------------------------------------------- amplifier
* A gain of about 6 from a resistor-loaded pair. It is proportional on
* purpose: an integrator would keep the start-up error and take tens of ns
* to work it off.
XMA1   starve_rise sense_p      tail        vss  sg13_lv_nmos  w=4.0u  l=0.5u
XMA2   starve_fall sense_n      tail        vss  sg13_lv_nmos  w=4.0u  l=0.5u
XRL0   vdd         starve_rise  vss  rppd      w=0.5u  l=86u   b=0 m=1
XRL1   vdd         starve_fall  vss  rppd      w=0.5u  l=86u   b=0 m=1
XRT0   tail        vss          vss  rppd      w=1.0u  l=23u   b=0 m=1

* ---------------------------------------------------------------- d0 flop
* master
XNA0   d0          ckb          ma          vss  sg13_lv_nmos  w=0.6u  l=0.13u
XPA0   d0          ckp          ma          vdd  sg13_lv_pmos  w=0.9u  l=0.13u
XPA1   mab         ma           vdd         vdd  sg13_lv_pmos  w=1.2u  l=0.13u
XNA1   mab         ma           vss         vss  sg13_lv_nmos  w=0.6u  l=0.13u
XPA2   mak         mab          vdd         vdd  sg13_lv_pmos  w=0.3u  l=0.13u
XPA3   ma          ckb          mak         vdd  sg13_lv_pmos  w=0.3u  l=0.13u
XNA3   ma          ckp          makn        vss  sg13_lv_nmos  w=0.3u  l=0.13u
XNA2   makn        mab          vss         vss  sg13_lv_nmos  w=0.3u  l=0.13u

* slave
XNB0   mab         ckp          sa          vss  sg13_lv_nmos  w=0.6u  l=0.13u
XPB0   mab         ckb          sa          vdd  sg13_lv_pmos  w=0.9u  l=0.13u
XPB1   d0r         sa           vdd         vdd  sg13_lv_pmos  w=2.0u  l=0.13u
XNB1   d0r         sa           vss         vss  sg13_lv_nmos  w=1.0u  l=0.13u
XPB2   sak         d0r          vdd         vdd  sg13_lv_pmos  w=0.3u  l=0.13u
XPB3   sa          ckp          sak         vdd  sg13_lv_pmos  w=0.3u  l=0.13u
XNB3   sa          ckb          sakn        vss  sg13_lv_nmos  w=0.3u  l=0.13u
XNB2   sakn        d0r          vss         vss  sg13_lv_nmos  w=0.3u  l=0.13u

* ---------------------------------------------------------------- d1 flop and latch
* master
XNE0   d1          ckb          me          vss  sg13_lv_nmos  w=0.6u  l=0.13u
XPE0   d1          ckp          me          vdd  sg13_lv_pmos  w=0.9u  l=0.13u
XPE1   meb         me           vdd         vdd  sg13_lv_pmos  w=1.2u  l=0.13u
XNE1   meb         me           vss         vss  sg13_lv_nmos  w=0.6u  l=0.13u
XPE2   mek         meb          vdd         vdd  sg13_lv_pmos  w=0.3u  l=0.13u
XPE3   me          ckb          mek         vdd  sg13_lv_pmos  w=0.3u  l=0.13u
XNE3   me          ckp          mekn        vss  sg13_lv_nmos  w=0.3u  l=0.13u
XNE2   mekn        meb          vss         vss  sg13_lv_nmos  w=0.3u  l=0.13u

* slave
XNF0   meb         ckp          se          vss  sg13_lv_nmos  w=0.6u  l=0.13u
XPF0   meb         ckb          se          vdd  sg13_lv_pmos  w=0.9u  l=0.13u
XPF1   d1f         se           vdd         vdd  sg13_lv_pmos  w=1.2u  l=0.13u
XNF1   d1f         se           vss         vss  sg13_lv_nmos  w=0.6u  l=0.13u
XPF2   sek         d1f          vdd         vdd  sg13_lv_pmos  w=0.3u  l=0.13u
XPF3   se          ckp          sek         vdd  sg13_lv_pmos  w=0.3u  l=0.13u
XNF3   se          ckb          sekn        vss  sg13_lv_nmos  w=0.3u  l=0.13u
XNF2   sekn        d1f          vss         vss  sg13_lv_nmos  w=0.3u  l=0.13u

* latch, transparent while clk low
XNG0   d1f         ckb          la          vss  sg13_lv_nmos  w=0.6u  l=0.13u
XPG0   d1f         ckp          la          vdd  sg13_lv_pmos  w=0.9u  l=0.13u
XPG1   lab         la           vdd         vdd  sg13_lv_pmos  w=1.2u  l=0.13u
XNG1   lab         la           vss         vss  sg13_lv_nmos  w=0.6u  l=0.13u
XPG2   lak         lab          vdd         vdd  sg13_lv_pmos  w=0.3u  l=0.13u
XPG3   la          ckb          lak         vdd  sg13_lv_pmos  w=0.3u  l=0.13u
XNG3   la          ckp          lakn        vss  sg13_lv_nmos  w=0.3u  l=0.13u
XNG2   lakn        lab          vss         vss  sg13_lv_nmos  w=0.3u  l=0.13u
XPG4   d1r         lab          vdd         vdd  sg13_lv_pmos  w=2.0u  l=0.13u
XNG4   d1r         lab          vss         vss  sg13_lv_nmos  w=1.0u  l=0.13u

* ---------------------------------------------------------------- select and output
XNX0   d0r         ckb          m           vss  sg13_lv_nmos  w=1.2u  l=0.13u
XPX0   d0r         ckp          m           vdd  sg13_lv_pmos  w=1.8u  l=0.13u
XNX1   d1r         ckp          m           vss  sg13_lv_nmos  w=1.2u  l=0.13u
XPX1   d1r         ckb          m           vdd  sg13_lv_pmos  w=1.8u  l=0.13u
XPY0   mb          m            vdd         vdd  sg13_lv_pmos  w=2.0u  l=0.13u
XNY0   mb          m            vss         vss  sg13_lv_nmos  w=1.0u  l=0.13u
XPY1   y           mb           vdd         vdd  sg13_lv_pmos  w=6.0u  l=0.13u ng=4
XNY1   y           mb           vss         vss  sg13_lv_nmos  w=3.0u  l=0.13u ng=2

* ---------------------------------------------------------------- wire estimate
CW0    cka         vss  1f
CW1    ckb         vss  2f
CW2    ckp         vss  2f
CW3    m           vss  1f
CW4    ckn         vss  0.5f
CW5    clkc        vss  0.5f

.ends ser_hrmux
