* ------------------------------------------------------------------------------
* drv_array.spice     segmented pseudo-open-drain pull-down array
* ------------------------------------------------------------------------------
.subckt drv_array din c0 c1 c2 c3 c4 c5 pad vddq vdd vss

* vddq reaches no device: the pull-down has no pull-up, and pad_esd holds the
* clamps.

* Pseudo-encoder wiring: c5 enables u5a to u5d, c4 u4a and u4b, c3 u3a, and c2 to
* c0 the binary legs b2 to b0. Every leg has a west and an east half placed
* mirror-symmetric about the pad tap, binary legs nearest the tap, unary legs
* outward and the base outermost. Weights below count LSB of 0.3 mS.
*
* Every leg is six identical cells, three a half, and each leg type has its
* own cell of weight x 0.05 mS (b0 20 kohm, b1 10 kohm, b2 5 kohm, unary
* 2.5 kohm, base 400 ohm at 0.5 VDDQ, typical). The PD slice of zq_cal holds
* one cell of each leg, so it is exactly 1/6 of the array at every code, heads
* and switches included. The binary and unary weights come from body length
* and switch width; body lengths are fitted with the heads counted, because
* rppd heads do not scale with length.
*
* Unit cell of every type: rppd body 0.5 um wide (base 4 um) and an NMOS switch
* whose width scales with the weight, 82 to 84 % of the drop across the body
* at 0.5 VDDQ (typical) and at least 74 % at ss with bcs resistors, 1.14 V and
* 110 C. Junction areas of every device come from the kit's ng formulas.
*
* Gate drive: a NOR of trunk and the code bit's complement for each half,
* sized to the half's switch width W (head 2.5 W, up W, down W/3, hold W/4).

* ---------------------------------------------------------------- code inverters
XMp_c0              c0_bar          c0              vdd             vdd   sg13_lv_pmos w=0.3u    l=0.13u ng=1   m=1
XMn_c0              c0_bar          c0              vss             vss   sg13_lv_nmos w=0.15u   l=0.13u ng=1   m=1
XMp_c1              c1_bar          c1              vdd             vdd   sg13_lv_pmos w=0.3u    l=0.13u ng=1   m=1
XMn_c1              c1_bar          c1              vss             vss   sg13_lv_nmos w=0.15u   l=0.13u ng=1   m=1
XMp_c2              c2_bar          c2              vdd             vdd   sg13_lv_pmos w=0.3u    l=0.13u ng=1   m=1
XMn_c2              c2_bar          c2              vss             vss   sg13_lv_nmos w=0.15u   l=0.13u ng=1   m=1
XMp_c3              c3_bar          c3              vdd             vdd   sg13_lv_pmos w=0.3u    l=0.13u ng=1   m=1
XMn_c3              c3_bar          c3              vss             vss   sg13_lv_nmos w=0.15u   l=0.13u ng=1   m=1
XMp_c4              c4_bar          c4              vdd             vdd   sg13_lv_pmos w=0.3u    l=0.13u ng=1   m=1
XMn_c4              c4_bar          c4              vss             vss   sg13_lv_nmos w=0.15u   l=0.13u ng=1   m=1
XMp_c5              c5_bar          c5              vdd             vdd   sg13_lv_pmos w=0.3u    l=0.13u ng=1   m=1
XMn_c5              c5_bar          c5              vss             vss   sg13_lv_nmos w=0.15u   l=0.13u ng=1   m=1

* ---------------------------------------------------------------- din buffer chain
* Four inverters taper from the serialiser's small gate up to the 217 um of
* NOR inputs on the trunk; trunk follows din.
XMp_din1            din_1           din             vdd             vdd   sg13_lv_pmos w=1u      l=0.13u ng=1   m=1
XMn_din1            din_1           din             vss             vss   sg13_lv_nmos w=0.6u    l=0.13u ng=1   m=1
XMp_din2            din_2           din_1           vdd             vdd   sg13_lv_pmos w=3.2u    l=0.13u ng=2   m=1
XMn_din2            din_2           din_1           vss             vss   sg13_lv_nmos w=2u      l=0.13u ng=1   m=1
XMp_din3            din_3           din_2           vdd             vdd   sg13_lv_pmos w=10u     l=0.13u ng=6   m=1
XMn_din3            din_3           din_2           vss             vss   sg13_lv_nmos w=6.5u    l=0.13u ng=4   m=1
XMp_din4            trunk           din_3           vdd             vdd   sg13_lv_pmos w=30u     l=0.13u ng=16  m=1
XMn_din4            trunk           din_3           vss             vss   sg13_lv_nmos w=22u     l=0.13u ng=12  m=1

* ---------------------------------------------------------------- trunk wire
* Estimate: Metal2 1 um wide, 150 um a side, 0.1 ohm/um and 0.1 fF/um
RW_trunk_west       trunk           trunk_west      15
CW_trunk_west       trunk_west      vss             15f
RW_trunk_east       trunk           trunk_east      15
CW_trunk_east       trunk_east      vss             15f

* ---------------------------------------------------------------- pad wire
* Estimate: TopMetal1 4 um wide, 0.005 ohm/um and 0.1 fF/um, 10 um leg pitch.
* Each half gets the resistance from the tap to its pitch (a star, which
* overstates the outer legs) and the capacitance of its own pitch.

* ---------------------------------------------------------------- leg b0
* weight 1, 3 b0 cells a half, enabled by c0, pitch 1
RW_b0_west          pad             rail_b0_west    0.05
CW_b0_west          rail_b0_west    vss             1f
XR_b0_west          rail_b0_west    drain_b0_west   vss             rppd w=0.5u l=32.76u b=0 m=3
XM_b0_west          drain_b0_west   gate_b0_west    vss             vss   sg13_lv_nmos w=0.24u   l=0.13u ng=1   m=3
XMhead_b0_west      head_b0_west    c0_bar          vdd             vdd   sg13_lv_pmos w=1.8u    l=0.13u ng=1   m=1
XMup_b0_west        gate_b0_west    trunk_west      head_b0_west    vdd   sg13_lv_pmos w=0.72u   l=0.13u ng=1   m=1
XMdown_b0_west      gate_b0_west    trunk_west      vss             vss   sg13_lv_nmos w=0.24u   l=0.13u ng=1   m=1
XMhold_b0_west      gate_b0_west    c0_bar          vss             vss   sg13_lv_nmos w=0.18u   l=0.13u ng=1   m=1
RW_b0_east          pad             rail_b0_east    0.05
CW_b0_east          rail_b0_east    vss             1f
XR_b0_east          rail_b0_east    drain_b0_east   vss             rppd w=0.5u l=32.76u b=0 m=3
XM_b0_east          drain_b0_east   gate_b0_east    vss             vss   sg13_lv_nmos w=0.24u   l=0.13u ng=1   m=3
XMhead_b0_east      head_b0_east    c0_bar          vdd             vdd   sg13_lv_pmos w=1.8u    l=0.13u ng=1   m=1
XMup_b0_east        gate_b0_east    trunk_east      head_b0_east    vdd   sg13_lv_pmos w=0.72u   l=0.13u ng=1   m=1
XMdown_b0_east      gate_b0_east    trunk_east      vss             vss   sg13_lv_nmos w=0.24u   l=0.13u ng=1   m=1
XMhold_b0_east      gate_b0_east    c0_bar          vss             vss   sg13_lv_nmos w=0.18u   l=0.13u ng=1   m=1

* ---------------------------------------------------------------- leg b1
* weight 2, 3 b1 cells a half, enabled by c1, pitch 2
RW_b1_west          pad             rail_b1_west    0.1
CW_b1_west          rail_b1_west    vss             1f
XR_b1_west          rail_b1_west    drain_b1_west   vss             rppd w=0.5u l=15.99u b=0 m=3
XM_b1_west          drain_b1_west   gate_b1_west    vss             vss   sg13_lv_nmos w=0.48u   l=0.13u ng=1   m=3
XMhead_b1_west      head_b1_west    c1_bar          vdd             vdd   sg13_lv_pmos w=3.6u    l=0.13u ng=2   m=1
XMup_b1_west        gate_b1_west    trunk_west      head_b1_west    vdd   sg13_lv_pmos w=1.44u   l=0.13u ng=1   m=1
XMdown_b1_west      gate_b1_west    trunk_west      vss             vss   sg13_lv_nmos w=0.48u   l=0.13u ng=1   m=1
XMhold_b1_west      gate_b1_west    c1_bar          vss             vss   sg13_lv_nmos w=0.36u   l=0.13u ng=1   m=1
RW_b1_east          pad             rail_b1_east    0.1
CW_b1_east          rail_b1_east    vss             1f
XR_b1_east          rail_b1_east    drain_b1_east   vss             rppd w=0.5u l=15.99u b=0 m=3
XM_b1_east          drain_b1_east   gate_b1_east    vss             vss   sg13_lv_nmos w=0.48u   l=0.13u ng=1   m=3
XMhead_b1_east      head_b1_east    c1_bar          vdd             vdd   sg13_lv_pmos w=3.6u    l=0.13u ng=2   m=1
XMup_b1_east        gate_b1_east    trunk_east      head_b1_east    vdd   sg13_lv_pmos w=1.44u   l=0.13u ng=1   m=1
XMdown_b1_east      gate_b1_east    trunk_east      vss             vss   sg13_lv_nmos w=0.48u   l=0.13u ng=1   m=1
XMhold_b1_east      gate_b1_east    c1_bar          vss             vss   sg13_lv_nmos w=0.36u   l=0.13u ng=1   m=1

* ---------------------------------------------------------------- leg b2
* weight 4, 3 b2 cells a half, enabled by c2, pitch 3
RW_b2_west          pad             rail_b2_west    0.15
CW_b2_west          rail_b2_west    vss             1f
XR_b2_west          rail_b2_west    drain_b2_west   vss             rppd w=0.5u l=7.97u b=0 m=3
XM_b2_west          drain_b2_west   gate_b2_west    vss             vss   sg13_lv_nmos w=0.96u   l=0.13u ng=1   m=3
XMhead_b2_west      head_b2_west    c2_bar          vdd             vdd   sg13_lv_pmos w=7.2u    l=0.13u ng=4   m=1
XMup_b2_west        gate_b2_west    trunk_west      head_b2_west    vdd   sg13_lv_pmos w=2.88u   l=0.13u ng=2   m=1
XMdown_b2_west      gate_b2_west    trunk_west      vss             vss   sg13_lv_nmos w=0.96u   l=0.13u ng=1   m=1
XMhold_b2_west      gate_b2_west    c2_bar          vss             vss   sg13_lv_nmos w=0.72u   l=0.13u ng=1   m=1
RW_b2_east          pad             rail_b2_east    0.15
CW_b2_east          rail_b2_east    vss             1f
XR_b2_east          rail_b2_east    drain_b2_east   vss             rppd w=0.5u l=7.97u b=0 m=3
XM_b2_east          drain_b2_east   gate_b2_east    vss             vss   sg13_lv_nmos w=0.96u   l=0.13u ng=1   m=3
XMhead_b2_east      head_b2_east    c2_bar          vdd             vdd   sg13_lv_pmos w=7.2u    l=0.13u ng=4   m=1
XMup_b2_east        gate_b2_east    trunk_east      head_b2_east    vdd   sg13_lv_pmos w=2.88u   l=0.13u ng=2   m=1
XMdown_b2_east      gate_b2_east    trunk_east      vss             vss   sg13_lv_nmos w=0.96u   l=0.13u ng=1   m=1
XMhold_b2_east      gate_b2_east    c2_bar          vss             vss   sg13_lv_nmos w=0.72u   l=0.13u ng=1   m=1

* ---------------------------------------------------------------- leg u3a
* weight 8, 3 u cells a half, enabled by c3, pitch 4
RW_u3a_west         pad             rail_u3a_west   0.2
CW_u3a_west         rail_u3a_west   vss             1f
XR_u3a_west         rail_u3a_west   drain_u3a_west  vss             rppd w=0.5u l=3.845u b=0 m=3
XM_u3a_west         drain_u3a_west  gate_u3a_west   vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=2   m=3
XMhead_u3a_west     head_u3a_west   c3_bar          vdd             vdd   sg13_lv_pmos w=14.4u   l=0.13u ng=8   m=1
XMup_u3a_west       gate_u3a_west   trunk_west      head_u3a_west   vdd   sg13_lv_pmos w=5.76u   l=0.13u ng=4   m=1
XMdown_u3a_west     gate_u3a_west   trunk_west      vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=1   m=1
XMhold_u3a_west     gate_u3a_west   c3_bar          vss             vss   sg13_lv_nmos w=1.44u   l=0.13u ng=1   m=1
RW_u3a_east         pad             rail_u3a_east   0.2
CW_u3a_east         rail_u3a_east   vss             1f
XR_u3a_east         rail_u3a_east   drain_u3a_east  vss             rppd w=0.5u l=3.845u b=0 m=3
XM_u3a_east         drain_u3a_east  gate_u3a_east   vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=2   m=3
XMhead_u3a_east     head_u3a_east   c3_bar          vdd             vdd   sg13_lv_pmos w=14.4u   l=0.13u ng=8   m=1
XMup_u3a_east       gate_u3a_east   trunk_east      head_u3a_east   vdd   sg13_lv_pmos w=5.76u   l=0.13u ng=4   m=1
XMdown_u3a_east     gate_u3a_east   trunk_east      vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=1   m=1
XMhold_u3a_east     gate_u3a_east   c3_bar          vss             vss   sg13_lv_nmos w=1.44u   l=0.13u ng=1   m=1

* ---------------------------------------------------------------- leg u4a
* weight 8, 3 u cells a half, enabled by c4, pitch 5
RW_u4a_west         pad             rail_u4a_west   0.25
CW_u4a_west         rail_u4a_west   vss             1f
XR_u4a_west         rail_u4a_west   drain_u4a_west  vss             rppd w=0.5u l=3.845u b=0 m=3
XM_u4a_west         drain_u4a_west  gate_u4a_west   vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=2   m=3
XMhead_u4a_west     head_u4a_west   c4_bar          vdd             vdd   sg13_lv_pmos w=14.4u   l=0.13u ng=8   m=1
XMup_u4a_west       gate_u4a_west   trunk_west      head_u4a_west   vdd   sg13_lv_pmos w=5.76u   l=0.13u ng=4   m=1
XMdown_u4a_west     gate_u4a_west   trunk_west      vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=1   m=1
XMhold_u4a_west     gate_u4a_west   c4_bar          vss             vss   sg13_lv_nmos w=1.44u   l=0.13u ng=1   m=1
RW_u4a_east         pad             rail_u4a_east   0.25
CW_u4a_east         rail_u4a_east   vss             1f
XR_u4a_east         rail_u4a_east   drain_u4a_east  vss             rppd w=0.5u l=3.845u b=0 m=3
XM_u4a_east         drain_u4a_east  gate_u4a_east   vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=2   m=3
XMhead_u4a_east     head_u4a_east   c4_bar          vdd             vdd   sg13_lv_pmos w=14.4u   l=0.13u ng=8   m=1
XMup_u4a_east       gate_u4a_east   trunk_east      head_u4a_east   vdd   sg13_lv_pmos w=5.76u   l=0.13u ng=4   m=1
XMdown_u4a_east     gate_u4a_east   trunk_east      vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=1   m=1
XMhold_u4a_east     gate_u4a_east   c4_bar          vss             vss   sg13_lv_nmos w=1.44u   l=0.13u ng=1   m=1

* ---------------------------------------------------------------- leg u4b
* weight 8, 3 u cells a half, enabled by c4, pitch 6
RW_u4b_west         pad             rail_u4b_west   0.3
CW_u4b_west         rail_u4b_west   vss             1f
XR_u4b_west         rail_u4b_west   drain_u4b_west  vss             rppd w=0.5u l=3.845u b=0 m=3
XM_u4b_west         drain_u4b_west  gate_u4b_west   vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=2   m=3
XMhead_u4b_west     head_u4b_west   c4_bar          vdd             vdd   sg13_lv_pmos w=14.4u   l=0.13u ng=8   m=1
XMup_u4b_west       gate_u4b_west   trunk_west      head_u4b_west   vdd   sg13_lv_pmos w=5.76u   l=0.13u ng=4   m=1
XMdown_u4b_west     gate_u4b_west   trunk_west      vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=1   m=1
XMhold_u4b_west     gate_u4b_west   c4_bar          vss             vss   sg13_lv_nmos w=1.44u   l=0.13u ng=1   m=1
RW_u4b_east         pad             rail_u4b_east   0.3
CW_u4b_east         rail_u4b_east   vss             1f
XR_u4b_east         rail_u4b_east   drain_u4b_east  vss             rppd w=0.5u l=3.845u b=0 m=3
XM_u4b_east         drain_u4b_east  gate_u4b_east   vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=2   m=3
XMhead_u4b_east     head_u4b_east   c4_bar          vdd             vdd   sg13_lv_pmos w=14.4u   l=0.13u ng=8   m=1
XMup_u4b_east       gate_u4b_east   trunk_east      head_u4b_east   vdd   sg13_lv_pmos w=5.76u   l=0.13u ng=4   m=1
XMdown_u4b_east     gate_u4b_east   trunk_east      vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=1   m=1
XMhold_u4b_east     gate_u4b_east   c4_bar          vss             vss   sg13_lv_nmos w=1.44u   l=0.13u ng=1   m=1

* ---------------------------------------------------------------- leg u5a
* weight 8, 3 u cells a half, enabled by c5, pitch 7
RW_u5a_west         pad             rail_u5a_west   0.35
CW_u5a_west         rail_u5a_west   vss             1f
XR_u5a_west         rail_u5a_west   drain_u5a_west  vss             rppd w=0.5u l=3.845u b=0 m=3
XM_u5a_west         drain_u5a_west  gate_u5a_west   vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=2   m=3
XMhead_u5a_west     head_u5a_west   c5_bar          vdd             vdd   sg13_lv_pmos w=14.4u   l=0.13u ng=8   m=1
XMup_u5a_west       gate_u5a_west   trunk_west      head_u5a_west   vdd   sg13_lv_pmos w=5.76u   l=0.13u ng=4   m=1
XMdown_u5a_west     gate_u5a_west   trunk_west      vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=1   m=1
XMhold_u5a_west     gate_u5a_west   c5_bar          vss             vss   sg13_lv_nmos w=1.44u   l=0.13u ng=1   m=1
RW_u5a_east         pad             rail_u5a_east   0.35
CW_u5a_east         rail_u5a_east   vss             1f
XR_u5a_east         rail_u5a_east   drain_u5a_east  vss             rppd w=0.5u l=3.845u b=0 m=3
XM_u5a_east         drain_u5a_east  gate_u5a_east   vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=2   m=3
XMhead_u5a_east     head_u5a_east   c5_bar          vdd             vdd   sg13_lv_pmos w=14.4u   l=0.13u ng=8   m=1
XMup_u5a_east       gate_u5a_east   trunk_east      head_u5a_east   vdd   sg13_lv_pmos w=5.76u   l=0.13u ng=4   m=1
XMdown_u5a_east     gate_u5a_east   trunk_east      vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=1   m=1
XMhold_u5a_east     gate_u5a_east   c5_bar          vss             vss   sg13_lv_nmos w=1.44u   l=0.13u ng=1   m=1

* ---------------------------------------------------------------- leg u5b
* weight 8, 3 u cells a half, enabled by c5, pitch 8
RW_u5b_west         pad             rail_u5b_west   0.4
CW_u5b_west         rail_u5b_west   vss             1f
XR_u5b_west         rail_u5b_west   drain_u5b_west  vss             rppd w=0.5u l=3.845u b=0 m=3
XM_u5b_west         drain_u5b_west  gate_u5b_west   vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=2   m=3
XMhead_u5b_west     head_u5b_west   c5_bar          vdd             vdd   sg13_lv_pmos w=14.4u   l=0.13u ng=8   m=1
XMup_u5b_west       gate_u5b_west   trunk_west      head_u5b_west   vdd   sg13_lv_pmos w=5.76u   l=0.13u ng=4   m=1
XMdown_u5b_west     gate_u5b_west   trunk_west      vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=1   m=1
XMhold_u5b_west     gate_u5b_west   c5_bar          vss             vss   sg13_lv_nmos w=1.44u   l=0.13u ng=1   m=1
RW_u5b_east         pad             rail_u5b_east   0.4
CW_u5b_east         rail_u5b_east   vss             1f
XR_u5b_east         rail_u5b_east   drain_u5b_east  vss             rppd w=0.5u l=3.845u b=0 m=3
XM_u5b_east         drain_u5b_east  gate_u5b_east   vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=2   m=3
XMhead_u5b_east     head_u5b_east   c5_bar          vdd             vdd   sg13_lv_pmos w=14.4u   l=0.13u ng=8   m=1
XMup_u5b_east       gate_u5b_east   trunk_east      head_u5b_east   vdd   sg13_lv_pmos w=5.76u   l=0.13u ng=4   m=1
XMdown_u5b_east     gate_u5b_east   trunk_east      vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=1   m=1
XMhold_u5b_east     gate_u5b_east   c5_bar          vss             vss   sg13_lv_nmos w=1.44u   l=0.13u ng=1   m=1

* ---------------------------------------------------------------- leg u5c
* weight 8, 3 u cells a half, enabled by c5, pitch 9
RW_u5c_west         pad             rail_u5c_west   0.45
CW_u5c_west         rail_u5c_west   vss             1f
XR_u5c_west         rail_u5c_west   drain_u5c_west  vss             rppd w=0.5u l=3.845u b=0 m=3
XM_u5c_west         drain_u5c_west  gate_u5c_west   vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=2   m=3
XMhead_u5c_west     head_u5c_west   c5_bar          vdd             vdd   sg13_lv_pmos w=14.4u   l=0.13u ng=8   m=1
XMup_u5c_west       gate_u5c_west   trunk_west      head_u5c_west   vdd   sg13_lv_pmos w=5.76u   l=0.13u ng=4   m=1
XMdown_u5c_west     gate_u5c_west   trunk_west      vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=1   m=1
XMhold_u5c_west     gate_u5c_west   c5_bar          vss             vss   sg13_lv_nmos w=1.44u   l=0.13u ng=1   m=1
RW_u5c_east         pad             rail_u5c_east   0.45
CW_u5c_east         rail_u5c_east   vss             1f
XR_u5c_east         rail_u5c_east   drain_u5c_east  vss             rppd w=0.5u l=3.845u b=0 m=3
XM_u5c_east         drain_u5c_east  gate_u5c_east   vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=2   m=3
XMhead_u5c_east     head_u5c_east   c5_bar          vdd             vdd   sg13_lv_pmos w=14.4u   l=0.13u ng=8   m=1
XMup_u5c_east       gate_u5c_east   trunk_east      head_u5c_east   vdd   sg13_lv_pmos w=5.76u   l=0.13u ng=4   m=1
XMdown_u5c_east     gate_u5c_east   trunk_east      vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=1   m=1
XMhold_u5c_east     gate_u5c_east   c5_bar          vss             vss   sg13_lv_nmos w=1.44u   l=0.13u ng=1   m=1

* ---------------------------------------------------------------- leg u5d
* weight 8, 3 u cells a half, enabled by c5, pitch 10
RW_u5d_west         pad             rail_u5d_west   0.5
CW_u5d_west         rail_u5d_west   vss             1f
XR_u5d_west         rail_u5d_west   drain_u5d_west  vss             rppd w=0.5u l=3.845u b=0 m=3
XM_u5d_west         drain_u5d_west  gate_u5d_west   vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=2   m=3
XMhead_u5d_west     head_u5d_west   c5_bar          vdd             vdd   sg13_lv_pmos w=14.4u   l=0.13u ng=8   m=1
XMup_u5d_west       gate_u5d_west   trunk_west      head_u5d_west   vdd   sg13_lv_pmos w=5.76u   l=0.13u ng=4   m=1
XMdown_u5d_west     gate_u5d_west   trunk_west      vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=1   m=1
XMhold_u5d_west     gate_u5d_west   c5_bar          vss             vss   sg13_lv_nmos w=1.44u   l=0.13u ng=1   m=1
RW_u5d_east         pad             rail_u5d_east   0.5
CW_u5d_east         rail_u5d_east   vss             1f
XR_u5d_east         rail_u5d_east   drain_u5d_east  vss             rppd w=0.5u l=3.845u b=0 m=3
XM_u5d_east         drain_u5d_east  gate_u5d_east   vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=2   m=3
XMhead_u5d_east     head_u5d_east   c5_bar          vdd             vdd   sg13_lv_pmos w=14.4u   l=0.13u ng=8   m=1
XMup_u5d_east       gate_u5d_east   trunk_east      head_u5d_east   vdd   sg13_lv_pmos w=5.76u   l=0.13u ng=4   m=1
XMdown_u5d_east     gate_u5d_east   trunk_east      vss             vss   sg13_lv_nmos w=1.92u   l=0.13u ng=1   m=1
XMhold_u5d_east     gate_u5d_east   c5_bar          vss             vss   sg13_lv_nmos w=1.44u   l=0.13u ng=1   m=1

* ---------------------------------------------------------------- leg base
* weight 50, 3 base cells a half, always enabled, pitches 11 and 12 (centre 11.5)
RW_base_west        pad             rail_base_west  0.575
CW_base_west        rail_base_west  vss             2f
XR_base_west        rail_base_west  drain_base_west vss             rppd w=4u l=4.945u b=0 m=3
XM_base_west        drain_base_west gate_base_west  vss             vss   sg13_lv_nmos w=12u     l=0.13u ng=8   m=3
XMhead_base_west    head_base_west  vss             vdd             vdd   sg13_lv_pmos w=90u     l=0.13u ng=46  m=1
XMup_base_west      gate_base_west  trunk_west      head_base_west  vdd   sg13_lv_pmos w=36u     l=0.13u ng=18  m=1
XMdown_base_west    gate_base_west  trunk_west      vss             vss   sg13_lv_nmos w=12u     l=0.13u ng=6   m=1
XMhold_base_west    gate_base_west  vss             vss             vss   sg13_lv_nmos w=9u      l=0.13u ng=6   m=1
RW_base_east        pad             rail_base_east  0.575
CW_base_east        rail_base_east  vss             2f
XR_base_east        rail_base_east  drain_base_east vss             rppd w=4u l=4.945u b=0 m=3
XM_base_east        drain_base_east gate_base_east  vss             vss   sg13_lv_nmos w=12u     l=0.13u ng=8   m=3
XMhead_base_east    head_base_east  vss             vdd             vdd   sg13_lv_pmos w=90u     l=0.13u ng=46  m=1
XMup_base_east      gate_base_east  trunk_east      head_base_east  vdd   sg13_lv_pmos w=36u     l=0.13u ng=18  m=1
XMdown_base_east    gate_base_east  trunk_east      vss             vss   sg13_lv_nmos w=12u     l=0.13u ng=6   m=1
XMhold_base_east    gate_base_east  vss             vss             vss   sg13_lv_nmos w=9u      l=0.13u ng=6   m=1

.ends drv_array
