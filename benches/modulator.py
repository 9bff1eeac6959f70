#!/usr/bin/env python3
"""Whole-modulator transient: a -6 dBFS tone through both paths at transistor level."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trestle import agreement, model, parameters, restart, spectrum, waves  # noqa: E402
from trestle.bench import corner_value, cpu_seconds, report_cpu, supply_sources  # noqa: E402

CLOCK_PERIOD = 62.5e-9
EDGE = 0.2e-9
FIRST_EDGE = 20e-9
# RSTN is released while CLK is low, as the control logic's synchroniser will do
RESET_RELEASE = 180e-9
BIT_DELAY = 40e-9
OUTPUTS = ["v(xdut.outpa)", "v(xdut.outna)", "v(xdut.outpb)", "v(xdut.outnb)"]
DIGITAL = ["v(douta)", "v(doutb)", "v(dphase)"]
# pin: (source whose current is measured, sign that turns it into current into the pin)
PINS = {"vdd": ("vvdd", -1), "vrefp": ("vvrefp", -1), "vrefn": ("vvrefn", -1), "vcm": ("vvcm", -1),
        "ibias": ("vvibias", 1)}
PIN_SIGNALS = [f"i({source})" for source, _ in PINS.values()] + [f"v({name})" for name in PINS]
# A "singular matrix" warning while the operating point steps its sources is
# normal here (floating switched-capacitor nodes); the transient op follows.
LOG_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\)? aborted")
NAN_STOP = re.compile(r"(?i)timestep too small")
ABORTED = re.compile(r"(?i)simulation\(s\)? aborted")
# A restart with the same options from the last checkpoint repeated the same
# stop at the same instant, so the segment after that checkpoint is run again
# with a tighter tolerance, and the record goes on with the usual one.
RETRY_OPTIONS = ["reltol=2.5e-4", "reltol=1e-4"]
MAX_RESTARTS = 8
# Path A's first sampling edge after the reset release: it ends the sampling
# phase that path A holds through reset (CLK edge 3, 207.5 ns).
FIRST_SAMPLE_EDGE = 3
SAMPLE_RATE = 1 / CLOCK_PERIOD


def trim_bits(code):
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def sources(args, vdd, vcm, start):
    """Clock, reset, trim and input sources, shifted so that time 0 is `start`."""
    amplitude = 0.5 * 10 ** (args.dbfs / 20)
    phase = restart.sine_phase_deg(args.phase, args.frequency, start)
    delay = FIRST_EDGE if start == 0 else restart.pulse_delay(FIRST_EDGE, CLOCK_PERIOD, start)
    if start == 0:
        reset = f"pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + EDGE} {vdd})"
    elif start > RESET_RELEASE + EDGE:
        reset = f"{vdd}"
    else:
        raise ValueError("a restart inside the reset pulse is not supported")
    trims = []
    for path, code in (("a", args.code_a), ("b", args.code_b)):
        for bit, level in zip((3, 2, 1, 0), trim_bits(code)):
            trims.append(f"vt{path}{bit} t{path}{bit}_src 0 {level * vdd}\nrt{path}{bit} t{path}{bit}_src t{path}{bit} 1k")
    trims = "\n".join(trims)
    return f"""* clock, reset, trims
vclk clk_src 0 pulse(0 {vdd} {delay} {EDGE} {EDGE} {CLOCK_PERIOD / 2 - EDGE} {CLOCK_PERIOD})
rclk clk_src clk 100
vrstn rstn_src 0 {reset}
rrstn rstn_src rstn 1k
{trims}

* input tone, {args.dbfs} dBFS at {args.frequency} Hz
vinp inp_src 0 sin({vcm} {amplitude / 2} {args.frequency} 0 0 {phase})
rinp inp_src inp 200
vinn inn_src 0 sin({vcm} {-amplitude / 2} {args.frequency} 0 0 {phase})
rinn inn_src inn 200
"""


def deck(args, options, corner, start, end, marks, state, tag):
    """One run from `start` to `end`, writing its state at each mark and at the end."""
    vdd, vcm, vrefp, vrefn = corner
    saves = " ".join(DIGITAL + OUTPUTS + PIN_SIGNALS)
    if state:
        initial = f".include {state}"
    else:
        entries = []
        for path in ("a", "b"):
            entries += restart.path_start(f"xdut.xpath{path}.", f"xdut.outp{path}", f"xdut.outn{path}", vcm, vrefn)
        initial = "* a defined start for the switched-capacitor common-mode loops\n.ic " + " ".join(entries)
    stops = "\n".join(f"stop when time = {mark - start:.12g}" for mark in marks)
    writes = "\n".join(f"wrnodev state_{tag}_{index}.ic\nresume" for index in range(len(marks)))
    return f"""* trestle-if whole modulator, {args.samples} samples, run {tag} from {start:.9g} s
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/circuit/path.spice
.include {ROOT}/circuit/trestle.spice
.option method=gear {options}

* supply through its source impedance and board decoupling, references through theirs
{supply_sources(vdd, vcm, vrefp, vrefn)}
iibias_src 0 ibias_node 1u
ribias_shunt ibias_node 0 100meg
vvibias ibias_node ibias 0

{sources(args, vdd, vcm, start)}
xdut inp inn clk rstn vcm vrefp vrefn ibias ta3 ta2 ta1 ta0 tb3 tb2 tb1 tb0 douta doutb dphase vdd 0 trestle
cdouta douta 0 50f
cdoutb doutb 0 50f
cdphase dphase 0 50f

{initial}

.control
set num_threads=1
save {saves}
{stops}
tran {args.step} {end - start:.12g}
{writes}
wrnodev state_{tag}_end.ic
set wr_singlescale
set wr_vecnames
wrdata waves_{tag}.txt {saves}
.endc
.end
"""


class Record:
    """The record as pieces of successive runs, and the checkpoint states behind them."""

    def __init__(self, folder, checkpoints, stop, every_checkpoint):
        self.folder = folder
        self.checkpoints = checkpoints
        self.stop = stop
        self.every_checkpoint = every_checkpoint
        self.pieces = []
        self.states = {}
        self.restarts = []
        self.runs = 0

    def run(self, args, corner):
        begin = None
        retry = 0
        tag = 0
        while True:
            start = 0.0 if begin is None else self.checkpoints[begin]
            ahead = [index for index, time in enumerate(self.checkpoints) if time > start]
            options = RETRY_OPTIONS[retry - 1] if retry else args.options
            if (retry or self.every_checkpoint) and ahead:
                end, last = self.checkpoints[ahead[0]], ahead[0]
                ahead = []
            else:
                end, last = self.stop, None
            marks = [self.checkpoints[index] for index in ahead]
            state = self.states[begin] if begin is not None else None
            name = "modulator.sp" if tag == 0 else f"modulator_{tag}.sp"
            (self.folder / name).write_text(deck(args, options, corner, start, end, marks, state, tag))
            result = subprocess.run(["ngspice", "-b", name], cwd=self.folder, capture_output=True, text=True)
            self.runs += 1
            log = result.stdout + result.stderr
            log_file = self.folder / name.replace(".sp", ".log")
            log_file.write_text(log)
            if result.returncode != 0:
                sys.exit(f"modulator: ngspice failed (exit {result.returncode}); see {log_file}")

            reached = []
            for index, mark in zip(ahead, marks):
                path = self.folder / f"state_{tag}_{len(reached)}.ic"
                if not restart.state_is_at(path, mark - start):
                    break
                reached.append(index)
                self.states[index] = path.resolve()
            stopped = LOG_ERRORS.search(log)
            data = waves.read_wrdata(self.folder / f"waves_{tag}.txt", DIGITAL + OUTPUTS + PIN_SIGNALS)
            tag += 1
            if not stopped and abs(data["time"][-1] - (end - start)) <= 1e-12:
                self.pieces.append((start, end, data))
                if last is None:
                    return
                end_state = self.folder / f"state_{tag - 1}_end.ic"
                if not restart.state_is_at(end_state, end - start):
                    sys.exit(f"modulator: run {tag - 1} wrote no state at its end; see {end_state}")
                self.states[last] = end_state.resolve()
                begin, retry = last, 0
                continue

            # Only the NaN stop is restarted; any other error ends the bench.
            others = [match.group(0) for match in LOG_ERRORS.finditer(log)
                      if not NAN_STOP.match(match.group(0)) and not ABORTED.match(match.group(0))]
            if not NAN_STOP.search(log) or others:
                sys.exit(f"modulator: ngspice failed; see {log_file}")
            failed_at = start + data["time"][-1]
            if reached:
                self.pieces.append((start, self.checkpoints[reached[-1]], data))
                begin, retry = reached[-1], 1
            elif begin is None:
                sys.exit(f"modulator: ngspice stopped at {failed_at:.4g} s, before the first checkpoint")
            else:
                retry += 1
            if retry > len(RETRY_OPTIONS):
                sys.exit(f"modulator: ngspice stopped at {failed_at:.4g} s again with {options}; see {log_file}")
            self.restarts.append((failed_at, self.checkpoints[begin], RETRY_OPTIONS[retry - 1]))
            if len(self.restarts) > MAX_RESTARTS:
                sys.exit(f"modulator: still stopping after {MAX_RESTARTS} restarts")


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
    parser.add_argument("--checkpoint-every", type=int, default=16,
                        help="CLK periods between checkpoints; 0 runs the record in one piece")
    parser.add_argument("--restart-every-checkpoint", action="store_true",
                        help="start a new run at every checkpoint (to compare with the continuous record)")
    parser.add_argument("--stop", type=float, default=float(os.environ.get("MODULATOR_STOP", 0)) or None,
                        help="end the run early (CPU timing), figures skipped")
    args = parser.parse_args()

    vdd, vcm = corner_value("vdd"), corner_value("vcm")
    corner = (vdd, vcm, corner_value("vrefp"), corner_value("vrefn"))
    reference = corner[2] - corner[3]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    first_record_edge = int(np.ceil((args.startup - FIRST_EDGE) / CLOCK_PERIOD))
    edges = FIRST_EDGE + CLOCK_PERIOD * (first_record_edge + np.arange(args.samples))
    record_start = edges[0]
    stop = args.stop or edges[-1] + BIT_DELAY + 5e-9

    # The model of the agreement row, from this bench's own short transistor
    # runs at the record's codes, never from the record itself
    codes = {"a": args.code_a, "b": args.code_b}
    model_cpu = 0.0
    if not args.stop:
        try:
            runs = parameters.transistor_runs(folder / "model", corner, corner_value("temp"), codes,
                                              args.frequency)
        except (RuntimeError, ValueError, OSError) as error:
            report_cpu()
            sys.exit(f"modulator: model runs: {error}")
        model_cpu = cpu_seconds()
        print(f"model_cpu_s = {model_cpu:.1f}")

    checkpoints = []
    if args.checkpoint_every:
        checkpoints = restart.checkpoint_times(FIRST_EDGE, CLOCK_PERIOD, args.checkpoint_every, stop)
    record = Record(folder, checkpoints, stop, args.restart_every_checkpoint)
    try:
        record.run(args, corner)
    finally:
        print(f"record_cpu_s = {cpu_seconds() - model_cpu:.1f}")
    print(f"runs = {record.runs}")
    print(f"restarts = {len(record.restarts)}")
    for failed_at, resumed_at, options in record.restarts:
        print(f"# stopped at {failed_at * 1e6:.4f} us, continued from {resumed_at * 1e6:.4f} us with {options}")
    if args.stop:
        report_cpu()
        return

    data = restart.stitch(record.pieces)
    bits, newest_a = waves.interleaved_bits(data["time"], data["v(douta)"], data["v(doutb)"],
                                            data["v(dphase)"], edges, vdd, BIT_DELAY)
    np.save(folder / "bits.npy", bits)
    # path outputs 1 ns before each sampling edge, for comparing records
    states = np.array([np.interp(edges - 1e-9, data["time"], data[name]) for name in OUTPUTS])
    np.save(folder / "outputs.npy", states)
    reading = spectrum.sndr(bits, args.frequency)
    room, closest = waves.headroom(data["time"], {name: data[name] for name in OUTPUTS}, vdd, record_start, stop)

    pins = {name: (data[f"v({name})"], sign * data[f"i({source})"]) for name, (source, sign) in PINS.items()}
    pin_power = waves.pin_power(data["time"], pins, record_start, stop)
    power = waves.drawn_power(pin_power)

    print(f"sndr_db = {reading['sndr_db']:.2f}")
    print(f"tone_dbfs = {reading['tone_dbfs']:.2f}")
    print(f"noise_dbfs = {reading['noise_dbfs']:.2f}")
    print(f"headroom_v = {room:.3f}")
    print(f"power_uw = {power * 1e6:.2f}")
    for name, watts in pin_power.items():
        print(f"power_{name}_uw = {watts * 1e6:.3f}")
    print(f"bit_density = {np.mean(bits > 0):.3f}")
    print(f"bit_density_a = {np.mean(bits[newest_a == 1] > 0):.3f}")
    print(f"bit_density_b = {np.mean(bits[newest_a == 0] > 0):.3f}")
    print(f"first_slot_a = {int(newest_a[0])}")
    print(f"# closest output to a rail: {closest}")

    for line in agreement_figures(args, reference, runs, bits, newest_a, states, edges, first_record_edge):
        print(line)
    report_cpu()


def agreement_figures(args, reference, runs, bits, newest_a, states, edges, first_record_edge):
    """tone_error_db and the checks beside it: the model built from this bench's own short runs
    against the record, and g, p and d fitted from the record itself."""
    paths = parameters.build_paths(runs.fits, reference, runs.inputs, runs.estimate, noisy=False)
    lines = parameters.describe("model", runs.codes, paths)

    # the model over the same input, codes, length and start, without noise
    amplitude = 0.5 * 10 ** (args.dbfs / 20) / reference
    tone = [(amplitude, args.frequency, np.radians(args.phase) - np.pi / 2)]
    ahead = first_record_edge + 1 - FIRST_SAMPLE_EDGE
    model_bits = model.simulate(paths, tone, ahead + args.samples + agreement.ALIGNMENT_SPAN + 1,
                                t0=FIRST_EDGE + FIRST_SAMPLE_EDGE * CLOCK_PERIOD)
    best, shares = agreement.match_shift(bits, model_bits, ahead)
    window = model_bits[ahead:ahead + args.samples]
    error = agreement.tone_error_db(bits, window, args.frequency)
    lines.append("# tone_error_db: the model (noiseless, parameters from this bench's own step and tracking "
                 "runs) against the transistor record")
    lines.append(f"tone_error_db = {abs(error):.3f}")
    lines.append(f"tone_error_signed_db = {error:+.3f}")
    lines.append(f"model_tone_dbfs = {model.tone_dbfs(window, args.frequency):.3f}")
    lines.append(f"model_sndr_db = {spectrum.sndr(window, args.frequency)['sndr_db']:.2f}")
    lines.append(f"model_bits_equal = {shares[ahead]:.3f}")
    lines.append(f"# first {agreement.ALIGNMENT_BITS} bits equal to the model's at shifts "
                 + " ".join(f"{shift - ahead:+d}:{share:.2f}" for shift, share in sorted(shares.items())))
    lines.append(f"model_best_shift = {best - ahead:d}")
    first_a = 0 if ahead % 2 == 0 else 1
    lines.append(f"model_density_a = {np.mean(window[first_a::2] > 0):.3f}")
    lines.append(f"model_density_b = {np.mean(window[1 - first_a::2] > 0):.3f}")

    # The tone's third harmonic aliases 34 kHz under the centre, into the band;
    # at 512 samples it lies under the noise of one bin unless it is large.
    harmonic = (3 * args.frequency) % SAMPLE_RATE
    harmonic = SAMPLE_RATE - harmonic if harmonic > SAMPLE_RATE / 2 else harmonic
    for name, record in (("record", bits), ("model", window)):
        (fundamental, third), _, _ = spectrum.fit_tones(record, (args.frequency, harmonic), SAMPLE_RATE)
        lines.append(f"{name}_hd3_dbc = {20 * np.log10(abs(third) / abs(fundamental)):.1f}")

    # g, p and the DAC levels fitted from the record itself, as a check of the step fit
    inputs = amplitude * reference * np.sin(2 * np.pi * args.frequency * edges + np.radians(args.phase))
    fits = agreement.record_fits({"a": states[0] - states[1], "b": states[2] - states[3]}, inputs, bits,
                                 newest_a, reference)
    for path in "ab":
        step = runs.fits[path]
        fit = fits[path]
        lines.append(f"record_gain_{path} = {fit.gain:.5f}")
        lines.append(f"record_pole_{path} = {fit.pole:.5f}")
        lines.append(f"record_dac_gain_{path} = {fit.dac_gain:.5f}")
        lines.append(f"# path {path.upper()}: step g = {step.gain:.5f}, p = {step.pole:.5f}, DAC gain = {step.dac_gain:.5f}, "
              f"offset = {step.offset * 1e3:.3f} mV; record g = {fit.gain:.5f}, p = {fit.pole:.5f}, "
              f"DAC gain = {fit.dac_gain:.5f}, offset = {fit.offset * 1e3:.3f} mV, fit rms {fit.rms * 1e3:.3f} mV")
    return lines


if __name__ == "__main__":
    main()
