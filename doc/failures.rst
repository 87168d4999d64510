.. ------------------------------------------------------------------------------
.. failures.rst     design failures met while building rotdq
.. ------------------------------------------------------------------------------

rotdq design failures
=====================

1 Circuits
----------

Each failure below was met in a block deck or the lane run, on the schematic
at the typical corner unless the entry names another. The entry gives the
cause and the fix. Its figures come from the run of the bench it names at the
commit that added the entry. The figures of this section are schematic
figures; none comes from the model or from an extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Block
     - Cause
     - Fix
   * - drv_array
     - The base leg came out 5 % light, because a wire estimate of 0.5 ohm a
       leg pitch starved the outermost halves.
     - The trunk estimate was moved to TopMetal1 (0.005 ohm/um at 4 um).
   * - drv_array
     - A NAND and inverter pre-driver took 128 to 148 ps to charge the trunk.
     - Four buffer stages drive the trunk and each leg half has its own NOR
       of the trunk and its code bit.
   * - drv_array
     - The pad falls in 47 ps and rises in 134 ps (20 to 80 %, stand-in
       load), against about 30 and 85 ps in the eye budget. The array adds
       about 390 fF at the pad, mostly rppd body capacitance of the 0.15 mS
       half-LSB cells at the kit's least rppd width.
     - Each leg is now six cells of its own weight (below), 66 in all
       against 226. The off array adds 197 fF at the pad, and the pad
       falls in 40 ps and rises in 118 ps at code 34 (drv_edge).
   * - drv_array, odt_array
     - A PD slice of 1/6 and a PU slice of 1/4 of the arrays held no whole
       cells, because the LSB leg was one 0.15 mS (0.1 mS) cell a half.
     - Every leg is six (four) identical cells of its own weight x 0.05 mS,
       from 20 kohm (b0) to 400 ohm (base), three (two) a half. Each zq_cal
       slice holds one cell of every leg, so it is exactly 1/6 (1/4) at
       every code.
   * - drv_array
     - At ss with bcs resistors, 1.14 V and 110 C the rppd body carried
       68.3 % of a leg's drop at code 63 and 0.5 VDDQ, against 70 %.
     - Switches 1.33 times wider for their conductance: 74.0 % at that
       corner, 78.4 % at slow.
   * - odt_array
     - The termination put 360 fF on the pad at code 33.
     - The same per-leg cells as drv_array: 130 fF.
   * - zq_cal
     - The comparator inputs dipped 150 mV as the tail fell. The
       transmission gates and source networks then set an offset of about
       7 mV that the swap did not cancel (both trips of one sample on the
       same side).
     - 250 fF cap_cmim on each comparator input.
   * - zq_cal
     - With the input caps, about 2 mV of the offset still did not cancel,
       from kickback that reached vref and the nodes through the gates.
     - The input gates are open while cmp_clk is high, so the comparator
       decides on its caps. The residue is now within 0.4 mV of the vref
       divider's own error.
   * - zq_cal
     - 0.5 um precharge devices left the last decision on the integrating
       nodes, so 1 mV inputs repeated it.
     - Precharge devices of 2 um.

   * - dly_line
     - The 32-stage chain switched at 1 GHz whatever the tap, and a code change
       while the strobe ran could pass a far tap of the binary mux tree.
     - The strobe enters the chain at the selected stage and runs down to a
       fixed output; the tap code is Gray-coded, latched on out and decoded
       make-before-break.
   * - dly_line
     - A Gray-ordered transmission-gate tree behind a full chain took about
       300 ps from tap to mux at typical, too long to switch the select while
       the old and new tap agree at slow, and the fine stage and output behind
       it left the code source almost no time.
     - Replaced by the entered chain, whose entry may move at any phase of the
       strobe.
   * - dly_line
     - In the tree design, the inner node of a stop NAND between two off
       transistors had no DC path, and the operating point failed for some
       codes.
     - A small PMOS held that node until the tree design was dropped.
   * - dly_line
     - With the entry merged into an AOI, the strobe on the group line changed
       the pull-up of every stage of the selected group, and the duty-cycle
       error grew from 64 to 176 ps over 15 taps.
     - Each stage has its own entry NAND, which holds 1 unless the stage is
       entered.
   * - dly_line
     - Stages whose position line was selected but not their group pulled up
       through the two-device entry branch, so each group boundary added about
       6 ps and the seam there reached 37 to 40 ps at slow.
     - Same fix as above: the entry NAND output is the same in every stage
       that is not entered.
   * - dly_line
     - A stage of an inverter and a NAND2 was balanced at typical but lost
       1.2 ps of high time a stage at slow (45 ps at tap 31).
     - The first half has a series NMOS held on, so both halves pull down
       through two NMOS and up through one PMOS.
   * - dly_line
     - Tap 0 was entered about 20 ps late on rising edges, because stage 0
       also drove the output split.
     - A tail inverter gives stage 0 the load of every other stage.
   * - dly_line
     - The fine span of MOS-gate loads moves about 7 % each way against the
       coarse stage between the typical and the slow or fast corner (1.32,
       1.41 and 1.53 times the stage in one sizing).
     - The span is aimed at about 1.02 stages at typical, which keeps the
       seam step under 20 ps at slow and the line monotonic at fast.
   * - dly_line
     - The release devices of the entry select (0.15 um, long channel) kept
       the old entry on for over 600 ps at typical, so edges long after a
       code change still left through the later of the two taps, and the
       first strobe bench run read a fine span of 2.3 stages and seam steps
       of -57 to +39 ps from those edges.
     - Release devices of 0.3 um at the shortest length. Open: at slow the
       old entry still holds for about one strobe period after a seam step
       down, so the bench, which holds each code for one period, still reads
       edges that leave through the old tap (seam steps of -92 to +37 ps).
       The edges that reach the line late in a period of the upward sweep
       give seam steps of 5 to 10 ps and spans of 1.03 to 1.08 stages at
       slow. The release needs to end within about two stages.
   * - dly_line
     - The weak cross-coupled pair that aligns out and outb makes Newton fail
       at the operating point for some codes; source stepping or the
       transient operating point then finds it. The previous line needed gmin
       stepping for the same reason.
     - Open.
   * - dly_line
     - The static group lines (NAND of fine2 and the group bits) released a
       group through a 0.3 um PMOS, so a group deselected while the strobe
       was high ended its pulse on a slow ramp. In a short run of the line
       alone at slow, a step from code 63 to 64 lost an out edge.
     - Domino group lines: group_kb precharges while the strobe is low and
       keeps its state until the strobe falls, and each entry is a pass NMOS
       from group_kb with a pull-up held by group_k (486 MOS instead of 570).
       Attempt 1 of a rebuilt line, commit da1eb3e, recorded at dd0ff9a; not
       merged.
   * - dly_line
     - The domino line's operating point fails under the default solver in
       the dqs_rx deck at typical (gmin and source stepping fail); it
       converges under KLU.
     - The dqs_rx and strobe decks use KLU, the lane deck's solver. Open: the
       node that blocks the default solver is not found. Attempt 1 of a rebuilt
       line, commit da1eb3e, recorded at dd0ff9a; not merged.
   * - dly_line
     - With the code still latched while out was low, the select lines moved
       at any phase of the strobe. At slow a group bit that moved about 80 ps
       after the group strobe rose left both group lines half discharged and
       delayed that edge by about 200 ps (out high for 300 ps), and the
       256-code sweep lost an out edge at 91.2 ns.
     - The port latch on out is followed by a master-slave pair clocked by the
       line input, so the select lines move only while it is low (590 MOS).
       Attempt 2 of a rebuilt line, commit 8749d50, recorded at dd0ff9a; not
       merged.
   * - dly_line
     - With the master-slave pair clocked two inverters after fine2 for every
       bit, the fine loads switched about 500 ps after the falling edge at
       slow, while the next rising edge passed the fine stage, and that edge
       moved by -62 to +55 ps.
     - The fine bits have their own clock, two inverters after the line input,
       so their loads switch between the two edges. Attempt 2 of a rebuilt
       line, commit 8749d50, recorded at dd0ff9a; not merged.
   * - dly_line
     - The latches of the new line hold no set state at the operating point,
       so the first edges leave through an arbitrary tap and out edges can
       merge before code 0 is taken. The bench paired pad and out edges from
       the first one, so two lost edges shifted every code by one hold.
     - The bench tries pairings with up to three out edges lost or two added
       before the sweep and keeps the one whose codes hold the steadiest
       delays. Attempt 2 of a rebuilt line, commit 8749d50, recorded at
       dd0ff9a; not merged.
   * - dly_line
     - The domino line had 1.15 um chain NMOS and a stage PMOS without the
       entry junction, and its unselected entries in the selected group
       floated while the group line was low. At slow a falling edge gained
       6.8 ps a stage on a rising one (221 ps of high time at tap 31, out high
       for 264 ps), and rising seam steps reached 29 ps.
     - Chain NMOS of 1 um and the stage PMOS junction of the earlier line
       again, and a 0.3 um PMOS on each entry that holds it high while its
       position line is low (622 MOS). In a short run at slow the high time
       then moves by 13 ps at tap 4 instead of 35 ps. Attempt 3 of a rebuilt
       line, commit 816295a; not merged.
   * - dly_line
     - In the 256-code sweep at slow the first rising edge after an upward
       step to a new position was 20 to 40 ps late (code 32: 1513 ps going
       up, 1475 ps coming down; falling edges 1495 ps both ways), so rising
       seam steps reached 55 ps and the line read as not monotonic. The new
       position line, a NOR3 rising through three series PMOS after the
       coarse latch clock, is still low when that edge is evaluated.
     - Open. Wider series PMOS in the position NOR3, or the coarse bits on a
       latch clock taken before fine2, so the position line is up before the
       line input rises. Attempt 3 of a rebuilt line, commit 816295a, recorded
       at 9b2d7c9; not merged.
   * - dly_line
     - The same sweep counted a word-clock period with three rising edges of
       out followed by one with five (62.4 and 66.5 ns), as a word-clock edge
       fell 19 ps after an out edge and the next code step moved that edge
       across it. The two counts cancel, so des8 lost no edge, but the row
       counts 2.
     - Open. The glitch count should follow the running total of out edges
       against word-clock periods, not each period alone. Attempt 3 of a
       rebuilt line, commit 816295a, recorded at 9b2d7c9; not merged.
   * - dly_line
     - In the upward strobe run at slow (commit ef8f8c9) the step from code
       63 to 64, where the group changes and the position stays, let the old
       entry go at the latching edge while the new one first opened 633 ps
       later. One strobe pulse entered neither: out lost an edge and gave a
       171 ps pulse at 49.27 ns, des8's word clock counted it, and the runt
       clocked the next code in early.
     - Open. The group select must open the new group before the old one
       lets go at every corner.
   * - dly_line
     - Read on settled edges (upward strobe run at typical, commit ef8f8c9
       waveforms), fine load units of 0.6 um gave fine spans of 1.01 to 1.14
       coarse stages at typical, at the limit of 1.14, and the span is about
       5 % longer at fast.
     - Fine load units of 0.56 um. The strobe bench (commit 17e199a) then
       reads spans of 0.963 to 0.995 stages at slow, 1.01 to 1.05 at typical
       (commit 5e5f7f3) and 1.08 to 1.11 at fast,
       seam steps of 10.9 to 17.9 ps at slow and 0.2 to 4.2 ps at fast, and
       the dqs_rx bench a duty-cycle change of 0.86 ps at slow, 0.28 ps at
       typical and -1.74 ps at fast.
   * - dly_line
     - A tapped line (32 stages of two equal inverters with a fixed input,
       a Gray tree of transmission-gate muxes, one fine inverter with 1, 2
       and 4 load units behind it, and an 8-bit master-slave register on out
       with a clear) was built on its own line of history (commits d0ac86c
       to 8e82bb7). A fan-out-1 inverter takes 26 ps at typical in this kit,
       so a stage took 65.5 ps at typical, 92.5 ps at slow and 47.6 ps at
       fast against the 56 ps planned at slow, and the line reached an
       estimated 2.94 ns of range at slow and 1.52 ns at fast. The pad to
       out at code 0 took 1.11 ns at slow against the 700 ps that the plan
       allows from the pad to the slicer clock, because the tree, the fine
       stage and the output driver take about 0.8 ns at slow (design decks
       of the line, schematic). 506 MOS against the 300 aimed at.
     - Open. Not merged. The tap path from a tap to out must fall under
       about 300 ps at slow, or the select must be timed at each mux, so
       that a select change lands between edges at every corner and not
       only modulo the half period.
   * - dly_line
     - In the tapped line the slave's 0.3 um pass gate could not overturn
       its keeper and the heavily loaded fine select line, so held0 kept its
       first code at slow (commit cd9ec04, design deck).
     - Pass gates of 0.5 um, keepers 1 um long and fine bit drivers of
       1.0/2.0 um (commit 639738c).
   * - dly_line
     - In the tapped line a 0.4/0.8 um first inverter driving a 0.6/1.2 um
       tap inverter cut the high time to 390 ps at tap 31 at slow (commits
       d0ac86c to e25f86d, design deck).
     - Equal inverters in each stage: 501.7 ps at tap 31 (commit 639738c).
   * - dly_line
     - In the tapped line, with the register clocked from out itself, the
       step from tap 0 to tap 1 at slow switched the select as the edge
       crossed tap 1 (commit e25f86d, design deck).
     - The register is clocked from out through two inverters, which
       clears the edge by 134 ps after tap 1 and 149 ps before the next
       edge at tap 0 at slow, and by 166 and 221 ps at fast for the step
       from tap 30 to 31 (commit bdcbdbd). The clearance holds only modulo
       the half period, as the first row of the tapped line says.
   * - dly_line
     - With the code delivered by kit flip-flops clocked by out, as
       strobe_step delivers it (334 to 376 ps after out rises at typical,
       454 to 513 ps at slow), the tapped line's register (commit d0ac86c)
       stored a wrong Gray tap bit at 207 of about 510 clock edges at
       typical and wrong fine bits as well at slow. out lost edges (15
       glitches at typical, 81 at slow) and 209 and 460 of 511 code holds
       had no settled edge (strobe bench at merge 6726694). The
       characterisation walk of the same line left codes 152 and 184
       without a settled edge: master3 reached only 0.47 to 0.58 V in the
       500 ps low phase against gray3 at 1.0 V from the transmission-gate
       XOR, and fell back (lane bench at merge a18976d, typical).
     - The register of commit 639738c (0.5 um passes, 1 um keepers) was run
       on the strobe bench with the final tapped line (merge 1b5b6c1 of
       commit 8e82bb7): at typical and fast every one of the 511 holds took
       its code, with no glitch and no disagreement between the held nodes
       and the flip-flops. At slow it still lost edges: 20 glitches, 8
       holds with no settled edge and 98 disagreements. The line then read
       non-monotonic at every corner: largest steps of 61.6, 128.5 and 19.2
       ps at typical, slow and fast, seam steps down to -41.9 and -16.4 ps
       at typical and fast, fine spans up to 1.67 coarse stages, and up to
       119 ps between the same code's delays walked up and down, because
       the fine bits change 370 to 500 ps after out rises at slow and so
       land on the fine node's next edge. 923 to 1,091 CPU s a corner
       (1,029 MOS). Open: the fine bits must change while out is settled at
       every corner, and the slow register timing must hold.
   * - dly_line
     - On the same bench at slow the tapped line's held bits fell up to 482
       ps after out rose, through a 0.6 um pull-up and 0.5 um pass gates into
       the slave, and 98 falling edges saw the previous code; the fine bits,
       clocked from out through two inverters, changed 315 to 482 ps after
       out rose and so landed on the fine node's next edge (merge 1b5b6c1).
     - Pull-ups of 1.2 um, larger slave pass gates, and the fine bits'
       slaves opened from nodes of the output stage that run ahead of out
       (commit eb5656c): at slow no edge disagreed and the fine bits changed
       41 to 147 ps after out rose. The line still lost one out cycle at
       each of the four down steps that move the second tree level (16
       glitches), and each tap step reached out one cycle late.
   * - dly_line
     - A selected first-level pass gate loaded its tap with the mux node and
       the next inverter, so the coarse stage alternated between about 52
       and 80 ps at typical with the tap's parity (merge 1b5b6c1), giving
       fine spans of 0.86 to 1.67 stages and most of the seam step spread.
     - Tri-state inverters at the first tree level (commit 286f77b, 538
       MOS): settled stages of 62 to 68 ps at typical (design deck). The
       strobe bench at typical still read a largest step of 136 ps and was
       not monotonic, for the cause below.
   * - dly_line
     - The tapped line's path from a tap through the five tree levels, the
       fine stage and the output to out takes 796, 559 and 402 ps at slow,
       typical and fast, and the levels spread it by 430 ps at slow. No
       single time for the select change, taken from out, avoids every
       level's unsafe window at every corner: at slow the first level would
       have to switch both at least 200 ps after out rises and before the
       next timed edge passes the taps. Seen as in-between delays of 35 to
       45 ps at typical, edges timed on the old tap at fast and slow, and
       lost cycles at the second level's down steps at slow (strobe bench
       at merge 1b5b6c1 and commits eb5656c and 286f77b, schematic).
     - Open. The tap-to-out path must fall to about 400 ps at slow, or the
       select must be timed locally at each mux so that its timing no
       longer matters. Sizing the register cannot close it.
   * - slicer
     - A NAND latch loaded the comparator outputs unequally by its stored
       state, so 5 mV inputs repeated the last decision.
     - Inverters isolate the comparator outputs from the latch.
   * - slicer
     - A 1 um precharge left a few mV of the last decision on the
       integrating nodes.
     - Precharge devices of 2 um.
   * - slicer
     - The input pair draws about 25 fC as the tail falls, and the data input
       (50 ohm source) and Vref (2 pF) dip differently, an offset above 5 mV.
     - 25 ohm of rppd in series with the Vref input. The value must be
       checked again against the lane's real data input network.
   * - slicer
     - At l = 0.13 um the kit's length spread gave about 2 mV of offset.
     - l = 0.2 um for the input pair and the cross-coupled NMOS.
   * - slicer
     - 5 mV is resolved in 227 ps at typical and not within 500 ps at slow,
       against 150 ps at slow. Offset sigma is about 5.1 mV against 4 mV,
       set mostly by the cross-coupled NMOS.
     - Replaced by a preamplified comparator, as the rows below describe.
   * - slicer
     - On the slicer bench, with the lane's data input (60 ohm line, 60 ohm
       termination and the pad's ESD load) and Vref on its 2 pF hold
       capacitor, the kickback of the first design gave an offset of
       -7.9 mV at typical and -5.4 mV at slow, so -5 mV decided as a 1.
     - Two static preamplifier stages keep clocked charge off both inputs
       (kickback 0.22 mV on inp and 0.05 mV on inn at typical), and the
       25 ohm Vref resistor is gone.
   * - slicer
     - At slow, the NMOS and PMOS thresholds add up to within about 0.1 V
       of the 1.14 V supply, so a cross-coupled CMOS pair near mid-rail has
       almost no gain. With 5 mV in, the outputs of a resized StrongARM and
       of a double-tail latch hung near 0.55 V for 200 ps or more.
     - The preamplifier gives a gain of 5 to 8, and the comparator's input
       pair discharges its outputs directly while a PMOS pair restores the
       loser. 5 mV resolves in 131 and 136 ps at typical and in 96 and
       101 ps at fast (+5 and -5 mV).
   * - slicer
     - At slow, q and qb reach full logic levels 181 ps after the clock
       edge at +5 mV and 190 ps after it at -5 mV on the slicer bench,
       against 150 ps.
     - Open after these attempts at slow on the slicer bench, figures for
       +5 and -5 mV. A StrongARM with 0.13 um cross-coupled NMOS, a 16 um
       tail and output drivers taken straight from its outputs gave 337
       and 293 ps. One preamplifier stage before a StrongARM gave 322 and
       309 ps. One stage before the present comparator gave 234 and
       234 ps. Two stages, the present design, give 181 and 190 ps. A
       6 um second stage, with 2.8 GHz of preamplifier bandwidth at typical
       against 1.7 GHz, gave 205 and 201 ps. With the hold lock (row
       below) the present design gives 187 and 196 ps, and SR latch drivers
       of 3 um PMOS and 2 um NMOS with it gave 189 and 200 ps. Either way
       the decision is complete long before des8 takes it half a strobe
       period later.
   * - slicer
     - The first stage's common source follows the data, so each slicer
       returns about 1 % of every data step to Vref through its inn gate,
       and the hold capacitor keeps it for about 30 ns. Full-swing data
       moved Vref by 7.9 mV peak to peak at typical in a 20-bit run (7.3 mV
       with the first design).
     - The Vref ladder now holds a 5 pF plate from 1.3 kohm (vref_dac row
       below). The slicer is unchanged. A local filter at inn is no cure,
       because the charge then lands on a smaller capacitance at the gate.
   * - slicer
     - On the slicer bench with data that reverses in the middle of the
       evaluation phase, as in the lane, the slicer lost 4 of 6 such
       decisions at every corner: q swapped 420 to 491 ps after the clock
       edge at typical, 450 to 539 ps at slow and 406 to 468 ps at fast.
       The input pair pulls the comparator outputs down directly and only
       the PMOS pair restores the loser, so a reversed input overturns a
       resolved decision.
     - A hold lock: a detector of one comparator node low and the other
       high discharges a precharged node, which turns on PMOS clamps that
       pull both preamplifier outputs down. No decision changes at any
       corner. 5 mV resolves in 135 and 140 ps at typical (131 and 137 ps
       before), 187 and 196 ps at slow (182 and 191 ps) and 100 and 104 ps
       at fast; the detector's load on the comparator nodes costs the
       difference. Energy rises from 1267 to 1307 fJ a decision at typical.
       The whole lane at typical then loses none of 128 bits, and its two
       slicers take 1.23 pJ/bit. The attempts before it are the rows below.
   * - slicer
     - A lock pair of 10.8 um NMOS in series with the input pair, gated
       straight from the comparator outputs, held every decision at typical
       but resolved 5 mV in 200 and 204 ps (+5 and -5 mV), against 131 and
       137 ps: both lock gates fall with the outputs in the common-mode
       phase.
     - Not used. The same pair gated through two inverters from the
       comparator nodes gave 159 and 164 ps at typical, and at slow, where
       the outputs hang near mid-rail, it cut both sides: two 5 mV
       decisions came out wrong and others took 305 to 325 ps.
   * - slicer
     - A cross-coupled NMOS pair of 1 um or 2.5 um in parallel with the
       input pair still lost 4 reversed decisions at typical: the reversed
       input device outdrives the PMOS that holds the loser.
     - Not used.
   * - slicer
     - PMOS track-and-hold switches of 8 um between the preamplifier
       stages, open while clk is high, held every decision at typical at
       163 and 167 ps. At slow they gave 233 and 238 ps, and two 5 mV
       decisions with reversed data came out wrong. 2 um switches lost
       four 5 mV decisions at typical.
     - Not used.
   * - slicer
     - An output latch that accepts only the first decision of each
       clock-high phase, its write paths opened by a decision detector,
       held every decision at typical but took 197 and 184 ps with series
       switches in the write paths and 191 and 202 ps with transmission
       gates before the drivers. With the series switches, q or qb also
       left its full level for about 55 ps after the edge on two decisions
       that kept their value.
     - Not used.
   * - slicer
     - A 44 um NMOS in series with the input pair's common source, opened by
       the decision detector, held every decision at typical at 170 and
       181 ps.
     - Not used.
   * - slicer
     - A 4 um PMOS that shorts the two preamplifier outputs after the
       decision gave 133 and 142 ps at typical, but at slow it closed too
       late and too weakly, and two reversed 5 mV decisions changed.
     - Clamps to ground in place of the short, and a detector with its own
       0.3 um inverters so that set and reset carry no extra load (hold
       lock in the slicer cell).
   * - ser8
     - The kit clock buffer of the bench shortens the clock's high phase by
       10 to 16 ps, and a lone 1 in a clock-high slot was 17.5, 33.8 and
       24.0 ps narrower than one in a clock-low slot (typical, slow, fast).
       On a 1010 pattern the slower rise of y hides this.
     - A duty loop in ser_hrmux: 0.6, 2.5 and 2.2 ps.
   * - ser_hrmux
     - An integrating duty loop (a five-transistor amplifier on 300 fF)
       started from sense filters held at the rails by the static clock,
       drove its control to the supply and rang for over 40 ns.
     - A proportional loop: a resistor-loaded pair drives two starved
       inverters and settles within about 12 ns.
   * - ser_hrmux
     - The proportional loop started from the same rail state, drove the
       select about 100 ps off for the first 6 ns (typical) to 9 ns (slow)
       after the first clk edge and rang until 12 ns.
     - While the clock is stopped the second filter sections are shorted
       together, and 84 fF across each second resistor damps the loop. The
       select is within 6 ps of its final timing 5 ns after the first clk
       edge at every corner.
   * - ser_hrmux
     - Two starved inverters of one size, the second driving twice the load
       of the first, made the slots differ by 38 ps at equal control
       voltages.
     - The second inverter is twice the first.
   * - ser_hrmux
     - A loop that compared the averages of ckp and ckb left 11 ps between
       lone pulses in the two slots at typical and slow, because the select's
       pass gates do not open at the mid-supply crossing of those phases.
     - The loop senses two small copies of the select that pass the rails.
   * - ser_hrmux
     - ckb driven by an inverter of its own, like ckp, gave the two phases
       duty cycles 15 ps apart.
     - The transmission gate stays in the ckb path.
   * - ser8
     - At slow the reset aperture of the first divider sat about 100 ps
       before the clock edge.
     - A kit buffer delays the first divider's clock.
   * - des8
     - The first flop sizing gave 295 ps clock to q at slow, about 90 ps of
       slack on the half-cycle retime path.
     - Larger clock inverters, transfer gate, slave NAND and output inverter
       (262 ps).
   * - des8, slicer
     - With des8 on capture latches each slicer output drove four latch
       inputs. The slicer then resolved -5 mV in 150.6 ps at typical (over
       150 ps) and +5 and -5 mV in 206 and 211 ps at slow.
     - One buffer for each slicer output ahead of the capture latches, and
       the slicer bench loads through it: 136 and 140 ps at typical, 189 and
       197 ps at slow, 101 and 104 ps at fast (slicer bench, schematic). Every
       des8 row stays met at the three corners.
   * - vref_dac
     - The 8x8 transmission-gate tree on a 64-tap string held 296 MOS and 94
       rppd instances, all evaluated at every Newton iteration of the lane
       although the code is static. A string needs a resistor and a switch
       per tap before any decode.
     - An R-2R ladder on a divider: 24 MOS and 16 rppd instances, every ratio
       set by m or units in series of one rppd unit.
   * - vref_dac
     - With bit drivers of 1u and 2u on a 24 kohm unit the midscale step was
       2.41 mV (0.39 LSB), because each driver's on-resistance adds to its
       leg.
     - Drivers of 4u and 8u (5.35 mV at typical, 4.92 mV at slow).
   * - vref_dac
     - With the preamplified slicers as its load, the vref bench failed at
       every corner. At the decisions of the full-scale window's last 10 ns,
       Vref lay 4.2, 4.1 and 5.5 mV from its DC level at typical, slow and
       fast, against half a step of 3.1, 3.0 and 3.3 mV. At code 63 the
       1100 data pattern alone moved the 2 pF plate by 7.6 mV peak to peak
       at typical (5.5 mV at slow), the strobes alone by 0.3 mV (0.2 mV).
       The 4 kohm source (10.5 ns at slow) also left full-scale steps and
       the overshoot of the midscale carry unsettled under that ripple.
     - An 8 kohm unit (w=1u l=30u), drivers of 12u and 24u and a 5 pF
       plate: 1.3 kohm out. The largest deviation at the final decisions is
       1.9, 1.9 and 2.4 mV, full scale settles in 38, 45 and 34 ns and one
       code in 6.6, 8.6 and 6.6 ns. The ladder draws 173 uA at code 32 at
       typical, against 57 uA.
   * - vref_dac
     - A 2 kohm rppd and 250 fF at each slicer's inn, with the 4 kohm
       ladder and code 63 at typical, cut the ripple on the Vref line to
       4.4 mV peak to peak but put 34 mV on the inn gates, where the slicer
       decides.
     - Not used. Capacitance at the gate, which only the plate can give,
       divides the charge that the input pair returns.
   * - vref_dac
     - A 12 kohm unit with a 4 pF plate, and an 8 kohm unit with 4 pF, left
       0.3 mV between the deviation and half a step at fast.
     - The 5 pF plate above, which leaves 0.9 mV there.

   * - des8
     - The first latch deserialiser decoded its capture windows from the /4
       divider alone, so they closed 340 to 440 ps after the strobe edge at
       typical and left 158 ps of hold on d_rise, too little for the slow
       corner.
     - Each window is gated by its own strobe phase and closes 100 to 220 ps
       after the edge from fast to slow corner (at least 390 ps of setup and
       400 ps of hold at every corner).
   * - des8
     - At ss with wcs passives, 1.14 V and 0 C, a crossed corner of the
       specification's ranges, 2 bits of 12 words came out wrong, both q0
       reading 1 where the stream held 0. window_m2 opened rise_2 and the
       four retiming latches, five loads against one on every other window.
       In its 500 ps clock phase its en peaked at 0.91 to 1.00 V and
       window_m2_b stayed below 10 % of the supply for only 28 to 86 ps, so
       a retiming latch that had to write a 0 (qb pulled up through the PMOS
       pair that enb gates) stopped near its trip point and its keeper
       restored the old 1. Every timing figure of the bench still had room.
     - The retiming latches open on window_word, a des_window with its clock
       tied to vss: a NOR of count_a_m and count_b_mb, open for the whole of
       master state 2, while window_m2 keeps rise_2 alone; des8 holds 280
       MOS, 8 more. No bit is lost at ss and 0 C, and every enable pair is
       fully on for at least 198 ps there (window_word 315 ps). A row runs
       the des8 bench at slow and 0 C, and the bench prints the least time
       any enable pair is fully on, which read 0 ps on window_m2 in the
       failing run.

2 Benches and measurements
--------------------------

The failures below were in benches, not in circuits. Their figures come from
the bench run at the commit that added the entry, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Bench
     - Cause
     - Fix
   * - drv_dc
     - Loop vectors made after the first operating point were lost when the
       plot changed.
     - The vectors are made before any analysis.
   * - drv_dc, odt_dc
     - 64 separate operating points took about 180 iterations each, 21 CPU
       seconds a run.
     - One DC sweep of a code voltage decoded by B sources, 2 CPU seconds.
   * - zq
     - A comparator search with a 4 ns step let the shared vref (2.5 kohm,
       1 pF) carry each decision's kickback into the next, and the swapped
       trip moved by 3.5 to 4.7 mV.
     - The search runs at zq_ctrl's own 32 ns step.
   * - zq
     - At steps of up to 1 ns, ngspice's default truncation tolerance gave
       wrong decisions at 3 mV and moved the trips by up to 2 mV.
     - trtol 2 and reltol 2e-3 while searching, within 0.2 mV of trtol 1.
   * - zq
     - At slow, 110 C, sample 8, a near-metastable decision stopped the
       search transient on a time step too small at trtol 2.
     - The search runs again at tighter settings (gear with trtol 1, then
       reltol 1e-4) when its transient stops, and the bench prints the
       attempts it took. Gear as the first setting stopped in three of 66
       runs.
   * - zq
     - A DC sweep begun while the search transient was halted by a stop
       took its first points from the transient (PU slice 1 at code 0 gave
       -0.35 mA against 1.52 mA).
     - Each halted transient is run to its end.
   * - zq
     - With pad_esd on zq, a DC sweep after a transient found 10 to 25 uA
       more at zq than a fresh sweep.
     - The characterisation deck loads zq with the pad's 200 fF.
   * - zq
     - The stop breakpoints print 'simulation interrupted', which the log
       check took for a failed run.
     - The check passes those two exact lines only.
   * - zq
     - Run from another folder, the RTL run's simulator found no rotdq,
       because cocotb hands the caller's module path to the simulator.
     - The project root goes on the module path first.
   * - zq
     - A run took 12 to 18 CPU s at typical: the characterisation deck about
       9.5 (1.3 reading the netlist, 7.9 in the DC sweeps and the search
       transient, of which 6.5 loading the transient's devices), the array
       deck 2.5 (1.9 reading, 1.4 in 253 DC iterations, 196 of them the
       first point's gmin stepping), the RTL run 2 and Python 0.5. After its
       last decision the search transient ran on to its end, 91 time points
       and 339 iterations that no figure reads (commit d54a533).
     - The transient runs to its end only when another condition follows,
       as in the model's sensitivity runs: 6,258 iterations in place of
       6,597 (commit aa0f026). In the whole bench, 66 runs over the three
       corners, both temperatures and ten samples, every figure is
       unchanged; the 60 sample runs took 912 CPU s against 928, run side
       by side (characterisation 623, RTL 101, array deck 176). Going
       straight to gmin stepping (option noopiter) raised the iterations
       to 7,945 and 377, so both decks keep the default start.
   * - drv_dc
     - A '>' in a control line redirects output, so the monotonic flag was
       wrong.
     - The comparison uses 'gt'.
   * - slicer
     - ngspice's compose read "0.05 -0.05" as a subtraction.
     - Negative values are written in parentheses.
   * - slicer
     - Both slicers return about 2 % of each data step to Vref, so a -5 mV
       decision after +50 mV saw -4.0 mV at the pins.
     - The schedule runs twice, and the second pass corrects the line for
       the error measured at the pins in the first. Every decision then
       sees its overdrive within 0.05 mV.
   * - slicer
     - Vectors made inside the offset bisection were lost at its next
       transient.
     - They are made before the first analysis.
   * - slicer
     - With the first design a wrong decision before each 50 mV step left
       no toggling 50 mV decision, and the measurement stopped without a
       figure.
     - The 50 mV figures are left out with a note in that case; the 5 mV
       figures still stop the run.
   * - slicer
     - The data held through each evaluation phase and the next precharge,
       so the input never reversed while the clock was high, and the bench
       passed a slicer that lost bits in the lane.
     - A second schedule brings a new bit every 500 ps, about 250 ps after
       each clock crossing, at full swing and at 5 mV. A decision that
       changes before the next edge counts as an error, and the
       measurement stops when a class of these cases is missing.
   * - slicer
     - The Vref stand-in was still the first ladder's 15 kohm and 2 pF.
     - Six of the ladder's 8 kohm rppd units in parallel (1.3 kohm) and its
       5 pF plate.
   * - slicer
     - Each of the 20 mismatch samples of the offset row ran the whole deck,
       two passes of the 16.7 ns resolution transient at a 1 ps step before
       the nine 2 ns bisection transients that the row reads: 45 to 53 CPU s
       a sample and 64 CPU s a corner at typical (commit d54a533).
     - The bisection runs on its own deck, slicer_offset.sp, whose circuit
       a test holds equal to the slicer deck's line for line, so each sample
       draws the same mismatch: 13 to 25 CPU s a sample, 361 for the 20,
       with bisection steps identical to the old deck's for samples 1 to 3
       and two samples of seed 2. The slicer deck keeps the resolution and
       held-decision rows at 42 CPU s at typical, 44 at slow (57 before)
       and 36 at fast (64 before), every figure unchanged (commit 7c82c59).
   * - slicer
     - Each of the offset deck's ten operating points failed 100 direct
       Newton iterations before gmin stepping found it: 10,855 iterations
       in all for sample 1.
     - The offset deck goes straight to gmin stepping (option noopiter):
       9,824 iterations for sample 1, 276 CPU s for the 20 samples, the 20
       bisections identical (commit f8e96a7).
   * - vref
     - Reading the deck again for each of the 64 codes took 3.5 minutes.
     - Each code bit's DC value is set directly (1.3 minutes).
   * - vref
     - The deck printed its figures as vref.levels and so on, and signoff
       found no figure.
     - Figures are printed under their own names (levels, step_max_mv).
   * - vref
     - With both slicers clocked over a 500 ns transient and a 48 kohm unit
       the bench took 161 CPU seconds at typical.
     - A 24 kohm unit halves the settling, the code bits come through 1 kohm
       instead of kit buffers, and two short transients replace the long one
       (37 to 41 CPU seconds).
   * - vref
     - At slow the operating point of code 49 came out 2.1 mV low (steps of
       3.88 and 8.04 mV), because the falling-edge slicer evaluated at the
       operating point and its latch sat at a metastable balance.
     - Both strobes start low, so both slicers precharge at every operating
       point.
   * - vref
     - A one-code step 10 ns after the start fell inside the 10 mV dip of the
       slicers' first decisions and read 0.6 ns of settling.
     - The one-code transient waits 30 ns before its first step.
   * - vref
     - With a candidate ladder of 12 kohm units, 8u and 16u drivers and a
       4 pF plate, the one-code transient at fast stopped at 49.4 ns on a
       time step too small at node c0, and the measurement found no final
       span.
     - The ladder as built runs at every corner. A recurrence stops the post
       on the missing span, so it fails the run.

   * - strobe
     - Holding each code for one strobe period, the bench timed edges that
       still left through the old tap after a code step, and read step_max_ps
       of 80, 92 and 26 ps, fine spans of 0.63 to 2.15 stages and a
       non-monotonic line at every corner.
     - One transient up and one down; each code is held two periods, or
       three where it moves the entry, and an edge is timed only when it
       reached the line after the old entry node stayed high and the new one
       had opened.
   * - strobe
     - In the upward run at slow (holds of two periods, commit ef8f8c9) the
       first rising edge 277 ps after the fine jump from code 40 to 47 ran
       38 ps early, and the first edges within 500 ps of a fine code change
       ran up to 80 ps early at slow and 56 ps at typical. Seam steps of 24
       to 27 ps came from them.
     - The first timed edge reaches the line at least 500 ps after the
       latching edge.
   * - strobe
     - In the downward run at slow (same commit) the old entry let go up to
       1.1 ns and the new one opened up to 1.3 ns after the latching edge, so
       a hold of two periods left one edge or none to time.
     - Codes that move the entry are held three periods.
   * - strobe
     - A lost out edge at the upward step from code 63 to 64 at slow stopped
       the bench ("delay jumps at 47.22 ns"), so no row got a figure.
     - The pairing of pad and out edges moves past a lost or added edge and
       counts it in the glitch row; a hold with a runt or a lost edge gives
       no timed edge, since a runt can latch a code that out no longer shows.
   * - strobe
     - The bench costs far more than 300 CPU s a corner: 15 ns of the full
       strobe deck (dly_line, dqs_rx, two slicers, des8 and the code
       buffers) took 80.8 CPU s at slow, 5,809 iterations, and the two runs
       hold 382 ns. The bench took 1,835 CPU s at slow and 2,662 at fast
       (commit 17e199a) and 2,431 at typical (commit 5e5f7f3, the same bench
       and cells).
     - Open. A 50 ps time step limit in place of 20 ps gave 87.4 CPU s (more
       rejected steps); option bypass=1 gave 85.2 CPU s at the same
       iteration count; the slicers replaced by 40 fF gave 71.3 CPU s and
       des8 and the slicers replaced gave 47.7 CPU s, but the slicers load
       out as in the lane and des8 counts the edges of the glitch row, so
       neither is used.
   * - dqs_rx
     - The transient ran to 5 ns, 1.5 ns past the last edge timed (out's
       fourth rise at 3.40 ns at typical and 3.47 ns at slow): 106 CPU s at
       typical and 86 at slow (commit d54a533).
     - The run stops at 4 ns at the same 2 ps step: 80 and 73 CPU s, every
       figure unchanged (commit 77913af).
   * - strobe
     - Of des8's 288 MOS the strobe bench needs only those that load out and
       outb and make rx_clk250; the capture and retiming latches add device
       evaluations at every time point. 20 ns of the upward run at typical
       took 110.0 CPU s with the whole des8 and 94.9 CPU s with a first
       version of its clock path, run side by side.
     - The deck holds des8_clock, des8's own netlist without its eight
       capture and four retiming latches (144 MOS kept), whose input gate
       charge stays as capacitors. The bench took 1,424.2, 1,834.9 and
       2,186.2 CPU s at slow, typical and fast (commits 19ad0ef and 675456b,
       the same deck) against 1,942.4, 2,558.7 and 2,883.8 in the CI run of
       commit bb0b628, 27, 28 and 24 % less. Every count held, the slow
       corner's lost edge included, and the delays moved by at most 0.71,
       1.49 and 0.74 ps (mean 0.16, 0.23 and 0.14 ps).
   * - strobe
     - Against the whole des8, out and outb edges of that run moved by a
       median of 0.27 ps but up to 3.6 ps, growing with the code, where the
       0.5 ps asked of a bench reduction was expected.
     - The spread is the simulator's: the same deck with the whole des8 and
       a time step limit of 19.99 ps in place of 20 ps moved out edges by up
       to 1.5 ps over 20 ns at codes 255 to 248, and by up to 3.1 ps (median
       0.26 ps) over the whole upward run at typical, where its seam steps
       moved by 0.23 and 0.25 ps; a second run with the same limit repeats
       every edge exactly. The bench with des8_clock
       and the 19.99 ps limit moved the delays by up to 0.88 ps (mean
       0.20 ps) and the figures by up to 0.44 ps from the same bench at
       20 ps, and took 2,092.6 CPU s against 1,834.9. Edges are compared by
       the figures and the delays table they give.
   * - strobe
     - des8_clock without its nine window gates as well, their input gate
       charge left on the counter and clock lines, took 1,699.4 CPU s at
       typical, but moved every rx_clk250 edge by a median of 3.3 ps and up
       to 7.2 ps, far outside the time step spread.
     - Not used: the windows stay, so the counter sees its real load.
   * - strobe
     - Entry holds sized from each corner's release (805 ps at most at
       typical, 578 ps at fast) could be two periods instead of three. The
       analysis of the CI run of commit bb0b628, with each entry hold's
       timed edges cut to those a two-period hold leaves, moved the delays
       by up to 0.82 ps at typical, and at fast the smallest seam step went
       from 0.20 to -0.49 ps, so the line read non-monotonic.
     - Entry holds stay three periods at every corner: the later edges of a
       hold still move by up to 0.8 ps.
   * - strobe
     - The upward run's tail of 8 ns is twice the slow corner's delay of
       code 255. The same analysis with the tail cut to twice the corner's
       own delay (6 ns at typical, 4.5 ns at fast) moved range_ps by 0.11
       and 0.13 ps and no count, and saves 2 and 3.5 ns of the 382 ns run.
     - Not used: under 1 % of the bench, less than the spread of CPU time
       between runs on the shared machine.
   * - strobe
     - At fast the smallest seam step read 0.20 ps in the CI run of commit
       bb0b628 and 0.62 ps with des8_clock (commit 19ad0ef), less than the
       spread of a single edge from the time step alone, so the monotonic
       row at fast rests on a step that the simulator cannot resolve.
     - Open: a seam step that small is the line's; the bench reports it as
       seam_step_min_ps at every corner.
   * - strobe
     - The bench for the tapped line steps every code up and down in one
       transient of about 525 ns (518 states), the code from eight kit
       flip-flops clocked by out through a kit buffer. On the tapped line of
       commit d0ac86c it took 872, 807 and 945 CPU s at typical, slow and
       fast (1,021 MOS, 150,000 to 178,000 Newton iterations, about 38,500
       time points) against the 360 s allowed, and 1,006, 923 and 1,091 s
       on the final tapped line (merge 1b5b6c1). Its one run at ss, 0 C and
       1.14 V on the line of commit d0ac86c (crossed configuration, corner
       slow_cold) lost no edge but timed no seam: 506 of 511 holds had no
       settled edge and 1,020 edges disagreed with the flip-flops' code,
       909 CPU s. XSPICE sources cut ngspice's
       trtol to 1; xtrtol=7 gave 1.6 times fewer CPU seconds and moved edges
       by about 4 ps in a 30 ns trial. bypass=1 gave no gain, reltol=2e-3
       7 % with 2.4 ps shifts, a 50 ps step limit 10 % with 11 to 22 ps
       shifts, gear was slower (strobe bench at merge 6726694, schematic).
     - Open. The eight flip-flops (272 MOS) and des8's clock path (144 MOS)
       are required; the line's own 498 MOS and its always-running chain are
       the rest. Not merged with the tapped line.
   * - ser8
     - A d1r change while the dividers were still in reset counted as a
       retiming margin of 275 ps.
     - Margins count from the first tx_clk250 rising edge.
   * - divider
     - Figures echoed as clk_div2.NAME, and then as divider.NAME, were not
       read by the sign-off command from the divider deck, although the same
       lines were read from a small test deck.
     - The deck prints its figures without the bench name.
   * - divider
     - alterparam and reset read the whole deck again before each of the
       eight phases, about one CPU second each: 68 CPU s at typical
       (commit d54a533), run side by side with the fix below.
     - The control section sets each release on the reset source's PWL
       vector: 59 CPU s, every phase line and figure unchanged at typical
       and slow (commit 7d05f78).
   * - des8
     - Window closings while the divider was held in reset were counted as
       captures and gave a false setup figure of 154 ps.
     - Only closings after the first rx_clk250 rising edge count.
   * - lane
     - The first three-corner run stopped at the bench's 30 minute limit. The
       lane takes about 40 CPU seconds a simulated nanosecond (about 20 a
       bit) with the strobe path switching, against one a bit in the plan.
     - The bench limit was raised to 100 minutes. The transistor count
       (about 2,600 MOS, mostly the strobe path, des8 and the static Vref and
       tap-select trees) is listed as pending.
   * - lane
     - The slicer-input bits were matched against the whole sent stream,
       whose first bytes leave ser8 while its pipeline fills, so more than
       5 % mismatched and the eye analysis stopped at every corner.
     - The match starts at the first marker word.
   * - lane
     - The sign-off netlister reads the kit's cparasitic conditional block as
       two capacitors and does not resolve Rparasitic.
     - Estimated wire loads are plain R and C elements; listed as a tool row.
   * - lane
     - The sparse solver spent most of the first five minutes on the
       operating point.
     - The lane deck uses KLU; its operating point was checked at slow and
       fast.
   * - lane
     - The word comparison matched each valid word with the sent line word
       at one latency, so an idle word delivered as data matched the sent
       idle word. A stream with one such word read 0 errors in 160 bits.
     - The valid words are compared, in order, with the core's data words.
       A missing, extra or control word costs 16 errors, and the bit count
       is the full data count (16 errors in 144 bits on that stream).
   * - lane
     - The eye width was one UI less the spread of the crossings, so a bit
       that never reached Vref made no crossing. A PRBS7 case with a lone 1
       stopping at 0.80 V under a 0.91 V Vref read 0.934 UI.
     - The width is the widest span of phases at which every sent 1 lies
       above Vref and every sent 0 below it (0 UI on that case).
   * - lane
     - The slicer clock offsets from the eye centre were folded into half a
       UI and averaged, so instants split across the eye edge (240 to 249 ps
       either side) averaged to 0 ps, the eye centre itself.
     - A circular mean (250 ps on that case).
   * - lane
     - The aggressor sources started their edges off the bench clock's
       corners, and ngspice cuts its step after every PWL corner. The first
       20 ns at tt took 11,117 transient iterations, against 9,834 with both
       aggressors quiet.
     - The clock, reset, word and aggressor sources share one 60 ps ramp and
       start their edges on clock edges only (10,039 iterations).
   * - lane
     - With the preamplified slicer and the des_ff deserialiser, the lane at
       tt lost 3 of 128 bits, each a 1 taken by the rising-edge slicer, with
       an open slicer-input eye (571 mV, 0.885 UI). The comparator does not
       hold its decision while its clock is high: when the next bit reverses
       the preamplifier output 250 ps after the edge, on and op swap before
       the clock falls and d_rise changes 500 to 550 ps after the edge, just
       before des8 takes it about 630 ps after the edge.
     - Open. The slicer must hold its first decision until its clock falls.
   * - lane
     - With the codes taken from training on the model, the lane bench at tt
       stopped in its own characterisation: both slicers' aperture searches
       ended at +80 ps, the end of their span, because each decision took the
       data step at every trial instant. The slicers' decisions follow the
       data while their clocks are high (the row above), so no decision
       instant can be found.
     - Open. The bench stops rather than run the lane at hand-set codes; it
       runs once the slicer holds its decision.
   * - lane
     - Codes trained on the stored typical parameter set, which was
       characterised on the cells before the strobe line and slicer rework
       and holds no ZQ part, ran the lane at 32, 32, 28 and 103 with 0 errors
       in 128 bits. The slicer clocks crossed 153 ps (rising) and 132 ps
       (falling) before the transistor eye centre, while the model put its
       decisions 24 and 31 ps after its own; the model eye was 1.2 % lower
       and 10.8 % narrower than the transistor eye.
     - The lane bench characterises the blocks in its own run, on the cells
       it simulates, and never takes a stored parameter set.
   * - lane
     - The transistor lane deck took about 45 CPU minutes a corner with
       2,719 PSP103 instances (L1 of the design review of the first lane),
       against 15 aimed at. Every device is evaluated at every Newton
       iteration, and the time step stays near the 10 ps maximum (115.7 ns
       in 14,386 accepted points at typical in the CI run of commit
       bb0b628), so the cost follows devices times simulated time.
     - Open after these attempts. Fewer devices: the Vref ladder as an R-2R
       of 24 MOS (296 before), des8 of 288 MOS (636 before) and driver and
       termination legs of fewer cells, 2,225 MOS in all, gave 24 to 27 CPU
       minutes at commit 07b9373 and 28 to 32 under CI's load (commit
       bb0b628). The bench sources' corners on the clock edges gave 9 %
       fewer iterations over the first 20 ns (row above). A 25 ps maximum
       step saved 14 % of the iterations (L1) and is not used, since a
       20 ps step moved the characterised line delays by up to 29 ps
       (characterisation rows). dly_line (570 MOS) and the forwarded
       strobe's transmit side (two drv_array, two ser_hrmux and two
       odt_array, 652 MOS) are now the largest parts.
   * - datasheet
     - The README's row table left slicer_offset blank at every corner:
       values.csv gives its place as "tt, sigma of 20 samples", which was
       read as a corner named "tt,".
     - The corner is the first word of the place without its comma
       (tests/test_datasheet.py, corner of every place).
   * - CI
     - The CI run of commit bb0b628 took 541.8 CPU minutes and 7,209 s of
       wall time on this 8-core machine, against about 200 CPU minutes and
       30 minutes aimed at, and would need about 270 minutes on two cores.
       The strobe bench's typical run started 43 minutes in, after the
       smaller benches, and ended last, 86 minutes in, before the faults.
     - Open after these attempts, in the CI run of commit ad1d472: the
       characterisation's sampling run on the link's replayed far end, the
       strobe bench on des8's clock path, the slicer offset on its own
       deck, shorter zq, dqs_rx and divider runs (rows of those benches),
       and the strobe rows first among the own rows, so that the strobe
       bench's typical run started 25 minutes in. That run took 384.1 CPU
       minutes and 4,738 s; lane (128.7), strobe (86.9), model (59.2) and
       the Vref fault (56.8) remain, bound by the line and the lane deck
       (lane and characterisation rows).
   * - channel
     - A driven port's voltage holds the incident and the reflected wave.
     - One is subtracted to get S11.
   * - channel
     - A complex least-squares fit of the dielectric branches ignored the
       small loss term.
     - The branches are fitted to the loss alone and the real part is
       restored at 1 GHz.

3 Logic
-------

Each failure below was met in the gear bench, the scan bench or the logic
bench closed around the model, or in the tools that read the logic. The
entry gives the cause and the fix.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Block
     - Cause
     - Fix
   * - rx_gear
     - The first idle word after the marker run was taken as the start of
       data, so idle words between the markers and the data, or a core
       pause between runs, were delivered as data (0x5A3C reached the core
       in the idle-gap gear cases).
     - Every data run opens with the start word 0xA5C3, which differs from
       the idle pattern and every rotation of the marker; rx_gear waits for
       it after the markers and after every run, and a run once opened is
       always completed by tx_gear.
   * - tx_gear
     - The training pattern and the core's words shared one input, chosen by
       the mode. On the cycle the trainer left pattern mode, ready was still
       high and one core word was sent as pattern, so the first word after
       alignment was lost.
     - The pattern has its own input and its own ready, both chosen by the
       registered word plan.
   * - scan
     - The strobe code of a coarse point was the tap itself. A crossing
       narrower than a tap (fast corner) fell between taps in some rows, and
       two eyes one UI apart merged into one rectangle.
     - Odd Vref rows sample each tap half a tap later, so every rectangle
       two rows high sees the crossing.
   * - scan
     - The spacing of the eyes was read from the best rectangle's rows, where
       noise at the ends of the Vref range had cut the neighbouring eyes, so
       the codes per UI fell back to the default at the fast corner.
     - The spacing is read from the two middle rows of the rectangle.
   * - probe
     - With the probe at 0.27 UI (69/256) the drift case at the typical
       corner ended with 0.199 UI of timing margin, because 32 bits of idle
       pattern show errors only once the model's worst patterns have closed
       the eye further.
     - The probe distance is 80/256 UI. The drift case ends at 0.240 UI, and
       10^6-bit drift runs on the synthetic parameter sets keep at least
       0.22 UI at every corner.
   * - scan
     - On the typical parameter set at 0 C (the start of the drift run), the
       crossings at Vref codes 0 to 15 fell between the coarse samples at
       8 x tap and 8 x tap + 4, so those rows were open at every tap. The
       best rectangle was those 16 rows across all 32 taps, its middle rows
       showed no full eye, and the scan fell back to 72 codes a UI against
       the line's 56; it trained Vref code 7 and strobe code 115 against an
       eye centre near code 142, and the drift run kept 0.037 UI.
     - The codes per UI come first, from the row pair (even row and the odd
       row above it) with the most crossings among the pairs whose full runs
       agree within two taps. A run longer than one UI plus a tap is no eye,
       in the rectangle search and in the eye choice. The same run trains
       strobe code 145 at 56 codes a UI and keeps 0.254 UI.
   * - scan
     - Yosys stopped at the reset loop of the 4096-entry map (unroll limit).
     - The map has no reset; every entry that a search reads is written by
       the same scan first.
   * - scan, probe
     - One core command and answer for every scan point cost about 15 words a
       point through four synchronisers.
     - A command asks for a row of points; the probe walks and counts them
       in turn and answers each (about 10 words a point).
   * - probe
     - With the supply jitter derived from 20 mV peak-to-peak on VDD (86.8
       ps at the trained strobe code 108 at slow), the probe at 80/256 UI
       saw idle-word errors only once the early side had fallen to about
       0.18 UI, and the slow drift run ended at 0.171 UI (model bench at
       commit 8acf3fd, model). Taking the earliest centre with headroom
       alone gave 0.176 UI (strobe code 68, 66.9 ps). The earliest eye from
       tap 1 gave 0.187 UI, and a probe of 96/256 UI with the old centre
       0.217 UI (drift runs on the stored parameter sets, model).
     - The probe distance is 96/256 UI, adding half the supply window at
       slow to its guards, and the headroom below the centre 204/256 UI.
       With the earliest centre the drift runs on the stored parameter sets
       keep 0.216, 0.324 and 0.334 UI at slow, typical and fast, with no
       error in over 10^6 bits (model).

4 Logic benches
---------------

The failures below were in the logic benches and their harness.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Bench
     - Cause
     - Fix
   * - logic
     - Icarus spent 0.7 ms a byte cycle on loops in combinational blocks (the
       PRBS checker's mismatch count, the marker windows, the run lengths
       computed on every clock).
     - Whole-word expressions, generated comparators and a stage enable
       (0.12 ms).
   * - logic
     - Python clocks and six port reads a cycle cost more than the logic's
       own simulation.
     - The bench top runs the clocks and packs the lane and core ports into
       one vector each.
   * - logic
     - The model built a decision table for every Vref code of the scan, 19
       ms each.
     - The harness shares one table between the Vref codes of a strobe
       code and sets each code's threshold.
   * - logic
     - cocotb's result count counts skipped cases as cases.
     - The bench counts its own results and leaves skipped cases out.
   * - logic
     - The comparator offset cases read the lane's random source by a name
       the model does not have, so both ended in an exception at the first
       ZQ decision.
     - The offset comparator draws from the lane's own random source.
   * - logic
     - The drift case at the typical corner ends with no move of the centre.
       Its fifth-length ramp (0 to 22 C) moves the eye about 4 codes, and the
       right probe, 18 codes after the trained strobe code 144, sees errors
       only from about 22 C: in the model the idle pattern shows none at code
       166 at 0 C and none at code 160 but 22 % at code 162 at 22 C. The case
       has no bit error in 200,544 bits and ends at 0.264 UI.
     - The case is unchanged and stands as a listed miss of the logic bench
       with this cause. The case recentring_under_full_drift runs the whole
       ramps (0 to 110 C, VDDQ 1.2 to 1.14 V) over 10^6 bits under
       Verilator: it trains code 144, moves the centre 25 times to code
       119, has no bit error in 1,000,544 bits and keeps 0.301 UI. On the
       parameter set characterised at the typical corner with the settled
       edge timing, the fifth-length case moves the centre and passes (logic
       bench run of the merged logic and model work), so its entry left the
       list of misses.
   * - logic
     - The alignment case counted words that the core sent before the
       marker run, which are lost by design when the lane changes.
     - The core's stream starts on the entry into normal operation.
   * - logic
     - Once training takes the earliest eye with headroom (strobe code 67 at
       0 C on the typical parameter set, 57 codes a UI), the fifth-length
       drift case (0 to 22 C) moves the eye about 0.08 UI, and the right
       probe, 0.32 UI past the centre, sees no idle-word error, so none of
       its 12 passes moves the centre and the case's move check fails, with
       no bit error (logic bench at commit f80e87a, model).
     - The case was listed as a miss with this cause until the probe
       distance rose to 96/256 UI (section 3); with it the case moves the
       centre and passes, and its entry left the list (logic bench run of
       the merged logic and model work, 35 cases, no failure).

5 Model and characterisation
----------------------------

The failures below were met while building the bit-by-bit model and the
characterisation runs that feed it, at the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Part
     - Cause
     - Fix
   * - model
     - Evaluating every edge response with numpy for each cycle took about
       0.8 ms a 250 MHz cycle, over 100 s for the 10^6-bit drift run.
     - Each set of codes keeps tables of the slicer input over the bit
       patterns in reach of its sampling phase, with their time slopes for
       jitter (about 80 us a cycle).
   * - model
     - The parameter file refused a Vref table that does not rise, so the
       swapped-supply Vref fault would have stopped the run instead of
       moving the drift margins.
     - The table is taken as characterised; training shows the fault.
   * - levels
     - An operating point for each of the 64 codes took about 0.3 s each.
     - Behavioural code bits follow a swept DC level, so one dc sweep
       covers the 64 codes (43 s to 14 s).
   * - slicer
     - Bisection vectors made after the first transient lived in its plot
       and were lost, so the loop read undefined values.
     - Every loop vector is made before the first analysis.
   * - strobe
     - Stepping the strobe code by one coarse tap a cycle on the present
       dly_line gave pin delays that moved by 37 to 140 ps a tap and
       dropped whole pulses, because the select lines take about 1.5 ns to
       settle after a change of several code bits.
     - Each code is held three cycles and only pin edges 1.5 ns after the
       change are used. The falling-edge slicer's instants come from the
       anchor runs, which hold each code longer.
   * - strobe
     - With each code held two cycles, the slow corner's longer register
       delay left the last pin edge of a hold within 1.5 ns of the change
       for 13 of the 39 codes walked, so the stepping run found no settled
       edge there.
     - Three cycles a code.
   * - sampling
     - Decisions whose data crossing lay within 0.6 ps of the instant went
       either way from cycle to cycle, so the bracket of the decisions did
       not close at code 128 (typical).
     - The instant is fitted to the gap with the fewest decisions on the
       wrong side, one allowed, measured from each pin edge.
   * - strobe
     - The near-end crossing of the strobe pair trails its slot by about
       620 ps at typical, so taking the slot it lands in gave the wrong
       slot.
     - The slot is the latest one of the edge's parity before the crossing.
   * - strobe
     - At the slow corner the first strobe edge out of a delay line that
       had stood still left 12 ps later than the settled ones, so code 0
       at the start of the walk disagreed with code 0 at its end.
     - The first edge fixes only the whole cycles of the delay; its value
       comes from the settled edges.
   * - sampling
     - Sliding each edge of the bench strobe onto its own slicer's data
       crossing left the strobe high for about 360 ps a cycle at the slow
       corner, and the delay line's pin delays then moved by 15 to 29 ps
       from those of the stepping run, which had a 50 % strobe.
     - The strobe keeps a 50 % duty cycle and the data moves: the edges of
       ser_hrmux's bench clock are placed for each cycle's slide.
   * - slicer
     - At the fast corner both slicers' offsets lay beyond the 8 mV either
       side that the bisection searched.
     - The search spans 16 mV either side in eight steps (0.125 mV).
   * - strobe
     - On the merged entered delay line at typical, the stepping run stopped
       with a coarse tap that added no delay. A strobe edge takes the code
       it enters the line with, and the last pin edge of each three-cycle
       hold had entered under the code before, for every code whose delay
       is over about 2.3 ns, so the fine steps read 52 and 9 ps where they
       are about 10 ps.
     - Each strobe edge is paired with its own pin edge and timed under the
       code in the latches when it entered, leaving out edges within 550 ps
       of the code passing the latch, while the old entry lets go. Fine
       steps then read 8.4 to 11.5 ps and every tap 70.8 to 72.1 ps, with
       at most 1.5 ps between edges of one code. Holds are two cycles, and
       five for the first code of the walk, after which the pins stand
       still for the added delay. The drift runs take the same pairing.
   * - slicer
     - With the preamplified slicer, the decision instant lay beyond the
       80 ps, then beyond the 160 ps, searched after the clock pin at
       typical. The comparator's input pair stays on while its clock is
       high, so a reversal of the data about 290 ps after the edge still
       turns the decision that des8 takes.
     - The search spans 320 ps either side, and the aperture step is half
       the characterised swing (288 mV at typical) in place of 100 mV, so
       the overdrive after the crossing is the lane's.
   * - slicer
     - At fast, the falling-edge slicer's decision lay beyond 320 ps after
       its clock pin (the rising-edge slicer's at 311 ps).
     - The search runs from 160 ps before to 480 ps after the clock pin,
       which keeps each aperture step clear of the other slicer's.
   * - drift
     - At fast, after the sampling run had passed, the 110 C drift run
       stopped because the strobe edges timed at code 24 differed by over
       2 ps: 565.6, 565.9 and 570.6 ps. The 570.6 ps edge entered the line
       64 ps before code 232 passed the latches and left 4.9 ps late, and
       the pairing kept every edge that entered before the pass.
     - Each drift code is held by DC sources through a transient of its
       own, so no code passes the latches during a drift run. The first
       edge, out of a line that stood still, fixes only the whole cycles of
       the delay; the two after it are timed.
   * - sampling
     - With the slicer deciding about 300 ps after its clock pin, the
       sampling run paired each pin edge with the data crossing nearest the
       pin, found none within 0.4 UI and stopped at code 24 (typical).
       Paired instead with the crossing nearest the slicer run's instant,
       the slide of 24 ps either side missed the instant at code 128, which
       lay over 22 ps after the prediction.
     - Crossings are paired with the pin edge plus the slicer run's
       instant, and the slide spans 56 ps either side in 8 ps steps.
   * - strobe
     - On the present line the slow stepping run stopped: code 64 gave
       1494.1 and 1496.3 ps, and codes 112, 208 and 216 gave edges up to
       100 ps apart. Edges that entered within 120 ps before the next code
       passed left up to a whole tap early (61 ps at code 208). A latch node
       of dly_line takes up to two low phases of out to cross at slow and
       falls back between them, so a pass read at the pins, or at one
       crossing of the latch node, is not where the entry moves.
     - An edge is timed only where every latch node (store0 to store7, c3
       to c6 in Gray) holds one code at a full level from 550 ps before the
       edge to 250 ps after it, in the walk and in the sampling run. A code
       the walk leaves without such an edge is timed in a transient of its
       own with the code held by DC sources.
   * - strobe
     - The logic's register of eight kit flip-flops that fed the code to the
       line cost about a quarter of the devices of the stepping run.
     - The line's own latches retime the code, so the bench drives the code
       pins from bench levels through kit buffers. At typical the walked
       delays moved by at most 0.54 ps (code 8) against the run with the
       register.
   * - sampling
     - With the slide narrowed to 40 ps either side, the slow sampling run
       stopped: the slide at code 128 did not cross the rising-edge
       slicer's decision cleanly. The schedule started the slide about
       1.4 ns after code 128 reached the pins, within the two low phases of
       out that the latch can take at slow; the first slide edges gave no
       settled point, and the rest lay 26 to 88 ps after the pin edge, all
       on one side of the instant.
     - The slide spans 56 ps either side again, and a later anchor's slide
       starts only once its strobe edges enter two strobe periods and the
       entry guard (2.55 ns) after the code change.
   * - strobe
     - A maximum time step of 20 ps in place of 10 ps halved the stepping
       run's CPU time at typical (274 s against 556 s with the register),
       but moved the walked delays by 4.6 ps at code 0 up to 29 ps at code
       250, and the spread of one code's edges to 1.3 ps.
     - Rejected: the runs keep the 10 ps maximum step.
   * - characterisation
     - The characterisation took 1,901 CPU s at typical against about 480
       (stepping 556, sampling 555, drift 525). Three attempts were run. The
       stepping run without the code register, the drift runs as a data run
       and held-code strobe runs, and levels and Vref joined at each drift
       condition took 1,296 s at typical, 1,258 s at slow and 1,207 s at
       fast; at typical the sampling and strobe figures moved by at most
       0.7 ps against the run before, and the drift sensitivities by 1.7 ps.
       A slide of 40 ps either side took 1,294 s at fast but missed the
       instant at slow. A 20 ps maximum time step halved the stepping run
       but moved its delays by up to 29 ps.
     - Open at 1,207 to 1,296 CPU s a run. The walk (317 to 343 s) and the
       sampling run (329 to 382 s) remain the largest parts; at slow the
       held runs of the codes the walk leaves unsettled add 141 s.
   * - drift
     - The model bench at typical ended with a timing margin of 0.037 UI
       against 0.2 UI, with no errors in 1.06 x 10^6 bits and a voltage
       margin of 72.8 mV. Training left strobe code 115 and Vref code 7,
       about 220 ps from the eye centre, with the default of 72 codes a UI
       in use; the characterised line gives 56 codes a UI, with eye centres
       near codes 30, 84, 140 and 196.
     - The scan measures codes a UI from the crossings of its row pairs
       (logic section). The model bench then kept 0.270 UI and 199.6 mV at
       typical (commit 094a65b), 0.223 UI and 170.6 mV at slow and 0.266 UI
       and 217.6 mV at fast (commit 2fb30f3), with no error in over 10^6
       bits at each, from `signoff sim` runs of the model bench.
   * - slicer
     - With the Vref ladder's supply ends swapped (the Vref fault), the
       model bench stopped in characterisation: "the slide at code 24 did
       not cross the fall slicer's decision cleanly" (commit 07b9373). The
       slicers were timed on the ladder at its code nearest the middle of
       the swing, which the fault leaves at 0.41 VDDQ, so their decision
       instants were found at a common mode the lane never sees and the
       slide runs missed them.
     - The slicers are timed on a bench Vref in the middle of the swing
       behind the ladder's source impedance, as the timing runs are. Under
       the fault the bench then runs to the end: the scan finds no open
       point and the drift run keeps -568.6 mV of voltage margin with every
       bit in error (commit 094a65b), so drift_voltage_margin fails.
   * - model
     - In the same run the timing margin read -249 UI. With the sampling
       point outside every eye, the margin took the edge slope at the
       sampling point itself, where the level is flat, so the noise term
       had no bound.
     - Outside the eye both timing margins are the distance to the nearest
       open phase, or one UI where none is open, less the jitter tail
       (tests/test_model.py, the margins outside the eye). The row still
       fails on the voltage margin under the fault.
   * - sampling
     - The sampling run simulated the transmit side again: ser_hrmux,
       drv_array and the clock buffer (a fifth of its transistors), the
       channel's ladder and five pads. It took 332 CPU s at typical
       (commit d54a533, machine under load).
     - The run takes its data from the link run's far end. The link run
       saves the channel's far-end current through a zero-volt probe, and a
       behavioural pwl of time in the sampling run replays the open-circuit
       1010 waveform, v(far) plus R times that current, behind R, the
       driver's and line's DC resistance, into the far pad, termination and
       both slicers. On the same schedule the run took 229 CPU s, also
       under load. The
       fitted instants moved by -1.8 to +5.2 ps, inside the 8 ps gaps of
       the fit, and the brackets of both runs overlap at every code. Slid
       in 1 ps steps about the instants, the replay put the rising-edge
       slicer at -13.98, -13.91 and -13.91 ps after its clock pin at
       codes 24, 128 and 232, and three runs of the transistor data path
       at -13.74 to -14.88, -13.11 to -14.01 and -13.35 to -14.32 ps, a
       spread of up to 1.1 ps between schedules. The falling-edge slicer
       lay at -2.02, -2.86 and -2.91 ps on the replay and at -3.08, -2.54
       and -3.14 ps on the transistor data path. The pin delays of the
       sampling run moved by -0.15 to +0.93 ps.
   * - sampling
     - In the sampling run the transistor data path's crossings lay about
       33 ps later (rising) and 17 ps earlier (falling) than the link
       run's edges superposed on the same data clock, and tens of ps off
       in the cycles after each code change, where the clock's spacing
       steps. With the slicer run's error this was most of the miss that
       the slide of 56 ps either side had to cover.
     - On the replayed far end each crossing lies where the schedule puts
       it. The slide spans 48 ps either side in 8 ps steps; at commit
       20742fe the instants lay within 12 ps of the prediction for the
       rising-edge slicer and within 21 ps for the falling-edge slicer, at
       all three corners.
   * - sampling
     - Each later anchor code waited for the last slide edge of the code
       before to leave the line (its whole delay plus 0.3 ns), and every
       code was held three cycles at offset 0 before its slide.
     - A strobe edge takes the code it enters the line with, so the next
       code changes 0.35 ns after the last slide cycle's falling edge
       enters (pass guard 0.25 ns and 0.1 ns), and the slide starts with
       the first edge that enters 2.55 ns after the change.
   * - strobe
     - The walk spent three cycles at code 0 before the first jump and three
       after the last hold, and each held run lasted 0.6 ns beyond its last
       edge's entry and delay.
     - Two cycles before and two after (the edge of the last hold still
       leaves at every corner), and 0.4 ns beyond. The delay table moved by
       at most 0.034 ps at typical, with the same eight codes (16, 104,
       112, 184, 208, 216, 232 and 240) held.
   * - strobe
     - A held-code run at code 232 with the bench strobe as a behavioural
       pwl of time in place of PWL sources took 1,210 time points against
       1,571 over 12 ns, but 38.2 CPU s against 39.9 s, and moved the
       delay by 0.35 ps.
     - Rejected: larger steps took more Newton iterations, and the strobe
       sources stay PWL.
   * - drift
     - The drift data run was not shortened: at its end the data crossings
       still move by 1 to 3 ps a cycle (typical at 110 C: rising 815.9,
       812.5, 809.1 and 807.2 ps after the slot), which follows the bench
       Vref behind 4 kohm and 2 pF (8 ns).
     - Open: the run keeps 12 slots. A settled crossing needs a Vref that
       starts at its own level.
   * - strobe
     - The insertion run was not shortened either: its last edges still
       move by 1 to 3 ps a cycle (typical, rising 941.9, 936.5, 933.3 and
       932.4 ps; falling 928.2, 931.2, 933.9 and 935.0 ps).
     - Open: the run keeps six cycles.
   * - characterisation
     - After the replayed far end, the shorter slide schedule and the
       shorter walk and held runs (commit 20742fe), the decks took 996 CPU s
       at typical against 1,147 s at commit d54a533, both with the machine
       under load (sampling 170 against 332 s), and 1,119 s at slow and
       1,057 s at fast, against the 480 s aimed at. Loaded figures are
       rough: the same insertion deck took 45 s in one run and 60 s in the
       other. Three attempts were run besides the cuts kept: behavioural
       strobe sources (4 % off one held run, delay moved 0.35 ps, rejected),
       a shorter drift data run and a shorter insertion run (both left
       unsettled figures, not done).
     - Open at 996 to 1,119 CPU s a run under load. The walk (330 to 385 s)
       is now the largest part, then the sampling run (170 to 247 s), the
       drift strobe runs (134 to 180 s) and, at slow, the held runs of the
       codes the walk leaves unsettled (186 s). At typical the walk leaves
       eight codes unsettled: their latch nodes hold the new code at a full
       level only 1.15 to 1.37 ns after the change, against the 1.13 ns
       that a two-cycle hold allows, while the other codes settle within
       0.14 to 1.1 ns.
   * - characterisation
     - Characterisation was split by block (levels, Vref, link, slicer,
       strobe, drift) and its strobe part rewritten for the tapped line: one
       walk of 53 codes (every tap at fine 0 and the eight fine codes of
       taps 0, 15 and 31) read from the register's held nodes, and the
       insertion with the whole des8 as the load. On the tapped line of
       commit d0ac86c the walk left codes 152 and 184 without a settled edge
       (register fault of section 1), so no lane figure was made; levels
       5.2, Vref 0.4, link 26.9, slicer 7.3, walk 150.2 and its retry 90.8
       CPU s at typical (lane bench at merge a18976d, schematic).
     - Open. Not merged: the characterisation of this release still walks
       the entered line.
   * - characterisation
     - On the revised tapped line (merge 951bd1a of commit 8e82bb7) the walk
       stopped with code 40 giving delays 10.3 ps apart: an edge in the
       chain while the held tap bits change comes up to 11 ps early or late
       at odd taps, while changes of the port code or the fine bits move it
       by under 1 ps (lane bench, typical, schematic).
     - Each code is timed only by edges whose flight saw the held tap bits
       stand still (commit b4f75c9). The edges of one code then agree within
       0.96 ps and the fine steps agree across taps 0, 15 and 31 within
       1.06 ps. The lane bench at typical then met prbs (0 errors in 128
       bits), the eye, energy (5.49 pJ/bit) and model eye rows (0.60 and
       0.35 %), with the untracked delay at 1,776 ps at strobe code 119
       (logic without the earliest centre). Characterisation took 652 CPU s,
       the walk 407 s of it; a walk holding fine steps one state (commit
       37080f2) took 249 s alone and was not run through a lane. Not
       merged.
   * - characterisation
     - In the same lane run the slicer clocks came 16.6 ps (rising) and 21.9
       ps (falling) after the model's instants, against one fine step (8.3
       ps) plus 10 ps, so strobe_instant_fall read 13.6 ps. The strobe
       reaches the far pads 16 to 18 ps later in the lane than in the
       insertion deck, and the falling path from pad to pin is 4.2 ps
       longer than the skew at code 0 predicts.
     - Open. The insertion deck's strobe launch must reproduce the lane's
       (its bench clock has 50 ps edges against the lane's 60 ps), and the
       falling skew must be taken at the code in use.

6 Crossed corners
-----------------

`make crossed` ran each block's shortest bench once at the four crossed
corners that the specification's ranges allow: ss at 1.14 V and 0 C, ff at
1.14 V and 110 C, ss with bcs passives at 1.14 V and 110 C, and ff with wcs
passives at 1.26 V and 0 C. doc/crossed.rst lists every run and its rows:
the slicer and des8 benches ran at commit e98b875 and the others at
commit 7f43c57, whose blocks are the same; the strobe bench ran again at
commit d54a533 on its settled-edge bench. The failures below were met
there, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Block
     - Cause
     - Fix
   * - des8
     - At ss, 1.14 V and 0 C two bits of q0 read 1 for 0: window_m2 opened
       five latches and its enable pair was never fully on, so a retiming
       latch writing 0 stopped near its trip point and its keeper restored
       the old 1.
     - The retiming latches open on their own ungated window; the row
       des8_errors_cold runs the des8 bench at the slow corner at 0 C in CI.
   * - slicer
     - +5 and -5 mV resolve in 184 and 193 ps at ss and 0 C and in 188 and
       194 ps at ss with bcs passives, against 150 ps, as at the slow corner.
     - Open, as the slow corner's resolution rows (signoff/pending).
   * - dly_line
     - At ss, 1.14 V and 0 C the strobe bench stopped at 28.2 ns: an edge of
       out was lost or added while the code stepped. At ss with bcs passives
       the bench counted 2 glitches, with steps of 92 ps and fine spans of
       0.62 to 1.66 stages, as at slow. At ff with wcs passives the largest
       step is 26.6 ps, against 14.7 ps at ff with 1.14 V and 110 C.
     - Open: the old entry's late release, as at the slow corner
       (signoff/pending). The fine span is 1.51 stages at ff with wcs
       passives against 1.19 at ff with 1.14 V and 110 C.
   * - dly_line
     - The strobe bench that times settled edges ran again at the four
       crossed corners at commit d54a533 (doc/crossed.rst). At ff with
       1.14 V and 110 C and at ff with wcs passives every strobe row was
       met (largest step 11.3 ps, fine spans 1.05 to 1.09 stages at ff with
       1.14 V and 110 C). At ss with bcs passives the step (17.3 ps), range,
       monotonic flag and fine spans were met, and glitch_free (6), seams
       (29) and settled (2) missed as at the slow corner. At ss, 1.14 V and
       0 C the upward sweep lost more out edges at the step from code 63 to
       64 (57.2 ns) than the bench's pairing follows, so that run gave no
       figure.
     - Open: the group seam's select timing, as strobe_glitch_free at the
       slow corner (signoff/pending).
