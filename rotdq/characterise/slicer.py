# ------------------------------------------------------------------------------
# slicer.py           slicer offsets and decision instants
# ------------------------------------------------------------------------------
"""A clocked bisection of each slicer's offset on a bench Vref, and its
decision instant after its clock pin."""
from rotdq.characterise.decks import (CharacteriseError, Deck, VREF_CAP, VREF_SOURCE_OHM,
                                      printed, run)


SLICER_SOURCE_OHM = 40      # data node source impedance, about Rtt || (Ron + Rline)
BISECTION_STEPS   = 8
OFFSET_SPAN       = 0.032   # V, offsets searched within +-16 mV
APERTURE_RANGE    = (-160e-12, 480e-12)   # s, decision instants searched after the clock pin
OFFSET_RANGE      = (-OFFSET_SPAN / 2, OFFSET_SPAN / 2)
# Decisions of one bisection run.  The rising-edge slicer decides near 0.6 ns
# + k, the falling-edge slicer near 1.1 ns + k.  The falling slicer's offset
# is tested at 1.1 ns and the rising slicer's at 2.6 ns, each input held until
# just before that slicer's next decision, because a small overdrive can take
# most of a cycle to resolve at the slow corner.  The aperture tests follow:
# the data falls across Vref for the falling slicer's decision at 4.1 ns and
# rises across it for the rising slicer's at 4.6 ns.  Each decision is read
# just before the same slicer decides again.
SLICER_RUN   = 5.6e-9
SLICER_READS = {"offset_fall": 2.05e-9, "offset_rise": 3.55e-9,
                "aperture_fall": 5.05e-9, "aperture_rise": 5.55e-9}
SLICER_WINDOWS = (2.0e-9, 3.5e-9)   # end of the falling, then the rising offset level
SLICER_EDGES = {"rise": 5, "fall": 4}   # clock pin edges of the aperture tests


def slicer_deck(folder, header, netlist, conditions, vref, rise_time, fall_time, step):
    """Both slicers on a bench Vref, clocked by kit buffers at 1 GHz.

    The data input is a bench source through 40 ohm and a pad.  It holds
    Vref + offset_fall for the falling slicer's offset test and Vref +
    offset_rise for the rising slicer's, then lies step above Vref, falls
    across it at step_fall and rises across it again at step_rise.  Each
    bisection step is one transient, run from the control loop, and sets
    the four values at once.

    step is half the data swing, so the aperture tests see the lane's own
    overdrive: the comparator's input pair stays on while its clock is high,
    and a large reversal within about 200 ps of the edge still turns the
    decision before des8 takes it.

    Vref is a bench level in the middle of the swing behind the ladder's
    source impedance, as in the timing runs: on a ladder that cannot reach
    the swing the slicers would be timed at a common mode the lane never
    sees, and the slide runs that follow would miss their instants.
    """
    vdd = conditions.vdd
    deck = Deck("rotdq model characterisation, slicers", header, netlist, conditions)
    deck.supplies("vdd", "vddq", "vdd_bench", "vddq_bench")
    deck.section("clocks: rising-edge slicer on clk, falling-edge slicer on clkb")
    deck.add(f"vclk_source  clk_source 0 pulse(0 {vdd:.4f} 0.5n 40p 40p 460p 1n)",
             f"vclkb_source clkb_source 0 pulse({vdd:.4f} 0 0.5n 40p 40p 460p 1n)",
             "xclk         clk clk_source vdd_bench 0 sg13g2_buf_4",
             "xclkb        clkb clkb_source vdd_bench 0 sg13g2_buf_4",
             "cclk         clk 0 5f",
             "cclkb        clkb 0 5f")
    deck.section("Vref")
    deck.add(f"vvref        vref_source 0 {vref:.5f}",
             f"rvref        vref_source vref {VREF_SOURCE_OHM}",
             f"cvref        vref 0 {VREF_CAP}")
    deck.section("data input")

    def ramp(start, width):
        return (f"(uramp((time - {start}) / {width:.4e} + 0.5) - "
                f"uramp((time - {start}) / {width:.4e} - 0.5))")

    first, second = SLICER_WINDOWS
    fall_window = f"(1 - u(time - {first:.3e}))"
    rise_window = f"(u(time - {first:.3e}) - u(time - {second:.3e}))"
    steps = (f"u(time - {second:.3e}) * {step:.4f} * "
             f"(1 - 2 * {ramp('v(step_fall)', fall_time)} + 2 * {ramp('v(step_rise)', rise_time)})")
    deck.add("vlevel       vref_copy 0 0",
             "voffset_rise offset_rise 0 0",
             "voffset_fall offset_fall 0 0",
             "vstep_rise   step_rise 0 4.6e-9",
             "vstep_fall   step_fall 0 4.1e-9",
             f"bdata        data_source 0 v = v(vref_copy) + {fall_window} * v(offset_fall) + "
             f"{rise_window} * v(offset_rise) + {steps}",
             f"rdata        data_source data {SLICER_SOURCE_OHM}",
             "xpad         data vddq 0 pad_esd")
    deck.section("slicers and their deserialiser loads")
    deck.add("xslicer_rise data vref clk rise_q rise_qb vdd 0 slicer",
             "xslicer_fall data vref clkb fall_q fall_qb vdd 0 slicer",
             "xload_rise   rise_load rise_q vdd_bench 0 sg13g2_inv_1",
             "xload_fall   fall_load fall_q vdd_bench 0 sg13g2_inv_1")

    half = vdd / 2
    run_line = f"tran 2p {SLICER_RUN:.3e} 0 10p"
    tests = ("offset_rise", "offset_fall", "aperture_rise", "aperture_fall")
    ranges = {"offset": OFFSET_RANGE, "aperture": APERTURE_RANGE}

    # Loop vectors are made before the first analysis so that they live in
    # the constant plot, which every later plot can read and update.
    names = ["vref_level", "clk_edge", "clkb_edge", "step"]
    for test in tests:
        names += [f"low_{test}", f"high_{test}", f"try_{test}", f"at_{test}"]
    control = [f"let {name} = 0" for name in names]
    for test in tests:
        low, high = ranges[test.split("_")[0]]
        control += [f"let low_{test} = {low}", f"let high_{test} = {high}"]
    control += [
        "op",
        "let vref_level = v(vref)",
        "alter vlevel dc = $&vref_level",
        "echo \"slicer.vref = $&vref_level\"",
        run_line,
        f"meas tran clk_pin when v(clk)={half:.4f} rise={SLICER_EDGES['rise']}",
        f"meas tran clkb_pin when v(clkb)={half:.4f} rise={SLICER_EDGES['fall']}",
        "let clk_edge = clk_pin",
        "let clkb_edge = clkb_pin",
        "echo \"slicer.clk_edge = $&clk_edge\"",
        "echo \"slicer.clkb_edge = $&clkb_edge\"",
        "let step = 0",
        f"while step < {BISECTION_STEPS}",
    ]
    for test in tests:
        control.append(f"  let try_{test} = (low_{test} + high_{test}) / 2")
    control += ["  let at_aperture_rise = clk_edge + try_aperture_rise",
                "  let at_aperture_fall = clkb_edge + try_aperture_fall",
                "  alter voffset_rise dc = $&try_offset_rise",
                "  alter voffset_fall dc = $&try_offset_fall",
                "  alter vstep_rise dc = $&at_aperture_rise",
                "  alter vstep_fall dc = $&at_aperture_fall",
                f"  {run_line}"]
    # An offset decision of 1 puts the threshold below the input.  An
    # aperture decision that sees the new level puts the instant after the step.
    rules = {"offset_rise": ("rise_q", ">", "high", "low"),
             "offset_fall": ("fall_q", ">", "high", "low"),
             "aperture_rise": ("rise_q", ">", "low", "high"),
             "aperture_fall": ("fall_q", "<", "low", "high")}
    for test in tests:
        node, sense, when_true, when_false = rules[test]
        control += [f"  meas tran decision_{test} find v({node}) at={SLICER_READS[test]:.4e}",
                    f"  if decision_{test} {'gt' if sense == '>' else 'lt'} {half:.4f}",
                    f"    let {when_true}_{test} = try_{test}",
                    "  else",
                    f"    let {when_false}_{test} = try_{test}",
                    "  end"]
    control += ["  let step = step + 1", "end"]
    for test in tests:
        control += [f"let result_{test} = (low_{test} + high_{test}) / 2",
                    f"echo \"slicer.{test} = $&result_{test}\""]
    return deck.write(folder, "slicer", control)


def characterise_slicer(folder, header, netlist, conditions, vref, rise_time, fall_time,
                        step):
    """Offset of each slicer and its decision instant after its clock pin."""
    log = run(folder, slicer_deck(folder, header, netlist, conditions, vref,
                                  rise_time, fall_time, step))
    result = {}
    for name in ("offset_rise", "offset_fall", "aperture_rise", "aperture_fall", "vref"):
        values = printed(log, f"slicer.{name}")
        if len(values) != 1:
            raise CharacteriseError(f"slicer: {name} printed {len(values)} times")
        result[name] = values[0]
    for name, (low, high) in (("offset", OFFSET_RANGE), ("aperture", APERTURE_RANGE)):
        edge = (high - low) / 2 ** (BISECTION_STEPS + 1) + 1e-15
        for slicer in ("rise", "fall"):
            value = result[f"{name}_{slicer}"]
            if value < low + edge or value > high - edge:
                raise CharacteriseError(f"slicer: {name} of the {slicer} slicer "
                                        f"reached the end of its search span")
    return result
