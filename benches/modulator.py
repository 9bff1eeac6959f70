#!/usr/bin/env python3
"""Whole-modulator transient: a -6 dBFS tone through both paths at transistor level."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trestle import spectrum, waves  # noqa: E402

CLOCK_PERIOD = 62.5e-9
EDGE = 0.2e-9
FIRST_EDGE = 20e-9
# RSTN is released while CLK is low, as the control logic's synchroniser will do
RESET_RELEASE = 180e-9
BIT_DELAY = 40e-9
OUTPUTS = ["v(xdut.outpa)", "v(xdut.outna)", "v(xdut.outpb)", "v(xdut.outnb)"]
# pin: (source whose current is measured, sign that turns it into current into the pin)
PINS = {"vdd": ("vvdd", -1), "vrefp": ("vvrefp", -1), "vrefn": ("vvrefn", -1), "vcm": ("vvcm", -1),
        "ibias": ("vvibias", 1)}
# A "singular matrix" warning while the operating point steps its sources is
# normal here (floating switched-capacitor nodes); the transient op follows.
LOG_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted")


def corner_value(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        sys.exit(f"modulator: SIGNOFF_{name.upper()} is not set")
    return float(value)


def trim_bits(code):
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def deck(args, vdd, vcm, vrefp, vrefn, stop, record_start):
    # full scale is 1 Vpp differential, so 0 dBFS is a 0.5 V differential peak
    amplitude = 0.5 * 10 ** (args.dbfs / 20)
    trims = []
    for path, code in (("a", args.code_a), ("b", args.code_b)):
        for bit, level in zip((3, 2, 1, 0), trim_bits(code)):
            trims.append(f"vt{path}{bit} t{path}{bit}_src 0 {level * vdd}\nrt{path}{bit} t{path}{bit}_src t{path}{bit} 1k")
    trims = "\n".join(trims)
    saves = " ".join(["v(douta)", "v(doutb)", "v(dphase)"] + OUTPUTS)
    means = "\n".join(
        f"meas tran i_{name} avg i({source}) from={record_start} to={stop}\n"
        f"meas tran v_{name} avg v({name}) from={record_start} to={stop}"
        for name, (source, _) in PINS.items())
    prints = " ".join(f"i_{name} v_{name}" for name in PINS)
    return f"""* trestle-if whole modulator, {args.samples} samples
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/circuit/path.spice
.include {ROOT}/circuit/trestle.spice
.option method=gear {args.options}

* supply through its source impedance and board decoupling, references through theirs
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
cvdd vdd 0 100p
vvrefp vrefp_src 0 {vrefp}
rvrefp vrefp_src vrefp 50
vvrefn vrefn_src 0 {vrefn}
rvrefn vrefn_src vrefn 50
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50
iibias_src 0 ibias_node 1u
ribias_shunt ibias_node 0 100meg
vvibias ibias_node ibias 0

* clock, reset, trims
vclk clk_src 0 pulse(0 {vdd} {FIRST_EDGE} {EDGE} {EDGE} {CLOCK_PERIOD / 2 - EDGE} {CLOCK_PERIOD})
rclk clk_src clk 100
vrstn rstn_src 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + EDGE} {vdd})
rrstn rstn_src rstn 1k
{trims}

* input tone, {args.dbfs} dBFS at {args.frequency} Hz
vinp inp_src 0 sin({vcm} {amplitude / 2} {args.frequency} 0 0 {args.phase})
rinp inp_src inp 200
vinn inn_src 0 sin({vcm} {-amplitude / 2} {args.frequency} 0 0 {args.phase})
rinn inn_src inn 200

xdut inp inn clk rstn vcm vrefp vrefn ibias ta3 ta2 ta1 ta0 tb3 tb2 tb1 tb0 douta doutb dphase vdd 0 trestle
cdouta douta 0 50f
cdoutb doutb 0 50f
cdphase dphase 0 50f

.control
set num_threads=1
save {saves} i(vvdd) i(vvrefp) i(vvrefn) i(vvcm) i(vvibias) v(vdd) v(vrefp) v(vrefn) v(vcm) v(ibias)
tran {args.step} {stop}
{means}
print {prints}
set wr_singlescale
set wr_vecnames
wrdata waves.txt {saves}
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=512)
    parser.add_argument("--startup", type=float, default=2e-6)
    parser.add_argument("--code-a", type=int, default=7)
    parser.add_argument("--code-b", type=int, default=7)
    parser.add_argument("--dbfs", type=float, default=-6.0)
    parser.add_argument("--frequency", type=float, default=4.0113e6)
    parser.add_argument("--phase", type=float, default=0.0)
    parser.add_argument("--step", default="1n")
    # The default reltol stopped at 13.5 us at tt with "timestep too small"; 5e-4 went through
    parser.add_argument("--options", default="reltol=5e-4")
    parser.add_argument("--stop", type=float, default=float(os.environ.get("MODULATOR_STOP", 0)) or None,
                        help="end the run early (CPU timing), figures skipped")
    args = parser.parse_args()

    vdd, vcm = corner_value("vdd"), corner_value("vcm")
    vrefp, vrefn = corner_value("vrefp"), corner_value("vrefn")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    first_record_edge = int(np.ceil((args.startup - FIRST_EDGE) / CLOCK_PERIOD))
    edges = FIRST_EDGE + CLOCK_PERIOD * (first_record_edge + np.arange(args.samples))
    record_start = edges[0]
    stop = args.stop or edges[-1] + BIT_DELAY + 5e-9

    (folder / "modulator.sp").write_text(deck(args, vdd, vcm, vrefp, vrefn, stop, record_start))
    result = subprocess.run(["ngspice", "-b", "modulator.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "modulator.log").write_text(log)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    problems = LOG_ERRORS.findall(log)
    if result.returncode != 0 or problems:
        sys.exit(f"modulator: ngspice failed (exit {result.returncode}); see {folder / 'modulator.log'}")
    if args.stop:
        return

    data = waves.read_wrdata(folder / "waves.txt", ["v(douta)", "v(doutb)", "v(dphase)"] + OUTPUTS)
    bits, newest_a = waves.interleaved_bits(data["time"], data["v(douta)"], data["v(doutb)"],
                                            data["v(dphase)"], edges, vdd, BIT_DELAY)
    np.save(folder / "bits.npy", bits)
    reading = spectrum.sndr(bits, args.frequency)
    room, closest = waves.headroom(data["time"], {name: data[name] for name in OUTPUTS}, vdd, record_start, stop)

    measured = {}
    for name in PINS:
        for kind in ("i", "v"):
            match = re.search(rf"(?m)^{kind}_{name}\s*=\s*(\S+)", log)
            if not match:
                sys.exit(f"modulator: no {kind}_{name} in the ngspice log")
            measured[f"{kind}_{name}"] = float(match.group(1))
    pins = {name: (measured[f"v_{name}"], sign * measured[f"i_{name}"]) for name, (_, sign) in PINS.items()}
    power = waves.total_power(pins)

    print(f"sndr_db = {reading['sndr_db']:.2f}")
    print(f"tone_dbfs = {reading['tone_dbfs']:.2f}")
    print(f"noise_dbfs = {reading['noise_dbfs']:.2f}")
    print(f"headroom_v = {room:.3f}")
    print(f"power_uw = {power * 1e6:.2f}")
    for name, (volts, amps) in pins.items():
        print(f"power_{name}_uw = {volts * amps * 1e6:.3f}")
    print(f"bit_density = {np.mean(bits > 0):.3f}")
    print(f"first_slot_a = {int(newest_a[0])}")
    print(f"# closest output to a rail: {closest}")


if __name__ == "__main__":
    main()
