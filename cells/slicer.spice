* ------------------------------------------------------------------------------
* slicer.spice     StrongARM comparator with SR latch
* ------------------------------------------------------------------------------
* Decides on the rising edge of clk: q = 1 when inp > inn. The NAND latch
* holds q and qb while clk is low and the comparator precharges.
*
* Nodes: tail   source of the input pair
*        dp dn  drains of the input pair (inp side, inn side)
*        on op  comparator outputs, both high in precharge; on falls when
*               inp > inn, op falls when inp < inn

.subckt slicer inp inn clk q qb vdd vss

* ---------------------------------------------------------------- input pair
* W*L = 3.2 um2 gives a threshold sigma of 3.1 mV for the pair (3.9 mV um).
XM1   dp   inp  tail vss sg13_lv_nmos w=8u   l=0.4u  ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM2   dn   inn  tail vss sg13_lv_nmos w=8u   l=0.4u  ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ---------------------------------------------------------------- clock tail
XM0   tail clk  vss  vss sg13_lv_nmos w=6u   l=0.13u ng=4 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* ---------------------------------------------------------------- cross-coupled pair
XM3   on   op   dp   vss sg13_lv_nmos w=3u   l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XM4   op   on   dn   vss sg13_lv_nmos w=3u   l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XM5   on   op   vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=2 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XM6   op   on   vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=2 as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* ---------------------------------------------------------------- precharge
XM7   on   clk  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XM8   op   clk  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XM9   dp   clk  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XM10  dn   clk  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* ---------------------------------------------------------------- SR latch
* Set by on low, reset by op low; both high holds the last decision.
XM11  q    on   vdd  vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u
XM12  q    qb   vdd  vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u
XM13  q    on   sq   vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XM14  sq   qb   vss  vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XM15  qb   op   vdd  vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u
XM16  qb   q    vdd  vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u
XM17  qb   op   sqb  vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XM18  sqb  q    vss  vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* ---------------------------------------------------------------- wire loads
XCW1  on   vss  cparasitic c=1f
XCW2  op   vss  cparasitic c=1f
XCW3  q    vss  cparasitic c=1f
XCW4  qb   vss  cparasitic c=1f

.ends slicer
