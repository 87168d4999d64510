* ------------------------------------------------------------------------------
* des_window.spice     latch enable pair gated by a strobe phase
* ------------------------------------------------------------------------------
* en is high while a, b and clock are all low; enb is its complement, one
* stage later. The window opens and closes on clock edges; a and b must
* settle while clock is high. With clock tied to vss the cell is a plain
* NOR of a and b, open for a whole counter state.

.subckt des_window a b clock en enb vdd vss

* ---------------------------------------------------------------- enable, NOR
* clock sits next to the output, so the window opens without first charging
* the stack
XMP1  stack_a  a      vdd      vdd  sg13_lv_pmos  w=0.80u  l=0.13u
XMP2  stack_b  b      stack_a  vdd  sg13_lv_pmos  w=0.80u  l=0.13u
XMP3  en       clock  stack_b  vdd  sg13_lv_pmos  w=0.80u  l=0.13u
XMN1  en       a      vss      vss  sg13_lv_nmos  w=0.50u  l=0.13u
XMN2  en       b      vss      vss  sg13_lv_nmos  w=0.50u  l=0.13u
XMN3  en       clock  vss      vss  sg13_lv_nmos  w=0.50u  l=0.13u

* ---------------------------------------------------------------- complement
XMP4  enb      en     vdd      vdd  sg13_lv_pmos  w=1.20u  l=0.13u
XMN4  enb      en     vss      vss  sg13_lv_nmos  w=0.60u  l=0.13u

* ---------------------------------------------------------------- wire estimate
CW1   en       vss    0.5f
CW2   enb      vss    0.5f

.ends des_window
