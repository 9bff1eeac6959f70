"""The corner and the CPU time of a command bench run by signoff."""

import os
import resource
import sys
from pathlib import Path


def corner_value(name):
    """SIGNOFF_<NAME> as a number; a bench without it stops, naming itself."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        sys.exit(f"{Path(sys.argv[0]).stem}: SIGNOFF_{name.upper()} is not set")
    return float(value)


def cpu_seconds():
    """CPU time of this process and of every simulation it has waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def report_cpu():
    print(f"cpu_s = {cpu_seconds():.1f}")
