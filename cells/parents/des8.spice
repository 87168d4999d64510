* ------------------------------------------------------------------------------
* des8.spice     1:8 deserialiser with a /4 word clock
* ------------------------------------------------------------------------------
* Two 1:4 shift registers, one per slicer, a Johnson /4 on clk and an 8-bit
* output register. Leaves: des_ff; kit cells sg13g2_buf_2, sg13g2_inv_1 and
* sg13g2_inv_2.
*
*   d_rise     slicer R, decides on clk rising, settles 100 to 200 ps later
*   d_fall     slicer F, decides on clkb rising, settles 100 to 200 ps later
*   clk        dqs_d, 1 GHz
*   clkb       dqs_d_b, its complement
*   rst_n      asynchronous clear of the divider and every register
*   q0 .. q7   word, q0 earliest bit in time; change together
*   rx_clk250  clk / 4, low while rst_n is low
*
* Capture edges. Each slicer output holds for 1 ns from 100 to 200 ps after
* its own clock edge, so each is taken on the other clock, halfway through its
* hold: d_rise on clkb rising and d_fall on clk rising. That leaves about
* 300 ps of setup and 600 ps of hold at the extremes of settling, shifted by
* the local clock buffer delay (115 ps at the slow corner).
*
* Word timing. The fall register is copied on clkb rising (fall_hold), so all
* eight bits then change on clkb and are stable across the next clk rising.
* The output register loads on the falling edge of rx_clk250, which follows a
* clk rising edge and lies 2 ns from the rx_clk250 rising edges on each side.
* q0..q7 change together 0.15 to 0.30 ns (fast to slow corner) after each
* rx_clk250 falling edge and hold until the next one: at least 1.7 ns of setup
* and 2.1 ns of hold about every rx_clk250 rising edge.
*
* Bit order. Let t be a load edge on clk rising. The word holds the eight
* bits sampled by the slicers from 4.5 ns to 1 ns before t, oldest first:
*   q0 fall_hold_3   q1 rise_3   q2 fall_hold_2   q3 rise_2
*   q4 fall_hold_1   q5 rise_1   q6 fall_hold_0   q7 rise_0
* so q0, q2, q4, q6 come from slicer F and q1, q3, q5, q7 from slicer R.

.subckt des8 d_rise d_fall clk clkb rst_n q0 q1 q2 q3 q4 q5 q6 q7 rx_clk250 vdd vss

* ---------------------------------------------------------------- clock and reset buffers
* One buffer per strobe phase keeps both pin loads small and equal: 1.64u of
* gate, 3.1 to 3.5 fF each over the corners.
Xbuffer_clk     clock_rise    clk           vdd vss sg13g2_buf_2
Xbuffer_clkb    clock_fall    clkb          vdd vss sg13g2_buf_2
Xbuffer_reset   reset_n       rst_n         vdd vss sg13g2_buf_2

* ---------------------------------------------------------------- rise half, 1:4
* d_rise sampled on clkb rising; rise_0 is the newest bit
Xrise_0         d_rise        clock_fall    reset_n       rise_0        vdd vss des_ff
Xrise_1         rise_0        clock_fall    reset_n       rise_1        vdd vss des_ff
Xrise_2         rise_1        clock_fall    reset_n       rise_2        vdd vss des_ff
Xrise_3         rise_2        clock_fall    reset_n       rise_3        vdd vss des_ff

* ---------------------------------------------------------------- fall half, 1:4
* d_fall sampled on clk rising; fall_0 is the newest bit
Xfall_0         d_fall        clock_rise    reset_n       fall_0        vdd vss des_ff
Xfall_1         fall_0        clock_rise    reset_n       fall_1        vdd vss des_ff
Xfall_2         fall_1        clock_rise    reset_n       fall_2        vdd vss des_ff
Xfall_3         fall_2        clock_rise    reset_n       fall_3        vdd vss des_ff

* Copy of the fall half on clkb rising, half a cycle after it shifts
Xfall_hold_0    fall_0        clock_fall    reset_n       fall_hold_0   vdd vss des_ff
Xfall_hold_1    fall_1        clock_fall    reset_n       fall_hold_1   vdd vss des_ff
Xfall_hold_2    fall_2        clock_fall    reset_n       fall_hold_2   vdd vss des_ff
Xfall_hold_3    fall_3        clock_fall    reset_n       fall_hold_3   vdd vss des_ff

* ---------------------------------------------------------------- word clock, /4
* Two-stage Johnson counter on clk rising. Its four states are all legal, so
* a reset release near a clk edge only delays it by one cycle.
Xdivider_a      divider_twist clock_rise    reset_n       divider_a     vdd vss des_ff
Xdivider_b      divider_a     clock_rise    reset_n       divider_b     vdd vss des_ff
Xinverter_twist divider_twist divider_b     vdd vss sg13g2_inv_1

* rx_clk250 out, and the inverted phase that loads the word
Xbuffer_word    rx_clk250     divider_a     vdd vss sg13g2_buf_2
Xinverter_load  word_load     divider_a     vdd vss sg13g2_inv_2

* ---------------------------------------------------------------- output register
* Loads on rx_clk250 falling, mid-way between its rising edges
Xword_0         fall_hold_3   word_load     reset_n       q0            vdd vss des_ff
Xword_1         rise_3        word_load     reset_n       q1            vdd vss des_ff
Xword_2         fall_hold_2   word_load     reset_n       q2            vdd vss des_ff
Xword_3         rise_2        word_load     reset_n       q3            vdd vss des_ff
Xword_4         fall_hold_1   word_load     reset_n       q4            vdd vss des_ff
Xword_5         rise_1        word_load     reset_n       q5            vdd vss des_ff
Xword_6         fall_hold_0   word_load     reset_n       q6            vdd vss des_ff
Xword_7         rise_0        word_load     reset_n       q7            vdd vss des_ff

* ---------------------------------------------------------------- wire estimate
CW1   clock_rise  vss  6f
CW2   clock_fall  vss  8f
CW3   word_load   vss  8f
CW4   reset_n     vss  15f
CW5   divider_a   vss  2f
CW6   rx_clk250   vss  2f
CW7   d_rise      vss  2f
CW8   d_fall      vss  2f
CW9   rise_0      vss  2f
CW10  rise_1      vss  2f
CW11  rise_2      vss  2f
CW12  rise_3      vss  1f
CW13  fall_0      vss  2f
CW14  fall_1      vss  2f
CW15  fall_2      vss  2f
CW16  fall_3      vss  1f
CW17  fall_hold_0 vss  1f
CW18  fall_hold_1 vss  1f
CW19  fall_hold_2 vss  1f
CW20  fall_hold_3 vss  1f

.ends des8
