* ------------------------------------------------------------------------------
* dqs_rx.spice     strobe receiver, differential pair to CMOS
* ------------------------------------------------------------------------------

.subckt dqs_rx inp inn out vdd vss

* ---------------------------------------------------------------- bias
* about 60 uA through 36 squares of rppd, mirrored 1:4 into each tail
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
* amp_a and amp_b fall only to the tail node, about 0.6 V, so the sense
* inverters have a weak NMOS and switch near the middle of that swing.
XMP_sensea       level_a    amp_a      vdd        vdd  sg13_lv_pmos w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN_sensea       level_a    amp_a      vss        vss  sg13_lv_nmos w=0.4u   l=0.13u  ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMP_senseb       level_b    amp_b      vdd        vdd  sg13_lv_pmos w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN_senseb       level_b    amp_b      vss        vss  sg13_lv_nmos w=0.4u   l=0.13u  ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMP_keep1a       level_b    level_a    vdd        vdd  sg13_lv_pmos w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_keep1a       level_b    level_a    vss        vss  sg13_lv_nmos w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_keep1b       level_a    level_b    vdd        vdd  sg13_lv_pmos w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_keep1b       level_a    level_b    vss        vss  sg13_lv_nmos w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_levela       full_a     level_a    vdd        vdd  sg13_lv_pmos w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN_levela       full_a     level_a    vss        vss  sg13_lv_nmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_levelb       full_b     level_b    vdd        vdd  sg13_lv_pmos w=1.5u   l=0.13u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN_levelb       full_b     level_b    vss        vss  sg13_lv_nmos w=1u     l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_keep2a       full_b     full_a     vdd        vdd  sg13_lv_pmos w=0.45u  l=0.13u  ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMN_keep2a       full_b     full_a     vss        vss  sg13_lv_nmos w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_keep2b       full_a     full_b     vdd        vdd  sg13_lv_pmos w=0.45u  l=0.13u  ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMN_keep2b       full_a     full_b     vss        vss  sg13_lv_nmos w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------------------------------------------------------- output
* full_a drives a copy of the output inverter so both rails see one load
XMP_drive        out        full_b     vdd        vdd  sg13_lv_pmos w=3u     l=0.13u  ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN_drive        out        full_b     vss        vss  sg13_lv_nmos w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_match        match      full_a     vdd        vdd  sg13_lv_pmos w=3u     l=0.13u  ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN_match        match      full_a     vss        vss  sg13_lv_nmos w=2u     l=0.13u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCW_out          out        vss        cparasitic c=3f

.ends dqs_rx
