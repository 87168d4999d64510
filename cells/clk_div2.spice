* ------------------------------------------------------------------------------
* clk_div2.spice     divide-by-2 with asynchronous clear
* ------------------------------------------------------------------------------

.subckt clk_div2 clk rst_n q qb vdd vss

* clock phases
XPC0 ckb clk vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XNC0 ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u
XPC1 ckp ckb vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XNC1 ckp ckb vss vss sg13_lv_nmos w=0.5u l=0.13u

* toggle input, forced high in reset
* The clear also gates the master's input, so a release while clk is high
* waits for the next low phase instead of toggling q straight away.
XPT0 tog sxb vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XPT1 tog rst_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XNT0 tog sxb tn vss sg13_lv_nmos w=0.8u l=0.13u
XNT1 tn rst_n vss vss sg13_lv_nmos w=0.8u l=0.13u

* master, transparent while clk low
XNM0 tog ckb mx vss sg13_lv_nmos w=0.5u l=0.13u
XPM0 tog ckp mx vdd sg13_lv_pmos w=0.8u l=0.13u
XPM1 mxb mx vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XNM1 mxb mx vss vss sg13_lv_nmos w=0.5u l=0.13u
XPM2 mk mxb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPM3 mx ckb mk vdd sg13_lv_pmos w=0.3u l=0.13u
XNM3 mx ckp mkn vss sg13_lv_nmos w=0.3u l=0.13u
XNM2 mkn mxb vss vss sg13_lv_nmos w=0.3u l=0.13u

* slave, transparent while clk high
XNS0 mxb ckp sx vss sg13_lv_nmos w=0.5u l=0.13u
XPS0 mxb ckb sx vdd sg13_lv_pmos w=0.8u l=0.13u
XPS1 sxb sx vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XPS2 sxb rst_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XNS1 sxb sx sn vss sg13_lv_nmos w=0.8u l=0.13u
XNS2 sn rst_n vss vss sg13_lv_nmos w=0.8u l=0.13u
XPS3 sk sxb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPS4 sx ckp sk vdd sg13_lv_pmos w=0.3u l=0.13u
XNS4 sx ckb skn vss sg13_lv_nmos w=0.3u l=0.13u
XNS3 skn sxb vss vss sg13_lv_nmos w=0.3u l=0.13u

* outputs
XPQ0 q sxb vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=2
XNQ0 q sxb vss vss sg13_lv_nmos w=1.5u l=0.13u
XPQ1 qb q vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XNQ1 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u

* wire load
CW0 ckb vss 1f
CW1 ckp vss 1f
CW2 sxb vss 0.5f

.ends clk_div2
