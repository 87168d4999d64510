# ------------------------------------------------------------------------------
# logic_misses.toml     logic bench cases known to fail
# ------------------------------------------------------------------------------
# One entry a case, named as the logic bench prints it. Every case still runs;
# a listed case that fails is not counted in logic.failures, and a listed case
# that passes is printed so that its entry can be removed.

# ---------------------------------------------------------------- misses
# No case is listed: every case of the bench passed in its last run.
miss = []
