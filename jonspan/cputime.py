"""CPU time spent by the simulator runs that this process started."""

import resource


def cpu_seconds():
    """User and system CPU seconds of every finished child process (the ngspice runs)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def total_seconds():
    """CPU seconds of this process and of its finished children, ngspice included."""
    return sum(use.ru_utime + use.ru_stime
               for use in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def run_seconds(session, prefix):
    """CPU seconds of a session's ngspice runs whose names start with prefix, each read from its own process,
    so that runs going on beside them in other threads are not counted."""
    return sum(seconds for name, seconds in list(session.cpu.items()) if name.startswith(prefix))
