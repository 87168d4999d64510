* ------------------------------------------------------------------------------
* des_ff.spice     rising-edge flip-flop with asynchronous clear
* ------------------------------------------------------------------------------
* Static master-slave flop of the deserialiser. A clocked inverter takes d into
* the master while clk is low; a transmission gate passes the master to the
* slave while clk is high. rst_n low forces the slave NAND high (q = 0) at once
* and, while clk is high, the master keeper to the matching state, so the flop
* leaves reset consistent in either clock phase.
*
*   d       data in, sampled on the rising edge of clk
*   clk     clock
*   rst_n   asynchronous clear, active low
*   q       data out
*
* Typical figures with 5 fF on q (slow corner in brackets): clk to q 185 ps
* (260 ps), setup about 70 ps (100 ps).
* Junctions: as = ad = w x 0.34u, ps = pd = 2 x (w + 0.34u).

.subckt des_ff d clk rst_n q vdd vss

* ---------------------------------------------------------------- local clocks
* Both phases are made here, so the pin carries one inverter. The first
* drives 3.7u of gate, the second 2.1u.
XMN1  clk_n       clk         vss         vss sg13_lv_nmos w=0.64u l=0.13u ng=1 as=0.218p ad=0.218p ps=1.96u pd=1.96u
XMP1  clk_n       clk         vdd         vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.326p ad=0.326p ps=2.60u pd=2.60u
XMN2  clk_p       clk_n       vss         vss sg13_lv_nmos w=0.64u l=0.13u ng=1 as=0.218p ad=0.218p ps=1.96u pd=1.96u
XMP2  clk_p       clk_n       vdd         vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.326p ad=0.326p ps=2.60u pd=2.60u

* ---------------------------------------------------------------- master latch
* Clocked input inverter, open while clk is low; 1.34u of gate on d
XMP3  input_p     d           vdd         vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.286p ad=0.286p ps=2.36u pd=2.36u
XMP4  master      clk_p       input_p     vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.286p ad=0.286p ps=2.36u pd=2.36u
XMN4  master      clk_n       input_n     vss sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMN3  input_n     d           vss         vss sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u

* Master output inverter, drives the slave node through the gate
XMN5  master_b    master      vss         vss sg13_lv_nmos w=0.64u l=0.13u ng=1 as=0.218p ad=0.218p ps=1.96u pd=1.96u
XMP5  master_b    master      vdd         vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.326p ad=0.326p ps=2.60u pd=2.60u

* Keeper NAND with clear, closed while clk is high; weak, as it never
* fights the input
XMP6  master_keep master_b    vdd         vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP7  master_keep rst_n       vdd         vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN6  master_keep master_b    keep_n      vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN7  keep_n      rst_n       vss         vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN8  master      clk_p       master_keep vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP8  master      clk_n       master_keep vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------------------------------------------------------- slave latch
* Transfer gate, open while clk is high; sized with the clock chain for
* clk to q
XMN9  slave       clk_p       master_b    vss sg13_lv_nmos w=0.64u l=0.13u ng=1 as=0.218p ad=0.218p ps=1.96u pd=1.96u
XMP9  slave       clk_n       master_b    vdd sg13_lv_pmos w=0.96u l=0.13u ng=1 as=0.326p ad=0.326p ps=2.60u pd=2.60u

* Slave NAND with clear; rst_n low holds slave_b high in either clock phase
XMP10 slave_b     slave       vdd         vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMP11 slave_b     rst_n       vdd         vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* Series pair widened to 1.0u: slave_b falling times q rising
XMN10 slave_b     slave       slave_n     vss sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMN11 slave_n     rst_n       vss         vss sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* Keeper inverter, closed while clk is low; weak, off during the transfer
XMN12 slave_keep  slave_b     vss         vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP12 slave_keep  slave_b     vdd         vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN13 slave       clk_n       slave_keep  vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP13 slave       clk_p       slave_keep  vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------------------------------------------------------- output
* Drives the next stage plus 5 fF of wire or load
XMN14 q           slave_b     vss         vss sg13_lv_nmos w=0.84u l=0.13u ng=1 as=0.286p ad=0.286p ps=2.36u pd=2.36u
XMP14 q           slave_b     vdd         vdd sg13_lv_pmos w=1.26u l=0.13u ng=1 as=0.428p ad=0.428p ps=3.20u pd=3.20u

* ---------------------------------------------------------------- wire estimate
CW1   clk_n       vss  0.3f
CW2   clk_p       vss  0.3f
CW3   master      vss  0.2f
CW4   master_b    vss  0.2f
CW5   slave       vss  0.2f
CW6   slave_b     vss  0.2f
CW7   q           vss  0.3f

.ends des_ff
