.. ------------------------------------------------------------------------------
.. failures.rst     design failures met while building rotdq
.. ------------------------------------------------------------------------------

rotdq design failures
=====================

1 Circuits
----------

Each failure below was met in a block deck or the lane run, on the schematic
at the typical corner unless the entry names another. The entry gives the
cause and the fix.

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
     - Open. The eye is measured on the lane with these edges.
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
     - Open. A preamplifier or another latch is needed; the lane's overdrive
       is far above 5 mV.
   * - ser8
     - The kit clock buffer of the bench shortens the clock's high phase by
       10 to 16 ps, and a single 1 in a clock-high slot is 19 to 32 ps
       narrow. On a 1010 pattern the slower rise of y hides this.
     - Open. Equal rise and fall at y and a clean or corrected clock are
       needed.
   * - ser8
     - At slow the reset aperture of the first divider sat about 100 ps
       before the clock edge.
     - A kit buffer delays the first divider's clock.
   * - des8
     - The first flop sizing gave 295 ps clock to q at slow, about 90 ps of
       slack on the half-cycle retime path.
     - Larger clock inverters, transfer gate, slave NAND and output inverter
       (262 ps).

2 Benches and measurements
--------------------------

The failures below were in benches, not in circuits.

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
   * - drv_dc
     - A '>' in a control line redirects output, so the monotonic flag was
       wrong.
     - The comparison uses 'gt'.
   * - slicer
     - ngspice's compose read "0.05 -0.05" as a subtraction.
     - Negative values are written in parentheses.
   * - vref
     - Reading the deck again for each of the 64 codes took 3.5 minutes.
     - Each code bit's DC value is set directly (1.3 minutes).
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
   * - channel
     - A driven port's voltage holds the incident and the reflected wave.
     - One is subtracted to get S11.
   * - channel
     - A complex least-squares fit of the dielectric branches ignored the
       small loss term.
     - The branches are fitted to the loss alone and the real part is
       restored at 1 GHz.
