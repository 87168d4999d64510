* ------------------------------------------------------------------------------
* des8.spice     1:8 deserialiser with a /4 word clock
* ------------------------------------------------------------------------------
* Each slicer output is captured in turn by four latches, each open for one
* strobe half-cycle in four cycles. q0..q3 are retimed by four more latches;
* q4..q7 are the capture latches of the newest bits. Only the /4 divider and
* the window gates see the 1 GHz strobe. Leaves: des_buffer, des_latch,
* des_window.
*
*   d_rise     slicer R, decides on clk rising, settles 100 to 200 ps later
*   d_fall     slicer F, decides on clkb rising, settles 100 to 200 ps later
*   clk        dqs_d, 1 GHz
*   clkb       dqs_d_b, its complement
*   rst_n      asynchronous clear of the divider and every latch
*   q0 .. q7   word, q0 earliest bit in time
*   rx_clk250  clk / 4, low while rst_n is low
*
* Times below are in ns from a clk rising edge t = 0 at the pins; the
* figures are from benches/des8.sp (schematic).
*
* Divider. Two master-slave latch pairs form a Johnson counter. The slaves
* are high over [0, 2) (count_a_s) and [1, 3) (count_b_s), the masters half a
* cycle earlier, each changing 0.25 to 0.40 ns after its clock edge at the
* slow corner.
*
* Capture. window_mk is open over [k, k + 0.5), the clk high phase of master
* state k, and window_sk over [k + 0.5, k + 1), the clk low phase of slave
* state k. A window is gated by the strobe itself, so it closes 0.10 to
* 0.22 ns (fast to slow corner) after its clock edge whatever the divider's
* delay. d_rise holds the decision of clk edge k over [k + 0.2, k + 1.1) and
* is caught by rise_k in window_mk; d_fall holds the decision of clkb edge
* k + 0.5 over [k + 0.7, k + 1.6) and is caught by fall_k in window_sk.
* fall_3 takes the decision of clkb edge -0.5, the oldest bit of the word.
* Each capture latch then holds its bit for 3.5 ns. The bench finds at least
* 0.39 ns of setup and 0.40 ns of hold at the latch inputs at every corner.
*
* Retiming. q0..q3 (fall_3, rise_0, fall_0, rise_1) pass latches open in
* window_word, while their inputs hold still from 1.3 to 3.5. window_word is
* the NOR of count_a_m and count_b_mb without the strobe, open for master
* state 2: from 2.19 to 2.95 at mid-supply at the slow corner, and fully on
* (en above 90 %, enb below 10 % of the supply) for at least 286 ps, against
* 188 ps for the capture windows. q4..q7 come straight from fall_1, rise_2,
* fall_2 and rise_3. The word is complete from about 3.4 to 5.6, and
* rx_clk250 (count_b_m, high over [0.5, 2.5)) rises 0.29 to 0.55 ns after
* the clk falling edge at 4.5, so q0..q7 hold at least 1.4 ns before and
* 0.9 ns after every rx_clk250 rising edge.
*
* Bit order. At an rx_clk250 rising edge near t + 4.8 ns the word holds the
* eight bits decided from t - 0.5 to t + 3 ns, oldest first:
*   q0 fall_3   q1 rise_0   q2 fall_0   q3 rise_1
*   q4 fall_1   q5 rise_2   q6 fall_2   q7 rise_3
* so q0, q2, q4, q6 come from slicer F and q1, q3, q5, q7 from slicer R.

.subckt des8 d_rise d_fall clk clkb rst_n q0 q1 q2 q3 q4 q5 q6 q7 rx_clk250 vdd vss

* ---------------------------------------------------------------- pin buffers
* One buffer per strobe phase keeps both pin loads small and equal.
* clock_high follows clk and clock_low follows clkb.
Xbuffer_clk      clk           clock_high    clk_b         vdd vss des_buffer
Xbuffer_clkb     clkb          clock_low     clkb_b        vdd vss des_buffer
Xbuffer_reset    rst_n         reset_n       clear         vdd vss des_buffer

* ---------------------------------------------------------------- word clock, /4
* Masters open while clk is low, slaves while it is high. The twist takes
* the storage node of the last slave, its complement.
Xcount_a_master  count_b_sb    clock_low     clock_high    clear count_a_m  count_a_mb vdd vss des_latch
Xcount_a_slave   count_a_m     clock_high    clock_low     clear count_a_s  count_a_sb vdd vss des_latch
Xcount_b_master  count_a_s     clock_low     clock_high    clear count_b_m  count_b_mb vdd vss des_latch
Xcount_b_slave   count_b_m     clock_high    clock_low     clear count_b_s  count_b_sb vdd vss des_latch

* ---------------------------------------------------------------- windows
* window_mk opens for the clk high phase in master state k, window_sk for
* the clk low phase in slave state k
Xwindow_m0       count_a_mb    count_b_m     clock_low     window_m0  window_m0_b  vdd vss des_window
Xwindow_m1       count_a_mb    count_b_mb    clock_low     window_m1  window_m1_b  vdd vss des_window
Xwindow_m2       count_a_m     count_b_mb    clock_low     window_m2  window_m2_b  vdd vss des_window
Xwindow_m3       count_a_m     count_b_m     clock_low     window_m3  window_m3_b  vdd vss des_window
Xwindow_s0       count_a_sb    count_b_s     clock_high    window_s0  window_s0_b  vdd vss des_window
Xwindow_s1       count_a_sb    count_b_sb    clock_high    window_s1  window_s1_b  vdd vss des_window
Xwindow_s2       count_a_s     count_b_sb    clock_high    window_s2  window_s2_b  vdd vss des_window
Xwindow_s3       count_a_s     count_b_s     clock_high    window_s3  window_s3_b  vdd vss des_window

* ---------------------------------------------------------------- data buffers
* One buffer per slicer output, so that each slicer drives one small gate
* instead of four capture latches; the latch load slowed the slicer's
* resolution by about 20 ps at slow.
Xbuffer_rise     d_rise        rise_in       rise_in_b     vdd vss des_buffer
Xbuffer_fall     d_fall        fall_in       fall_in_b     vdd vss des_buffer

* ---------------------------------------------------------------- capture, slicer R
Xrise_0          rise_in       window_m0     window_m0_b   clear rise_0     rise_0_b   vdd vss des_latch
Xrise_1          rise_in       window_m1     window_m1_b   clear rise_1     rise_1_b   vdd vss des_latch
Xrise_2          rise_in       window_m2     window_m2_b   clear q5         rise_2_b   vdd vss des_latch
Xrise_3          rise_in       window_m3     window_m3_b   clear q7         rise_3_b   vdd vss des_latch

* ---------------------------------------------------------------- capture, slicer F
Xfall_0          fall_in       window_s0     window_s0_b   clear fall_0     fall_0_b   vdd vss des_latch
Xfall_1          fall_in       window_s1     window_s1_b   clear q4         fall_1_b   vdd vss des_latch
Xfall_2          fall_in       window_s2     window_s2_b   clear q6         fall_2_b   vdd vss des_latch
Xfall_3          fall_in       window_s3     window_s3_b   clear fall_3     fall_3_b   vdd vss des_latch

* ---------------------------------------------------------------- retiming, q0 .. q3
* Open for the whole of master state 2, ungated by the strobe. A window_m2
* share left these four latches a runt enable at ss and 0 C.
Xwindow_word     count_a_m     count_b_mb    vss           window_word window_word_b vdd vss des_window
Xword_0          fall_3        window_word   window_word_b clear q0         word_0_b   vdd vss des_latch
Xword_1          rise_0        window_word   window_word_b clear q1         word_1_b   vdd vss des_latch
Xword_2          fall_0        window_word   window_word_b clear q2         word_2_b   vdd vss des_latch
Xword_3          rise_1        window_word   window_word_b clear q3         word_3_b   vdd vss des_latch

* ---------------------------------------------------------------- word clock out
Xbuffer_word     count_b_m     rx_clk250     rx_clk250_b   vdd vss des_buffer

* ---------------------------------------------------------------- wire estimate
CW1   clock_high     vss  4f
CW2   clock_low      vss  4f
CW3   clear          vss  10f
CW4   rise_in        vss  2f
CW5   fall_in        vss  2f
CW6   window_word    vss  3f
CW7   window_word_b  vss  3f
CW8   count_a_m      vss  1f
CW9   count_a_mb     vss  1f
CW10  count_b_m      vss  1f
CW11  count_b_mb     vss  1f
CW12  count_a_s      vss  1f
CW13  count_a_sb     vss  1f
CW14  count_b_s      vss  1f
CW15  count_b_sb     vss  1f
CW16  rx_clk250      vss  2f

.ends des8
