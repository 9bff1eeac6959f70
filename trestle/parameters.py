"""Model parameters of both paths from a bench's own transistor runs at its corner and seed."""

from dataclasses import dataclass

import numpy as np

from trestle import model, noise, pathstep, tracking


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
