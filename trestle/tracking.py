"""Input networks of both paths: gain, phase and third-order term at the test tone, from transistors."""

import math
import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from trestle import waves
from trestle.bench import supply_sources

ROOT = Path(__file__).resolve().parent.parent
CLOCK_PERIOD = 62.5e-9
EDGE = 0.2e-9
FIRST_EDGE = 20e-9
RESET_RELEASE = 180e-9
# Path A samples first after reset, on CLK edge 3; the record starts one path period later
FIRST_EDGE_A = 5

# schedule, in full-scale units (x / (VREFP - VREFN))
DC_LEVELS = (-1.0, -0.5, 0.5, 1.0)
AMPLITUDES_DBFS = (-12.0, -6.0, 0.0)
# phases of the tone at each amplitude, 8 at full scale to place the third harmonic
PHASES = (4, 4, 8)
# The source changes 20 ns after a sampling edge and takes RAMP to do it, so
# the path that tracks across the change has 40 ns to settle.
CHANGE_AFTER = 20e-9
RAMP = 4e-9
# The charge integrator: a current 1e6 times the differential virtual-ground
# current into 1 uF reads 1 V per pC, and the 1e12 ohm node shunts that
# signoff adds leak 1e-10 of it per path period.
INTEGRATOR_GAIN = 1e6
INTEGRATOR_C = 1e-6
# Started from 0 V, the integrator's own truncation error set the time step
# near every edge and took a quarter of the run's CPU; from 10 V it sets none,
# and wrdata's nine digits still resolve 3e-7 of a transfer.
INTEGRATOR_START = 10.0

MAX_STEP = 1e-9
OPTIONS = "reltol=2.5e-4"
LOG_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\)? aborted|"
                        r"no such vector|doanalyses")
SAVED = ["v(qa)", "v(qb)", "v(pa1e)", "v(pa1)", "v(pa2)", "v(pb1e)", "v(pb1)", "v(pb2)", "v(x)"]

# analysis bounds
RESIDUAL_LIMIT = 1e-3
DC_RESIDUAL_LIMIT = 1e-3
GAIN_RANGE = (0.5, 1.5)
PHASE_LIMIT = math.pi / 4
CONDITION_LIMIT = 1e6


@dataclass
class PathSamples:
    """One path's transfers: the source was x(t) = level + amplitude cos(2 pi f t + phase)
    in full-scale units, sampled at the nominal instant `time` (the CLK edge),
    and the transfer carried `charge` into the virtual ground."""
    time: np.ndarray
    level: np.ndarray
    amplitude: np.ndarray
    phase: np.ndarray
    charge: np.ndarray


@dataclass
class PathReading:
    dc_gain: float
    dc_offset: float
    dc_cubic: float
    dc_rms: float
    h: complex
    a3: float
    # second harmonic at full scale, from the held bit
    hd2_dbc: float
    a3_harmonic: complex
    a3_compression: complex
    offset: float
    rms: float
    delay_ps: float
    # (amplitude in dBFS, fundamental relative to the amplitude)
    by_amplitude: list


@dataclass
class TrackingResult:
    frequency: float
    h_a: complex
    h_b: complex
    a3_a: float
    a3_b: float
    skew_ps: float
    readings: dict
    cpu_s: float = float("nan")

    @property
    def image_rejection_db(self):
        return 20 * math.log10(abs(self.h_a + self.h_b) / abs(self.h_a - self.h_b))

    def hd3_dbc(self, path, dbfs=0.0):
        """HD3 of the sampled value for a tone at dbfs, from a3 and |H|."""
        h = self.h_a if path == "a" else self.h_b
        a3 = self.a3_a if path == "a" else self.a3_b
        amplitude = abs(h) * 10 ** (dbfs / 20)
        return 20 * math.log10(abs(a3) * amplitude ** 2 / 4)


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: not a finite one-dimensional record")
    return values


def fit_dc(levels, charges):
    """charge = offset + gain x + cubic x^3 over the DC levels; returns (offset, gain, cubic, rms)."""
    distinct = np.unique(levels)
    if len(distinct) < 3 or distinct[0] >= 0 or distinct[-1] <= 0:
        raise ValueError("the DC levels must hold at least three values of both signs")
    columns = [np.ones_like(levels), levels]
    if len(distinct) >= 4:
        columns.append(levels ** 3)
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, charges, rcond=None)
    rms = float(np.sqrt(np.mean((matrix @ solution - charges) ** 2)))
    offset, gain = solution[0], solution[1]
    cubic = solution[2] if len(solution) > 2 else 0.0
    if gain == 0:
        raise ValueError("the DC levels give no gain")
    return float(offset), float(gain), float(cubic), rms


def tone_columns(amplitude, theta):
    """Columns of y = c + Re(H A e^jt) + Re(F3 A^3 e^jt) + Re(T3 A^3 e^j3t)
    + A^2 (c2 + Re(S2 e^j2t)).

    The even terms come from the held bit, which drives the two halves' bottom
    plates to different references; every phase set holds t and t + pi, so they
    do not bias the odd terms.
    """
    square, cube = amplitude ** 2, amplitude ** 3
    return np.column_stack([np.ones_like(theta),
                            amplitude * np.cos(theta), -amplitude * np.sin(theta),
                            cube * np.cos(theta), -cube * np.sin(theta),
                            cube * np.cos(3 * theta), -cube * np.sin(3 * theta),
                            square, square * np.cos(2 * theta), -square * np.sin(2 * theta)])


def analyse_path(samples, frequency):
    time = _finite("time", samples.time)
    level = _finite("level", samples.level)
    amplitude = _finite("amplitude", samples.amplitude)
    phase = _finite("phase", samples.phase)
    charge = _finite("charge", samples.charge)
    if not len(time) == len(level) == len(amplitude) == len(phase) == len(charge):
        raise ValueError("the record's columns differ in length")
    if np.any(amplitude < 0):
        raise ValueError("negative tone amplitude")

    # normalisation from the DC levels
    dc = amplitude == 0
    dc_offset, dc_gain, dc_cubic, dc_rms = fit_dc(level[dc], charge[dc])
    span = abs(dc_gain) * (level[dc].max() - level[dc].min())
    if dc_rms > DC_RESIDUAL_LIMIT * span:
        raise ValueError(f"the DC levels do not lie on a cubic (rms {dc_rms / span:.2g} of the span)")
    value = (charge - dc_offset) / dc_gain

    # tone fit
    tone = ~dc
    if np.any(level[tone] != 0):
        raise ValueError("tone samples must have no DC level")
    if len(np.unique(amplitude[tone])) < 3:
        raise ValueError("the tone needs at least three amplitudes")
    theta = 2 * np.pi * frequency * time[tone] + phase[tone]
    matrix = tone_columns(amplitude[tone], theta)
    if len(theta) < matrix.shape[1] + 4 or np.linalg.cond(matrix) > CONDITION_LIMIT:
        raise ValueError("the tone samples are too few or their phases too close to fit")
    solution, *_ = np.linalg.lstsq(matrix, value[tone], rcond=None)
    residual = value[tone] - matrix @ solution
    rms = float(np.sqrt(np.mean(residual ** 2)))
    if rms > RESIDUAL_LIMIT:
        raise ValueError(f"the tone samples do not fit the network (rms {rms:.2g} of full scale)")
    offset = float(solution[0])
    h = complex(solution[1], solution[2])
    compression = complex(solution[3], solution[4])
    third = complex(solution[5], solution[6])
    second = complex(solution[8], solution[9])
    if not GAIN_RANGE[0] < abs(h) < GAIN_RANGE[1] or abs(np.angle(h)) > PHASE_LIMIT:
        raise ValueError(f"H = {abs(h):.4g} at {math.degrees(np.angle(h)):+.1f} deg is not an input network's gain")

    # x_net + a3 x_net^3 puts a3 H^3 / 4 on the third harmonic and
    # 3 a3 |H|^2 H / 4 on the fundamental
    a3_harmonic = 4 * third / h ** 3
    a3_compression = 4 * compression / (3 * abs(h) ** 2 * h)
    # The network's third-order term is mostly in quadrature (the switch
    # resistance moves with the signal), while the model's a3 is real. a3 keeps
    # the harmonic's magnitude, which sets the distortion in band, and the sign
    # of its in-phase part.
    a3 = math.copysign(abs(a3_harmonic), a3_harmonic.real)

    by_amplitude = []
    others = matrix[:, 5:] @ solution[5:]
    for level_fs in np.unique(amplitude[tone]):
        rows = amplitude[tone] == level_fs
        part = np.column_stack([np.cos(theta[rows]), -np.sin(theta[rows])])
        fundamental, *_ = np.linalg.lstsq(part, value[tone][rows] - offset - others[rows], rcond=None)
        by_amplitude.append((20 * math.log10(level_fs), complex(*fundamental) / level_fs))

    return PathReading(dc_gain=dc_gain, dc_offset=dc_offset, dc_cubic=dc_cubic / dc_gain, dc_rms=dc_rms,
                       h=h, a3=a3, hd2_dbc=20 * math.log10(max(abs(second), 1e-12) / abs(h)), a3_harmonic=a3_harmonic, a3_compression=a3_compression, offset=offset,
                       rms=rms, delay_ps=np.angle(h) / (2 * np.pi * frequency) * 1e12,
                       by_amplitude=by_amplitude)


def analyse(records, frequency):
    """H, a3 and the skew of both paths from their sampled records.

    records maps "a" and "b" to PathSamples. H is referred to each sample's own
    nominal instant, so a path that samples late has a positive phase, and
    skew_ps is path B's delay minus path A's.
    """
    missing = [path for path in "ab" if path not in records]
    if missing:
        raise ValueError(f"no record of path {', '.join(missing).upper()}")
    readings = {path: analyse_path(records[path], frequency) for path in "ab"}
    return TrackingResult(frequency=frequency, h_a=readings["a"].h, h_b=readings["b"].h,
                          a3_a=readings["a"].a3, a3_b=readings["b"].a3,
                          skew_ps=readings["b"].delay_ps - readings["a"].delay_ps, readings=readings)


# Schedule and deck

def edge_time(index):
    """Nominal instant of CLK rising edge `index`: the source's 50% point."""
    return FIRST_EDGE + EDGE / 2 + index * CLOCK_PERIOD


def schedule(frequency):
    """Segments of the source, one path period each: (edge of path A, level, amplitude, phase).

    Path B samples one CLK earlier in the same segment. The phases at each
    amplitude put path A's samples evenly round the circle.
    """
    segments = []
    for level in DC_LEVELS:
        segments.append([level, 0.0])
    for dbfs, phases in zip(AMPLITUDES_DBFS, PHASES):
        for index in range(phases):
            segments.append([0.0, 10 ** (dbfs / 20), 2 * np.pi * index / phases])
    plan = []
    for number, segment in enumerate(segments):
        edge = FIRST_EDGE_A + 2 * number
        if len(segment) == 2:
            plan.append((edge, segment[0], 0.0, 0.0))
        else:
            level, amplitude, theta = segment
            phase = (theta - 2 * np.pi * frequency * edge_time(edge)) % (2 * np.pi)
            plan.append((edge, level, amplitude, phase))
    return plan


def stop_time(plan):
    return edge_time(plan[-1][0]) + CLOCK_PERIOD + 15e-9


def source_tables(plan, frequency, stop):
    """PWL tables (time, value) of the level and of the cosine and sine coefficients."""
    tables = {"level": [], "cos": [], "sin": []}
    for number, (edge, level, amplitude, phase) in enumerate(plan):
        values = {"level": level, "cos": amplitude * math.cos(phase), "sin": -amplitude * math.sin(phase)}
        change = edge_time(edge - 2) + CHANGE_AFTER
        for name, value in values.items():
            if number == 0:
                tables[name].append((0.0, value))
            else:
                tables[name] += [(change, tables[name][-1][1]), (change + RAMP, value)]
    for name in tables:
        # a B-source pwl goes on with its last slope, so end flat
        tables[name].append((stop + 1e-6, tables[name][-1][1]))
    return tables


def source_value(tables, frequency, time):
    """The planned x(t) in full-scale units, for checking the deck's source."""
    level, cosine, sine = (np.interp(time, *zip(*tables[name])) for name in ("level", "cos", "sin"))
    angle = 2 * np.pi * frequency * np.asarray(time)
    return level + cosine * np.cos(angle) + sine * np.sin(angle)


def _pwl(points):
    pairs = [f"{time:.9g}, {value:.12g}" for time, value in points]
    lines, line = [], []
    for pair in pairs:
        line.append(pair)
        if len(line) == 6:
            lines.append(", ".join(line))
            line = []
    if line:
        lines.append(", ".join(line))
    return "pwl(time,\n+ " + ",\n+ ".join(lines) + ")"


PATH_CIRCUIT = """
* path {name}: input network with the C2 branch and the OTA's phase-line devices as loads
xs1p{name} inp c1bp{name} p{name}1 p{name}1n vdd 0 tgate
xs1n{name} inn c1bn{name} p{name}1 p{name}1n vdd 0 tgate
xe1p{name} c1tp{name} vrefn p{name}1e 0 nswitch
xe1n{name} c1tn{name} vrefn p{name}1e 0 nswitch
xdac{name} c1bp{name} c1bn{name} d{name} db{name} p{name}2 p{name}2n vrefp vrefn vdd 0 dac
xt1p{name} c1tp{name} vgp{name} p{name}2 0 nswitch
xt1n{name} c1tn{name} vgn{name} p{name}2 0 nswitch
xcaps{name} c1tp{name} c1bp{name} c2tp{name} c2bp{name} vgp{name} vcm c1tn{name} c1bn{name} c2tn{name} c2bn{name} vgn{name} vcm 0 caparray
xs2p{name} vcm c2bp{name} p{name}1 p{name}1n vdd 0 tgate w_n=8u l_n=0.35u w_p=16u l_p=0.18u ng_p=2
xs2n{name} vcm c2bn{name} p{name}1 p{name}1n vdd 0 tgate w_n=8u l_n=0.35u w_p=16u l_p=0.18u ng_p=2
xe2p{name} c2tp{name} vrefn p{name}1e 0 nswitch w_n=5u
xe2n{name} c2tn{name} vrefn p{name}1e 0 nswitch w_n=5u
xb2p{name} c2bp{name} vcm p{name}2 p{name}2n vdd 0 tgate w_n=10u l_n=0.35u w_p=6u l_p=0.18u
xb2n{name} c2bn{name} vcm p{name}2 p{name}2n vdd 0 tgate w_n=10u l_n=0.35u w_p=6u l_p=0.18u
xt2p{name} c2tp{name} vgn{name} p{name}2 0 nswitch w_n=5u
xt2n{name} c2tn{name} vgp{name} p{name}2 0 nswitch w_n=5u
xload{name} vgp{name} vgn{name} vcm vrefn p{name}1e p{name}1n p{name}2 p{name}2n vdd 0 otaphases
vgp{name} vgp{name} 0 {vcmi}
vgn{name} vgn{name} 0 {vcmi}
bq{name} 0 q{name} i = {gain:g} * (i(vgp{name}) - i(vgn{name}))
cq{name} q{name} 0 {capacitance:g}
vd{name} d{name}_src 0 {vdd}
rd{name} d{name}_src d{name} 1k
vdb{name} db{name}_src 0 0
rdb{name} db{name}_src db{name} 1k
cwire_p{name}1 p{name}1 0 20f
cwire_p{name}1n p{name}1n 0 20f
cwire_p{name}1e p{name}1e 0 20f
cwire_p{name}2 p{name}2 0 20f
cwire_p{name}2n p{name}2n 0 20f
"""

# The OTA's dummy input capacitors and their switches are the largest gates
# on its phase lines and sit on the virtual grounds, so the deck takes their
# lines from the OTA itself. Its CMFB switches (0.2 and 0.4 um wide, well
# under 2 fF a phase line) are left out to save time.
OTA_LOAD_DEVICES = ("XCDP", "XCDN", "XSD1", "XSD2", "XSD3", "XSD4")


def ota_phase_load(ota_netlist=ROOT / "circuit" / "ota.spice"):
    """A subcircuit of the OTA's dummy-capacitor devices, with its inputs renamed VGP and VGN."""
    lines = [line for line in Path(ota_netlist).read_text().splitlines()
             if line.split() and line.split()[0] in OTA_LOAD_DEVICES]
    found = [line.split()[0] for line in lines]
    if sorted(found) != sorted(OTA_LOAD_DEVICES):
        raise ValueError(f"{ota_netlist}: expected {', '.join(OTA_LOAD_DEVICES)} once each, found {', '.join(found)}")
    body = [" ".join({"INP": "VGP", "INN": "VGN"}.get(word, word) for word in line.split()) for line in lines]
    return "\n".join([".subckt otaphases VGP VGN VCM VCMI P1 P1N P2 P2N VDD VSS"] + body + [".ends otaphases"]) + "\n"


def deck(vdd, vcm, vrefp, vrefn, frequency, plan, options=OPTIONS, max_step=MAX_STEP):
    reference = vrefp - vrefn
    stop = stop_time(plan)
    tables = source_tables(plan, frequency, stop)
    omega = 2 * np.pi * frequency
    paths = "".join(PATH_CIRCUIT.format(name=name, vdd=vdd, vcmi=vrefn, gain=INTEGRATOR_GAIN,
                                        capacitance=INTEGRATOR_C) for name in "ab")
    levels = ", ".join(f"{level:+g}" for level in DC_LEVELS)
    amplitudes = ", ".join(f"{dbfs:g}" for dbfs in AMPLITUDES_DBFS)
    phases = ", ".join(str(count) for count in PHASES)
    return f"""* trestle-if tracking bench: the input networks of both paths at {frequency / 1e6:.4f} MHz
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.option method=gear

{supply_sources(vdd, vcm, vrefp, vrefn)}

vclk clk_src 0 pulse(0 {vdd} {FIRST_EDGE} {EDGE} {EDGE} {CLOCK_PERIOD / 2 - EDGE:.6g} {CLOCK_PERIOD})
rclk clk_src clk 100
vrstn rstn_src 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + EDGE:.6g} {vdd})
rrstn rstn_src rstn 1k
xclk clk rstn pa1 pa1n pa1e pa2 pa2n stra pb1 pb1n pb1e pb2 pb2n strb dph vdd 0 clockgen

* Source: x(t) in full-scale units ({reference:.3g} V differential), {levels} at DC, then
* {phases} phases at {amplitudes} dBFS, one path period each. It changes
* over {RAMP * 1e9:g} ns, {CHANGE_AFTER * 1e9:g} ns after a sampling edge, which leaves the
* path that tracks across the change 40 ns to settle.
bx x 0 v = {_pwl(tables['level'])}
+ + {_pwl(tables['cos'])} * cos({omega:.12g} * time)
+ + {_pwl(tables['sin'])} * sin({omega:.12g} * time)
binp inp_src 0 v = {vcm} + {reference / 2:.6g} * v(x)
rinp inp_src inp 200
binn inn_src 0 v = {vcm} - {reference / 2:.6g} * v(x)
rinn inn_src inn 200
cwire_inp inp 0 15f
cwire_inn inn 0 15f

* Each path: C1 of its own capacitor array samples on P1 through the bottom-plate
* transmission gates, its top plates at VCMI through the early switches, and
* moves to the DAC levels of a held bit (D high) on P2 through the real
* virtual-ground switches. The virtual grounds are sources at VCMI in place of
* the OTA, so every transfer's charge lands in them as the OTA's virtual ground
* would take it, and q integrates the differential charge (1 V per pC). The
* bench reads q in the non-overlap gaps on either side of P2. C2 is wired as in
* the path with its output held at VCM, so that the phase lines carry their
* loads. The trim banks, whose gates are static, are left out, as are the
* comparators on the strobes and the OTA's layout wiring on the phase lines.
{paths}
{ota_phase_load()}
.ic v(qa)={INTEGRATOR_START:g} v(qb)={INTEGRATOR_START:g}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option {options}
save {' '.join(SAVED)}
tran 1n {stop:.9g}{'' if not max_step else f' 0 {max_step:.6g}'}
wrdata tracking.txt {' '.join(SAVED)}
.endc
.end
"""


def crossings(time, values, level, rising):
    """Times where values cross level in one direction, linearly interpolated."""
    above = values >= level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (values[index] - level) / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def _one(times, start, stop, what):
    inside = times[(times > start) & (times < stop)]
    if len(inside) != 1:
        raise ValueError(f"{what}: {len(inside)} edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return inside[0]


def sampled_records(data, plan, vdd):
    """Each path's transfers from the waveforms.

    Every sampling edge (P1E falling) must follow its planned CLK edge. The
    charge of a transfer is read in the non-overlap gaps on either side of
    P2, so that charge which reaches the virtual ground while the path samples
    is left out.
    """
    time = data["time"]
    records = {}
    for path, shift in (("a", 0), ("b", -1)):
        edges = {name: crossings(time, data[f"v(p{path}{line})"], vdd / 2, rising)
                 for name, line, rising in (("sample", "1e", False), ("p1_fall", "1", False),
                                            ("p1_rise", "1", True), ("p2_rise", "2", True),
                                            ("p2_fall", "2", False))}
        rows = {name: [] for name in ("time", "level", "amplitude", "phase", "charge")}
        for edge, level, amplitude, phase in plan:
            nominal = edge_time(edge + shift)
            what = f"path {path.upper()} at the CLK edge at {nominal * 1e9:.1f} ns"
            sample = _one(edges["sample"], nominal - 5e-9, nominal + 10e-9,
                          f"{what} (path A must sample first after reset)")
            if sample < nominal:
                raise ValueError(f"{what}: P1E falls before the CLK edge")
            p1_fall = _one(edges["p1_fall"], sample - 1e-9, sample + 10e-9, what)
            p2_rise = _one(edges["p2_rise"], p1_fall, p1_fall + 10e-9, what)
            p2_fall = _one(edges["p2_fall"], nominal + CLOCK_PERIOD - 5e-9, nominal + CLOCK_PERIOD + 10e-9, what)
            p1_rise = _one(edges["p1_rise"], p2_fall, p2_fall + 10e-9, what)
            before, after = (np.interp([(p1_fall + p2_rise) / 2, (p2_fall + p1_rise) / 2], time, data[f"v(q{path})"]))
            charge = (after - before) * INTEGRATOR_C / INTEGRATOR_GAIN
            for name, value in zip(rows, (nominal, level, amplitude, phase, charge)):
                rows[name].append(value)
        records[path] = PathSamples(**{name: np.array(values) for name, values in rows.items()})
    return records


def check_source(data, plan, frequency, tolerance=1e-6):
    """The source's x at every nominal sampling instant against the plan, in full-scale units."""
    tables = source_tables(plan, frequency, stop_time(plan))
    instants = np.array([edge_time(edge + shift) for edge, *_ in plan for shift in (0, -1)])
    planned = source_value(tables, frequency, instants)
    applied = np.interp(instants, data["time"], data["v(x)"])
    worst = np.max(np.abs(applied - planned))
    if worst > tolerance:
        raise ValueError(f"the deck's source is {worst:.3g} off its plan at a sampling instant")


def run(folder, vdd, vcm, vrefp, vrefn, frequency=4.0113e6, options=OPTIONS, max_step=MAX_STEP):
    """Simulate the input networks of both paths in `folder` and analyse them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plan = schedule(frequency)
    (folder / "tracking.sp").write_text(deck(vdd, vcm, vrefp, vrefn, frequency, plan, options, max_step))
    output = folder / "tracking.txt"
    if output.exists():
        output.unlink()

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "tracking.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / "tracking.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"tracking: ngspice exited with {result.returncode}; see {folder / 'tracking.log'}")
    found = LOG_ERRORS.search(log)
    if found:
        raise RuntimeError(f"tracking: ngspice: {found.group(0).strip()}; see {folder / 'tracking.log'}")
    if not output.exists():
        raise RuntimeError(f"tracking: ngspice wrote no {output.name}; see {folder / 'tracking.log'}")
    data = waves.read_wrdata(output, SAVED)
    if abs(data["time"][-1] - stop_time(plan)) > 1e-12:
        raise RuntimeError(f"tracking: ngspice stopped at {data['time'][-1]:.4g} s")

    check_source(data, plan, frequency)
    tracking = analyse(sampled_records(data, plan, vdd), frequency)
    tracking.cpu_s = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return tracking


def report(result):
    """The figures and comment lines of a tracking run, as the tracking and model benches print them."""
    lines = []
    # per-path detail
    for path in "ab":
        reading = result.readings[path]
        lines.append(f"# path {path.upper()}: DC gain {reading.dc_gain * 1e15:.4f} fC per full scale, "
                     f"DC cubic {reading.dc_cubic:+.3g}, tone fit rms {reading.rms:.2g} of full scale")
        lines.append(f"# path {path.upper()}: a3 from the third harmonic {reading.a3_harmonic.real:+.3g}"
                     f"{reading.a3_harmonic.imag:+.3g}j, from compression {reading.a3_compression.real:+.3g}"
                     f"{reading.a3_compression.imag:+.3g}j, HD2 at full scale {reading.hd2_dbc:.1f} dBc")
        for dbfs, gain in reading.by_amplitude:
            lines.append(f"# path {path.upper()} at {dbfs:+.0f} dBFS: |H| {abs(gain):.6f}, "
                         f"phase {math.degrees(np.angle(gain)):+.4f} deg")

    lines.append(f"input_gain_a = {abs(result.h_a):.6f}")
    lines.append(f"input_gain_b = {abs(result.h_b):.6f}")
    lines.append(f"input_phase_a_deg = {math.degrees(np.angle(result.h_a)):.5f}")
    lines.append(f"input_phase_b_deg = {math.degrees(np.angle(result.h_b)):.5f}")
    lines.append(f"skew_ps = {result.skew_ps:.3f}")
    lines.append(f"a3_a = {result.a3_a:.4g}")
    lines.append(f"a3_b = {result.a3_b:.4g}")
    # the worse path
    lines.append(f"hd3_dbc_0dbfs = {max(result.hd3_dbc(path) for path in 'ab'):.2f}")
    lines.append(f"network_image_rejection_db = {result.image_rejection_db:.2f}")
    return lines
