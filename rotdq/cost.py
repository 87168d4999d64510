# ------------------------------------------------------------------------------
# cost.py     CPU time of a command bench and its simulators
# ------------------------------------------------------------------------------
"""CPU seconds used by this process and every child it waited for."""
import resource


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
