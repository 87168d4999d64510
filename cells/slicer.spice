* ------------------------------------------------------------------------------
* slicer.spice     StrongARM comparator with SR latch
* ------------------------------------------------------------------------------
* Decides on the rising edge of clk: q = 1 when inp > inn. The latch holds q
* and qb while clk is low and the comparator precharges.
*
* Nodes: inng       gate of the inn transistor, behind the 25 ohm resistor
*        tail       source of the input pair
*        dp dn      drains of the input pair (inp side, inn side)
*        on op      comparator outputs, both high in precharge; on falls
*                   when inp > inn, op falls when inp < inn
*        set reset  on and op inverted, both low in precharge

.subckt slicer inp inn clk q qb vdd vss

* ---------------------------------------------------------------- inn resistor
* The input pair draws about 25 fC from its gates as the tail falls. inp is
* a low-impedance line shared with the other slicer, whose precharge hands
* part of that charge back, while inn hangs on the 2 pF Vref node. 25 ohm in
* series with inn makes the two gate dips about equal for a 50 ohm data
* source; with none, or with 50 ohm, the slicer shows over 5 mV of offset.
* The residue moves by about 0.5 mV per ohm, so set it against the lane's
* real inp network.
XR1   inn   inng  vss rppd w=8u l=0.5u b=0 m=1  $ 16.3 ohm body + 8.8 ohm heads

* ---------------------------------------------------------------- input pair
XM1   dp    inp   tail  vss  sg13_lv_nmos w=16u   l=0.2u  ng=8  as=5.44p  ad=5.44p  ps=32.7u   pd=32.7u  $ 3.2 um2: 3.1 mV pair sigma
XM2   dn    inng  tail  vss  sg13_lv_nmos w=16u   l=0.2u  ng=8  as=5.44p  ad=5.44p  ps=32.7u   pd=32.7u  $ l 0.2u: 2 nm l spread < 1 mV

* ---------------------------------------------------------------- clock tail
XM0   tail  clk   vss   vss  sg13_lv_nmos w=16u   l=0.13u ng=8  as=5.44p  ad=5.44p  ps=32.7u   pd=32.7u  $ integration current

* ---------------------------------------------------------------- cross-coupled pair
XM3   on    op    dp    vss  sg13_lv_nmos w=8u    l=0.2u  ng=4  as=2.72p  ad=2.72p  ps=16.7u   pd=16.7u  $ mismatch reaches the input almost 1:1
XM4   op    on    dn    vss  sg13_lv_nmos w=8u    l=0.2u  ng=4  as=2.72p  ad=2.72p  ps=16.7u   pd=16.7u  $ so 1.6 um2 and l 0.2u
XM5   on    op    vdd   vdd  sg13_lv_pmos w=4u    l=0.13u ng=2  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XM6   op    on    vdd   vdd  sg13_lv_pmos w=4u    l=0.13u ng=2  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u

* ---------------------------------------------------------------- precharge
* 2u so every node is back at vdd before the next edge; 1u leaves a few mV
* of the last decision on on and op, enough to decide a 5 mV input.
XM7   on    clk   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XM8   op    clk   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XM9   dp    clk   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XM10  dn    clk   vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u

* ---------------------------------------------------------------- output inverters
* Only these inverters load on and op, both in the same state at the edge,
* so the load does not depend on what the latch holds.
XM11  set   on    vss   vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1  as=0.51p  ad=0.51p  ps=3.68u   pd=3.68u
XM12  set   on    vdd   vdd  sg13_lv_pmos w=3u    l=0.13u ng=1  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u
XM13  reset op    vss   vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1  as=0.51p  ad=0.51p  ps=3.68u   pd=3.68u
XM14  reset op    vdd   vdd  sg13_lv_pmos w=3u    l=0.13u ng=1  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u

* ---------------------------------------------------------------- SR latch
* set pulls qb down and, as a follower, q up; reset does the reverse. The
* followers only reach 0.6 V or so; the keeper pair finishes the swing and
* holds q and qb through precharge.
XM15  qb    set   vss   vss  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XM16  vdd   set   q     vss  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XM17  q     reset vss   vss  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XM18  vdd   reset qb    vss  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XM19  q     qb    vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u  $ keeper, weak against XM15 to XM18
XM20  q     qb    vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ keeper
XM21  qb    q     vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u  $ keeper
XM22  qb    q     vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u  $ keeper

* ---------------------------------------------------------------- wire loads
CW1   on    vss   1f
CW2   op    vss   1f
CW3   set   vss   1f
CW4   reset vss   1f
CW5   q     vss   1f
CW6   qb    vss   1f

.ends slicer
