* ------------------------------------------------------------------------------
* des_latch.spice     static latch with clear for the deserialiser
* ------------------------------------------------------------------------------
* Transparent while en is high (enb low). qb is the storage node: the
* complement of d while open and of q while closed. clear high forces q low
* at once and, while the latch is closed, writes 0 into it through the keeper.

.subckt des_latch d en enb clear q qb vdd vss

* ---------------------------------------------------------------- input
* Clocked inverter, open while en is high
XMP1  input_p  d      vdd      vdd  sg13_lv_pmos  w=0.80u  l=0.13u
XMP2  qb       enb    input_p  vdd  sg13_lv_pmos  w=0.80u  l=0.13u
XMN2  qb       en     input_n  vss  sg13_lv_nmos  w=0.50u  l=0.13u
XMN1  input_n  d      vss      vss  sg13_lv_nmos  w=0.50u  l=0.13u

* ---------------------------------------------------------------- output
* NOR of the storage node and clear
XMP3  output_p clear  vdd      vdd  sg13_lv_pmos  w=1.40u  l=0.13u
XMP4  q        qb     output_p vdd  sg13_lv_pmos  w=1.40u  l=0.13u
XMN3  q        qb     vss      vss  sg13_lv_nmos  w=0.60u  l=0.13u
XMN4  q        clear  vss      vss  sg13_lv_nmos  w=0.60u  l=0.13u

* ---------------------------------------------------------------- keeper
* Clocked inverter from q, on while en is low; weak, off while the input drives
XMP5  keep_p   q      vdd      vdd  sg13_lv_pmos  w=0.30u  l=0.13u
XMP6  qb       en     keep_p   vdd  sg13_lv_pmos  w=0.30u  l=0.13u
XMN6  qb       enb    keep_n   vss  sg13_lv_nmos  w=0.30u  l=0.13u
XMN5  keep_n   q      vss      vss  sg13_lv_nmos  w=0.30u  l=0.13u

* ---------------------------------------------------------------- wire estimate
CW1   qb       vss    0.3f
CW2   q        vss    0.3f

.ends des_latch
