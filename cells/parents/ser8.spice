* ------------------------------------------------------------------------------
* ser8.spice     8:1 transmit serialiser with clock dividers
* ------------------------------------------------------------------------------

* Timing, at the ser8 pins and 0.6 V
*
* Reset. rst_n low clears the three dividers. After rst_n rises, the first
* clk rising edge launches the first rising edges of tx_clk250 (D250 later)
* and core_clk (D125 later). The reset aperture lies within 10 ps of the clk
* edge, so the release must keep 50 ps away from any clk rising edge.
*
* Words. Word n is launched by a tx_clk250 rising edge and must change 0.25
* to 1.75 ns after it. d0 to d3 pass the 8:4 muxes while tx_clk250 is low and
* d4 to d7 are latched on the next rising edge, so no mux input then moves
* inside its select window.
*
* Stream. The word leaves as d0, d1, ... d7, 500 ps per bit. Bit d0 starts
* Tout after the clk falling edge that comes 4.5 cycles after the clk edge
* behind the word's tx_clk250 edge, 4.5 ns - D250 + Tout after tx_clk250.
* Even bits fill the clk-low halves, odd bits the clk-high halves.
*
* The final mux corrects its own clock duty (ser_hrmux), which puts about
* 150 to 250 ps of starved inverters into Tout.
*
* The table holds schematic figures: D250 and D125 from benches/clk_div2.sp
* (latest of eight release phases), Tout and the latency from benches/ser8.sp.
*
*   corner   D250   D125   Tout   tx_clk250 to d0 at y   (ps)
*   tt        632    853    429          4289
*   slow      898   1209    598          4198
*   fast      468    632    328          4351

.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 clk rst_n y tx_clk250 core_clk vdd vss

* dividers
* The buffer delays the first divider's clock so that its reset aperture
* sits near the clk pin edge rather than about 100 ps before it (slow).
Xclkdiv clkdiv clk vdd vss sg13g2_buf_2
Xdiv500 clkdiv rst_n ck500 ck500b vdd vss clk_div2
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
