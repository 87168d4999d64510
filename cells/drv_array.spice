* ------------------------------------------------------------------------------
* drv_array.spice     segmented pseudo-open-drain pull-down array
* ------------------------------------------------------------------------------
.subckt drv_array din c0 c1 c2 c3 c4 c5 pad vddq vdd vss
* ---------------------------------------------------------------- din buffer chain
XMp1               din_first        din              vdd              vdd   sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
XMn1               din_first        din              vss              vss   sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
XMp2               din_second       din_first        vdd              vdd   sg13_lv_pmos w=5.0u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u m=1
XMn2               din_second       din_first        vss              vss   sg13_lv_nmos w=3.0u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u m=1
XMp3               dinb_centre      din_second       vdd              vdd   sg13_lv_pmos w=25.0u l=0.13u ng=1 as=8.5p ad=8.5p ps=50.68u pd=50.68u m=1
XMn3               dinb_centre      din_second       vss              vss   sg13_lv_nmos w=15.0u l=0.13u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u m=1

XRW_dinb_west      dinb_centre      dinb_west        Rparasitic r=15
XCW_dinb_west      dinb_west        vss              cparasitic c=15f
XRW_dinb_east      dinb_centre      dinb_east        Rparasitic r=15
XCW_dinb_east      dinb_east        vss              cparasitic c=15f

* ---------------------------------------------------------------- leg b0, 1u, c0, pitch 1
XRW_b0_west        pad              rail_b0_west     Rparasitic r=0.05
XCW_b0_west        rail_b0_west     vss              cparasitic c=1f
XR_b0_west         rail_b0_west     drain_b0_west    vss              rppd w=0.5u l=10u b=0 m=1
XM_b0_west         drain_b0_west    gate_b0_west     vss              vss   sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
XMnp1_b0_west      nand_b0_west     dinb_west        vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=1
XMnp2_b0_west      nand_b0_west     c0               vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=1
XMnn1_b0_west      nand_b0_west     dinb_west        stack_b0_west    vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=1
XMnn2_b0_west      stack_b0_west    c0               vss              vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=1
XMip_b0_west       gate_b0_west     nand_b0_west     vdd              vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
XMin_b0_west       gate_b0_west     nand_b0_west     vss              vss   sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=1
XRW_b0_east        pad              rail_b0_east     Rparasitic r=0.05
XCW_b0_east        rail_b0_east     vss              cparasitic c=1f
XR_b0_east         rail_b0_east     drain_b0_east    vss              rppd w=0.5u l=10u b=0 m=1
XM_b0_east         drain_b0_east    gate_b0_east     vss              vss   sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
XMnp1_b0_east      nand_b0_east     dinb_east        vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=1
XMnp2_b0_east      nand_b0_east     c0               vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=1
XMnn1_b0_east      nand_b0_east     dinb_east        stack_b0_east    vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=1
XMnn2_b0_east      stack_b0_east    c0               vss              vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=1
XMip_b0_east       gate_b0_east     nand_b0_east     vdd              vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
XMin_b0_east       gate_b0_east     nand_b0_east     vss              vss   sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=1

* ---------------------------------------------------------------- leg b1, 2u, c1, pitch 2
XRW_b1_west        pad              rail_b1_west     Rparasitic r=0.1
XCW_b1_west        rail_b1_west     vss              cparasitic c=1f
XR_b1_west         rail_b1_west     drain_b1_west    vss              rppd w=0.5u l=10u b=0 m=2
XM_b1_west         drain_b1_west    gate_b1_west     vss              vss   sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMnp1_b1_west      nand_b1_west     dinb_west        vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=2
XMnp2_b1_west      nand_b1_west     c1               vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=2
XMnn1_b1_west      nand_b1_west     dinb_west        stack_b1_west    vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=2
XMnn2_b1_west      stack_b1_west    c1               vss              vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=2
XMip_b1_west       gate_b1_west     nand_b1_west     vdd              vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
XMin_b1_west       gate_b1_west     nand_b1_west     vss              vss   sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=2
XRW_b1_east        pad              rail_b1_east     Rparasitic r=0.1
XCW_b1_east        rail_b1_east     vss              cparasitic c=1f
XR_b1_east         rail_b1_east     drain_b1_east    vss              rppd w=0.5u l=10u b=0 m=2
XM_b1_east         drain_b1_east    gate_b1_east     vss              vss   sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMnp1_b1_east      nand_b1_east     dinb_east        vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=2
XMnp2_b1_east      nand_b1_east     c1               vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=2
XMnn1_b1_east      nand_b1_east     dinb_east        stack_b1_east    vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=2
XMnn2_b1_east      stack_b1_east    c1               vss              vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=2
XMip_b1_east       gate_b1_east     nand_b1_east     vdd              vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
XMin_b1_east       gate_b1_east     nand_b1_east     vss              vss   sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=2

* ---------------------------------------------------------------- leg b2, 4u, c2, pitch 3
XRW_b2_west        pad              rail_b2_west     Rparasitic r=0.15
XCW_b2_west        rail_b2_west     vss              cparasitic c=1f
XR_b2_west         rail_b2_west     drain_b2_west    vss              rppd w=0.5u l=10u b=0 m=4
XM_b2_west         drain_b2_west    gate_b2_west     vss              vss   sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=4
XMnp1_b2_west      nand_b2_west     dinb_west        vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=4
XMnp2_b2_west      nand_b2_west     c2               vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=4
XMnn1_b2_west      nand_b2_west     dinb_west        stack_b2_west    vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=4
XMnn2_b2_west      stack_b2_west    c2               vss              vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=4
XMip_b2_west       gate_b2_west     nand_b2_west     vdd              vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
XMin_b2_west       gate_b2_west     nand_b2_west     vss              vss   sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=4
XRW_b2_east        pad              rail_b2_east     Rparasitic r=0.15
XCW_b2_east        rail_b2_east     vss              cparasitic c=1f
XR_b2_east         rail_b2_east     drain_b2_east    vss              rppd w=0.5u l=10u b=0 m=4
XM_b2_east         drain_b2_east    gate_b2_east     vss              vss   sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=4
XMnp1_b2_east      nand_b2_east     dinb_east        vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=4
XMnp2_b2_east      nand_b2_east     c2               vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=4
XMnn1_b2_east      nand_b2_east     dinb_east        stack_b2_east    vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=4
XMnn2_b2_east      stack_b2_east    c2               vss              vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=4
XMip_b2_east       gate_b2_east     nand_b2_east     vdd              vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
XMin_b2_east       gate_b2_east     nand_b2_east     vss              vss   sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=4

* ---------------------------------------------------------------- leg u3a, 8u, c3, pitch 4
XRW_u3a_west       pad              rail_u3a_west    Rparasitic r=0.2
XCW_u3a_west       rail_u3a_west    vss              cparasitic c=1f
XR_u3a_west        rail_u3a_west    drain_u3a_west   vss              rppd w=0.5u l=10u b=0 m=8
XM_u3a_west        drain_u3a_west   gate_u3a_west    vss              vss   sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=8
XMnp1_u3a_west     nand_u3a_west    dinb_west        vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnp2_u3a_west     nand_u3a_west    c3               vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnn1_u3a_west     nand_u3a_west    dinb_west        stack_u3a_west   vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMnn2_u3a_west     stack_u3a_west   c3               vss              vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMip_u3a_west      gate_u3a_west    nand_u3a_west    vdd              vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
XMin_u3a_west      gate_u3a_west    nand_u3a_west    vss              vss   sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=8
XRW_u3a_east       pad              rail_u3a_east    Rparasitic r=0.2
XCW_u3a_east       rail_u3a_east    vss              cparasitic c=1f
XR_u3a_east        rail_u3a_east    drain_u3a_east   vss              rppd w=0.5u l=10u b=0 m=8
XM_u3a_east        drain_u3a_east   gate_u3a_east    vss              vss   sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=8
XMnp1_u3a_east     nand_u3a_east    dinb_east        vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnp2_u3a_east     nand_u3a_east    c3               vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnn1_u3a_east     nand_u3a_east    dinb_east        stack_u3a_east   vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMnn2_u3a_east     stack_u3a_east   c3               vss              vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMip_u3a_east      gate_u3a_east    nand_u3a_east    vdd              vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
XMin_u3a_east      gate_u3a_east    nand_u3a_east    vss              vss   sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=8

* ---------------------------------------------------------------- leg u4a, 8u, c4, pitch 5
XRW_u4a_west       pad              rail_u4a_west    Rparasitic r=0.25
XCW_u4a_west       rail_u4a_west    vss              cparasitic c=1f
XR_u4a_west        rail_u4a_west    drain_u4a_west   vss              rppd w=0.5u l=10u b=0 m=8
XM_u4a_west        drain_u4a_west   gate_u4a_west    vss              vss   sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=8
XMnp1_u4a_west     nand_u4a_west    dinb_west        vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnp2_u4a_west     nand_u4a_west    c4               vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnn1_u4a_west     nand_u4a_west    dinb_west        stack_u4a_west   vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMnn2_u4a_west     stack_u4a_west   c4               vss              vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMip_u4a_west      gate_u4a_west    nand_u4a_west    vdd              vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
XMin_u4a_west      gate_u4a_west    nand_u4a_west    vss              vss   sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=8
XRW_u4a_east       pad              rail_u4a_east    Rparasitic r=0.25
XCW_u4a_east       rail_u4a_east    vss              cparasitic c=1f
XR_u4a_east        rail_u4a_east    drain_u4a_east   vss              rppd w=0.5u l=10u b=0 m=8
XM_u4a_east        drain_u4a_east   gate_u4a_east    vss              vss   sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=8
XMnp1_u4a_east     nand_u4a_east    dinb_east        vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnp2_u4a_east     nand_u4a_east    c4               vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnn1_u4a_east     nand_u4a_east    dinb_east        stack_u4a_east   vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMnn2_u4a_east     stack_u4a_east   c4               vss              vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMip_u4a_east      gate_u4a_east    nand_u4a_east    vdd              vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
XMin_u4a_east      gate_u4a_east    nand_u4a_east    vss              vss   sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=8

* ---------------------------------------------------------------- leg u4b, 8u, c4, pitch 6
XRW_u4b_west       pad              rail_u4b_west    Rparasitic r=0.3
XCW_u4b_west       rail_u4b_west    vss              cparasitic c=1f
XR_u4b_west        rail_u4b_west    drain_u4b_west   vss              rppd w=0.5u l=10u b=0 m=8
XM_u4b_west        drain_u4b_west   gate_u4b_west    vss              vss   sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=8
XMnp1_u4b_west     nand_u4b_west    dinb_west        vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnp2_u4b_west     nand_u4b_west    c4               vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnn1_u4b_west     nand_u4b_west    dinb_west        stack_u4b_west   vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMnn2_u4b_west     stack_u4b_west   c4               vss              vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMip_u4b_west      gate_u4b_west    nand_u4b_west    vdd              vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
XMin_u4b_west      gate_u4b_west    nand_u4b_west    vss              vss   sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=8
XRW_u4b_east       pad              rail_u4b_east    Rparasitic r=0.3
XCW_u4b_east       rail_u4b_east    vss              cparasitic c=1f
XR_u4b_east        rail_u4b_east    drain_u4b_east   vss              rppd w=0.5u l=10u b=0 m=8
XM_u4b_east        drain_u4b_east   gate_u4b_east    vss              vss   sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=8
XMnp1_u4b_east     nand_u4b_east    dinb_east        vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnp2_u4b_east     nand_u4b_east    c4               vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnn1_u4b_east     nand_u4b_east    dinb_east        stack_u4b_east   vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMnn2_u4b_east     stack_u4b_east   c4               vss              vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMip_u4b_east      gate_u4b_east    nand_u4b_east    vdd              vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
XMin_u4b_east      gate_u4b_east    nand_u4b_east    vss              vss   sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=8

* ---------------------------------------------------------------- leg u5a, 8u, c5, pitch 7
XRW_u5a_west       pad              rail_u5a_west    Rparasitic r=0.35
XCW_u5a_west       rail_u5a_west    vss              cparasitic c=1f
XR_u5a_west        rail_u5a_west    drain_u5a_west   vss              rppd w=0.5u l=10u b=0 m=8
XM_u5a_west        drain_u5a_west   gate_u5a_west    vss              vss   sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=8
XMnp1_u5a_west     nand_u5a_west    dinb_west        vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnp2_u5a_west     nand_u5a_west    c5               vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnn1_u5a_west     nand_u5a_west    dinb_west        stack_u5a_west   vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMnn2_u5a_west     stack_u5a_west   c5               vss              vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMip_u5a_west      gate_u5a_west    nand_u5a_west    vdd              vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
XMin_u5a_west      gate_u5a_west    nand_u5a_west    vss              vss   sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=8
XRW_u5a_east       pad              rail_u5a_east    Rparasitic r=0.35
XCW_u5a_east       rail_u5a_east    vss              cparasitic c=1f
XR_u5a_east        rail_u5a_east    drain_u5a_east   vss              rppd w=0.5u l=10u b=0 m=8
XM_u5a_east        drain_u5a_east   gate_u5a_east    vss              vss   sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=8
XMnp1_u5a_east     nand_u5a_east    dinb_east        vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnp2_u5a_east     nand_u5a_east    c5               vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnn1_u5a_east     nand_u5a_east    dinb_east        stack_u5a_east   vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMnn2_u5a_east     stack_u5a_east   c5               vss              vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMip_u5a_east      gate_u5a_east    nand_u5a_east    vdd              vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
XMin_u5a_east      gate_u5a_east    nand_u5a_east    vss              vss   sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=8

* ---------------------------------------------------------------- leg u5b, 8u, c5, pitch 8
XRW_u5b_west       pad              rail_u5b_west    Rparasitic r=0.4
XCW_u5b_west       rail_u5b_west    vss              cparasitic c=1f
XR_u5b_west        rail_u5b_west    drain_u5b_west   vss              rppd w=0.5u l=10u b=0 m=8
XM_u5b_west        drain_u5b_west   gate_u5b_west    vss              vss   sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=8
XMnp1_u5b_west     nand_u5b_west    dinb_west        vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnp2_u5b_west     nand_u5b_west    c5               vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnn1_u5b_west     nand_u5b_west    dinb_west        stack_u5b_west   vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMnn2_u5b_west     stack_u5b_west   c5               vss              vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMip_u5b_west      gate_u5b_west    nand_u5b_west    vdd              vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
XMin_u5b_west      gate_u5b_west    nand_u5b_west    vss              vss   sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=8
XRW_u5b_east       pad              rail_u5b_east    Rparasitic r=0.4
XCW_u5b_east       rail_u5b_east    vss              cparasitic c=1f
XR_u5b_east        rail_u5b_east    drain_u5b_east   vss              rppd w=0.5u l=10u b=0 m=8
XM_u5b_east        drain_u5b_east   gate_u5b_east    vss              vss   sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=8
XMnp1_u5b_east     nand_u5b_east    dinb_east        vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnp2_u5b_east     nand_u5b_east    c5               vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnn1_u5b_east     nand_u5b_east    dinb_east        stack_u5b_east   vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMnn2_u5b_east     stack_u5b_east   c5               vss              vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMip_u5b_east      gate_u5b_east    nand_u5b_east    vdd              vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
XMin_u5b_east      gate_u5b_east    nand_u5b_east    vss              vss   sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=8

* ---------------------------------------------------------------- leg u5c, 8u, c5, pitch 9
XRW_u5c_west       pad              rail_u5c_west    Rparasitic r=0.45
XCW_u5c_west       rail_u5c_west    vss              cparasitic c=1f
XR_u5c_west        rail_u5c_west    drain_u5c_west   vss              rppd w=0.5u l=10u b=0 m=8
XM_u5c_west        drain_u5c_west   gate_u5c_west    vss              vss   sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=8
XMnp1_u5c_west     nand_u5c_west    dinb_west        vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnp2_u5c_west     nand_u5c_west    c5               vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnn1_u5c_west     nand_u5c_west    dinb_west        stack_u5c_west   vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMnn2_u5c_west     stack_u5c_west   c5               vss              vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMip_u5c_west      gate_u5c_west    nand_u5c_west    vdd              vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
XMin_u5c_west      gate_u5c_west    nand_u5c_west    vss              vss   sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=8
XRW_u5c_east       pad              rail_u5c_east    Rparasitic r=0.45
XCW_u5c_east       rail_u5c_east    vss              cparasitic c=1f
XR_u5c_east        rail_u5c_east    drain_u5c_east   vss              rppd w=0.5u l=10u b=0 m=8
XM_u5c_east        drain_u5c_east   gate_u5c_east    vss              vss   sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=8
XMnp1_u5c_east     nand_u5c_east    dinb_east        vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnp2_u5c_east     nand_u5c_east    c5               vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnn1_u5c_east     nand_u5c_east    dinb_east        stack_u5c_east   vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMnn2_u5c_east     stack_u5c_east   c5               vss              vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMip_u5c_east      gate_u5c_east    nand_u5c_east    vdd              vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
XMin_u5c_east      gate_u5c_east    nand_u5c_east    vss              vss   sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=8

* ---------------------------------------------------------------- leg u5d, 8u, c5, pitch 10
XRW_u5d_west       pad              rail_u5d_west    Rparasitic r=0.5
XCW_u5d_west       rail_u5d_west    vss              cparasitic c=1f
XR_u5d_west        rail_u5d_west    drain_u5d_west   vss              rppd w=0.5u l=10u b=0 m=8
XM_u5d_west        drain_u5d_west   gate_u5d_west    vss              vss   sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=8
XMnp1_u5d_west     nand_u5d_west    dinb_west        vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnp2_u5d_west     nand_u5d_west    c5               vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnn1_u5d_west     nand_u5d_west    dinb_west        stack_u5d_west   vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMnn2_u5d_west     stack_u5d_west   c5               vss              vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMip_u5d_west      gate_u5d_west    nand_u5d_west    vdd              vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
XMin_u5d_west      gate_u5d_west    nand_u5d_west    vss              vss   sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=8
XRW_u5d_east       pad              rail_u5d_east    Rparasitic r=0.5
XCW_u5d_east       rail_u5d_east    vss              cparasitic c=1f
XR_u5d_east        rail_u5d_east    drain_u5d_east   vss              rppd w=0.5u l=10u b=0 m=8
XM_u5d_east        drain_u5d_east   gate_u5d_east    vss              vss   sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=8
XMnp1_u5d_east     nand_u5d_east    dinb_east        vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnp2_u5d_east     nand_u5d_east    c5               vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=8
XMnn1_u5d_east     nand_u5d_east    dinb_east        stack_u5d_east   vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMnn2_u5d_east     stack_u5d_east   c5               vss              vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=8
XMip_u5d_east      gate_u5d_east    nand_u5d_east    vdd              vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
XMin_u5d_east      gate_u5d_east    nand_u5d_east    vss              vss   sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=8

* ---------------------------------------------------------------- base leg, 50u, always enabled, pitches 11 to 15
XRW_base_west      pad              rail_base_west   Rparasitic r=0.65
XCW_base_west      rail_base_west   vss              cparasitic c=5f
XR_base_west       rail_base_west   drain_base_west  vss              rppd w=0.5u l=10u b=0 m=50
XM_base_west       drain_base_west  gate_base_west   vss              vss   sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=50
XMnp1_base_west    nand_base_west   dinb_west        vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=50
XMnp2_base_west    nand_base_west   vdd              vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=50
XMnn1_base_west    nand_base_west   dinb_west        stack_base_west  vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=50
XMnn2_base_west    stack_base_west  vdd              vss              vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=50
XMip_base_west     gate_base_west   nand_base_west   vdd              vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=50
XMin_base_west     gate_base_west   nand_base_west   vss              vss   sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=50
XRW_base_east      pad              rail_base_east   Rparasitic r=0.65
XCW_base_east      rail_base_east   vss              cparasitic c=5f
XR_base_east       rail_base_east   drain_base_east  vss              rppd w=0.5u l=10u b=0 m=50
XM_base_east       drain_base_east  gate_base_east   vss              vss   sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=50
XMnp1_base_east    nand_base_east   dinb_east        vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=50
XMnp2_base_east    nand_base_east   vdd              vdd              vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=50
XMnn1_base_east    nand_base_east   dinb_east        stack_base_east  vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=50
XMnn2_base_east    stack_base_east  vdd              vss              vss   sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=50
XMip_base_east     gate_base_east   nand_base_east   vdd              vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=50
XMin_base_east     gate_base_east   nand_base_east   vss              vss   sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=50

.ends drv_array
