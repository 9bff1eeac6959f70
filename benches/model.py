#!/usr/bin/env python3
"""Model of errors and noise at one corner and seed, every parameter from this bench's own transistor runs."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trestle import bench, model, noise, parameters, pathstep, stepfit, tracking, trim  # noqa: E402
from trestle.bench import corner_value, report_cpu  # noqa: E402
from trestle.pathstep import UNTRIMMED, NOMINAL_STEP  # noqa: E402

TONE = 4.0113e6
CENTRE = 4e6
# level sweep of the peak row, 2^16 samples a record
LEVELS = np.arange(-40.0, 0.5, 1.0)
RECORD = 2 ** 16
IMAGE_LEVEL = -6.0
# dead zone of a leaky path: tones at these offsets from the centre, down to -60 dBFS
OFFSETS = (5e3, 20e3, 45e3)
LOW_LEVELS = np.arange(-60.0, 0.5, 5.0)
NOISE_SEED = 20261219
TRIM_SEED = 20261221
SOURCES = [
    "# where each figure comes from",
    "#   model (behavioural, parameters from the runs above): sndr_peak_db, sndr_peak_level_dbfs, "
    "sndr_6dbfs_db, image_rejection_db, image_rejection_untrimmed_db, dead_zone_*",
    "#   production trim on model captures of both paths at all 16 codes, at the test condition: "
    "code_a, code_b, trim_refused",
    "#   transistor step of both paths at the test condition: test_pole_*",
    "#   transistor step of both paths: pole_*, gain_a, gain_b, dac_*, offset_mv_*, lsb_pct_*, "
    "gain_ratio, dac_gain_ratio",
    "#   transistor tracking run of the input networks: input_*, skew_ps, a3_*, hd3_dbc_0dbfs, "
    "network_image_rejection_db",
    "#   estimate from .noise and kT/C: noise_*, switch_check_*, noise_gain_sampling, sigma_uv, "
    "state_noise_ref, gain; DC sweep of the OTA: clip_*; .noise of lone resistors: resistor_noise_ratio_*",
]


def fixed_codes():
    """Codes given by MODEL_CODES=A,B (make drift), or None for the bench's own pick."""
    text = os.environ.get("MODEL_CODES")
    if not text:
        return None
    try:
        code_a, code_b = (int(code) for code in text.split(","))
    except ValueError:
        sys.exit(f"model: MODEL_CODES={text!r} is not two codes A,B")
    if not (0 <= code_a <= 15 and 0 <= code_b <= 15):
        sys.exit(f"model: MODEL_CODES={text!r} lies outside 0 to 15")
    return {"a": code_a, "b": code_b}


def step_edge(stepper):
    """Step the untrimmed code, then the codes guessed to lie on either side of 1."""
    stepper.run({"a": UNTRIMMED, "b": UNTRIMMED})
    stepper.run_lists({path: stepfit.edge_codes(stepper.fits[path][UNTRIMMED].pole, NOMINAL_STEP)
                       for path in "ab"})


def noise_code(stepper):
    """Path A's code whose interpolated pole lies nearest 0.995, where the noise is estimated."""
    codes = sorted(stepper.fits["a"])
    poles = stepfit.pole_at_codes(codes, [stepper.fits["a"][code].pole for code in codes], rising=False)
    return int(np.argmin(np.abs(poles - 0.995)))


def span_end(part, path):
    """The code that a part refused at test is left at: the model's highest code under 1, or the
    end code nearest 1 where the span holds none."""
    poles = [params.pole for params in part[path]]
    if all(pole < 1 for pole in poles):
        return 15
    if all(pole > 1 for pole in poles):
        return 0
    return max(code for code, pole in enumerate(poles) if pole < 1)


def production_trim(stepper, reference, inputs, estimate):
    """Both codes by the production trim on model captures, each pick confirmed by its own step.

    A pick that lands on a code not yet stepped is stepped, and the part's p
    against code is redrawn through it before the captures are run again.
    Returns the codes, the procedure's result (or its refusal) and the part.
    """
    for _ in range(4):
        part = parameters.paths_by_code(stepper.fits, reference, inputs, estimate)
        capture = trim.model_capture(part["a"], part["b"], seed=TRIM_SEED)
        try:
            result = trim.pick(capture)
            picked = {"a": result.code_a, "b": result.code_b}
        except trim.CaptureRefused as refusal:
            # A part whose pole lies outside the trim span fails at test, and so
            # does one whose offset biases its bits past the bit-density limit.
            # We go on at the codes of span_end, so the rows judge the pole that
            # such a part is left with rather than stop without a figure, and
            # the report prints the refusal.
            if refusal.check not in ("trim span", "bit density"):
                raise
            result = refusal
            picked = {path: span_end(part, path) for path in "ab"}
        new = {path: [] if picked[path] in stepper.fits[path] else [picked[path]] for path in "ab"}
        if not (new["a"] or new["b"]):
            return picked, result, part
        stepper.run_lists(new)
    raise RuntimeError("the trim's pick moved after each of four confirming steps")


def trim_report(result, part):
    """Lines on the production trim's captures and pick."""
    lines = [f"# trimmed codes: the production trim on model captures of this part at all 16 codes "
             f"(p by code through the stepped codes, the noise estimate below, seed {TRIM_SEED})"]
    if isinstance(result, trim.CaptureRefused):
        lines.append(f"# trim refused the part ({result}); the bench goes on with each path at its highest "
                     f"code whose model pole lies under 1, or at the end code nearest 1")
        lines.append("trim_refused = 1")
        return lines
    lines.append("trim_refused = 0")
    for index, path in enumerate("ab"):
        poles = " ".join(f"{params.pole:.4f}" for params in part[path])
        small = " ".join(trim.shown(level, 1) for level in result.small_dbfs[index])
        lines.append(f"# path {path.upper()} model pole by code: {poles}")
        lines.append(f"# path {path.upper()} small tone dBFS by code: {small}")
    return lines


def trim_at_test(folder, options, max_step):
    """The production trim of this die at the test condition: steps, input networks and noise
    there, then the pick on model captures. Returns the codes, the procedure's result, the part
    and the stepper, whose fits are the poles at the test condition."""
    test = bench.TEST_CONDITION
    supplies = (test["vdd"], test["vcm"], test["vrefp"], test["vrefn"])
    folder.mkdir(parents=True, exist_ok=True)
    with bench.header_for(folder):
        (folder / "model.sp").write_text(pathstep.deck(supplies))
        session = pathstep.Session(folder, "model.sp", max_step)
        stepper = pathstep.Stepper(session, test["vdd"], test["vrefp"] - test["vrefn"], options)
        try:
            step_edge(stepper)
            inputs, estimate = parameters.input_and_noise(folder, supplies, test["temp"], noise_code(stepper), TONE)
            picked, result, part = production_trim(stepper, test["vrefp"] - test["vrefn"], inputs, estimate)
        finally:
            status = session.close()
    if status != 0:
        raise RuntimeError(f"ngspice exited with {status} in the steps at the test condition")
    return picked, result, part, stepper


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--options", default="reltol=5e-4",
                        help="ngspice options of every step (the option command, after each reset)")
    parser.add_argument("--max-step", type=float, default=pathstep.MAX_STEP)
    parser.add_argument("--codes", nargs="*", default=None,
                        help="step only these A,B code pairs (for example 7,7 8,8 7,7) and print the fits")
    args = parser.parse_args()

    corner = {name: corner_value(name) for name in bench.TEST_CONDITION}
    vdd, vcm, vrefp, vrefn, temp = (corner[name] for name in ("vdd", "vcm", "vrefp", "vrefn", "temp"))
    reference = vrefp - vrefn
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    fixed = fixed_codes()
    # A die is trimmed at the test condition and keeps its codes at every other corner
    held = args.codes is None and fixed is None and not bench.at_condition(corner)
    test_stepper = None

    # production trim, away from the test condition
    picked = fixed
    if held:
        try:
            picked, trimmed_by, part, test_stepper = trim_at_test(folder / "test", args.options, args.max_step)
        except (RuntimeError, ValueError, OSError, trim.CaptureRefused) as error:
            report_cpu()
            sys.exit(f"model: at the test condition: {error}")

    # transistor runs at this corner
    (folder / "model.sp").write_text(pathstep.deck((vdd, vcm, vrefp, vrefn)))
    session = pathstep.Session(folder, "model.sp", args.max_step)
    stepper = pathstep.Stepper(session, vdd, reference, args.options)
    try:
        if args.codes is not None:
            for pair in args.codes:
                code_a, code_b = (int(code) for code in pair.split(","))
                stepper.run({"a": code_a, "b": code_b})
        elif picked is not None:
            stepper.run({"a": UNTRIMMED, "b": UNTRIMMED})
            stepper.run_lists({path: [picked[path]] for path in "ab"})
            estimated_at = picked["a"]
        else:
            step_edge(stepper)
            estimated_at = noise_code(stepper)
        if args.codes is None:
            inputs, estimate = parameters.input_and_noise(folder, (vdd, vcm, vrefp, vrefn), temp, estimated_at, TONE)
        if args.codes is None and picked is None:
            picked, trimmed_by, part = production_trim(stepper, reference, inputs, estimate)
    except (RuntimeError, ValueError, OSError, trim.CaptureRefused) as error:
        session.close()
        report_cpu()
        sys.exit(f"model: {error}")
    status = session.close()
    if status != 0:
        report_cpu()
        sys.exit(f"model: ngspice exited with {status}")
    steppers = [stepper] if test_stepper is None else [test_stepper, stepper]
    print(f"steps = {sum(each.session.steps for each in steppers)}")
    print(f"retries = {sum(len(each.retries) for each in steppers)}")
    if args.codes is not None:
        report_cpu()
        return

    # figures of the transistor steps
    trimmed_fits = {path: stepper.fits[path][picked[path]] for path in "ab"}
    untrimmed_fits = {path: stepper.fits[path][UNTRIMMED] for path in "ab"}
    if fixed is None:
        for line in trim_report(trimmed_by, part):
            print(line)
    else:
        print(f"# trimmed codes: fixed by MODEL_CODES = {fixed['a']},{fixed['b']}")
    if held:
        test = ", ".join(f"{name} {value:g}" for name, value in bench.TEST_CONDITION.items())
        print(f"# codes set at the test condition ({test}) and held at this corner")
        for path in "ab":
            codes = sorted(test_stepper.fits[path])
            poles = " ".join(f"{test_stepper.fits[path][code].pole:.5f}" for code in codes)
            print(f"test_pole_{path} = {test_stepper.fits[path][picked[path]].pole:.5f}")
            print(f"# path {path.upper()} stepped at the test condition at codes {codes}: poles {poles}")
    for path in "ab":
        codes = sorted(stepper.fits[path])
        poles = [stepper.fits[path][code].pole for code in codes]
        slope = np.polyfit(codes, poles, 1)[0] if len(codes) > 1 else float("nan")
        print(f"code_{path} = {picked[path]}")
        print(f"pole_{path} = {trimmed_fits[path].pole:.5f}")
        print(f"pole_untrimmed_{path} = {untrimmed_fits[path].pole:.5f}")
        print(f"gain_{path} = {trimmed_fits[path].gain:.5f}")
        print(f"dac_gain_{path} = {trimmed_fits[path].dac_gain:.5f}")
        print(f"dac_ratio_{path} = {trimmed_fits[path].dac_ratio:.5f}")
        print(f"offset_mv_{path} = {trimmed_fits[path].offset * 1e3:.3f}")
        if len(codes) > 1:
            print(f"lsb_pct_{path} = {slope * 100:.3f}")
        print(f"# path {path.upper()} stepped at codes {codes}: poles {' '.join(f'{p:.5f}' for p in poles)}")
    print(f"pole_min = {min(fit.pole for fit in trimmed_fits.values()):.5f}")
    print(f"pole_max = {max(fit.pole for fit in trimmed_fits.values()):.5f}")
    print(f"gain_ratio = {trimmed_fits['b'].gain / trimmed_fits['a'].gain:.5f}")
    print(f"dac_gain_ratio = {trimmed_fits['b'].dac_gain / trimmed_fits['a'].dac_gain:.5f}")

    # figures of the input networks and the noise estimate
    for line in tracking.report(inputs):
        print(line)
    for line in noise.report(estimate, reference, estimated_at):
        print(line)

    # the model
    try:
        trimmed = parameters.build_paths(trimmed_fits, reference, inputs, estimate)
        untrimmed = parameters.build_paths(untrimmed_fits, reference, inputs, estimate)
        print("# the figures below come from the model, with the parameters above")
        for line in parameters.describe("model", picked, trimmed):
            print(line)
        sweep = model.sndr_sweep(trimmed, LEVELS, TONE, samples=RECORD, seed=NOISE_SEED)
        best = int(np.argmax(sweep))
        print(f"sndr_peak_db = {sweep[best]:.2f}")
        print(f"sndr_peak_level_dbfs = {LEVELS[best]:.1f}")
        print("# model SNDR against level at 4.0113 MHz: "
              + " ".join(f"{level:.0f}:{value:.1f}" for level, value in zip(LEVELS, sweep)))
        print(f"sndr_6dbfs_db = {sweep[int(np.argmin(np.abs(LEVELS - IMAGE_LEVEL)))]:.2f}")
        print(f"image_rejection_db = {model.image_rejection_db(trimmed, TONE, IMAGE_LEVEL, samples=RECORD, seed=NOISE_SEED):.2f}")
        print(f"image_rejection_untrimmed_db = "
              f"{model.image_rejection_db(untrimmed, TONE, IMAGE_LEVEL, samples=RECORD, seed=NOISE_SEED):.2f}")
        # A trimmed path leaks, and a small tone near the centre dies in it
        # (its state locks to a fixed point), so the tone is printed too.
        for offset in OFFSETS:
            low, tone = model.level_sweep(trimmed, LOW_LEVELS, CENTRE + offset, samples=RECORD, seed=NOISE_SEED)
            print(f"# model at {offset / 1e3:.0f} kHz above the centre, level: SNDR dB / tone dBFS: "
                  + " ".join(f"{level:.0f}:{value:.1f}/{read:.1f}" for level, value, read in zip(LOW_LEVELS, low, tone)))
            lost = [level for level, read in zip(LOW_LEVELS, tone) if read < level - 6]
            if lost:
                print(f"dead_zone_{offset / 1e3:.0f}khz_dbfs = {max(lost):.0f}")
            else:
                print(f"# no level down to {LOW_LEVELS[0]:.0f} dBFS reads 6 dB under its own at {offset / 1e3:.0f} kHz")
    except ValueError as error:
        report_cpu()
        sys.exit(f"model: {error}")
    for line in SOURCES:
        print(line)
    report_cpu()


if __name__ == "__main__":
    main()
