* ------------------------------------------------------------------------------
* zq_cal.spice     ZQ replica slices, 0.5 VDDQ reference and comparators
* ------------------------------------------------------------------------------
.subckt zq_cal pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+              swap cmp_clk zq cmp_pu cmp_pd vddq vdd vss

* PU slice 1 and the 240 ohm bench resistor divide at zq. PU slice 2, on the
* same pu code, and the PD slice divide at mid. Each slice holds one cell of
* every leg of its array (odt_array cells for the PU slices, drv_array cells
* for the PD slice), so a PU slice is exactly 1/4 of odt_array and the PD
* slice exactly 1/6 of drv_array at every code. Each cell's rail resistor is
* the array's half-leg rail times the cells in that half (2 in odt_array, 3
* in drv_array), so the slice also carries the array's share of rail drop.
*
* Slice gates are static. A PU gate is at vss when on, as the odt_array NAND
* leaves it. A PD gate takes its pd bit straight from the logic, whose high
* level is vdd as the drv_array NOR's is. Each slice switch so has the bias
* of its array twin.
*
* cmp_pu and cmp_pd are StrongARM decisions taken on the rising edge of
* cmp_clk and held by a NOR latch until the next one. With swap low, cmp_pu
* is high when zq is above 0.5 VDDQ and cmp_pd when mid is. swap exchanges
* both comparators' inputs, which inverts each decision and the sign of the
* comparator's own offset; an error of the reference or of the input networks
* keeps its sign and does not cancel.

* ---------------------------------------------------------------- pu gate drive
XMp_pu0             gate_pu0        pu0             vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMn_pu0             gate_pu0        pu0             vss             vss   sg13_lv_nmos w=0.3u    l=0.13u ng=1   m=1
XMp_pu1             gate_pu1        pu1             vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMn_pu1             gate_pu1        pu1             vss             vss   sg13_lv_nmos w=0.3u    l=0.13u ng=1   m=1
XMp_pu2             gate_pu2        pu2             vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMn_pu2             gate_pu2        pu2             vss             vss   sg13_lv_nmos w=0.3u    l=0.13u ng=1   m=1
XMp_pu3             gate_pu3        pu3             vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMn_pu3             gate_pu3        pu3             vss             vss   sg13_lv_nmos w=0.3u    l=0.13u ng=1   m=1
XMp_pu4             gate_pu4        pu4             vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMn_pu4             gate_pu4        pu4             vss             vss   sg13_lv_nmos w=0.3u    l=0.13u ng=1   m=1
XMp_pu5             gate_pu5        pu5             vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMn_pu5             gate_pu5        pu5             vss             vss   sg13_lv_nmos w=0.3u    l=0.13u ng=1   m=1

* ---------------------------------------------------------------- PU slice 1
* One odt_array cell of each leg, to vddq, loading the zq pin.
RW_pu1_b0           zq              rail_pu1_b0     0.1
XR_pu1_b0           rail_pu1_b0     drain_pu1_b0    vss             rppd w=0.5u l=32.545u b=0 m=1
XM_pu1_b0           drain_pu1_b0    gate_pu0        vddq            vddq  sg13_lv_pmos w=0.6u    l=0.13u ng=1   m=1
RW_pu1_b1           zq              rail_pu1_b1     0.2
XR_pu1_b1           rail_pu1_b1     drain_pu1_b1    vss             rppd w=0.5u l=16.005u b=0 m=1
XM_pu1_b1           drain_pu1_b1    gate_pu1        vddq            vddq  sg13_lv_pmos w=1.2u    l=0.13u ng=1   m=1
RW_pu1_b2           zq              rail_pu1_b2     0.3
XR_pu1_b2           rail_pu1_b2     drain_pu1_b2    vss             rppd w=0.5u l=7.865u b=0 m=1
XM_pu1_b2           drain_pu1_b2    gate_pu2        vddq            vddq  sg13_lv_pmos w=2.4u    l=0.13u ng=2   m=1
RW_pu1_u3a          zq              rail_pu1_u3a    0.4
XR_pu1_u3a          rail_pu1_u3a    drain_pu1_u3a   vss             rppd w=0.5u l=3.795u b=0 m=1
XM_pu1_u3a          drain_pu1_u3a   gate_pu3        vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=1
RW_pu1_u4a          zq              rail_pu1_u4a    0.5
XR_pu1_u4a          rail_pu1_u4a    drain_pu1_u4a   vss             rppd w=0.5u l=3.795u b=0 m=1
XM_pu1_u4a          drain_pu1_u4a   gate_pu4        vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=1
RW_pu1_u4b          zq              rail_pu1_u4b    0.6
XR_pu1_u4b          rail_pu1_u4b    drain_pu1_u4b   vss             rppd w=0.5u l=3.795u b=0 m=1
XM_pu1_u4b          drain_pu1_u4b   gate_pu4        vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=1
RW_pu1_u5a          zq              rail_pu1_u5a    0.7
XR_pu1_u5a          rail_pu1_u5a    drain_pu1_u5a   vss             rppd w=0.5u l=3.795u b=0 m=1
XM_pu1_u5a          drain_pu1_u5a   gate_pu5        vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=1
RW_pu1_u5b          zq              rail_pu1_u5b    0.8
XR_pu1_u5b          rail_pu1_u5b    drain_pu1_u5b   vss             rppd w=0.5u l=3.795u b=0 m=1
XM_pu1_u5b          drain_pu1_u5b   gate_pu5        vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=1
RW_pu1_u5c          zq              rail_pu1_u5c    0.9
XR_pu1_u5c          rail_pu1_u5c    drain_pu1_u5c   vss             rppd w=0.5u l=3.795u b=0 m=1
XM_pu1_u5c          drain_pu1_u5c   gate_pu5        vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=1
RW_pu1_u5d          zq              rail_pu1_u5d    1
XR_pu1_u5d          rail_pu1_u5d    drain_pu1_u5d   vss             rppd w=0.5u l=3.795u b=0 m=1
XM_pu1_u5d          drain_pu1_u5d   gate_pu5        vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=1
RW_pu1_base         zq              rail_pu1_base   1.15
XR_pu1_base         rail_pu1_base   drain_pu1_base  vss             rppd w=4u l=4.815u b=0 m=1
XM_pu1_base         drain_pu1_base  vss             vddq            vddq  sg13_lv_pmos w=30u     l=0.13u ng=16  m=1

* ---------------------------------------------------------------- PU slice 2
* A copy of PU slice 1 on the same code, loading the midpoint.
RW_pu2_b0           mid             rail_pu2_b0     0.1
XR_pu2_b0           rail_pu2_b0     drain_pu2_b0    vss             rppd w=0.5u l=32.545u b=0 m=1
XM_pu2_b0           drain_pu2_b0    gate_pu0        vddq            vddq  sg13_lv_pmos w=0.6u    l=0.13u ng=1   m=1
RW_pu2_b1           mid             rail_pu2_b1     0.2
XR_pu2_b1           rail_pu2_b1     drain_pu2_b1    vss             rppd w=0.5u l=16.005u b=0 m=1
XM_pu2_b1           drain_pu2_b1    gate_pu1        vddq            vddq  sg13_lv_pmos w=1.2u    l=0.13u ng=1   m=1
RW_pu2_b2           mid             rail_pu2_b2     0.3
XR_pu2_b2           rail_pu2_b2     drain_pu2_b2    vss             rppd w=0.5u l=7.865u b=0 m=1
XM_pu2_b2           drain_pu2_b2    gate_pu2        vddq            vddq  sg13_lv_pmos w=2.4u    l=0.13u ng=2   m=1
RW_pu2_u3a          mid             rail_pu2_u3a    0.4
XR_pu2_u3a          rail_pu2_u3a    drain_pu2_u3a   vss             rppd w=0.5u l=3.795u b=0 m=1
XM_pu2_u3a          drain_pu2_u3a   gate_pu3        vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=1
RW_pu2_u4a          mid             rail_pu2_u4a    0.5
XR_pu2_u4a          rail_pu2_u4a    drain_pu2_u4a   vss             rppd w=0.5u l=3.795u b=0 m=1
XM_pu2_u4a          drain_pu2_u4a   gate_pu4        vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=1
RW_pu2_u4b          mid             rail_pu2_u4b    0.6
XR_pu2_u4b          rail_pu2_u4b    drain_pu2_u4b   vss             rppd w=0.5u l=3.795u b=0 m=1
XM_pu2_u4b          drain_pu2_u4b   gate_pu4        vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=1
RW_pu2_u5a          mid             rail_pu2_u5a    0.7
XR_pu2_u5a          rail_pu2_u5a    drain_pu2_u5a   vss             rppd w=0.5u l=3.795u b=0 m=1
XM_pu2_u5a          drain_pu2_u5a   gate_pu5        vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=1
RW_pu2_u5b          mid             rail_pu2_u5b    0.8
XR_pu2_u5b          rail_pu2_u5b    drain_pu2_u5b   vss             rppd w=0.5u l=3.795u b=0 m=1
XM_pu2_u5b          drain_pu2_u5b   gate_pu5        vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=1
RW_pu2_u5c          mid             rail_pu2_u5c    0.9
XR_pu2_u5c          rail_pu2_u5c    drain_pu2_u5c   vss             rppd w=0.5u l=3.795u b=0 m=1
XM_pu2_u5c          drain_pu2_u5c   gate_pu5        vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=1
RW_pu2_u5d          mid             rail_pu2_u5d    1
XR_pu2_u5d          rail_pu2_u5d    drain_pu2_u5d   vss             rppd w=0.5u l=3.795u b=0 m=1
XM_pu2_u5d          drain_pu2_u5d   gate_pu5        vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=1
RW_pu2_base         mid             rail_pu2_base   1.15
XR_pu2_base         rail_pu2_base   drain_pu2_base  vss             rppd w=4u l=4.815u b=0 m=1
XM_pu2_base         drain_pu2_base  vss             vddq            vddq  sg13_lv_pmos w=30u     l=0.13u ng=16  m=1

* ---------------------------------------------------------------- PD slice
* One drv_array cell of each leg, to vss, below the midpoint.
RW_pd_b0            mid             rail_pd_b0      0.15
XR_pd_b0            rail_pd_b0      drain_pd_b0     vss             rppd w=0.5u l=32.76u b=0 m=1
XM_pd_b0            drain_pd_b0     pd0             vss             vss   sg13_lv_nmos w=0.24u   l=0.13u ng=1   m=1
RW_pd_b1            mid             rail_pd_b1      0.3
XR_pd_b1            rail_pd_b1      drain_pd_b1     vss             rppd w=0.5u l=15.99u b=0 m=1
XM_pd_b1            drain_pd_b1     pd1             vss             vss   sg13_lv_nmos w=0.48u   l=0.13u ng=1   m=1
RW_pd_b2            mid             rail_pd_b2      0.45
XR_pd_b2            rail_pd_b2      drain_pd_b2     vss             rppd w=0.5u l=7.97u b=0 m=1
XM_pd_b2            drain_pd_b2     pd2             vss             vss   sg13_lv_nmos w=0.96u   l=0.13u ng=1   m=1
RW_pd_u3a           mid             rail_pd_u3a     0.6
XR_pd_u3a           rail_pd_u3a     drain_pd_u3a    vss             rppd w=0.5u l=3.845u b=0 m=1
XM_pd_u3a           drain_pd_u3a    pd3             vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=2   m=1
RW_pd_u4a           mid             rail_pd_u4a     0.75
XR_pd_u4a           rail_pd_u4a     drain_pd_u4a    vss             rppd w=0.5u l=3.845u b=0 m=1
XM_pd_u4a           drain_pd_u4a    pd4             vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=2   m=1
RW_pd_u4b           mid             rail_pd_u4b     0.9
XR_pd_u4b           rail_pd_u4b     drain_pd_u4b    vss             rppd w=0.5u l=3.845u b=0 m=1
XM_pd_u4b           drain_pd_u4b    pd4             vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=2   m=1
RW_pd_u5a           mid             rail_pd_u5a     1.05
XR_pd_u5a           rail_pd_u5a     drain_pd_u5a    vss             rppd w=0.5u l=3.845u b=0 m=1
XM_pd_u5a           drain_pd_u5a    pd5             vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=2   m=1
RW_pd_u5b           mid             rail_pd_u5b     1.2
XR_pd_u5b           rail_pd_u5b     drain_pd_u5b    vss             rppd w=0.5u l=3.845u b=0 m=1
XM_pd_u5b           drain_pd_u5b    pd5             vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=2   m=1
RW_pd_u5c           mid             rail_pd_u5c     1.35
XR_pd_u5c           rail_pd_u5c     drain_pd_u5c    vss             rppd w=0.5u l=3.845u b=0 m=1
XM_pd_u5c           drain_pd_u5c    pd5             vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=2   m=1
RW_pd_u5d           mid             rail_pd_u5d     1.5
XR_pd_u5d           rail_pd_u5d     drain_pd_u5d    vss             rppd w=0.5u l=3.845u b=0 m=1
XM_pd_u5d           drain_pd_u5d    pd5             vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=2   m=1
RW_pd_base          mid             rail_pd_base    1.725
XR_pd_base          rail_pd_base    drain_pd_base   vss             rppd w=4u l=4.945u b=0 m=1
XM_pd_base          drain_pd_base   vdd             vss             vss   sg13_lv_nmos w=12u     l=0.13u ng=8   m=1

* ---------------------------------------------------------------- reference
* Four 5 kohm bodies of 76 um2 each set 0.5 VDDQ at 60 uA. A ratio error
* here does not cancel with swap: 1 mV moves the calibrated impedance by
* about 0.3 %. The cap holds vref while the comparator input caps recharge.
XR_ref_top1         vddq            ref_top         vss             rppd w=2u l=38u b=0 m=1
XR_ref_top2         ref_top         vref            vss             rppd w=2u l=38u b=0 m=1
XR_ref_bottom1      vref            ref_bottom      vss             rppd w=2u l=38u b=0 m=1
XR_ref_bottom2      ref_bottom      vss             vss             rppd w=2u l=38u b=0 m=1
XC_ref              vref            vss             cap_cmim w=26u l=26u

* ---------------------------------------------------------------- clock and swap
* The input gates conduct only while cmp_clk is low, so each comparator
* decides on its 250 fF input caps with the node and vref cut off. Its
* kickback then stays on the caps and cannot move vref or the node. Four
* inverters delay the comparator clock, so that the gates are off before the
* tail turns on.
XMp_clk1_bar        clk1_bar        cmp_clk         vdd             vdd   sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMn_clk1_bar        clk1_bar        cmp_clk         vss             vss   sg13_lv_nmos w=0.3u    l=0.13u ng=1   m=1
XMp_clk1            clk1            clk1_bar        vdd             vdd   sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMn_clk1            clk1            clk1_bar        vss             vss   sg13_lv_nmos w=0.3u    l=0.13u ng=1   m=1
XMp_clk_bar         clk_bar         clk1            vdd             vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMn_clk_bar         clk_bar         clk1            vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMp_clk             clk             clk_bar         vdd             vdd   sg13_lv_pmos w=4u      l=0.13u ng=2   m=1
XMn_clk             clk             clk_bar         vss             vss   sg13_lv_nmos w=2u      l=0.13u ng=1   m=1
XMp_swap_bar        swap_bar        swap            vdd             vdd   sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMn_swap_bar        swap_bar        swap            vss             vss   sg13_lv_nmos w=0.3u    l=0.13u ng=1   m=1

* straight_n = NOR(swap, cmp_clk), swapped_n = NOR(swap_bar, cmp_clk)
XMp_straight1       straight_stack  swap            vdd             vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMp_straight2       straight_n      cmp_clk         straight_stack  vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMn_straight1       straight_n      swap            vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMn_straight2       straight_n      cmp_clk         vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMp_straight_p      straight_p      straight_n      vdd             vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMn_straight_p      straight_p      straight_n      vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMp_swapped1        swapped_stack   swap_bar        vdd             vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMp_swapped2        swapped_n       cmp_clk         swapped_stack   vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMn_swapped1        swapped_n       swap_bar        vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMn_swapped2        swapped_n       cmp_clk         vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMp_swapped_p       swapped_p       swapped_n       vdd             vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMn_swapped_p       swapped_p       swapped_n       vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1

* ---------------------------------------------------------------- PU input swap
* Transmission gates: straight, the node to inp and vref to inn; swapped, the
* reverse. Both are open while cmp_clk is high.
XMn_pu_node_inp     zq              straight_n      inp_pu          vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMp_pu_node_inp     zq              straight_p      inp_pu          vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMn_pu_ref_inn      vref            straight_n      inn_pu          vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMp_pu_ref_inn      vref            straight_p      inn_pu          vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMn_pu_node_inn     zq              swapped_n       inn_pu          vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMp_pu_node_inn     zq              swapped_p       inn_pu          vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMn_pu_ref_inp      vref            swapped_n       inp_pu          vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMp_pu_ref_inp      vref            swapped_p       inp_pu          vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1

* ---------------------------------------------------------------- PU comparator
* About 250 fF on each input divides the input pair's kickback. Without it
* the inputs dipped 150 mV as the tail fell, and the transmission gates and
* source networks set an offset that the swap does not cancel.
XC_inp_pu           inp_pu          vss             cap_cmim w=13u l=13u
XC_inn_pu           inn_pu          vss             cap_cmim w=13u l=13u
* on_pu falls when inp_pu > inn_pu and op_pu when inp_pu < inn_pu; both are
* high in precharge.
XMtail_pu           tail_pu         clk             vss             vss   sg13_lv_nmos w=2u      l=0.13u ng=1   m=1
XMinp_pu            dp_pu           inp_pu          tail_pu         vss   sg13_lv_nmos w=4u      l=0.5u  ng=2   m=1
XMinn_pu            dn_pu           inn_pu          tail_pu         vss   sg13_lv_nmos w=4u      l=0.5u  ng=2   m=1
XMn_on_pu           on_pu           op_pu           dp_pu           vss   sg13_lv_nmos w=1u      l=0.13u ng=1   m=1
XMn_op_pu           op_pu           on_pu           dn_pu           vss   sg13_lv_nmos w=1u      l=0.13u ng=1   m=1
XMp_on_pu           on_pu           op_pu           vdd             vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMp_op_pu           op_pu           on_pu           vdd             vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMpre_on_pu         on_pu           clk             vdd             vdd   sg13_lv_pmos w=2u      l=0.13u ng=1   m=1
XMpre_op_pu         op_pu           clk             vdd             vdd   sg13_lv_pmos w=2u      l=0.13u ng=1   m=1
XMpre_dp_pu         dp_pu           clk             vdd             vdd   sg13_lv_pmos w=2u      l=0.13u ng=1   m=1
XMpre_dn_pu         dn_pu           clk             vdd             vdd   sg13_lv_pmos w=2u      l=0.13u ng=1   m=1

* ---------------------------------------------------------------- PU latch
* Equal inverters load on and op, so the stored state adds no offset.
XMp_set_pu          set_pu          on_pu           vdd             vdd   sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMn_set_pu          set_pu          on_pu           vss             vss   sg13_lv_nmos w=0.3u    l=0.13u ng=1   m=1
XMp_reset_pu        reset_pu        op_pu           vdd             vdd   sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMn_reset_pu        reset_pu        op_pu           vss             vss   sg13_lv_nmos w=0.3u    l=0.13u ng=1   m=1
XMp_q1_pu           q_stack_pu      reset_pu        vdd             vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMp_q2_pu           q_pu            qb_pu           q_stack_pu      vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMn_q1_pu           q_pu            reset_pu        vss             vss   sg13_lv_nmos w=0.3u    l=0.13u ng=1   m=1
XMn_q2_pu           q_pu            qb_pu           vss             vss   sg13_lv_nmos w=0.3u    l=0.13u ng=1   m=1
XMp_qb1_pu          qb_stack_pu     set_pu          vdd             vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMp_qb2_pu          qb_pu           q_pu            qb_stack_pu     vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMn_qb1_pu          qb_pu           set_pu          vss             vss   sg13_lv_nmos w=0.3u    l=0.13u ng=1   m=1
XMn_qb2_pu          qb_pu           q_pu            vss             vss   sg13_lv_nmos w=0.3u    l=0.13u ng=1   m=1
XMp_out_pu          cmp_pu          qb_pu           vdd             vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMn_out_pu          cmp_pu          qb_pu           vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1

* ---------------------------------------------------------------- PD input swap
XMn_pd_node_inp     mid             straight_n      inp_pd          vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMp_pd_node_inp     mid             straight_p      inp_pd          vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMn_pd_ref_inn      vref            straight_n      inn_pd          vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMp_pd_ref_inn      vref            straight_p      inn_pd          vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMn_pd_node_inn     mid             swapped_n       inn_pd          vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMp_pd_node_inn     mid             swapped_p       inn_pd          vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMn_pd_ref_inp      vref            swapped_n       inp_pd          vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMp_pd_ref_inp      vref            swapped_p       inp_pd          vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1

* ---------------------------------------------------------------- PD comparator
XC_inp_pd           inp_pd          vss             cap_cmim w=13u l=13u
XC_inn_pd           inn_pd          vss             cap_cmim w=13u l=13u
XMtail_pd           tail_pd         clk             vss             vss   sg13_lv_nmos w=2u      l=0.13u ng=1   m=1
XMinp_pd            dp_pd           inp_pd          tail_pd         vss   sg13_lv_nmos w=4u      l=0.5u  ng=2   m=1
XMinn_pd            dn_pd           inn_pd          tail_pd         vss   sg13_lv_nmos w=4u      l=0.5u  ng=2   m=1
XMn_on_pd           on_pd           op_pd           dp_pd           vss   sg13_lv_nmos w=1u      l=0.13u ng=1   m=1
XMn_op_pd           op_pd           on_pd           dn_pd           vss   sg13_lv_nmos w=1u      l=0.13u ng=1   m=1
XMp_on_pd           on_pd           op_pd           vdd             vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMp_op_pd           op_pd           on_pd           vdd             vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMpre_on_pd         on_pd           clk             vdd             vdd   sg13_lv_pmos w=2u      l=0.13u ng=1   m=1
XMpre_op_pd         op_pd           clk             vdd             vdd   sg13_lv_pmos w=2u      l=0.13u ng=1   m=1
XMpre_dp_pd         dp_pd           clk             vdd             vdd   sg13_lv_pmos w=2u      l=0.13u ng=1   m=1
XMpre_dn_pd         dn_pd           clk             vdd             vdd   sg13_lv_pmos w=2u      l=0.13u ng=1   m=1

* ---------------------------------------------------------------- PD latch
* Equal inverters load on and op, so the stored state adds no offset.
XMp_set_pd          set_pd          on_pd           vdd             vdd   sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMn_set_pd          set_pd          on_pd           vss             vss   sg13_lv_nmos w=0.3u    l=0.13u ng=1   m=1
XMp_reset_pd        reset_pd        op_pd           vdd             vdd   sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMn_reset_pd        reset_pd        op_pd           vss             vss   sg13_lv_nmos w=0.3u    l=0.13u ng=1   m=1
XMp_q1_pd           q_stack_pd      reset_pd        vdd             vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMp_q2_pd           q_pd            qb_pd           q_stack_pd      vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMn_q1_pd           q_pd            reset_pd        vss             vss   sg13_lv_nmos w=0.3u    l=0.13u ng=1   m=1
XMn_q2_pd           q_pd            qb_pd           vss             vss   sg13_lv_nmos w=0.3u    l=0.13u ng=1   m=1
XMp_qb1_pd          qb_stack_pd     set_pd          vdd             vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMp_qb2_pd          qb_pd           q_pd            qb_stack_pd     vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMn_qb1_pd          qb_pd           set_pd          vss             vss   sg13_lv_nmos w=0.3u    l=0.13u ng=1   m=1
XMn_qb2_pd          qb_pd           q_pd            vss             vss   sg13_lv_nmos w=0.3u    l=0.13u ng=1   m=1
XMp_out_pd          cmp_pd          qb_pd           vdd             vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMn_out_pd          cmp_pd          qb_pd           vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1

.ends zq_cal
