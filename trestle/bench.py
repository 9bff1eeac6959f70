"""The corner, the CPU time and the supply lines of a command bench run by signoff."""

import os
import re
import resource
import sys
from contextlib import contextmanager
from pathlib import Path

# Every die is trimmed once, at production test
TEST_CONDITION = {"temp": 27.0, "vdd": 1.2, "vcm": 0.6, "vrefp": 0.85, "vrefn": 0.35}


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


def at_condition(values, condition=TEST_CONDITION):
    """True when values (temp, vdd and the references) are those of condition."""
    return all(abs(values[name] - condition[name]) < 1e-9 for name in condition)


def header_at(text, condition=TEST_CONDITION):
    """A signoff header with its process, passives and seed kept and its temperature and
    supply parameters set to condition. Each of those lines must be there exactly once."""
    lines = text.splitlines()
    patterns = {"temp": re.compile(r"^\.temp\s+\S+\s*$", re.IGNORECASE)}
    for name in ("vdd", "vcm", "vrefp", "vrefn"):
        patterns[name] = re.compile(rf"^\.param\s+{name}\s*=\s*\S+\s*$", re.IGNORECASE)
    for name, pattern in patterns.items():
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise ValueError(f"header: {len(found)} lines set {name}, where one was expected")
        value = condition[name]
        lines[found[0]] = f".temp {value:g}" if name == "temp" else f".param {name}={value:g}"
    summary = ", ".join(f"{name} {condition[name]:g}" for name in condition)
    return "\n".join([f"* production test condition: {summary}"] + lines) + "\n"


@contextmanager
def header_for(folder, condition=TEST_CONDITION):
    """Point SIGNOFF_HEADER at a copy set to condition while the block runs."""
    original = os.environ.get("SIGNOFF_HEADER")
    if original is None:
        raise RuntimeError("SIGNOFF_HEADER is not set")
    path = Path(folder) / "header.spice"
    path.write_text(header_at(Path(original).read_text(), condition))
    os.environ["SIGNOFF_HEADER"] = str(path)
    try:
        yield path
    finally:
        os.environ["SIGNOFF_HEADER"] = original
