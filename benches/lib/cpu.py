"""CPU time of a bench"""
import resource


def cpu_seconds():
    """User and system seconds of this process and every child it has waited for
    (the ngspice runs)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime
