* ------------------------------------------------------------------------------
* lane_rx.spice     receive chiplet: pads, termination, slicers, strobe, des8
* ------------------------------------------------------------------------------
* Each supply group has its own port so that the lane bench can count energy
* source by source.

.subckt lane_rx dq dqs_t dqs_c rst_n
+ tc0 tc1 tc2 tc3 tc4 tc5
+ vc0 vc1 vc2 vc3 vc4 vc5
+ sc0 sc1 sc2 sc3 sc4 sc5 sc6 sc7
+ q0 q1 q2 q3 q4 q5 q6 q7 rx_clk250 vref dqs_d dqs_d_b
+ vddq_odt vddq_vref vdd_slicer vdd_des vdd_dqs vddq_dqs vss

* ---------------------------------------------------------------- data
xpad     dq vddq_odt vss pad_esd
xodt     vddq_odt tc0 tc1 tc2 tc3 tc4 tc5 dq vddq_odt vss odt_array
xvref    vc0 vc1 vc2 vc3 vc4 vc5 vref vddq_vref vss vref_dac
xrise    dq vref dqs_d   d_rise rise_b vdd_slicer vss slicer
xfall    dq vref dqs_d_b d_fall fall_b vdd_slicer vss slicer
xdes8    d_rise d_fall dqs_d dqs_d_b rst_n q0 q1 q2 q3 q4 q5 q6 q7 rx_clk250
+        vdd_des vss des8

* ---------------------------------------------------------------- strobe
xpad_t   dqs_t vddq_dqs vss pad_esd
xpad_c   dqs_c vddq_dqs vss pad_esd
xodt_t   vddq_dqs tc0 tc1 tc2 tc3 tc4 tc5 dqs_t vddq_dqs vss odt_array
xodt_c   vddq_dqs tc0 tc1 tc2 tc3 tc4 tc5 dqs_c vddq_dqs vss odt_array
xdqs_rx  dqs_t dqs_c strobe vdd_dqs vss dqs_rx
xdelay   strobe sc0 sc1 sc2 sc3 sc4 sc5 sc6 sc7 rst_n dqs_d dqs_d_b vdd_dqs vss dly_line
.ends lane_rx
