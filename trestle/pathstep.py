"""Transistor step of both paths in one transient, and the fit of g, p and the DAC gain."""

import os
import queue
import re
import subprocess
import threading
from pathlib import Path

from trestle import restart, stepfit, waves
from trestle.bench import supply_sources

ROOT = Path(__file__).resolve().parent.parent

WINDOW = (0.99, 1.0)
UNTRIMMED = 7
# Pole per trim code from the trimbank bench (0.44% of C3 a code at every
# corner); only used to guess which codes bracket the window before they are stepped.
NOMINAL_STEP = 0.0044
CLOCK_PERIOD = 62.5e-9
PATH_PERIOD = 2 * CLOCK_PERIOD
FIRST_EDGE = 20e-9
RESET_RELEASE = 180e-9
# The record starts at path A's first sampling edge after 300 ns (334 ns at tt),
# path B's one CLK later. Its first transfer settles the start and is not
# fitted; then come four stretches of three transfers.
RECORD_START = 300e-9
LEAD_IN = 1
STRETCH = 3
TRANSFERS = LEAD_IN + 4 * STRETCH
# input x (V, differential) and bit v of each stretch; D = 1 makes d = -v (VREFP - VREFN)
SCHEDULE = [(-0.2, 1), (-0.5, 1), (0.2, -1), (0.5, -1)]
START_STATE = -0.2
STOP = 2.03e-6
# A 5 ns limit saved a fifth of the time but moved p by +0.0005 at tt
MAX_STEP = 1e-9
SAVED = ["v(outpa)", "v(outna)", "v(inpa)", "v(inna)", "v(da)", "v(pa1)", "v(pa2)",
         "v(outpb)", "v(outnb)", "v(inpb)", "v(innb)", "v(db)", "v(pb1)", "v(pb2)"]
LOG_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\)? aborted|"
                        r"no such vector|doanalyses")
STEP_TIMEOUT = 1200
# The path step at ss_hot stopped once with "timestep too small" on a NaN
# solution (design review R18). Such a step is run again from the start with a
# tighter tolerance, which moves or removes the stop and moves p by about 0.0005.
NAN_STOP = re.compile(r"(?i)timestep too small")
RETRY_OPTIONS = ["reltol=2.5e-4", "reltol=1e-4"]


class SimulationStop(RuntimeError):
    def __init__(self, message, retry):
        super().__init__(message)
        self.retry = retry


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def held(levels, offset, edge):
    """PWL that holds levels[j] from the change in the j-th stretch's first sampling phase."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        change = offset + (LEAD_IN + index * STRETCH) * PATH_PERIOD
        points += [(change, levels[index - 1]), (change + edge, levels[index])]
    return pwl(points)


def path_sources(name, offset, vdd, vcm):
    # inputs and bit change 20 ns into the sampling phase of each stretch's first
    # transfer (path A's sampling phases start on CLK edges at 270 ns + 125 ns k)
    change = FIRST_EDGE + 4 * CLOCK_PERIOD + 20e-9 + offset
    inputs = [x for x, _ in SCHEDULE]
    bits = [vdd if bit > 0 else 0.0 for _, bit in SCHEDULE]
    return f"""vinp{name} inp{name}_src 0 {held([vcm + x / 2 for x in inputs], change, 1e-9)}
rinp{name} inp{name}_src inp{name} 200
vinn{name} inn{name}_src 0 {held([vcm - x / 2 for x in inputs], change, 1e-9)}
rinn{name} inn{name}_src inn{name} 200
cwire_inp{name} inp{name} 0 15f
cwire_inn{name} inn{name} 0 15f
vd{name} d{name}_src 0 {held(bits, change, 0.2e-9)}
rd{name} d{name}_src d{name} 1k
vdb{name} db{name}_src 0 {held([vdd - level for level in bits], change, 0.2e-9)}
rdb{name} db{name}_src db{name} 1k
vt{name}3 t{name}3 0 {{floor(code{name}/8) * vdd}}
vt{name}2 t{name}2 0 {{(floor(code{name}/4) - 2*floor(code{name}/8)) * vdd}}
vt{name}1 t{name}1 0 {{(floor(code{name}/2) - 2*floor(code{name}/4)) * vdd}}
vt{name}0 t{name}0 0 {{(code{name} - 2*floor(code{name}/2)) * vdd}}
"""


def deck(corner):
    vdd, vcm, vrefp, vrefn = corner
    return f"""* trestle-if path step: both paths stepped in one transient, each at its own trim code
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/circuit/path.spice
.option method=gear
.param codea={UNTRIMMED} codeb={UNTRIMMED}

{supply_sources(vdd, vcm, vrefp, vrefn)}
iibias 0 ibias 1u

vclk clk_src 0 pulse(0 {vdd} {FIRST_EDGE} 0.2n 0.2n {CLOCK_PERIOD / 2 - 0.2e-9:.6g} {CLOCK_PERIOD})
rclk clk_src clk 100
vrstn rstn_src 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 0.2e-9:.6g} {vdd})
rrstn rstn_src rstn 1k

* Each path has its own input, bit and trim sources, so that both can follow the
* same schedule on their own phases: x = {', '.join(f'{x:+.1f}' for x, _ in SCHEDULE)} V differential
* with v = {', '.join(f'{bit:+d}' for _, bit in SCHEDULE)}, {STRETCH} transfers each after a lead-in transfer that is not
* fitted, DAC step {vrefp - vrefn:.2f} V.
* The outputs start at {START_STATE} V differential. Path B holds that through reset and
* swings between about -0.33 and +0.34 V at tt; path A samples through reset, starts
* elsewhere and swings between about -0.23 and +0.24 V. The gain pull on the pole
* grows with swing, by about 0.0002 between those two.
{path_sources("a", 0.0, vdd, vcm)}
{path_sources("b", CLOCK_PERIOD, vdd, vcm)}
* The clock generator drives the phases. Phases from bench sources with 0.2 ns edges
* took 36% less time at tt and gave the same g and p, but lost the bit-locked DAC
* charge (DAC gain 1% low), so the generator stays.
xclk clk rstn pa1 pa1n pa1e pa2 pa2n stra pb1 pb1n pb1e pb2 pb2n strb dph vdd 0 clockgen
xbias ibias iba ibb vdd 0 bias
xpatha inpa inna outpa outna da dba vcm vrefn vrefp vrefn iba pa1 pa1n pa1e pa2 pa2n ta3 ta2 ta1 ta0 vdd 0 path
xpathb inpb innb outpb outnb db dbb vcm vrefn vrefp vrefn ibb pb1 pb1n pb1e pb2 pb2n tb3 tb2 tb1 tb0 vdd 0 path
xcmpa outpa outna stra rstn qa qba vdd 0 comparator
xcmpb outpb outnb strb rstn qb qbb vdd 0 comparator
xdph dph dphase vdd 0 outbuf
cdphase dphase 0 50f
cwire_pa1 pa1 0 20f
cwire_pa1n pa1n 0 20f
cwire_pa1e pa1e 0 20f
cwire_pa2 pa2 0 20f
cwire_pa2n pa2n 0 20f
cwire_pb1 pb1 0 20f
cwire_pb1n pb1n 0 20f
cwire_pb1e pb1e 0 20f
cwire_pb2 pb2 0 20f
cwire_pb2n pb2n 0 20f

* Outputs, virtual grounds and CMFB nodes start where the loops settle; with the
* outputs alone the operating point failed at ff_cold with the extracted OTA.
.ic {" ".join(restart.path_start("xpatha.", "outpa", "outna", vcm, vrefn, START_STATE) + restart.path_start("xpathb.", "outpb", "outnb", vcm, vrefn, START_STATE))}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.endc
.end
"""


class Session:
    """One ngspice process in pipe mode: each step alters the codes, resets and runs the transient.

    One session keeps the sample's mismatch draw for every code it steps.
    """

    def __init__(self, folder, name, max_step):
        self.folder = folder
        self.max_step = max_step
        self.log = open(folder / name.replace(".sp", ".log"), "w")
        self.process = subprocess.Popen(["ngspice", "-p", name], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.steps = 0
        self.command(["echo session open"])

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, lines):
        marker = f"step_done_{self.steps}_{len(lines)}"
        self.process.stdin.write("\n".join(lines + [f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        output = []
        while True:
            try:
                line = self.lines.get(timeout=STEP_TIMEOUT)
            except queue.Empty:
                raise RuntimeError(f"ngspice gave no answer in {STEP_TIMEOUT} s") from None
            if line is None:
                raise RuntimeError("ngspice ended during a step")
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        self.log.flush()
        return "".join(output)

    def step(self, code_a, code_b, options):
        name = f"step_{self.steps}_a{code_a:02d}_b{code_b:02d}.txt"
        path = self.folder / name
        if path.exists():
            path.unlink()
        output = self.command([f"alterparam codea = {code_a}", f"alterparam codeb = {code_b}", "reset",
                               f"option {options}", f"tran 1n {STOP:.6g} 0 {self.max_step:.6g}",
                               f"wrdata {name} {' '.join(SAVED)}", "destroy all"])
        self.steps += 1
        found = LOG_ERRORS.search(output)
        if found:
            raise SimulationStop(f"ngspice: {found.group(0).strip()} at codes {code_a} and {code_b}",
                                 bool(NAN_STOP.search(output)))
        data = waves.read_wrdata(path, SAVED)
        if abs(data["time"][-1] - STOP) > 1e-12:
            raise SimulationStop(f"ngspice stopped at {data['time'][-1]:.4g} s at codes {code_a} and {code_b}",
                                 False)
        return data

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        code = self.process.wait(timeout=60)
        self.log.close()
        return code


def fit_both(data, vdd, reference, codes):
    fits = {}
    for path, after in (("a", RECORD_START), ("b", RECORD_START + CLOCK_PERIOD)):
        states, inputs, bits = stepfit.sample_transfers(
            data["time"], data[f"v(outp{path})"] - data[f"v(outn{path})"],
            data[f"v(inp{path})"] - data[f"v(inn{path})"], data[f"v(d{path})"],
            data[f"v(p{path}1)"], data[f"v(p{path}2)"], vdd, after, TRANSFERS)
        fit = stepfit.fit_path(states[LEAD_IN:], inputs[LEAD_IN:], bits[LEAD_IN:], reference)
        fits[path] = stepfit.require_circuit_signs(fit, f"path {path.upper()} at code {codes[path]}")
    return fits


class Stepper:
    def __init__(self, session, vdd, reference, options):
        self.session = session
        self.options = options
        self.retries = []
        self.vdd = vdd
        self.reference = reference
        self.fits = {"a": {}, "b": {}}
        self.pairs = set()

    def run(self, codes):
        """Step path A at codes['a'] and path B at codes['b'] in one transient."""
        for options in [self.options] + RETRY_OPTIONS:
            try:
                data = self.session.step(codes["a"], codes["b"], options)
                break
            except SimulationStop as stop:
                if not stop.retry or options == RETRY_OPTIONS[-1]:
                    raise
                self.retries.append(f"{stop}; run again with the next tolerance")
                print(f"# {stop}; run again with the next tolerance")
        pair = (codes["a"], codes["b"])
        fits = fit_both(data, self.vdd, self.reference, codes)
        for path, fit in fits.items():
            before = self.fits[path].get(codes[path])
            if before is None:
                self.fits[path][codes[path]] = fit
            # The same pair of codes again must give the same poles, or the
            # sample's mismatch draw did not hold across the reset. Beside
            # another code on the other path the pole moves by about 1e-4,
            # through the shared references and supply; the first fit is kept.
            elif pair in self.pairs and abs(before.pole - fit.pole) > 1e-5:
                raise RuntimeError(f"path {path.upper()} at codes {pair} gave p = {before.pole:.6f} and then "
                                   f"{fit.pole:.6f}: the mismatch draw changed between steps")
            again = "" if before is None else f" again, {fit.pole - before.pole:+.6f} from the first"
            print(f"# path {path.upper()} code {codes[path]:2d}{again}: p = {fit.pole:.5f}, g = {fit.gain:.5f}, "
                  f"DAC gain = {fit.dac_gain:.5f}, fit rms {fit.rms * 1e3:.3f} mV")
        self.pairs.add(pair)

    def run_lists(self, wanted):
        """Step every new code in wanted['a'] and wanted['b'], both paths in each transient."""
        todo = {path: [code for code in wanted[path] if code not in self.fits[path]] for path in "ab"}
        while todo["a"] or todo["b"]:
            # a path with nothing new steps its untrimmed code again
            self.run({path: todo[path].pop(0) if todo[path] else UNTRIMMED for path in "ab"})

    def pole_by_code(self, path):
        return {code: fit.pole for code, fit in self.fits[path].items()}
