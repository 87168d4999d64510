* ------------------------------------------------------------------------------
* vref_dac.spice     6-bit Vref ladder with 8x8 tree
* ------------------------------------------------------------------------------
* Code 0 gives 108/187 VDDQ (0.578) and code 63 gives 171/187 VDDQ (0.914),
* in steps of VDDQ/187. Every resistor is the same rppd unit (w=2u l=4u,
* about 555 ohm); a tap segment is four units in parallel and each end
* resistor is a series chain of units, so the ratios hold at every corner
* whatever the head resistance does. String current about 46 uA at 1.2 V.
*
* Nodes: t0..t63  string taps
*        m0..m7   group outputs of the first tree level
*        s0..s7   one-hot low bits c2..c0, sNb their complements
*        g0..g7   one-hot high bits c5..c3, gNb their complements

.subckt vref_dac c0 c1 c2 c3 c4 c5 vref vddq vss

* ---------------------------------------------------------------- bottom end
* 27 units in series, 108 tap segments
XRB1   vss    bot1   vss rppd w=2u l=4u b=0 m=1
XRB2   bot1   bot2   vss rppd w=2u l=4u b=0 m=1
XRB3   bot2   bot3   vss rppd w=2u l=4u b=0 m=1
XRB4   bot3   bot4   vss rppd w=2u l=4u b=0 m=1
XRB5   bot4   bot5   vss rppd w=2u l=4u b=0 m=1
XRB6   bot5   bot6   vss rppd w=2u l=4u b=0 m=1
XRB7   bot6   bot7   vss rppd w=2u l=4u b=0 m=1
XRB8   bot7   bot8   vss rppd w=2u l=4u b=0 m=1
XRB9   bot8   bot9   vss rppd w=2u l=4u b=0 m=1
XRB10  bot9   bot10  vss rppd w=2u l=4u b=0 m=1
XRB11  bot10  bot11  vss rppd w=2u l=4u b=0 m=1
XRB12  bot11  bot12  vss rppd w=2u l=4u b=0 m=1
XRB13  bot12  bot13  vss rppd w=2u l=4u b=0 m=1
XRB14  bot13  bot14  vss rppd w=2u l=4u b=0 m=1
XRB15  bot14  bot15  vss rppd w=2u l=4u b=0 m=1
XRB16  bot15  bot16  vss rppd w=2u l=4u b=0 m=1
XRB17  bot16  bot17  vss rppd w=2u l=4u b=0 m=1
XRB18  bot17  bot18  vss rppd w=2u l=4u b=0 m=1
XRB19  bot18  bot19  vss rppd w=2u l=4u b=0 m=1
XRB20  bot19  bot20  vss rppd w=2u l=4u b=0 m=1
XRB21  bot20  bot21  vss rppd w=2u l=4u b=0 m=1
XRB22  bot21  bot22  vss rppd w=2u l=4u b=0 m=1
XRB23  bot22  bot23  vss rppd w=2u l=4u b=0 m=1
XRB24  bot23  bot24  vss rppd w=2u l=4u b=0 m=1
XRB25  bot24  bot25  vss rppd w=2u l=4u b=0 m=1
XRB26  bot25  bot26  vss rppd w=2u l=4u b=0 m=1
XRB27  bot26  t0     vss rppd w=2u l=4u b=0 m=1

* ---------------------------------------------------------------- tap segments
* Four units in parallel per segment, one step of VDDQ/187.
XRS1   t0     t1     vss rppd w=2u l=4u b=0 m=4
XRS2   t1     t2     vss rppd w=2u l=4u b=0 m=4
XRS3   t2     t3     vss rppd w=2u l=4u b=0 m=4
XRS4   t3     t4     vss rppd w=2u l=4u b=0 m=4
XRS5   t4     t5     vss rppd w=2u l=4u b=0 m=4
XRS6   t5     t6     vss rppd w=2u l=4u b=0 m=4
XRS7   t6     t7     vss rppd w=2u l=4u b=0 m=4
XRS8   t7     t8     vss rppd w=2u l=4u b=0 m=4
XRS9   t8     t9     vss rppd w=2u l=4u b=0 m=4
XRS10  t9     t10    vss rppd w=2u l=4u b=0 m=4
XRS11  t10    t11    vss rppd w=2u l=4u b=0 m=4
XRS12  t11    t12    vss rppd w=2u l=4u b=0 m=4
XRS13  t12    t13    vss rppd w=2u l=4u b=0 m=4
XRS14  t13    t14    vss rppd w=2u l=4u b=0 m=4
XRS15  t14    t15    vss rppd w=2u l=4u b=0 m=4
XRS16  t15    t16    vss rppd w=2u l=4u b=0 m=4
XRS17  t16    t17    vss rppd w=2u l=4u b=0 m=4
XRS18  t17    t18    vss rppd w=2u l=4u b=0 m=4
XRS19  t18    t19    vss rppd w=2u l=4u b=0 m=4
XRS20  t19    t20    vss rppd w=2u l=4u b=0 m=4
XRS21  t20    t21    vss rppd w=2u l=4u b=0 m=4
XRS22  t21    t22    vss rppd w=2u l=4u b=0 m=4
XRS23  t22    t23    vss rppd w=2u l=4u b=0 m=4
XRS24  t23    t24    vss rppd w=2u l=4u b=0 m=4
XRS25  t24    t25    vss rppd w=2u l=4u b=0 m=4
XRS26  t25    t26    vss rppd w=2u l=4u b=0 m=4
XRS27  t26    t27    vss rppd w=2u l=4u b=0 m=4
XRS28  t27    t28    vss rppd w=2u l=4u b=0 m=4
XRS29  t28    t29    vss rppd w=2u l=4u b=0 m=4
XRS30  t29    t30    vss rppd w=2u l=4u b=0 m=4
XRS31  t30    t31    vss rppd w=2u l=4u b=0 m=4
XRS32  t31    t32    vss rppd w=2u l=4u b=0 m=4
XRS33  t32    t33    vss rppd w=2u l=4u b=0 m=4
XRS34  t33    t34    vss rppd w=2u l=4u b=0 m=4
XRS35  t34    t35    vss rppd w=2u l=4u b=0 m=4
XRS36  t35    t36    vss rppd w=2u l=4u b=0 m=4
XRS37  t36    t37    vss rppd w=2u l=4u b=0 m=4
XRS38  t37    t38    vss rppd w=2u l=4u b=0 m=4
XRS39  t38    t39    vss rppd w=2u l=4u b=0 m=4
XRS40  t39    t40    vss rppd w=2u l=4u b=0 m=4
XRS41  t40    t41    vss rppd w=2u l=4u b=0 m=4
XRS42  t41    t42    vss rppd w=2u l=4u b=0 m=4
XRS43  t42    t43    vss rppd w=2u l=4u b=0 m=4
XRS44  t43    t44    vss rppd w=2u l=4u b=0 m=4
XRS45  t44    t45    vss rppd w=2u l=4u b=0 m=4
XRS46  t45    t46    vss rppd w=2u l=4u b=0 m=4
XRS47  t46    t47    vss rppd w=2u l=4u b=0 m=4
XRS48  t47    t48    vss rppd w=2u l=4u b=0 m=4
XRS49  t48    t49    vss rppd w=2u l=4u b=0 m=4
XRS50  t49    t50    vss rppd w=2u l=4u b=0 m=4
XRS51  t50    t51    vss rppd w=2u l=4u b=0 m=4
XRS52  t51    t52    vss rppd w=2u l=4u b=0 m=4
XRS53  t52    t53    vss rppd w=2u l=4u b=0 m=4
XRS54  t53    t54    vss rppd w=2u l=4u b=0 m=4
XRS55  t54    t55    vss rppd w=2u l=4u b=0 m=4
XRS56  t55    t56    vss rppd w=2u l=4u b=0 m=4
XRS57  t56    t57    vss rppd w=2u l=4u b=0 m=4
XRS58  t57    t58    vss rppd w=2u l=4u b=0 m=4
XRS59  t58    t59    vss rppd w=2u l=4u b=0 m=4
XRS60  t59    t60    vss rppd w=2u l=4u b=0 m=4
XRS61  t60    t61    vss rppd w=2u l=4u b=0 m=4
XRS62  t61    t62    vss rppd w=2u l=4u b=0 m=4
XRS63  t62    t63    vss rppd w=2u l=4u b=0 m=4

* ---------------------------------------------------------------- top end
* 4 units in series, 16 tap segments
XRT1   t63    top1   vss rppd w=2u l=4u b=0 m=1
XRT2   top1   top2   vss rppd w=2u l=4u b=0 m=1
XRT3   top2   top3   vss rppd w=2u l=4u b=0 m=1
XRT4   top3   vddq   vss rppd w=2u l=4u b=0 m=1

* ---------------------------------------------------------------- code buffers
* Code bits arrive on vdd; two inverters on vddq give both polarities.
XMB0N    c0b     c0    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB0P    c0b     c0    vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMT0N    c0t     c0b   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT0P    c0t     c0b   vddq   vddq sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMB1N    c1b     c1    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB1P    c1b     c1    vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMT1N    c1t     c1b   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT1P    c1t     c1b   vddq   vddq sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMB2N    c2b     c2    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB2P    c2b     c2    vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMT2N    c2t     c2b   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT2P    c2t     c2b   vddq   vddq sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMB3N    c3b     c3    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB3P    c3b     c3    vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMT3N    c3t     c3b   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT3P    c3t     c3b   vddq   vddq sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMB4N    c4b     c4    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB4P    c4b     c4    vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMT4N    c4t     c4b   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT4P    c4t     c4b   vddq   vddq sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMB5N    c5b     c5    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB5P    c5b     c5    vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMT5N    c5t     c5b   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT5P    c5t     c5b   vddq   vddq sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---------------------------------------------------------------- low decoder
* NAND3 then inverter per line; sN selects when its code matches.
XMD0P0   s0b     c0b   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMD0P1   s0b     c1b   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMD0P2   s0b     c2b   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMD0N0   s0b     c0b   s0mid1 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD0N1   s0mid1  c1b   s0mid2 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD0N2   s0mid2  c2b   vss    vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD0IN   s0      s0b   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD0IP   s0      s0b   vddq   vddq sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD1P0   s1b     c0t   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMD1P1   s1b     c1b   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMD1P2   s1b     c2b   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMD1N0   s1b     c0t   s1mid1 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD1N1   s1mid1  c1b   s1mid2 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD1N2   s1mid2  c2b   vss    vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD1IN   s1      s1b   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD1IP   s1      s1b   vddq   vddq sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD2P0   s2b     c0b   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMD2P1   s2b     c1t   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMD2P2   s2b     c2b   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMD2N0   s2b     c0b   s2mid1 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD2N1   s2mid1  c1t   s2mid2 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD2N2   s2mid2  c2b   vss    vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD2IN   s2      s2b   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2IP   s2      s2b   vddq   vddq sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD3P0   s3b     c0t   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMD3P1   s3b     c1t   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMD3P2   s3b     c2b   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMD3N0   s3b     c0t   s3mid1 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD3N1   s3mid1  c1t   s3mid2 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD3N2   s3mid2  c2b   vss    vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD3IN   s3      s3b   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD3IP   s3      s3b   vddq   vddq sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD4P0   s4b     c0b   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMD4P1   s4b     c1b   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMD4P2   s4b     c2t   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMD4N0   s4b     c0b   s4mid1 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD4N1   s4mid1  c1b   s4mid2 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD4N2   s4mid2  c2t   vss    vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD4IN   s4      s4b   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD4IP   s4      s4b   vddq   vddq sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD5P0   s5b     c0t   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMD5P1   s5b     c1b   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMD5P2   s5b     c2t   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMD5N0   s5b     c0t   s5mid1 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD5N1   s5mid1  c1b   s5mid2 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD5N2   s5mid2  c2t   vss    vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD5IN   s5      s5b   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD5IP   s5      s5b   vddq   vddq sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD6P0   s6b     c0b   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMD6P1   s6b     c1t   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMD6P2   s6b     c2t   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMD6N0   s6b     c0b   s6mid1 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD6N1   s6mid1  c1t   s6mid2 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD6N2   s6mid2  c2t   vss    vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD6IN   s6      s6b   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD6IP   s6      s6b   vddq   vddq sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD7P0   s7b     c0t   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMD7P1   s7b     c1t   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMD7P2   s7b     c2t   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMD7N0   s7b     c0t   s7mid1 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD7N1   s7mid1  c1t   s7mid2 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD7N2   s7mid2  c2t   vss    vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD7IN   s7      s7b   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD7IP   s7      s7b   vddq   vddq sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---------------------------------------------------------------- high decoder
* NAND3 then inverter per line; gN selects when its code matches.
XME0P0   g0b     c3b   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XME0P1   g0b     c4b   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XME0P2   g0b     c5b   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XME0N0   g0b     c3b   g0mid1 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME0N1   g0mid1  c4b   g0mid2 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME0N2   g0mid2  c5b   vss    vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME0IN   g0      g0b   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XME0IP   g0      g0b   vddq   vddq sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME1P0   g1b     c3t   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XME1P1   g1b     c4b   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XME1P2   g1b     c5b   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XME1N0   g1b     c3t   g1mid1 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME1N1   g1mid1  c4b   g1mid2 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME1N2   g1mid2  c5b   vss    vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME1IN   g1      g1b   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XME1IP   g1      g1b   vddq   vddq sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME2P0   g2b     c3b   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XME2P1   g2b     c4t   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XME2P2   g2b     c5b   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XME2N0   g2b     c3b   g2mid1 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME2N1   g2mid1  c4t   g2mid2 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME2N2   g2mid2  c5b   vss    vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME2IN   g2      g2b   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XME2IP   g2      g2b   vddq   vddq sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME3P0   g3b     c3t   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XME3P1   g3b     c4t   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XME3P2   g3b     c5b   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XME3N0   g3b     c3t   g3mid1 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME3N1   g3mid1  c4t   g3mid2 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME3N2   g3mid2  c5b   vss    vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME3IN   g3      g3b   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XME3IP   g3      g3b   vddq   vddq sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME4P0   g4b     c3b   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XME4P1   g4b     c4b   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XME4P2   g4b     c5t   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XME4N0   g4b     c3b   g4mid1 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME4N1   g4mid1  c4b   g4mid2 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME4N2   g4mid2  c5t   vss    vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME4IN   g4      g4b   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XME4IP   g4      g4b   vddq   vddq sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME5P0   g5b     c3t   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XME5P1   g5b     c4b   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XME5P2   g5b     c5t   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XME5N0   g5b     c3t   g5mid1 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME5N1   g5mid1  c4b   g5mid2 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME5N2   g5mid2  c5t   vss    vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME5IN   g5      g5b   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XME5IP   g5      g5b   vddq   vddq sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME6P0   g6b     c3b   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XME6P1   g6b     c4t   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XME6P2   g6b     c5t   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XME6N0   g6b     c3b   g6mid1 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME6N1   g6mid1  c4t   g6mid2 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME6N2   g6mid2  c5t   vss    vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME6IN   g6      g6b   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XME6IP   g6      g6b   vddq   vddq sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME7P0   g7b     c3t   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XME7P1   g7b     c4t   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XME7P2   g7b     c5t   vddq   vddq sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XME7N0   g7b     c3t   g7mid1 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME7N1   g7mid1  c4t   g7mid2 vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME7N2   g7mid2  c5t   vss    vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XME7IN   g7      g7b   vss    vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XME7IP   g7      g7b   vddq   vddq sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---------------------------------------------------------------- tap switches
* Tap 8G+i reaches group node mG when sI is high. No DC current flows
* through the tree, so 0.5u pairs only set the settling time.
XMS0N    t0      s0    m0     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS0P    t0      s0b   m0     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS1N    t1      s1    m0     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS1P    t1      s1b   m0     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS2N    t2      s2    m0     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS2P    t2      s2b   m0     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS3N    t3      s3    m0     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS3P    t3      s3b   m0     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS4N    t4      s4    m0     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS4P    t4      s4b   m0     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS5N    t5      s5    m0     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS5P    t5      s5b   m0     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS6N    t6      s6    m0     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS6P    t6      s6b   m0     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS7N    t7      s7    m0     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS7P    t7      s7b   m0     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS8N    t8      s0    m1     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS8P    t8      s0b   m1     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS9N    t9      s1    m1     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS9P    t9      s1b   m1     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS10N   t10     s2    m1     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS10P   t10     s2b   m1     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS11N   t11     s3    m1     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS11P   t11     s3b   m1     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS12N   t12     s4    m1     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS12P   t12     s4b   m1     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS13N   t13     s5    m1     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS13P   t13     s5b   m1     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS14N   t14     s6    m1     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS14P   t14     s6b   m1     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS15N   t15     s7    m1     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS15P   t15     s7b   m1     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS16N   t16     s0    m2     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS16P   t16     s0b   m2     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS17N   t17     s1    m2     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS17P   t17     s1b   m2     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS18N   t18     s2    m2     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS18P   t18     s2b   m2     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS19N   t19     s3    m2     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS19P   t19     s3b   m2     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS20N   t20     s4    m2     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS20P   t20     s4b   m2     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS21N   t21     s5    m2     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS21P   t21     s5b   m2     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS22N   t22     s6    m2     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS22P   t22     s6b   m2     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS23N   t23     s7    m2     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS23P   t23     s7b   m2     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS24N   t24     s0    m3     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS24P   t24     s0b   m3     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS25N   t25     s1    m3     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS25P   t25     s1b   m3     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS26N   t26     s2    m3     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS26P   t26     s2b   m3     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS27N   t27     s3    m3     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS27P   t27     s3b   m3     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS28N   t28     s4    m3     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS28P   t28     s4b   m3     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS29N   t29     s5    m3     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS29P   t29     s5b   m3     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS30N   t30     s6    m3     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS30P   t30     s6b   m3     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS31N   t31     s7    m3     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS31P   t31     s7b   m3     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS32N   t32     s0    m4     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS32P   t32     s0b   m4     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS33N   t33     s1    m4     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS33P   t33     s1b   m4     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS34N   t34     s2    m4     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS34P   t34     s2b   m4     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS35N   t35     s3    m4     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS35P   t35     s3b   m4     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS36N   t36     s4    m4     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS36P   t36     s4b   m4     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS37N   t37     s5    m4     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS37P   t37     s5b   m4     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS38N   t38     s6    m4     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS38P   t38     s6b   m4     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS39N   t39     s7    m4     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS39P   t39     s7b   m4     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS40N   t40     s0    m5     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS40P   t40     s0b   m5     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS41N   t41     s1    m5     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS41P   t41     s1b   m5     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS42N   t42     s2    m5     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS42P   t42     s2b   m5     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS43N   t43     s3    m5     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS43P   t43     s3b   m5     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS44N   t44     s4    m5     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS44P   t44     s4b   m5     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS45N   t45     s5    m5     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS45P   t45     s5b   m5     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS46N   t46     s6    m5     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS46P   t46     s6b   m5     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS47N   t47     s7    m5     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS47P   t47     s7b   m5     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS48N   t48     s0    m6     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS48P   t48     s0b   m6     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS49N   t49     s1    m6     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS49P   t49     s1b   m6     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS50N   t50     s2    m6     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS50P   t50     s2b   m6     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS51N   t51     s3    m6     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS51P   t51     s3b   m6     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS52N   t52     s4    m6     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS52P   t52     s4b   m6     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS53N   t53     s5    m6     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS53P   t53     s5b   m6     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS54N   t54     s6    m6     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS54P   t54     s6b   m6     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS55N   t55     s7    m6     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS55P   t55     s7b   m6     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS56N   t56     s0    m7     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS56P   t56     s0b   m7     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS57N   t57     s1    m7     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS57P   t57     s1b   m7     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS58N   t58     s2    m7     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS58P   t58     s2b   m7     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS59N   t59     s3    m7     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS59P   t59     s3b   m7     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS60N   t60     s4    m7     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS60P   t60     s4b   m7     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS61N   t61     s5    m7     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS61P   t61     s5b   m7     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS62N   t62     s6    m7     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS62P   t62     s6b   m7     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS63N   t63     s7    m7     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS63P   t63     s7b   m7     vddq sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---------------------------------------------------------------- group switches
* 1u pairs: these also carry the charge of the 2 pF output cap.
XMG0N    m0      g0    vref   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG0P    m0      g0b   vref   vddq sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG1N    m1      g1    vref   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG1P    m1      g1b   vref   vddq sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG2N    m2      g2    vref   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG2P    m2      g2b   vref   vddq sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG3N    m3      g3    vref   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG3P    m3      g3b   vref   vddq sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG4N    m4      g4    vref   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG4P    m4      g4b   vref   vddq sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG5N    m5      g5    vref   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG5P    m5      g5b   vref   vddq sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG6N    m6      g6    vref   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG6P    m6      g6b   vref   vddq sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG7N    m7      g7    vref   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG7P    m7      g7b   vref   vddq sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------- output cap
* Four 0.5 pF plates, 2 pF in all.
XC1   vref vss  cap_cmim w=18.25u l=18.25u
XC2   vref vss  cap_cmim w=18.25u l=18.25u
XC3   vref vss  cap_cmim w=18.25u l=18.25u
XC4   vref vss  cap_cmim w=18.25u l=18.25u

* ---------------------------------------------------------------- wire loads
CW1   vref vss  5f
CW2   m0   vss  2f
CW3   m1   vss  2f
CW4   m2   vss  2f
CW5   m3   vss  2f
CW6   m4   vss  2f
CW7   m5   vss  2f
CW8   m6   vss  2f
CW9   m7   vss  2f

.ends vref_dac
