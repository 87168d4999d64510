* ------------------------------------------------------------------------------
* des_buffer.spice     two-inverter buffer with both polarities
* ------------------------------------------------------------------------------

.subckt des_buffer a y yb vdd vss

* ---------------------------------------------------------------- first stage
XMP1  yb  a   vdd  vdd  sg13_lv_pmos  w=1.00u  l=0.13u
XMN1  yb  a   vss  vss  sg13_lv_nmos  w=0.60u  l=0.13u

* ---------------------------------------------------------------- second stage
XMP2  y   yb  vdd  vdd  sg13_lv_pmos  w=2.00u  l=0.13u
XMN2  y   yb  vss  vss  sg13_lv_nmos  w=1.20u  l=0.13u

* ---------------------------------------------------------------- wire estimate
CW1   yb  vss  0.3f

.ends des_buffer
