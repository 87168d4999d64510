* ------------------------------------------------------------------------------
* odt_array.spice     segmented termination to VDDQ
* ------------------------------------------------------------------------------
.subckt odt_array en c0 c1 c2 c3 c4 c5 pad vddq vss

* Pseudo-encoder wiring: c5 enables u5a to u5d, c4 u4a and u4b, c3 u3a, and c2 to
* c0 the binary legs b2 to b0. Every leg has a west and an east half placed
* mirror-symmetric about the pad tap, binary legs nearest the tap, unary legs
* outward and the base outermost. Weights below count LSB of 0.2 mS.
*
* Every leg is four identical cells, two a half, and each leg type has its
* own cell of weight x 0.05 mS (b0 20 kohm, b1 10 kohm, b2 5 kohm, unary
* 2.5 kohm, base 400 ohm at 0.5 VDDQ, typical). Each PU slice of zq_cal holds
* one cell of each leg, so it is exactly 1/4 of the array at every code, heads
* and switches included. The binary and unary weights come from body length
* and switch width; body lengths are fitted with the heads counted, because
* rppd heads do not scale with length.
*
* Unit cell of every type: rppd body 0.5 um wide (base 4 um) and a PMOS switch
* whose width scales with the weight, 82 to 83 % of the drop across the body
* at 0.5 VDDQ (typical) and at least 75 % at ss with bcs resistors, 1.14 V and
* 110 C. Junction areas of every device come from the kit's ng formulas.
* Gates are static, so one small NAND serves each half whatever its weight.

* ---------------------------------------------------------------- pad wire
* Estimate: TopMetal1 4 um wide, 0.005 ohm/um and 0.1 fF/um, 10 um leg pitch.
* Each half gets the resistance from the tap to its pitch (a star, which
* overstates the outer legs) and the capacitance of its own pitch.

* ---------------------------------------------------------------- leg b0
* weight 1, 2 b0 cells a half, enabled by c0, pitch 1
RW_b0_west          pad             rail_b0_west    0.05
CW_b0_west          rail_b0_west    vss             1f
XR_b0_west          rail_b0_west    drain_b0_west   vss             rppd w=0.5u l=32.545u b=0 m=2
XM_b0_west          drain_b0_west   gate_b0_west    vddq            vddq  sg13_lv_pmos w=0.6u    l=0.13u ng=1   m=2
XMpen_b0_west       gate_b0_west    en              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMpbit_b0_west      gate_b0_west    c0              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMnen_b0_west       gate_b0_west    en              stack_b0_west   vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMnbit_b0_west      stack_b0_west   c0              vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
RW_b0_east          pad             rail_b0_east    0.05
CW_b0_east          rail_b0_east    vss             1f
XR_b0_east          rail_b0_east    drain_b0_east   vss             rppd w=0.5u l=32.545u b=0 m=2
XM_b0_east          drain_b0_east   gate_b0_east    vddq            vddq  sg13_lv_pmos w=0.6u    l=0.13u ng=1   m=2
XMpen_b0_east       gate_b0_east    en              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMpbit_b0_east      gate_b0_east    c0              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMnen_b0_east       gate_b0_east    en              stack_b0_east   vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMnbit_b0_east      stack_b0_east   c0              vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1

* ---------------------------------------------------------------- leg b1
* weight 2, 2 b1 cells a half, enabled by c1, pitch 2
RW_b1_west          pad             rail_b1_west    0.1
CW_b1_west          rail_b1_west    vss             1f
XR_b1_west          rail_b1_west    drain_b1_west   vss             rppd w=0.5u l=16.005u b=0 m=2
XM_b1_west          drain_b1_west   gate_b1_west    vddq            vddq  sg13_lv_pmos w=1.2u    l=0.13u ng=1   m=2
XMpen_b1_west       gate_b1_west    en              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMpbit_b1_west      gate_b1_west    c1              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMnen_b1_west       gate_b1_west    en              stack_b1_west   vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMnbit_b1_west      stack_b1_west   c1              vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
RW_b1_east          pad             rail_b1_east    0.1
CW_b1_east          rail_b1_east    vss             1f
XR_b1_east          rail_b1_east    drain_b1_east   vss             rppd w=0.5u l=16.005u b=0 m=2
XM_b1_east          drain_b1_east   gate_b1_east    vddq            vddq  sg13_lv_pmos w=1.2u    l=0.13u ng=1   m=2
XMpen_b1_east       gate_b1_east    en              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMpbit_b1_east      gate_b1_east    c1              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMnen_b1_east       gate_b1_east    en              stack_b1_east   vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMnbit_b1_east      stack_b1_east   c1              vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1

* ---------------------------------------------------------------- leg b2
* weight 4, 2 b2 cells a half, enabled by c2, pitch 3
RW_b2_west          pad             rail_b2_west    0.15
CW_b2_west          rail_b2_west    vss             1f
XR_b2_west          rail_b2_west    drain_b2_west   vss             rppd w=0.5u l=7.865u b=0 m=2
XM_b2_west          drain_b2_west   gate_b2_west    vddq            vddq  sg13_lv_pmos w=2.4u    l=0.13u ng=2   m=2
XMpen_b2_west       gate_b2_west    en              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMpbit_b2_west      gate_b2_west    c2              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMnen_b2_west       gate_b2_west    en              stack_b2_west   vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMnbit_b2_west      stack_b2_west   c2              vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
RW_b2_east          pad             rail_b2_east    0.15
CW_b2_east          rail_b2_east    vss             1f
XR_b2_east          rail_b2_east    drain_b2_east   vss             rppd w=0.5u l=7.865u b=0 m=2
XM_b2_east          drain_b2_east   gate_b2_east    vddq            vddq  sg13_lv_pmos w=2.4u    l=0.13u ng=2   m=2
XMpen_b2_east       gate_b2_east    en              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMpbit_b2_east      gate_b2_east    c2              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMnen_b2_east       gate_b2_east    en              stack_b2_east   vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMnbit_b2_east      stack_b2_east   c2              vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1

* ---------------------------------------------------------------- leg u3a
* weight 8, 2 u cells a half, enabled by c3, pitch 4
RW_u3a_west         pad             rail_u3a_west   0.2
CW_u3a_west         rail_u3a_west   vss             1f
XR_u3a_west         rail_u3a_west   drain_u3a_west  vss             rppd w=0.5u l=3.795u b=0 m=2
XM_u3a_west         drain_u3a_west  gate_u3a_west   vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=2
XMpen_u3a_west      gate_u3a_west   en              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMpbit_u3a_west     gate_u3a_west   c3              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMnen_u3a_west      gate_u3a_west   en              stack_u3a_west  vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMnbit_u3a_west     stack_u3a_west  c3              vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
RW_u3a_east         pad             rail_u3a_east   0.2
CW_u3a_east         rail_u3a_east   vss             1f
XR_u3a_east         rail_u3a_east   drain_u3a_east  vss             rppd w=0.5u l=3.795u b=0 m=2
XM_u3a_east         drain_u3a_east  gate_u3a_east   vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=2
XMpen_u3a_east      gate_u3a_east   en              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMpbit_u3a_east     gate_u3a_east   c3              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMnen_u3a_east      gate_u3a_east   en              stack_u3a_east  vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMnbit_u3a_east     stack_u3a_east  c3              vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1

* ---------------------------------------------------------------- leg u4a
* weight 8, 2 u cells a half, enabled by c4, pitch 5
RW_u4a_west         pad             rail_u4a_west   0.25
CW_u4a_west         rail_u4a_west   vss             1f
XR_u4a_west         rail_u4a_west   drain_u4a_west  vss             rppd w=0.5u l=3.795u b=0 m=2
XM_u4a_west         drain_u4a_west  gate_u4a_west   vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=2
XMpen_u4a_west      gate_u4a_west   en              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMpbit_u4a_west     gate_u4a_west   c4              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMnen_u4a_west      gate_u4a_west   en              stack_u4a_west  vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMnbit_u4a_west     stack_u4a_west  c4              vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
RW_u4a_east         pad             rail_u4a_east   0.25
CW_u4a_east         rail_u4a_east   vss             1f
XR_u4a_east         rail_u4a_east   drain_u4a_east  vss             rppd w=0.5u l=3.795u b=0 m=2
XM_u4a_east         drain_u4a_east  gate_u4a_east   vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=2
XMpen_u4a_east      gate_u4a_east   en              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMpbit_u4a_east     gate_u4a_east   c4              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMnen_u4a_east      gate_u4a_east   en              stack_u4a_east  vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMnbit_u4a_east     stack_u4a_east  c4              vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1

* ---------------------------------------------------------------- leg u4b
* weight 8, 2 u cells a half, enabled by c4, pitch 6
RW_u4b_west         pad             rail_u4b_west   0.3
CW_u4b_west         rail_u4b_west   vss             1f
XR_u4b_west         rail_u4b_west   drain_u4b_west  vss             rppd w=0.5u l=3.795u b=0 m=2
XM_u4b_west         drain_u4b_west  gate_u4b_west   vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=2
XMpen_u4b_west      gate_u4b_west   en              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMpbit_u4b_west     gate_u4b_west   c4              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMnen_u4b_west      gate_u4b_west   en              stack_u4b_west  vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMnbit_u4b_west     stack_u4b_west  c4              vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
RW_u4b_east         pad             rail_u4b_east   0.3
CW_u4b_east         rail_u4b_east   vss             1f
XR_u4b_east         rail_u4b_east   drain_u4b_east  vss             rppd w=0.5u l=3.795u b=0 m=2
XM_u4b_east         drain_u4b_east  gate_u4b_east   vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=2
XMpen_u4b_east      gate_u4b_east   en              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMpbit_u4b_east     gate_u4b_east   c4              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMnen_u4b_east      gate_u4b_east   en              stack_u4b_east  vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMnbit_u4b_east     stack_u4b_east  c4              vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1

* ---------------------------------------------------------------- leg u5a
* weight 8, 2 u cells a half, enabled by c5, pitch 7
RW_u5a_west         pad             rail_u5a_west   0.35
CW_u5a_west         rail_u5a_west   vss             1f
XR_u5a_west         rail_u5a_west   drain_u5a_west  vss             rppd w=0.5u l=3.795u b=0 m=2
XM_u5a_west         drain_u5a_west  gate_u5a_west   vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=2
XMpen_u5a_west      gate_u5a_west   en              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMpbit_u5a_west     gate_u5a_west   c5              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMnen_u5a_west      gate_u5a_west   en              stack_u5a_west  vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMnbit_u5a_west     stack_u5a_west  c5              vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
RW_u5a_east         pad             rail_u5a_east   0.35
CW_u5a_east         rail_u5a_east   vss             1f
XR_u5a_east         rail_u5a_east   drain_u5a_east  vss             rppd w=0.5u l=3.795u b=0 m=2
XM_u5a_east         drain_u5a_east  gate_u5a_east   vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=2
XMpen_u5a_east      gate_u5a_east   en              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMpbit_u5a_east     gate_u5a_east   c5              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMnen_u5a_east      gate_u5a_east   en              stack_u5a_east  vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMnbit_u5a_east     stack_u5a_east  c5              vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1

* ---------------------------------------------------------------- leg u5b
* weight 8, 2 u cells a half, enabled by c5, pitch 8
RW_u5b_west         pad             rail_u5b_west   0.4
CW_u5b_west         rail_u5b_west   vss             1f
XR_u5b_west         rail_u5b_west   drain_u5b_west  vss             rppd w=0.5u l=3.795u b=0 m=2
XM_u5b_west         drain_u5b_west  gate_u5b_west   vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=2
XMpen_u5b_west      gate_u5b_west   en              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMpbit_u5b_west     gate_u5b_west   c5              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMnen_u5b_west      gate_u5b_west   en              stack_u5b_west  vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMnbit_u5b_west     stack_u5b_west  c5              vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
RW_u5b_east         pad             rail_u5b_east   0.4
CW_u5b_east         rail_u5b_east   vss             1f
XR_u5b_east         rail_u5b_east   drain_u5b_east  vss             rppd w=0.5u l=3.795u b=0 m=2
XM_u5b_east         drain_u5b_east  gate_u5b_east   vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=2
XMpen_u5b_east      gate_u5b_east   en              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMpbit_u5b_east     gate_u5b_east   c5              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMnen_u5b_east      gate_u5b_east   en              stack_u5b_east  vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMnbit_u5b_east     stack_u5b_east  c5              vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1

* ---------------------------------------------------------------- leg u5c
* weight 8, 2 u cells a half, enabled by c5, pitch 9
RW_u5c_west         pad             rail_u5c_west   0.45
CW_u5c_west         rail_u5c_west   vss             1f
XR_u5c_west         rail_u5c_west   drain_u5c_west  vss             rppd w=0.5u l=3.795u b=0 m=2
XM_u5c_west         drain_u5c_west  gate_u5c_west   vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=2
XMpen_u5c_west      gate_u5c_west   en              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMpbit_u5c_west     gate_u5c_west   c5              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMnen_u5c_west      gate_u5c_west   en              stack_u5c_west  vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMnbit_u5c_west     stack_u5c_west  c5              vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
RW_u5c_east         pad             rail_u5c_east   0.45
CW_u5c_east         rail_u5c_east   vss             1f
XR_u5c_east         rail_u5c_east   drain_u5c_east  vss             rppd w=0.5u l=3.795u b=0 m=2
XM_u5c_east         drain_u5c_east  gate_u5c_east   vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=2
XMpen_u5c_east      gate_u5c_east   en              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMpbit_u5c_east     gate_u5c_east   c5              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMnen_u5c_east      gate_u5c_east   en              stack_u5c_east  vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMnbit_u5c_east     stack_u5c_east  c5              vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1

* ---------------------------------------------------------------- leg u5d
* weight 8, 2 u cells a half, enabled by c5, pitch 10
RW_u5d_west         pad             rail_u5d_west   0.5
CW_u5d_west         rail_u5d_west   vss             1f
XR_u5d_west         rail_u5d_west   drain_u5d_west  vss             rppd w=0.5u l=3.795u b=0 m=2
XM_u5d_west         drain_u5d_west  gate_u5d_west   vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=2
XMpen_u5d_west      gate_u5d_west   en              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMpbit_u5d_west     gate_u5d_west   c5              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMnen_u5d_west      gate_u5d_west   en              stack_u5d_west  vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMnbit_u5d_west     stack_u5d_west  c5              vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
RW_u5d_east         pad             rail_u5d_east   0.5
CW_u5d_east         rail_u5d_east   vss             1f
XR_u5d_east         rail_u5d_east   drain_u5d_east  vss             rppd w=0.5u l=3.795u b=0 m=2
XM_u5d_east         drain_u5d_east  gate_u5d_east   vddq            vddq  sg13_lv_pmos w=4.8u    l=0.13u ng=4   m=2
XMpen_u5d_east      gate_u5d_east   en              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMpbit_u5d_east     gate_u5d_east   c5              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMnen_u5d_east      gate_u5d_east   en              stack_u5d_east  vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMnbit_u5d_east     stack_u5d_east  c5              vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1

* ---------------------------------------------------------------- leg base
* weight 50, 2 base cells a half, enabled by en alone, pitches 11 and 12 (centre 11.5)
RW_base_west        pad             rail_base_west  0.575
CW_base_west        rail_base_west  vss             2f
XR_base_west        rail_base_west  drain_base_west vss             rppd w=4u l=4.815u b=0 m=2
XM_base_west        drain_base_west gate_base_west  vddq            vddq  sg13_lv_pmos w=30u     l=0.13u ng=16  m=2
XMpen_base_west     gate_base_west  en              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMpbit_base_west    gate_base_west  vddq            vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMnen_base_west     gate_base_west  en              stack_base_west vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMnbit_base_west    stack_base_west vddq            vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
RW_base_east        pad             rail_base_east  0.575
CW_base_east        rail_base_east  vss             2f
XR_base_east        rail_base_east  drain_base_east vss             rppd w=4u l=4.815u b=0 m=2
XM_base_east        drain_base_east gate_base_east  vddq            vddq  sg13_lv_pmos w=30u     l=0.13u ng=16  m=2
XMpen_base_east     gate_base_east  en              vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMpbit_base_east    gate_base_east  vddq            vddq            vddq  sg13_lv_pmos w=0.5u    l=0.13u ng=1   m=1
XMnen_base_east     gate_base_east  en              stack_base_east vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1
XMnbit_base_east    stack_base_east vddq            vss             vss   sg13_lv_nmos w=0.5u    l=0.13u ng=1   m=1

.ends odt_array
