# ------------------------------------------------------------------------------
# logic_misses.toml     logic bench cases known to fail
# ------------------------------------------------------------------------------
# One entry a case, named as the logic bench prints it. Every case still runs;
# a listed case that fails is not counted in logic.failures, and a listed case
# that passes is printed so that its entry can be removed.

# ---------------------------------------------------------------- re-centring
[[miss]]
simulator = "verilator"
case      = "recentring_under_drift"
reason    = "Training now takes the earliest eye with headroom (strobe code 67 at 0 C on the typical parameter set, 57 codes per UI), whose shorter untracked delay drifts less. Over the fifth-length ramp (0 to 22 C) the model's margins move from 0.40 and 0.38 UI to 0.47 and 0.30 UI with no bit error, and the right probe, 18 codes (0.32 UI) past the centre, shows no idle-word error, so none of the 12 passes moves the centre and the move assertion fails. The full-ramp case moves it 15 times."
