# rotdq

rotdq is a single-ended, source-synchronous data slice in the style of a DDR
interface, for chiplets on a silicon interposer. One pin carries 2 Gb/s NRZ
beside a forwarded 1 GHz strobe pair, and the core sees one 16-bit word per
125 MHz clock. It is built in IHP SG13G2 1.2 V CMOS. The driver's pull-down
is a segmented array of switched conductance legs: seven identical unary legs
for the three MSBs of its 6-bit code and three binary legs for the three
LSBs, through a pseudo-encoder, with every leg split into two halves placed
mirror-symmetric about the pad tap.

This release is the first lane: every block of the data path is a
transistor-level SPICE subcircuit, and the whole lane carries PRBS7 from the
RTL transmit gearbox to the RTL receive gearbox in one ngspice run.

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
```

## 2 Results

The table below gives the lane's figures at the three locked corners. Every
figure comes from the transistor schematic, since no layout is drawn yet. They
were made by one `signoff run signoff/rotdq.toml` of the lane bench at commit
be46021 (sparse solver). Its eye analysis stopped on a stream-alignment fault,
so the figures after the bit comparison were taken again from that run's own
waveforms with the corrected analysis of this release; the bit counts and
errors are the run's own print. The driver, termination, Vref and strobe codes
are the hand-set typical codes of section 4 at every corner. ngspice's devices
are silent in transient, so a zero error count over the bits compared proves
no low error rate.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| PRBS7 errors | 0 | 0 | 0 | 0 |
| bits compared | 144 | 144 | 144 | at least 127 |
| slicer-input eye height (mV) | 558 | 534 | 568 | at least 250 at slow |
| slicer-input eye width (UI) | 0.778 | 0.665 | 0.824 | at least 0.6 at slow (stretch 0.7) |
| swing (mV) | 562 | 536 | 574 | |
| high and low level (V) | 1.184, 0.621 | 1.113, 0.578 | 1.250, 0.676 | |
| rising minus falling crossing at Vref (ps) | 99 | 140 | 72 | |
| rising-edge slicer clock from eye centre (ps) | -8.8 | -8.1 | +160.8 | |
| falling-edge slicer clock from eye centre (ps) | +8.1 | +24.9 | +172.8 | |
| TX eye width at the driver pad (UI) | 0.774 | 0.661 | 0.817 | |
| energy (pJ/bit) | 5.11 | 4.26 | 6.07 | at most 13 at tt |

The energy at the typical corner splits into the groups below, in pJ/bit, the
strobe path already weighted by 1/16.

| Group | pJ/bit |
|---|---|
| termination | 3.45 |
| strobe path (1/16) | 0.66 |
| deserialiser | 0.32 |
| driver and pre-drivers | 0.27 |
| slicers | 0.20 |
| serialiser and dividers | 0.19 |
| Vref ladder | 0.03 |
| total | 5.11 |

At the fast corner the typical strobe code samples about 165 ps late, which
leaves about 40 ps to the eye edge; the trained codes will move it back.

The eye at the slicer input at the typical corner is drawn below.

![slicer-input eye, typical corner](doc/plots/eye_tt.png)

The interposer channel's loss and crosstalk, from the channel model and its
ngspice ladder, are drawn below.

![channel loss](doc/plots/channel_loss.png)

## 3 Use

Two commands do all set-up on a fresh clone. Both create the Python
environment in `.venv` from `requirements.txt` first.

| Command | What it does |
|---|---|
| `make lane` | main job: the typical-corner transistor lane, printing bits, errors, eye, energy by supply group, and writing `doc/plots/eye_tt.png` (about an hour of one CPU) |
| `make test` | builds the RTL, runs the unit tests, then `signoff run` whole on each configuration in `signoff/` |

The project needs these tools on the machine: ngspice 45 with the IHP
SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Verilator, Python 3.11 and the
sign-off command `signoff`. `signoff` judges every locked row of the
specification. Only a last line of `SIGNOFF PASS` is signed off; this release
ends with `SIGNOFF OPEN`, because the rows listed in `signoff/pending` are not
met or not built yet.

## 4 Lane bench

The lane bench (`rotdq/lane.py`) runs once for each corner under `signoff`.
It takes the 16-bit words that the RTL tx_gear receives (three 0x00FF marker
words, then nine PRBS7 words) and the bytes it sends, and feeds the bytes to
ser8 as PWL sources through kit buffers, each change 0.25 to 1.75 ns after
the tx_clk250 edge. The 1 GHz bench clock enters through 50 ohm and a kit
buffer. The two aggressors are bench sources with 40 ohm and 60 ps edges,
each its own PRBS15, into pads and 60 ohm terminations on an uncounted bench
supply. The bytes leaving des8 are sampled at each rx_clk250 rising edge and
passed to the RTL rx_gear, which aligns on the marker. The words it delivers
are compared with the words entering tx_gear at the latency found once from
the marker run, and the count of bits compared is printed.

The codes of this release were set by hand from block runs at the typical
corner and are used at every corner, until the trainer finds them on the
model. They are listed below.

| Code | Value | Source |
|---|---|---|
| driver | 33 | drv_dc deck, code nearest 40 ohm at typical |
| termination | 33 | odt_dc deck, code nearest 60 ohm at typical |
| Vref | 32 | vref deck, 0.898 V, the middle of the slicer-input swing at typical |
| strobe | 42 | from a 30 ns lane run at typical that placed the strobe against the data eye centre, and the delay line's delay at codes 0 to 56 |

Energy is taken from each supply group's own source over the run after
start-up, divided by the bits that time carries. The serialiser, driver,
termination, Vref ladder, slicers and deserialiser count in full, the strobe
path (replica muxes, strobe drivers and terminations, dqs_rx and dly_line)
at 1/16, and the bench supplies not at all.

## 5 Blocks

Each block is one hand-written SPICE subcircuit with the reasons for its
sizes beside the devices. The leaves are listed in the sign-off
configuration; the parents are included by the lane bench.

| Block | File | Function |
|---|---|---|
| clk_div2 | cells/clk_div2.spice | divide by 2 with asynchronous clear |
| ser_mux | cells/ser_mux.spice | 2:1 retiming mux of the 8:4 and 4:2 stages |
| ser_hrmux | cells/ser_hrmux.spice | final half-rate mux, d0 flopped, d1 flopped and latched |
| ser8 | cells/parents/ser8.spice | 8:1 serialiser with the divider chain |
| drv_array | cells/drv_array.spice | segmented pseudo-open-drain pull-down, 40 ohm near code 33 |
| odt_array | cells/odt_array.spice | termination to VDDQ, same legs with PMOS switches, 60 ohm near code 33 |
| pad_esd | cells/pad_esd.spice | kit ESD diodes and pad metal, 200 fF at 0.5 VDDQ |
| channel | cells/channel.spice | coupled 3-line RLGC ladder, 2.0 dB at 1 GHz (generated by rotdq/channel.py) |
| slicer | cells/slicer.spice | NMOS-input StrongARM with a latch |
| vref_dac | cells/vref_dac.spice | rppd string, 8x8 transmission-gate tree, 2 pF |
| dqs_rx | cells/dqs_rx.spice | differential strobe receiver to CMOS |
| dly_line | cells/dly_line.spice | 32 coarse taps and 8 switched-load fine steps |
| des_ff | cells/des_ff.spice | flip-flop with asynchronous clear |
| des8 | cells/parents/des8.spice | 1:8 deserialiser with the /4 word clock |
| lane_tx, lane_rx, lane | cells/parents/ | transmit chiplet, receive chiplet, whole lane |
| tx_gear, rx_gear, prbs | rtl/ | 16:8 and 8:16 gearboxes with idle bursts, PRBS generator and checker |

Estimated wire loads are plain SPICE R and C elements. The kit's parasitic
elements (cparasitic, Rparasitic) cannot be used, because the sign-off
netlister reads cparasitic's conditional block as two capacitors and does not
resolve Rparasitic; `signoff/pending` holds this as a tool row.

The interposer channel is the project's own model of a 3 mm redistribution
line, made of ideal R, L, C and coupling elements, because the kit holds no
model of an interposer. No compliance with a standard is claimed.

## 6 Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | findings of the plan's reviews, with their fixes and status |
| doc/failures.rst | design failures met on the way, with cause and fix |
| signoff/pending | every row, cell and fault not met or not built, with its reason |
