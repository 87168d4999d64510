* ------------------------------------------------------------------------------
* lane_tx.spice     transmit chiplet: serialiser, strobe replicas, drivers, pads
* ------------------------------------------------------------------------------
* Each supply group has its own port so that the lane bench can count energy
* source by source.

.subckt lane_tx d0 d1 d2 d3 d4 d5 d6 d7 clk rst_n
+ zc0 zc1 zc2 zc3 zc4 zc5
+ dq dqs_t dqs_c tx_clk250 core_clk
+ vdd_ser vdd_drv vddq_drv vdd_dqs vddq_dqs vss

* ---------------------------------------------------------------- data
xser8   d0 d1 d2 d3 d4 d5 d6 d7 clk rst_n din tx_clk250 core_clk vdd_ser vss ser8
xdrv    din zc0 zc1 zc2 zc3 zc4 zc5 dq vddq_drv vdd_drv vss drv_array
xpad    dq vddq_drv vss pad_esd

* ---------------------------------------------------------------- strobe
* Replicas of the final mux with fixed inputs, so dqs is edge-aligned with data
xrep_t  vdd_dqs vss clk strobe_t vdd_dqs vss ser_hrmux
xrep_c  vss vdd_dqs clk strobe_c vdd_dqs vss ser_hrmux
xdrv_t  strobe_t zc0 zc1 zc2 zc3 zc4 zc5 dqs_t vddq_dqs vdd_dqs vss drv_array
xdrv_c  strobe_c zc0 zc1 zc2 zc3 zc4 zc5 dqs_c vddq_dqs vdd_dqs vss drv_array
xpad_t  dqs_t vddq_dqs vss pad_esd
xpad_c  dqs_c vddq_dqs vss pad_esd
.ends lane_tx
