"""The corner, the CPU time and the supply lines of a command bench run by signoff."""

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


def supply_sources(vdd, vcm, vrefp, vrefn):
    """Deck lines for the supply and the references, each through its source impedance."""
    return f"""vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
cvdd vdd 0 100p
vvrefp vrefp_src 0 {vrefp}
rvrefp vrefp_src vrefp 50
vvrefn vrefn_src 0 {vrefn}
rvrefn vrefn_src vrefn 50
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50"""
