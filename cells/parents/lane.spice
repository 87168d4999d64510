* ------------------------------------------------------------------------------
* lane.spice     one bit lane, transmit chiplet to receive chiplet
* ------------------------------------------------------------------------------
* The aggressor lines and the strobe channel's spare line are ports, because
* their drivers and terminations belong to the bench and its uncounted supply.

.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 clk tx_rst_n rx_rst_n
+ zc0 zc1 zc2 zc3 zc4 zc5
+ tc0 tc1 tc2 tc3 tc4 tc5
+ vc0 vc1 vc2 vc3 vc4 vc5
+ sc0 sc1 sc2 sc3 sc4 sc5 sc6 sc7
+ q0 q1 q2 q3 q4 q5 q6 q7 rx_clk250 tx_clk250 core_clk
+ aggressor_a_near aggressor_a_far aggressor_b_near aggressor_b_far
+ spare_near spare_far
+ dq_near dq_far vref dqs_d dqs_d_b
+ vdd_ser vdd_drv vddq_drv vdd_dqs_tx vddq_dqs_tx
+ vddq_odt vddq_vref vdd_slicer vdd_des vdd_dqs_rx vddq_dqs_rx vss

* ---------------------------------------------------------------- transmit chiplet
xtx   d0 d1 d2 d3 d4 d5 d6 d7 clk tx_rst_n zc0 zc1 zc2 zc3 zc4 zc5
+     dq_near dqs_t_near dqs_c_near tx_clk250 core_clk
+     vdd_ser vdd_drv vddq_drv vdd_dqs_tx vddq_dqs_tx vss lane_tx

* ---------------------------------------------------------------- interposer
* Data victim between its two aggressors; strobe pair on a channel of its own
xdata aggressor_a_near dq_near aggressor_b_near
+     aggressor_a_far  dq_far  aggressor_b_far vss channel
xdqs  dqs_t_near dqs_c_near spare_near
+     dqs_t_far  dqs_c_far  spare_far vss channel

* ---------------------------------------------------------------- receive chiplet
xrx   dq_far dqs_t_far dqs_c_far rx_rst_n tc0 tc1 tc2 tc3 tc4 tc5
+     vc0 vc1 vc2 vc3 vc4 vc5 sc0 sc1 sc2 sc3 sc4 sc5 sc6 sc7
+     q0 q1 q2 q3 q4 q5 q6 q7 rx_clk250 vref dqs_d dqs_d_b
+     vddq_odt vddq_vref vdd_slicer vdd_des vdd_dqs_rx vddq_dqs_rx vss lane_rx
.ends lane
