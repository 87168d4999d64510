* ------------------------------------------------------------------------------
* dqs_rx.spice     strobe receiver, differential pair to CMOS
* ------------------------------------------------------------------------------

.subckt dqs_rx inp inn out vdd vss

* ---------------------------------------------------------------- bias
* about 50 uA through 36 squares of rppd, mirrored 1:4 into each tail
XR_bias          vdd        nbias      vss        rppd w=1u l=36u b=0 m=1
XMN_bias         nbias      nbias      vss        vss  sg13_lv_nmos w=1u     l=0.5u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------- input amplifiers
* Two mirror-load pairs, one for each sense of the input. Each output is
* pulled up by its mirror and down by its pair at the same tail current, and
* the pair of them feeds the cross-coupled stages below, so a threshold that
* is off the middle of the swing delays one edge of amp_a and the other edge
* of amp_b by the same amount.
XMN_taila        tail_a     nbias      vss        vss  sg13_lv_nmos w=4u     l=0.5u   ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_paira1       mirror_a   inp        tail_a     vss  sg13_lv_nmos w=4u     l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_paira2       amp_a      inn        tail_a     vss  sg13_lv_nmos w=4u     l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_mirrora      mirror_a   mirror_a   vdd        vdd  sg13_lv_pmos w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_loada        amp_a      mirror_a   vdd        vdd  sg13_lv_pmos w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN_tailb        tail_b     nbias      vss        vss  sg13_lv_nmos w=4u     l=0.5u   ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_pairb1       mirror_b   inn        tail_b     vss  sg13_lv_nmos w=4u     l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_pairb2       amp_b      inp        tail_b     vss  sg13_lv_nmos w=4u     l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_mirrorb      mirror_b   mirror_b   vdd        vdd  sg13_lv_pmos w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_loadb        amp_b      mirror_b   vdd        vdd  sg13_lv_pmos w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------- level restore
* The tails sit near 0.2 V, so amp_a and amp_b swing close to the rails and
* plain inverters restore them. Each inverter pair is cross-coupled by a
* weak pair so the two senses switch together.
* sense 1u/1.9u and level 1.2u/2.3u, rise and fall matched at typical
XMP_sensea       level_a    amp_a      vdd        vdd  sg13_lv_pmos w=1.9u   l=0.13u  ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u
XMN_sensea       level_a    amp_a      vss        vss  sg13_lv_nmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_senseb       level_b    amp_b      vdd        vdd  sg13_lv_pmos w=1.9u   l=0.13u  ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u
XMN_senseb       level_b    amp_b      vss        vss  sg13_lv_nmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_keep1a       level_b    level_a    vdd        vdd  sg13_lv_pmos w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_keep1a       level_b    level_a    vss        vss  sg13_lv_nmos w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_keep1b       level_a    level_b    vdd        vdd  sg13_lv_pmos w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_keep1b       level_a    level_b    vss        vss  sg13_lv_nmos w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_levela       full_a     level_a    vdd        vdd  sg13_lv_pmos w=2.3u   l=0.13u  ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u
XMN_levela       full_a     level_a    vss        vss  sg13_lv_nmos w=1.2u   l=0.13u  ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP_levelb       full_b     level_b    vdd        vdd  sg13_lv_pmos w=2.3u   l=0.13u  ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u
XMN_levelb       full_b     level_b    vss        vss  sg13_lv_nmos w=1.2u   l=0.13u  ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP_keep2a       full_b     full_a     vdd        vdd  sg13_lv_pmos w=0.45u  l=0.13u  ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMN_keep2a       full_b     full_a     vss        vss  sg13_lv_nmos w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_keep2b       full_a     full_b     vdd        vdd  sg13_lv_pmos w=0.45u  l=0.13u  ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMN_keep2b       full_a     full_b     vss        vss  sg13_lv_nmos w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------------------------------------------------------- output
* full_a drives a copy of the output inverter so both rails see one load
* driver 3u/6u for the first dly_line stage and its route
XMP_drive        out        full_b     vdd        vdd  sg13_lv_pmos w=6u     l=0.13u  ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMN_drive        out        full_b     vss        vss  sg13_lv_nmos w=3u     l=0.13u  ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP_match        match      full_a     vdd        vdd  sg13_lv_pmos w=6u     l=0.13u  ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMN_match        match      full_a     vss        vss  sg13_lv_nmos w=3u     l=0.13u  ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
CW_out           out        vss        3f

.ends dqs_rx
