.. ------------------------------------------------------------------------------
.. design_review.rst     review findings of the rotdq plan and their status
.. ------------------------------------------------------------------------------

rotdq design review
===================

1 Findings on the plan
----------------------

The plan was reviewed before design work by reviewers who had no part in it
and worked concrete cases through it. Each finding below carries its failing
case, its severity, the fix that is now in the plan, the test or run that
covers it and its status in this release. Severity is *high* where a binding
row fails and *medium* where a margin is lost.

The table lists the eleven findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Both inputs of the final half-rate mux change together 120 ps (typical)
       to 250 ps (slow) after a clock edge, inside the window of the input
       being passed, so the slot shrinks to 0.32 UI at slow.
     - high
     - ser_hrmux retimes d0 with a flop on the 1 GHz clock and d1 with a flop
       and a low-phase latch. The strobe replicas use the same cell.
     - ser8 deck (input margins), lane bench (TX eye width at the pad)
     - done
   * - R2
     - A run of 127 bits sent leaves at most 112 compared after the checker's
       lock and the bits still in flight.
     - high
     - The lane sends three marker words, an idle word and nine PRBS7 words
       (208 bits) after start-up and counts only the 144 bits it compares.
     - rows prbs_bits_typical and prbs_bits, comparison unit tests
     - done
   * - R3
     - Codes trained on a model without the strobe insertion delay sample up
       to 250 ps from the transistor eye centre.
     - high
     - The model uses the absolute sampling instant of each strobe code,
       found on transistors.
     - lane bench prints the sampling offset of each slicer from the eye
       centre; the model comparison comes with the model
     - open (model not built)
   * - R4
     - A self-synchronising checker locks at every word slip, so rotated
       words pass every PRBS row.
     - high
     - Scan and centre first, then align on the marker 0x00FF, whose 16
       rotations differ. Benches compare rx_gear words with tx_gear words at
       one latency.
     - lane bench (fixed-latency comparison), alignment unit tests at all 16
       offsets; the cocotb sweep of latency and strobe phase comes with the
       trainer
     - lane part done
   * - R5
     - Re-centring probes the only data strobe, and a one-word idle slot is
       too short for the walk out and back.
     - high
     - Idle bursts of 32 words every 1024, timed in the transmitter; the
       probe walks one code per strobe cycle inside a burst.
     - burst timing in the gear cocotb bench; the walk comes with the trainer
     - burst done, walk open
   * - R6
     - A fine span 15 ps short of the coarse stage gives a 22.5 ps seam step
       at slow.
     - high
     - The 8-step fine span lies between 0.84 and 1.14 coarse stages at every
       corner, aimed 5 % long.
     - strobe deck (signed seam steps)
     - block built, rows open
   * - R7
     - The pull-down calibration inherits the whole pull-up error, 10.2 to
       11.2 % against 10 %.
     - high
     - Mean of the straight and swapped trip codes, two pull-up slices, and a
       budget that carries the pull-up residue.
     - ZQ bench with 10 seeds at each corner and temperature end
     - open (zq_cal not built)
   * - R8
     - A synchronous reset never reaches the later stages of the divider
       chain, so the word clocks start at an unknown phase.
     - high
     - clk_div2 has an asynchronous clear.
     - clk_div2 deck, releasing the reset at eight clock phases
     - done
   * - R9
     - The eye budget assumed 600 mV of swing and equal edges.
     - medium
     - The budget is restated at the slow corner with the line resistance,
       the rising and falling crossing skew and the slicer offset difference.
     - lane bench prints the swing and both crossing times at Vref
     - lane part done
   * - R10
     - One supply for every termination counts the aggressors and the whole
       strobe pair.
     - high
     - Each counted group has its own supply source, the aggressors sit on an
       uncounted bench supply and the strobe path counts at 1/16.
     - lane bench prints the energy of each source; the run with the
       aggressors off has not been made
     - lane part done
   * - R11
     - Two planned faults could not be caught by the rows they aim at.
     - medium
     - The layout fault draws half of the 2u leg with the 1u leg's resistor,
       and training exits a scan with no open point.
     - each fault run against its row
     - open (faults not built)

2 Findings of the second review
-------------------------------

A second reading of the plan found the three cases below. Each was checked
against the design as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - At the fast corner a re-centring step from code 127 to 128 changes all
       five coarse select bits. They do not switch together, so the tap mux
       can pass tap 31 or tap 0 for a moment, 600 ps away, and a runt pulse on
       dqs_d advances the word clock in des8 by two bits.
     - high
     - Decode the tap first and register one-hot selects, clocked so that
       they switch while the adjacent taps agree. Step across every seam in
       both directions on transistors and count the des8 clock edges.
     - strobe deck stepping codes while running (with the strobe rows)
     - open; the lane holds its codes static, and the rule stands at the tap
       mux of dly_line
   * - S2
     - The core fills the pin, yet the link needs 32 idle words after every
       1024 with no ready or valid signal, and the burst was timed from a
       receive clock that the transmitter does not have.
     - high
     - tx_gear times the burst and drops ready for its 32 words, so the core
       holds its word. rx_gear counts from the idle word that follows the
       marker run after alignment and drives valid low for idle words.
     - gear cocotb bench with a continuously streaming core at four bit
       offsets and four receive clock periods
     - done
   * - S3
     - A re-centring probe at exactly 0.2 UI shows errors only once the edge
       is about 7 ps from it, so the margin at 1e-12 falls to 0.17 UI before
       the loop reacts.
     - medium
     - Probe at 0.2 UI plus guards for jitter, one code and the drift between
       bursts (about 0.27 UI), with codes per UI taken from the scan at each
       corner.
     - model bench under drift
     - open (trainer and model not built)
