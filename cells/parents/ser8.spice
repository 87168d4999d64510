* ------------------------------------------------------------------------------
* ser8.spice     8:1 transmit serialiser with clock dividers
* ------------------------------------------------------------------------------

.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 clk rst_n y tx_clk250 core_clk vdd vss

* dividers
Xdiv500 clk rst_n ck500 ck500b vdd vss clk_div2
Xdiv250 ck500 rst_n ck250 ck250b vdd vss clk_div2
Xdiv125 ck250 rst_n ck125 ck125b vdd vss clk_div2
Xbuf250 tx_clk250 ck250 vdd vss sg13g2_buf_4
Xbuf125 core_clk ck125 vdd vss sg13g2_buf_4

* 8:4 at 250 MHz
Xmux04 d0 d4 ck250 n04 vdd vss ser_mux
Xmux26 d2 d6 ck250 n26 vdd vss ser_mux
Xmux15 d1 d5 ck250 n15 vdd vss ser_mux
Xmux37 d3 d7 ck250 n37 vdd vss ser_mux

* 4:2 at 500 MHz
Xmux0246 n04 n26 ck500 n0246 vdd vss ser_mux
Xmux1357 n15 n37 ck500 n1357 vdd vss ser_mux

* 2:1 at 1 GHz
Xhr n0246 n1357 clk y vdd vss ser_hrmux

* wire load
CW0 clk vss 4f
CW1 ck500 vss 4f
CW2 ck250 vss 8f
CW3 ck125 vss 2f
CW4 n04 vss 3f
CW5 n26 vss 3f
CW6 n15 vss 3f
CW7 n37 vss 3f
CW8 n0246 vss 3f
CW9 n1357 vss 3f
CW10 rst_n vss 4f

.ends ser8
