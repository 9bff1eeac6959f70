"""Model parameters of both paths from a bench's own transistor runs at its corner and seed."""

from dataclasses import dataclass, replace

import numpy as np

from trestle import model, noise, pathstep, stepfit, tracking


@dataclass
class TransistorRuns:
    """The step fits at the given codes, the input networks and the noise estimate."""

    codes: dict
    fits: dict
    inputs: tracking.TrackingResult
    estimate: noise.NoiseEstimate


def step_codes(folder, corner, codes, options="reltol=5e-4"):
    """Fits of both paths stepped once at codes['a'] and codes['b'] in one transient."""
    vdd, vcm, vrefp, vrefn = corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "step.sp").write_text(pathstep.deck(corner))
    session = pathstep.Session(folder, "step.sp", pathstep.MAX_STEP)
    stepper = pathstep.Stepper(session, vdd, vrefp - vrefn, options)
    try:
        stepper.run(codes)
    finally:
        status = session.close()
    if status != 0:
        raise RuntimeError(f"ngspice exited with {status} in the path step")
    return {path: stepper.fits[path][codes[path]] for path in "ab"}


def input_and_noise(folder, corner, temp, code, frequency):
    """The tracking run of both input networks and the noise estimate at one code."""
    vdd, vcm, vrefp, vrefn = corner
    for name in ("tracking", "noise"):
        (folder / name).mkdir(parents=True, exist_ok=True)
    inputs = tracking.run(folder / "tracking", vdd, vcm, vrefp, vrefn, frequency)
    estimate = noise.run(folder / "noise", vdd, vcm, vrefp, vrefn, temp, code=code, at_once=1)
    return inputs, estimate


def transistor_runs(folder, corner, temp, codes, frequency, options="reltol=5e-4"):
    fits = step_codes(folder, corner, codes, options)
    inputs, estimate = input_and_noise(folder, corner, temp, codes["a"], frequency)
    return TransistorRuns(codes=dict(codes), fits=fits, inputs=inputs, estimate=estimate)


def build_paths(fits, reference, inputs, estimate, noisy=True):
    """Both paths' PathParams: g, p and d from the step fits, H and a3 from the tracking run,
    the clip and the state noise from the noise estimate."""
    paths = []
    for path in "ab":
        fit = fits[path]
        sigma = float(np.sqrt(estimate.total)) if noisy else 0.0
        paths.append(model.PathParams.from_step(
            fit, reference,
            input_gain=inputs.h_a if path == "a" else inputs.h_b,
            a3=inputs.a3_a if path == "a" else inputs.a3_b,
            clip=estimate.clip_ref,
            noise_rms=noise.state_noise(sigma ** 2, fit.gain, reference) if noisy else 0.0))
    return tuple(paths)


def describe(label, codes, paths):
    """Comment lines that give each path's model parameters."""
    lines = []
    for path, params in zip("ab", paths):
        lines.append(f"# {label} path {path.upper()} at code {codes[path]}: g = {params.gain:.5f}, "
                     f"p = {params.pole:.5f}, d(+1) = {params.dac_high:.5f}, d(-1) = {params.dac_low:.5f}, "
                     f"|H| = {abs(params.input_gain):.5f}, arg H = {np.degrees(np.angle(params.input_gain)):+.3f} deg, "
                     f"a3 = {params.a3:+.3e}, clip = {params.clip:.3f}, noise = {params.noise_rms:.3e}")
    return lines


def paths_by_code(fits, reference, inputs, estimate, noisy=True):
    """Each path's PathParams at codes 0 to 15, from the step fits at the stepped codes.

    fits holds {path: {code: fit}}. p runs piecewise linear through the
    stepped codes and straight beyond them, even where it does not rise with
    the code (a trim that does not act); g and d come from the nearest stepped
    code, the lower one on a tie.
    """
    rows = {}
    for path in "ab":
        stepped = sorted(fits[path])
        poles = stepfit.pole_at_codes(stepped, [fits[path][code].pole for code in stepped], rising=False)
        nearest = [min(stepped, key=lambda known: (abs(known - code), known)) for code in range(16)]
        rows[path] = [(fits[path][known], float(pole)) for known, pole in zip(nearest, poles)]
    part = {"a": [], "b": []}
    for code in range(16):
        pair = {path: rows[path][code][0] for path in "ab"}
        for path, params in zip("ab", build_paths(pair, reference, inputs, estimate, noisy)):
            part[path].append(replace(params, pole=rows[path][code][1]))
    return part
