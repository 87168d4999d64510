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
     - Yosys stopped at the reset loop of the 4096-entry map (unroll limit).
     - The map has no reset; every entry that a search reads is written by
       the same scan first.
   * - scan, probe
     - One core command and answer for every scan point cost about 15 words a
       point through four synchronisers.
     - A command asks for a row of points; the probe walks and counts them
       in turn and answers each (about 10 words a point).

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
     - The alignment case counted words that the core sent before the
       marker run, which are lost by design when the lane changes.
     - The core's stream starts on the entry into normal operation.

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
