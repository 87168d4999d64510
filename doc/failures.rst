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
   * - des8
     - The first latch deserialiser decoded its capture windows from the /4
       divider alone, so they closed 340 to 440 ps after the strobe edge at
       typical and left 158 ps of hold on d_rise, too little for the slow
       corner.
     - Each window is gated by its own strobe phase and closes 100 to 220 ps
       after the edge from fast to slow corner (at least 390 ps of setup and
       400 ps of hold at every corner).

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
   * - ser8
     - A d1r change while the dividers were still in reset counted as a
       retiming margin of 275 ps.
     - Margins count from the first tx_clk250 rising edge.
   * - divider
     - Figures echoed as clk_div2.NAME, and then as divider.NAME, were not
       read by the sign-off command from the divider deck, although the same
       lines were read from a small test deck.
     - The deck prints its figures without the bench name.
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
   * - channel
     - A driven port's voltage holds the incident and the reflected wave.
     - One is subtracted to get S11.
   * - channel
     - A complex least-squares fit of the dielectric branches ignored the
       small loss term.
     - The branches are fitted to the loss alone and the real part is
       restored at 1 GHz.
