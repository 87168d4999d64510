* ------------------------------------------------------------------------------
* vref_dac.spice     6-bit Vref from an R-2R ladder on a divider
* ------------------------------------------------------------------------------
* vref = VDDQ x (7/12 + code/192): 0.583 VDDQ at code 0, 0.911 VDDQ at code
* 63, in steps of VDDQ/192 (6.6 mV at 1.26 V).
*
* Every resistor is the same rppd unit U (w=1u l=30u, about 8 kohm), and
* every ratio is set by m or by units in series, so the heads and the
* resistor corner cancel. The ladder has legs of U and rungs of U/2, and
* reaches vref with U/2 of source resistance at every code. The divider puts
* 2U/7 to vddq and 2U to vss on the same node. The output resistance is U/6
* (1.3 kohm), which with the 5 pF plate sets the settling.
*
* Nodes: cNb     code bit N inverted, on vddq
*        legN    drive of ladder leg N, vddq or vss
*        rungN   ladder nodes; rung5 is vref
*        upper   middle of the divider's vddq branch
*        lower   middle of the divider's vss branch

.subckt vref_dac c0 c1 c2 c3 c4 c5 vref vddq vss

* ---------------------------------------------------------------- bit drivers
* Code bits arrive from the core on vdd. Two inverters on vddq drive each leg
* to the rails, so the ladder follows VDDQ alone. A driver's on-resistance
* adds to its leg and mostly shrinks the steps at the carries; 12u and 24u
* keep it under 1.5 % of a leg at the slow corner, where the midscale step is
* 0.83 LSB.
XMI0N    c0b    c0    vss    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMI0P    c0b    c0    vddq   vddq  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMD0N    leg0   c0b   vss    vss   sg13_lv_nmos w=12u  l=0.13u ng=1 as=4.08p  ad=4.08p  ps=24.68u pd=24.68u
XMD0P    leg0   c0b   vddq   vddq  sg13_lv_pmos w=24u  l=0.13u ng=1 as=8.16p  ad=8.16p  ps=48.68u pd=48.68u
XMI1N    c1b    c1    vss    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMI1P    c1b    c1    vddq   vddq  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMD1N    leg1   c1b   vss    vss   sg13_lv_nmos w=12u  l=0.13u ng=1 as=4.08p  ad=4.08p  ps=24.68u pd=24.68u
XMD1P    leg1   c1b   vddq   vddq  sg13_lv_pmos w=24u  l=0.13u ng=1 as=8.16p  ad=8.16p  ps=48.68u pd=48.68u
XMI2N    c2b    c2    vss    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMI2P    c2b    c2    vddq   vddq  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMD2N    leg2   c2b   vss    vss   sg13_lv_nmos w=12u  l=0.13u ng=1 as=4.08p  ad=4.08p  ps=24.68u pd=24.68u
XMD2P    leg2   c2b   vddq   vddq  sg13_lv_pmos w=24u  l=0.13u ng=1 as=8.16p  ad=8.16p  ps=48.68u pd=48.68u
XMI3N    c3b    c3    vss    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMI3P    c3b    c3    vddq   vddq  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMD3N    leg3   c3b   vss    vss   sg13_lv_nmos w=12u  l=0.13u ng=1 as=4.08p  ad=4.08p  ps=24.68u pd=24.68u
XMD3P    leg3   c3b   vddq   vddq  sg13_lv_pmos w=24u  l=0.13u ng=1 as=8.16p  ad=8.16p  ps=48.68u pd=48.68u
XMI4N    c4b    c4    vss    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMI4P    c4b    c4    vddq   vddq  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMD4N    leg4   c4b   vss    vss   sg13_lv_nmos w=12u  l=0.13u ng=1 as=4.08p  ad=4.08p  ps=24.68u pd=24.68u
XMD4P    leg4   c4b   vddq   vddq  sg13_lv_pmos w=24u  l=0.13u ng=1 as=8.16p  ad=8.16p  ps=48.68u pd=48.68u
XMI5N    c5b    c5    vss    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMI5P    c5b    c5    vddq   vddq  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMD5N    leg5   c5b   vss    vss   sg13_lv_nmos w=12u  l=0.13u ng=1 as=4.08p  ad=4.08p  ps=24.68u pd=24.68u
XMD5P    leg5   c5b   vddq   vddq  sg13_lv_pmos w=24u  l=0.13u ng=1 as=8.16p  ad=8.16p  ps=48.68u pd=48.68u

* ---------------------------------------------------------------- ladder legs
XRL0     leg0   rung0  vss   rppd w=1u l=30u b=0 m=1
XRL1     leg1   rung1  vss   rppd w=1u l=30u b=0 m=1
XRL2     leg2   rung2  vss   rppd w=1u l=30u b=0 m=1
XRL3     leg3   rung3  vss   rppd w=1u l=30u b=0 m=1
XRL4     leg4   rung4  vss   rppd w=1u l=30u b=0 m=1
XRL5     leg5   vref   vss   rppd w=1u l=30u b=0 m=1

* ---------------------------------------------------------------- ladder rungs
XRT      vss    rung0  vss   rppd w=1u l=30u b=0 m=1
XRR0     rung0  rung1  vss   rppd w=1u l=30u b=0 m=2
XRR1     rung1  rung2  vss   rppd w=1u l=30u b=0 m=2
XRR2     rung2  rung3  vss   rppd w=1u l=30u b=0 m=2
XRR3     rung3  rung4  vss   rppd w=1u l=30u b=0 m=2
XRR4     rung4  vref   vss   rppd w=1u l=30u b=0 m=2

* ---------------------------------------------------------------- divider
* 2U/7 to vddq and 2U to vss lift the ladder's 0 to 63/64 VDDQ onto
* 7/12 to 7/12 + 21/64 VDDQ.
XRU1     vddq   upper  vss   rppd w=1u l=30u b=0 m=7
XRU2     upper  vref   vss   rppd w=1u l=30u b=0 m=7
XRD1     vss    lower  vss   rppd w=1u l=30u b=0 m=1
XRD2     lower  vref   vss   rppd w=1u l=30u b=0 m=1

* ---------------------------------------------------------------- hold capacitor
* Each slicer's input pair returns about 1 % of every data step to vref, and
* the plate divides that charge. 5 pF holds Vref at the decisions within
* 2.4 mV of its level at the fast corner, against half a step of 3.3 mV. The
* 8 kohm unit keeps full-scale settling at slow within 64 ns on this plate.
XC1      vref   vss    cap_cmim w=58u l=58u

* ---------------------------------------------------------------- wire loads
CW1      vref   vss    5f
CW2      rung4  vss    2f
CW3      rung3  vss    2f
CW4      rung2  vss    2f
CW5      rung1  vss    2f
CW6      rung0  vss    2f
CW7      leg5   vss    2f
CW8      leg4   vss    2f
CW9      leg3   vss    2f
CW10     leg2   vss    2f
CW11     leg1   vss    2f
CW12     leg0   vss    2f

.ends vref_dac
