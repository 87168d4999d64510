# rotdq

rotdq is a single-ended, source-synchronous data slice in the style of a DDR
interface, for chiplets on a silicon interposer. One pin carries 2 Gb/s NRZ
beside a forwarded 1 GHz strobe pair, and the core sees one 16-bit word per
125 MHz clock. It is built in IHP SG13G2 1.2 V CMOS. The driver's pull-down
is a segmented array of switched conductance legs: seven identical unary legs
for the three MSBs of its 6-bit code and three binary legs for the three
LSBs, through a pseudo-encoder, with every leg split into two halves placed
mirror-symmetric about the pad tap.

Every block of the data path is a transistor-level SPICE subcircuit, and the
whole lane carries PRBS7 from the RTL transmit gearbox to the RTL receive
gearbox in one ngspice run. The lane logic (ZQ calibration, Vref and strobe
scan, word alignment, re-centring and registers) is synthesisable
SystemVerilog, closed in simulation around a bit-by-bit Python model of the
lane. No layout is drawn yet: every figure below comes from the schematic or
the model.

## 1 Block diagram

```
 TX chiplet                                  interposer, 3 mm               RX chiplet
 16b@125M +---------+ 8b@250M +------------+      +-----------+                          VDDQ
 -------->| tx_gear |-------->|    ser8    |----->| drv_array |--pad== dq ===pad--+--[odt_array]
          |  (RTL)  |         | 8:4 4:2 2:1|      +-----------+  (2 aggressors)   +--[slicer rise]--+
          +---------+         +------------+                                     +--[slicer fall]--+
           tx_clk250, core_clk <-- clk_div2 x3 <-- clk_tx 1 GHz        vref_dac --^                 |
                              [ser_hrmux x2]-->[drv_array x2]--pads== dqs_t/c ==pads--[dqs_rx]--[dly_line]
                                                                          [odt_array x2]     |      |
          +---------+ 8b@250M +------------+                                            dqs_d, dqs_d_b
 <--------| rx_gear |<--------|    des8    |<------------------------------------------------+
 16b@125M |  (RTL)  |         | 1:8, /4    |
          +---------+         +------------+
          rotdq_logic: trainer, scan, probe, zq_ctrl, regs  <-->  zq_cal (240 ohm to VSS)
```

## 2 Results

### 2.1 Lane

The table below gives the transistor lane's figures at the three locked
corners, from the lane bench run at each corner with `signoff sim` at commit
07b9373, on the schematic. At each corner the bench characterised the blocks,
trained rotdq_logic on the model and ran the transistor lane at the codes the
logic found. ngspice's devices are silent in transient, so a zero error count
over the bits compared proves no low error rate.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| trained codes (driver, termination, Vref, strobe) | 34, 34, 29, 122 | 47, 47, 31, 103 | 25, 23, 29, 117 |  |
| PRBS7 errors | 0 | 0 | 0 | 0 |
| bits compared | 128 | 128 | 128 | at least 127 |
| slicer-input eye height (mV) | 563.2 | 543.6 | 598.6 | at least 250 at slow |
| slicer-input eye width (UI) | 0.916 | 0.866 | 0.915 | at least 0.6 at slow (stretch 0.7) |
| model eye height against the transistor eye (%) | -0.60 | -0.03 | +0.04 | within 20 |
| model eye width against the transistor eye (%) | +0.33 | +3.02 | -0.63 | within 20 |
| swing (mV) | 566.9 | 539.1 | 594.9 |  |
| rising minus falling crossing at Vref (ps) | 39.0 | 53.1 | 35.7 |  |
| rising-edge slicer clock from eye centre (ps) | +11.8 | -32.6 | +36.5 |  |
| falling-edge slicer clock from eye centre (ps) | +23.4 | -18.4 | +41.3 |  |
| rising-edge slicer clock against the model's instant (ps) | +29.3 | +10.2 | +50.4 |  |
| falling-edge slicer clock against the model's instant (ps) | +24.3 | -4.9 | +35.3 |  |
| TX eye width at the driver pad (UI) | 0.902 | 0.841 | 0.901 |  |
| energy (pJ/bit) | 5.51 | 4.79 | 6.35 | at most 13 at tt |
| MOS instances (lane.mos_count) | 2225 | 2225 | 2225 |  |
| Newton iterations (lane.newton_iterations) | 61689 | 57907 | 64135 |  |
| CPU minutes of the lane deck (lane.lane_cpu_s / 60) | 25.9 | 23.9 | 27.0 | aim 15 at tt |
| CPU minutes of characterisation and training | 25.5 | 25.0 | 24.0 | aim 8 |

The difference between the slicer clock and the model's instant holds the
slicer's own decision lag, because the transistor instant is the clock pin's
crossing and the model's is the decision itself.

The energy at the typical corner splits into the groups below, in pJ/bit, the
strobe path already weighted by 1/16.

| Group | pJ/bit |
|---|---|
| termination | 2.88 |
| slicers | 1.23 |
| strobe path (1/16) | 0.56 |
| driver and pre-drivers | 0.28 |
| serialiser and dividers | 0.27 |
| Vref ladder | 0.19 |
| deserialiser | 0.10 |
| total | 5.51 |

A lane run at the typical corner with both aggressors held quiet
(`make lane-quiet` at commit c7df2a1, schematic) moved the energy by
0.00085 pJ/bit against the same run with them switching.

The eye at the slicer input at the typical corner is drawn below.

![slicer-input eye, typical corner](doc/plots/eye_tt.png)

The interposer channel's loss and crosstalk, from the channel model and its
ngspice ladder, are drawn below.

![channel loss](doc/plots/channel_loss.png)

### 2.2 Every row

<!-- results: generated by rotdq/datasheet.py from one signoff run; do not edit -->

The table below gives every row at each locked corner as printed by the CI run (`.ci/run` on a clean clone) of commit bb0b628.
A range stands where samples or temperatures give several values. The view
is the netlist each row was measured on; configured marks a command bench
that simulates no netlist: the RTL benches, logic and gear.

| Row | tt | slow | fast | Unit | View |
|---|---|---|---|---|---|
| prbs_typical | 0 |  |  | bits | schematic |
| prbs_bits_typical | 128 |  |  | bits | schematic |
| prbs | 0 | 0 | 0 | bits | schematic |
| prbs_bits | 128 | 128 | 128 | bits | schematic |
| eye_height |  | 543.6 |  | mV | schematic |
| eye_width |  | 0.8658 |  | UI | schematic |
| eye_width_stretch |  | 0.8658 |  | UI | schematic |
| energy | 5.507 |  |  | pJ/bit | schematic |
| model_eye_height | 0.6009 | 0.02852 | 0.04263 | % | schematic |
| model_eye_width | 0.3306 | 3.023 | 0.626 | % | schematic |
| driver_impedance | 39.43 to 40.5 | 39.32 to 40.3 | 38.92 to 40.58 | ohm | schematic |
| termination_impedance | 59.38 to 60.24 | 58.96 to 59.9 | 58.91 to 60.13 | ohm | schematic |
| driver_untrimmed | 40.4 to 42.3 | 44.94 to 47.07 | 36.56 to 38.35 | ohm | schematic |
| termination_untrimmed | 60.64 to 62.46 | 68.34 to 70.52 | 53.3 to 54.73 | ohm | schematic |
| vref_levels | 64 | 64 | 64 | levels | schematic |
| vref_step | 6.34 | 6.03 | 6.64 | mV | schematic |
| vref_bottom | 0.5842 | 0.5843 | 0.5842 | VDDQ | schematic |
| vref_top | 0.9111 | 0.911 | 0.9111 | VDDQ | schematic |
| strobe_range |  |  | 1712 | ps | schematic |
| strobe_step |  | 17.88 |  | ps | schematic |
| drift_timing_margin | 0.2697 | 0.2226 | 0.2657 | UI | schematic |
| drift_voltage_margin | 199.6 | 170.6 | 217.6 | mV | schematic |
| drift_errors | 0 | 0 | 0 | bits | schematic |
| drift_bits | 1.065e+06 | 1.065e+06 | 1.064e+06 | bits | schematic |
| recalibration_time | 2.208 | 2.184 | 2.224 | us | schematic |
| logic_failures | 0 |  |  |  | configured |
| logic_cases | 33 |  |  |  | configured |
| logic_reset | 0 |  |  |  | configured |
| gear_words | 0 |  |  |  | configured |
| gear_cases | 30 |  |  |  | configured |
| driver_body_share | 0.826 | 0.7841 | 0.8363 |  | schematic |
| driver_pad_capacitance | 197.4 | 199.4 | 196 | fF | schematic |
| driver_leg_monotonic | 1 | 1 | 1 |  | schematic |
| driver_reach_strong | 35.34 | 17.06 | 50.96 | % | schematic |
| driver_reach_weak | 40.26 | 48.22 | 33.42 | % | schematic |
| termination_body_share | 0.8238 | 0.7898 | 0.8537 |  | schematic |
| termination_pad_capacitance | 88.43 | 121.9 | 72.65 | fF | schematic |
| termination_leg_monotonic | 1 | 1 | 1 |  | schematic |
| termination_reach_strong | 35.4 | 17.31 | 55.22 | % | schematic |
| termination_reach_weak | 40.18 | 48.22 | 31.37 | % | schematic |
| driver_fall_edge | 40.43 | 50.82 | 33.54 | ps | schematic |
| driver_rise_edge | 117.5 | 130.3 | 105.9 | ps | schematic |
| zq_timeout | 0 to 0 | 0 to 0 | 0 to 0 |  | schematic |
| termination_budget | 0.04736 to 1.041 | 0.1749 to 1.735 | 0.01854 to 1.812 | % | schematic |
| driver_budget | 0.01291 to 1.423 | 0.1602 to 1.694 | 0.0729 to 2.708 | % | schematic |
| vref_settle_full | 38.11 | 44.64 | 34.09 | ns | schematic |
| vref_settle_step | 6.607 | 8.64 | 6.587 | ns | schematic |
| slicer_resolve_positive | 136.2 | 189.5 | 100.8 | ps | schematic |
| slicer_resolve_negative | 140.3 | 196.5 | 104.2 | ps | schematic |
| slicer_errors | 0 | 0 | 0 | decisions | schematic |
| slicer_offset |  |  |  | mV | schematic |
| dqs_rx_duty | 0.284 | 0.857 | -1.74 | ps | schematic |
| strobe_glitch_free | 0 | 6 | 0 |  | schematic |
| strobe_monotonic | 1 | 1 | 1 |  | schematic |
| strobe_seams | 31 | 29 | 31 |  | schematic |
| strobe_settled | 0 | 2 | 0 |  | schematic |
| strobe_fine_span_short | 1.014 | 0.9626 | 1.082 |  | schematic |
| strobe_fine_span_long | 1.047 | 0.9949 | 1.11 |  | schematic |
| des8_errors | 0 | 0 | 0 | bits | schematic |
| des8_errors_cold |  | 0 |  | bits | schematic |
| des8_words | 12 | 12 | 12 | words | schematic |
| des8_word_setup | 1501 | 1546 | 1449 | ps | schematic |
| des8_word_hold | 947.5 | 920.2 | 950.5 | ps | schematic |
| des8_capture_setup | 432.9 | 487.5 | 397.9 | ps | schematic |
| des8_capture_hold | 458.6 | 398.8 | 494.4 | ps | schematic |
| des8_settle_early | 93.6 | 88.9 | 93.6 | ps | schematic |
| des8_settle_late | 200 | 200 | 200 | ps | schematic |
| des8_reset | 13 | 11.42 | 15.8 | mV | schematic |
| des8_window_open | 269.5 | 188.3 | 331.8 | ps | schematic |
| ser8_errors | 0 | 0 | 0 | bits | schematic |
| ser8_bits | 48 | 48 | 48 | bits | schematic |
| ser8_lone_one_match | 0.6 | 2.5 | 2.2 | ps | schematic |
| ser8_lone_zero_match | 0.9 | 2.6 | 2.5 | ps | schematic |
| ser8_d0_quiet | 399.2 | 357.5 | 428 | ps | schematic |
| ser8_d1_quiet | 377.4 | 326.8 | 411.4 | ps | schematic |
| ser8_retime_setup | 778.6 | 682.6 | 851.9 | ps | schematic |
| ser8_retime_hold | 181.8 | 261.6 | 122.1 | ps | schematic |
| ser8_strobe_alignment | 1.2 | 0.7 | 1 | ps | schematic |
| ser8_word_window_early | 1042 | 778.3 | 1211 | ps | schematic |
| ser8_word_window_late | 1050 | 787.5 | 1215 | ps | schematic |
| divider_phases | 8 | 8 | 8 |  | schematic |
| divider_first_edges | 0 | 0 | 0 |  | schematic |

The CPU minutes below are the sums of the cpu_s figures that each bench's
runs printed in the same run, over every corner, sample, temperature and
fault run.

| Bench | CPU minutes |
|---|---|
| lane | 165.8 |
| strobe | 123.1 |
| fault vref_supply_swap (model) | 81.6 |
| model | 76.5 |
| slicer | 29.6 |
| zq | 21.2 |
| fault zq_timeout_stuck (logic) | 9.3 |
| logic | 7.8 |
| des8 | 7.1 |
| dqs_rx | 5.6 |
| divider | 4.7 |
| ser8 | 4.7 |
| vref | 2.8 |
| drv_edge | 1.5 |
| gear | 0.3 |
| drv_dc | 0.1 |
| odt_dc | 0.1 |
| total | 541.8 |

<!-- results end -->

### 2.3 CI time

CI aims at 30 minutes of wall time on this 8-core machine and must pass on
a 2-core one inside its 120-minute limit. The CI run of commit bb0b628 took
7,209 s (120 minutes) of wall time on this machine and 541.8 CPU minutes,
summed by bench in the second table of section 2.2; the faults took 1,685 s
of it after the rows. The lane, model and strobe benches and the Vref fault,
which each characterise or step the line at every corner, take most of it.
This is over the aim and does not fit a 2-core machine; `signoff/pending`
lists it (ci-cpu).

## 3 Use

Two commands do all set-up on a fresh clone. Both create the Python
environment in `.venv` from `requirements.txt` first.

| Command | What it does |
|---|---|
| `make lane` | main job: the typical-corner lane bench (characterisation, training on the model, transistor lane), printing codes, bits, errors, eye, energy by supply group and the model comparison, writing `doc/plots/eye_tt.png` and naming the rows not met |
| `make test` | builds and lints the RTL, runs the unit tests, then `signoff run` whole on each configuration in `signoff/` |

The targets below serve design work and are not part of CI.

| Command | What it does |
|---|---|
| `make lane CORNER=slow` | the lane bench at another locked corner |
| `make lane-quiet` | the same run with both aggressors held quiet, for the energy split |
| `make model CORNER=tt` | the model bench at one corner (characterisation, training on the model, 10^6 bits under drift) |
| `make crossed` | each block's shortest bench at the four crossed corners, table in doc/crossed.rst |
| `make model-cases` | the model bench's characterisation at tt, slow and fast, copied to tests/cases/model_*.json for the logic bench |
| `make results RUN="..."` | the row and CPU tables of section 2 from the last `signoff run` |

The project needs these tools on the machine: ngspice 45 with the IHP
SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Verilator, Python 3.11 and the
sign-off command `signoff`. `signoff` judges every locked row of the
specification and the project's own rows. Only a last line of
`SIGNOFF PASS` is signed off; this release ends with `SIGNOFF OPEN`, because
the rows listed in `signoff/pending` are not met or not built yet.

## 4 Lane bench

The lane bench (`rotdq/lane.py`) runs once for each corner under `signoff`.
It takes the 16-bit words that the RTL tx_gear receives (two 0x00FF marker
words, then eight PRBS7 words) and the bytes it sends, and feeds the bytes to
ser8 as PWL sources through kit buffers. The 1 GHz bench clock enters through
50 ohm and a kit buffer. The two aggressors are bench sources with 40 ohm and
60 ps edges, each its own PRBS15, into pads and 60 ohm terminations on an
uncounted bench supply. The bytes leaving des8 are sampled at each rx_clk250
rising edge and passed to the RTL rx_gear, which aligns on the markers. The
valid words it delivers are compared in order with the core's data words; a
missing, extra or idle-as-data word counts 16 errors.

The codes come from the logic itself. The bench first characterises every
block at its corner through the same cells (rotdq/characterise.py: levels and
ZQ replicas, the Vref table, edge and crosstalk responses, slicer offsets,
the delay of every strobe code and the absolute sampling instant at three
codes, and sensitivities to temperature and VDDQ), builds the bit-by-bit
model from them (rotdq/model.py) and trains rotdq_logic on it under
Verilator: ZQ, the scan of 64 Vref codes against the strobe codes, the centre
of the largest open rectangle and word alignment. The transistor lane then
runs at the codes the logic found, and the model draws its own eye for the
same bits, codes and aggressor timing; the bench prints the model eye's height
and width against the transistor eye's (lane.height_error_pct,
lane.width_error_pct) and each slicer's sampling instant against the
model's. A training that raises a flag stops the bench, so the lane never
runs at codes nobody found.

Energy is taken from each supply group's own source over the run after
start-up, divided by the bits that time carries. The serialiser, driver,
termination, Vref ladder, slicers and deserialiser count in full, the strobe
path (replica muxes, strobe drivers and terminations, dqs_rx and dly_line)
at 1/16, and the bench supplies not at all.

The model bench (`rotdq/model_bench.py`, `make model`) characterises every
block at its corner in the same way, trains rotdq_logic on the model and runs
10^6 bits under a 5 % VDDQ ramp and a 0 to 110 C sweep with the logic's
periodic recalibration; its smallest margins over that run are the drift
rows. Both benches characterise afresh in every run and share no result.

## 5 Blocks

Each block is one hand-written SPICE subcircuit with the reasons for its
sizes beside the devices. The leaves are listed in the sign-off
configuration; the parents are included by the benches that need them. The
table lists them in signal order.

| Block | File | Function |
|---|---|---|
| clk_div2 | cells/clk_div2.spice | divide-by-2 with asynchronous clear |
| ser_mux | cells/ser_mux.spice | 2:1 retiming mux of the 8:4 and 4:2 stages |
| ser_hrmux | cells/ser_hrmux.spice | final half-rate mux, retimed, with a duty loop |
| ser8 | cells/parents/ser8.spice | 8:1 serialiser with the divider chain |
| drv_array | cells/drv_array.spice | segmented pseudo-open-drain pull-down, legs of six cells each |
| odt_array | cells/odt_array.spice | segmented termination to VDDQ, legs of four cells each |
| zq_cal | cells/zq_cal.spice | two pull-up replica slices, one pull-down slice, 0.5 VDDQ reference, comparators with input swap |
| pad_esd | cells/pad_esd.spice | kit ESD diodes and bump metal load |
| channel | cells/channel.spice | coupled 3-line RLGC ladder, 2.0 dB at 1 GHz (generated by rotdq/channel.py) |
| vref_dac | cells/vref_dac.spice | 6-bit Vref from an R-2R ladder on a divider, 0.584 to 0.911 VDDQ |
| slicer | cells/slicer.spice | two static preamplifiers, clocked comparator, SR latch |
| dqs_rx | cells/dqs_rx.spice | differential strobe receiver to CMOS |
| dly_line | cells/dly_line.spice | strobe delay line: entered coarse chain of 32 stages, 8 fine loads |
| des_latch, des_window, des_buffer | cells/ | capture latch, window gate and clock buffer of des8 |
| des8 | cells/parents/des8.spice | 1:8 deserialiser on strobe-gated capture latches, /4 word clock |
| lane_tx, lane_rx, lane | cells/parents/ | transmit chiplet, receive chiplet, whole lane |

The logic is in rtl/, one module a file, lint-clean under Verilator.

| Module | Function |
|---|---|
| tx_gear, rx_gear | 16:8 and 8:16 gearboxes with marker alignment and idle bursts |
| prbs | PRBS7 and PRBS15, 16 bits wide, generator and self-synchronising checker |
| zq_ctrl | ZQ sequencer: pull-up slice straight and swapped, then pull-down slice, time-out after 128 steps |
| scan | 64 Vref codes against the strobe codes, coarse then fine, centre of the largest error-free rectangle |
| probe, strobe_step | re-centring probes and a strobe code that moves one code a strobe cycle |
| trainer | ZQ, scan, alignment, normal operation with periodic recalibration, a time-out in every phase |
| regs | 32-bit register block |
| rotdq_logic | the lane logic as one module |

Estimated wire loads are plain SPICE R and C elements. The kit's parasitic
elements (cparasitic, Rparasitic) cannot be used, because the sign-off
netlister reads cparasitic's conditional block as two capacitors and does not
resolve Rparasitic; `signoff/pending` holds this as a tool row.

The interposer channel is the project's own model of a 3 mm redistribution
line, made of ideal R, L, C and coupling elements, because the kit holds no
model of an interposer. No compliance with a standard is claimed.

## 6 Registers

The register block sits on a 32-bit bus clocked by core_clk. A read returns
its data on the core_clk edge after bus_read, and a read of SCAN_DATA
advances SCAN_INDEX by one. Writes to read-only addresses and accesses to
unmapped addresses are ignored and read as zero. The table lists every
register.

| Address | Name | Access | Fields (bit positions) |
|---|---|---|---|
| 0x00 | CONTROL | read, write | start (0, write only), enable_zq (1), enable_scan (2), enable_align (3), enable_recentre (4), enable_periodic_zq (5); enables reset to 1 |
| 0x04 | STATUS | read | phase (3:0), trained (4), rx_aligned (5), zq_busy (6), scan_busy (7), flags (19:8), slip (23:20) |
| 0x08 | CODES | read | driver (5:0), termination (13:8), Vref (21:16), strobe (31:24) |
| 0x0C | PRESET | read, write | Vref preset (5:0, reset 32), strobe preset (15:8, reset 128), distance preset (21:16) |
| 0x10 | SCAN_RESULT | read | Vref centre (5:0), strobe centre (15:8), codes per UI (23:16), distance (29:24) |
| 0x14 | SCAN_EYE | read | left (7:0), right (15:8), low (21:16), high (29:24) |
| 0x18 | SCAN_WINDOW | read | left window (7:0), right window (15:8) |
| 0x1C | SCAN_INDEX | read, write | index of the next scan point read (11:0) |
| 0x20 | SCAN_DATA | read | error count of the point at SCAN_INDEX (3:0) |
| 0x24 | SCAN_SETTINGS | read, write | Vref settle cycles (15:0, reset 64), probe fraction of 256 UI (23:16, reset 80), default codes per UI (31:24, reset 72) |
| 0x28 | RECENTRE | read | last left errors (5:0), last right errors (13:8), passes (31:16) |
| 0x2C | RECENTRE_MOVES | read | strobe moves made by re-centring (15:0) |
| 0x30 | PASS_TIME | read | longest recalibration pass in core_clk cycles (23:0) |
| 0x34 | ZQ_LIMIT | read, write | ZQ phase time-out in cycles (23:0, reset 16384) |
| 0x38 | SCAN_LIMIT | read, write | scan phase time-out (23:0, reset 262144) |
| 0x3C | ALIGN_LIMIT | read, write | alignment phase time-out (23:0, reset 4096) |
| 0x40 | RECENTRE_LIMIT | read, write | re-centring time-out (23:0, reset 8192) |
| 0x44 | ZQ_DELAY | read, write | cycles between ZQ recalibrations (15:0, reset 768) |

The probe distance of 80/256 UI is 0.2 UI of margin plus guards for jitter at
1e-12, one code and the drift between bursts, and about 0.05 UI more, because
the idle pattern shows errors only once the eye's worst patterns have closed
further than that.

## 7 Documents

The documents below hold the project's records.

| Document | Contents |
|---|---|
| doc/design_review.rst | findings of the plan's reviews and of the first lane's review, with their fixes and status, and the changes to the plan |
| doc/failures.rst | design failures met on the way, with cause and fix |
| doc/crossed.rst | the crossed-corner runs of each block's shortest bench (generated by `make crossed`) |
| signoff/pending | every row, cell and fault not met or not built, with its reason |
