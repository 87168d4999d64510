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
     - the model bench's characterisation slides a data step across the
       slicer clock at three codes; the lane bench prints each slicer's
       offset from the eye centre
     - done: the model eye agrees with the transistor eye within 3.1 % and
       the slicer clocks lie -4.9 to +50.4 ps from the model's instants
       (lane bench runs at commit 07b9373, schematic)
   * - R4
     - A self-synchronising checker locks at every word slip, so rotated
       words pass every PRBS row.
     - high
     - Scan and centre first, then align on the marker 0x00FF, whose 16
       rotations differ. Benches compare rx_gear words with tx_gear words at
       one latency.
     - lane bench (fixed-latency comparison), logic bench alignment at all
       16 slips and four strobe phases
     - done
   * - R5
     - Re-centring probes the only data strobe, and a one-word idle slot is
       too short for the walk out and back.
     - high
     - Idle bursts of 32 words every 1024, timed in the transmitter; the
       probe walks one code per strobe cycle inside a burst.
     - burst timing in the gear bench; the drift case of the logic bench
       with a core that streams without pause
     - done: drift rows met at the three corners (model bench runs at
       commits 094a65b and 2fb30f3, schematic blocks)
   * - R6
     - A fine span 15 ps short of the coarse stage gives a 22.5 ps seam step
       at slow.
     - high
     - The 8-step fine span lies between 0.84 and 1.14 coarse stages at every
       corner, aimed 5 % long.
     - strobe bench (signed seam steps, fine span rows)
     - done: fine span 0.963 to 1.110 coarse stages, read on settled edges
       (strobe bench at commits 5e5f7f3 and 17e199a, schematic)
   * - R7
     - The pull-down calibration inherits the whole pull-up error, 10.2 to
       11.2 % against 10 %.
     - high
     - Mean of the straight and swapped trip codes, two pull-up slices, and a
       budget that carries the pull-up residue.
     - zq bench with 10 seeds at each corner and temperature end
     - done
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
       aggressors off moved the energy by 0.00085 pJ/bit (lane at tt,
       commit c7df2a1, schematic)
     - done
   * - R11
     - Two planned faults could not be caught by the rows they aim at.
     - medium
     - The layout fault draws half of the 2u leg with the 1u leg's resistor,
       and training exits a scan with no open point.
     - each fault run against its row; the logic bench's case with no open
       point
     - no-open-point case done; the Vref fault fails drift_voltage_margin
       (-568.6 mV, model bench on the patched copy at commit 094a65b) and
       the ZQ fault fails logic_failures (4 cases); layout fault open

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
     - strobe bench row strobe_glitch_free at every corner
     - open: 6 glitches at slow and at ss with bcs passives at the step
       from code 63 to 64, and at ss, 1.14 V and 0 C the bench loses the
       pairing there (strobe bench at commit 17e199a and `make crossed` at
       commit d54a533, schematic)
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
     - logic bench drift case; model bench under drift
     - done: codes per UI from the scan (56 at typical); drift rows met at
       the three corners (model bench runs at commits 094a65b and 2fb30f3)

3 Findings of the review of the first lane
------------------------------------------

The first lane was reviewed by reading its netlists, benches, logic and
measurement code and its waveforms, and by running its decks. The table lists
the thirteen findings of that review with their status in this release.
Figures in the fix and status columns come from the CI run of commit 89dac0b,
on the schematic, unless the cell names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - The lane took about 45 CPU minutes a corner: 2,719 PSP103 instances,
       28 ms of device evaluation a Newton iteration, about 555 iterations a
       simulated nanosecond.
     - high
     - Fewer evaluated devices (Vref ladder 24 MOS, des8 280 MOS, driver and
       termination legs of fewer cells), fewer source breakpoints and a
       shorter tail; no block taken off transistors and no tolerance eased.
     - lane bench prints lane.mos_count, lane.newton_iterations and
       lane.cpu_s
     - open: the lane deck takes 22 to 25 CPU minutes a corner (CI run of
       commit ad1d472, schematic)
   * - L2
     - The slicer did not resolve 5 mV within 500 ps at slow, and its offset
       sigma was about 5.1 mV against 4 mV.
     - high
     - Two static preamplifiers ahead of the clocked comparator.
     - slicer bench rows slicer_resolve_positive and slicer_resolve_negative;
       slicer_offset bench row slicer_offset
     - offset met (2.5 mV); resolution open at slow (189 and 197 ps, CI
       run of 89dac0b, schematic)
   * - L3
     - The pad fell in 47 ps and rose in 134 ps, and the array put 390 fF on
       the pad.
     - high
     - Legs of six (four) identical cells of their own weight; the off array
       now puts 197 fF on the pad.
     - drv_dc row driver_pad_capacitance, drv_edge figures; the extracted
       driver comes with its layout
     - schematic part done
   * - L4
     - A code change could pass a far tap of the delay line.
     - high
     - As S1.
     - strobe bench row strobe_glitch_free at every corner
     - open: 6 glitches at slow and at ss with bcs passives at the step
       from code 63 to 64, and at ss, 1.14 V and 0 C the bench loses the
       pairing there (strobe bench at commit 17e199a and `make crossed` at
       commit d54a533, schematic)
   * - L5
     - A lone 1 in a clock-high slot was 19 to 32 ps narrow.
     - medium
     - A duty loop in ser_hrmux on copies of its select.
     - ser8 bench rows ser8_lone_one_match and ser8_lone_zero_match at every
       corner
     - done
   * - L6
     - rx_gear took the first idle word as the delimiter and delivered
       further idle words as data.
     - high
     - rx_gear waits for the data run's start after the markers; gear cases
       with idle gaps and core pauses.
     - gear bench
     - done
   * - L7
     - The lane compared line words, not the words the core receives.
     - high
     - Valid words in order against the core's data words; a missing, extra
       or idle-as-data word counts 16 errors.
     - comparison unit cases, lane bench
     - done
   * - L8
     - The eye width ignored bits that never cross Vref.
     - high
     - Width taken from the sent bits, so a bit that never crosses Vref
       closes the eye.
     - eye width unit cases
     - done
   * - L9
     - The slicer clock offset wrapped at the edge of the eye.
     - medium
     - Circular mean of the offsets.
     - unit case of offsets that straddle half a UI
     - done
   * - L10
     - The driver leg's body carried 68.3 % of its drop at ss with bcs
       resistors, 1.14 V and 110 C.
     - medium
     - Switches 1.33 times wider for their conductance.
     - drv_dc row driver_body_share at every corner, and `make crossed`
     - done
   * - L11
     - The strobe bench measured 39 of 255 code steps.
     - high
     - A transient in each direction that crosses every seam and steps the
       fine codes of the shortest and longest taps.
     - strobe bench rows strobe_step, strobe_monotonic, strobe_seams and the
       fine span rows
     - step 17.9 ps at slow, monotonic at every corner; 29 of 31 seams
       timed at slow, where two holds carry the lost edge of S1 (strobe
       bench at commits 5e5f7f3 and 17e199a, schematic)
   * - L12
     - Characterisation, the seam transient and training multiplied into more
       than CI's time.
     - high
     - Slide at three codes, one stepping transient, one scan for each
       strobe phase; every bench prints its CPU time.
     - CPU figures of every bench in the README
     - open: characterisation 996 to 1,119 CPU s a run under load (`make
       model-cases` at commit 20742fe, schematic blocks)
   * - L13
     - `make lane` stopped with an error after the lane had run, because rows
       without a figure made signoff sim exit non-zero.
     - medium
     - The main job judges the run by the lane's own output, writes the eye
       plot and names the rows not met.
     - `make lane` on a fresh clone
     - done

4 Findings of the review of the trained lane
--------------------------------------------

The trained lane was reviewed by reading its netlists, benches, model and
logic against the specification, by working the characterisation files of
the slow corner and by synthesising the logic; a change to the plan for the
strobe path was then reviewed in turn (T9 to T13). The table lists the
findings on the strobe path, the model's timing and training. The fixes are
in the plan's sections 2, 4, 5 and 6. Figures in the status column name
their run; model figures come from drift runs on the parameter sets of
tests/cases, which were characterised on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T1
     - The entered line's code latches open on out, but the entry sees the
       strobe at a phase that turns through a whole period about every ten
       taps at slow. At the step from code 63 to 64 one strobe pulse enters
       neither group, out gives a 171 ps runt and des8's word clock slips.
     - high
     - A coarse chain with a fixed input, the tap select held in a Gray or
       one-hot register inside the line, clocked from out at a phase where
       neighbouring taps agree, with an asynchronous clear.
     - strobe bench rows strobe_glitch_free, strobe_seams and
       strobe_settled at every corner, with the code from kit flip-flops
     - open: a tapped line was built (commits d0ac86c to 8e82bb7, not
       merged); with the code from kit flip-flops it was glitch-free at
       typical and fast but lost 20 edges at slow and read non-monotonic at
       every corner (strobe bench at merge 1b5b6c1, schematic); two more
       revisions (commits eb5656c, 286f77b) showed that its tap path of 796
       ps at slow leaves no select time safe for every tree level at every
       corner
   * - T2
     - The probe walks the code across the glitching step in every idle
       burst, the code register delivers a new code later than the old
       line's latches allow, and no bench drives the code from the logic's
       timing.
     - high
     - T1's line; the code moves one code a strobe cycle, which a line that
       registers the code itself settles; the model drops bits where the
       line loses an edge.
     - logic bench case strobe_edge_lost (one edge lost in a data run and
       in a probe pass), closed_loop EdgeLoss unit cases
     - logic part done: the trainer flags align_lost, counts it in
       ALIGN_LOSSES and realigns, and every misframed word counts as bad
       (logic bench at commit f80e87a, model); the line part open with T1
   * - T3
     - The model's sampling instant is 12 to 25 ps earlier than the lane's
       slicer clocks, less the apertures, because insertion is timed at code
       0 with a stand-in for des8's clock tree.
     - medium
     - Insertion timed at the code in use with des8's own clock tree, and a
       row holding the two instants within one fine step plus 10 ps.
     - rows strobe_instant_rise and strobe_instant_fall at every corner
     - open: built with the tapped line's characterisation (commit
       5478cc8, not merged) and not yet run on a lane
   * - T4
     - 3 ps rms of jitter stood for about half a millivolt of supply noise,
       and the slicer offsets came from one nominal run.
     - high
     - Untracked delay budgeted near 1.5 ns at slow, the earliest centre with
       headroom, a jitter window of 20 mV peak-to-peak on VDD times the
       characterised sensitivity of the untracked delay added linearly, and
       offsets at the slicer_offset row's 4 mV sigma.
     - model bench prints model.supply_noise_mv,
       model.supply_sensitivity_ps_per_mv, model.supply_jitter_ps and
       model.offset_difference_mv; model unit cases
     - model part done: 86.8, 60.3 and 36.0 ps of jitter at slow, typical
       and fast at the old centre (model bench at commit 8acf3fd, model);
       the untracked delay is still the entered line's
   * - T9
     - A 1 ns line at slow is 539 ps at fast, too short for one UI and the
       probe headroom on both sides.
     - high
     - About 1 ns of range at fast and 1.8 ns at slow, and training takes
       the earliest centre with headroom below it.
     - scan_map unit cases and the scan bench cases
       earliest_eye_with_headroom and no_eye_with_headroom
     - centre choice done (logic bench at commit f80e87a, model); the
       headroom above the centre is not checked
   * - T10
     - A binary index registered and then decoded passes other taps on a
       multi-bit step, and an index past the taps after power-up selects
       none.
     - high
     - A Gray or one-hot select register inside the line with an
       asynchronous clear.
     - strobe bench glitch row with the code from kit flip-flops
     - open with T1
   * - T11
     - 1.96 ns from the pad to the slicer clock at code 0 at slow, 0.54 ns of
       it in buffers and des8's clock tree.
     - medium
     - 700 ps from the pad to the slicer clock at the first code, clock
       tree included, and about 1.5 ns at the trained code.
     - lane.untracked_delay_ps, printed by every lane run
     - open: the tapped line took 1.11 ns from the pad to out at code 0 at
       slow (design decks, schematic); the print comes with its lane bench
   * - T12
     - 2 ps per mV and ns at 1.2 ns of untracked delay leave only 1.3 mV rms
       of supply noise inside the budget's 42 ps.
     - medium
     - A bounded peak-to-peak supply term added linearly, 60 ps in the eye
       budget.
     - as T4
     - done in the model; the probe distance rose to 96/256 UI to cover half
       the window, and the drift runs keep 0.216, 0.324 and 0.334 UI at
       slow, typical and fast (model)

5 Changes to the plan
---------------------

The blocks below depart from the plan; their figures come from the CI run
of commit 89dac0b, on the schematic. No review of these changes has been
held; each is checked only by the bench named beside it.

.. list-table::
   :header-rows: 1
   :widths: 14 40 26 20

   * - Block
     - Change
     - Reason
     - Checked by
   * - vref_dac
     - An R-2R ladder of 8 kohm units on a divider, 0.584 to 0.911 VDDQ in
       steps of VDDQ/192, with a 5 pF hold capacitor, in place of a
       64-resistor string and an 8x8 transmission-gate tree.
     - 24 MOS and 16 rppd against 296 MOS and 94 rppd (L1).
     - vref bench rows at every corner
   * - slicer
     - Two static preamplifiers with rppd loads ahead of the clocked
       comparator and its latch, in place of a bare StrongARM.
     - Resolution and offset at slow (L2).
     - slicer bench rows
   * - drv_array, odt_array
     - Each leg is six (four) identical cells whose rppd body length sets
       the leg's weight, in place of a unit cell repeated by weight.
     - Pad capacitance and whole cells in the ZQ slices (L3, R7).
     - drv_dc, odt_dc and zq benches
   * - des8
     - Strobe-gated capture latches with a two-bit counter of windows, 280
       MOS, in place of 48 flip-flops.
     - Device count (L1).
     - des8 bench rows
   * - ser_hrmux
     - A duty loop on copies of the final mux's select.
     - Lone-pulse width in either slot (L5).
     - ser8 bench rows
   * - dly_line
     - An entered chain: each stage two NAND2 and an entry NAND, the tap
       code held in Gray by latches transparent while the output is low.
     - Glitch-free code changes (S1, L4).
     - strobe bench rows
   * - scan
     - An error count for each of 64 x 256 points kept in registers.
     - The map is read through regs (architecture section 5).
     - logic bench; its area comes with the flow
