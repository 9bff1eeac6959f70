"""Thermal noise estimate of one path, and the OTA's differential output range."""

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

BOLTZMANN = 1.380649e-23
OSR = 80
FULL_SCALE_POWER = 0.125
CAP_FREQUENCY = 1e6
# Below 1 MHz lies about 7% of the OTA's sampled noise at tt, partly flicker
# noise, which stays near DC in each path and away from the band; it is kept,
# so the estimate errs high by less than 0.3 dB.
NOISE_START = 1e4
NOISE_STOP = 1e11
POINTS_PER_DECADE = 20
SPOT_FREQUENCY = 1e6
RESISTOR_BIAS = 1e-6
# The kit's poly resistors must make between half and twice 4kTR
RESISTOR_RATIO_LIMITS = (0.5, 2.0)
CLIP_SWEEP = (-1.4, 1.4, 0.01)
SWITCH_GATES = {"p1", "p1n", "p2", "p2n"}
DUMMY_NETS = {"dp", "dn"}
RUN_TIMEOUT = 600
RAW_FILES = ["noise_rppd.raw", "noise_rhigh.raw", "noise_sampling.raw", "noise_ground.raw", "noise_transfer.raw",
             "noise_clip.raw"]
LOG_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|error on line|timestep too small|simulation\(s\) aborted|"
                        r"interrupted due to error|no such vector|doanalyses|singular matrix|"
                        r"unable to find definition")


@dataclass
class NoiseEstimate:
    parts: dict
    total: float
    dbfs: float
    clip_v: float
    clip_ref: float
    gain: float
    capacitors: dict = field(default_factory=dict)
    resistor_ratios: dict = field(default_factory=dict)
    clip_high_v: float = float("nan")
    clip_low_v: float = float("nan")
    switch_check: dict = field(default_factory=dict)
    noise_gain: float = float("nan")


# arithmetic

def kelvin(temp_c):
    return temp_c + 273.15


def ktc_input(capacitance, c1, temp_c):
    """Input-referred differential V^2 of a kT C charge on each side that lands on C3.

    The charge q moves the state by q / C3 a side, and the input reaches the
    state through g = C1 / C3, so the input sees q / C1. The two halves are
    independent, so the differential variance is twice one side's.
    """
    return 2 * BOLTZMANN * kelvin(temp_c) * capacitance / c1 ** 2


def state_to_input(state_variance, gain):
    return state_variance / gain ** 2


def dbfs(sigma2):
    """In-band noise of a white input-referred variance per path sample, in dBFS."""
    if not sigma2 > 0:
        raise ValueError(f"noise variance {sigma2} is not positive")
    return 10 * math.log10(sigma2 / OSR / FULL_SCALE_POWER)


def state_noise(sigma2, gain, reference):
    """The model's state noise n per transfer, in reference units."""
    return gain * math.sqrt(sigma2) / reference


def integrate(frequency, density):
    """Integral of density^2 over frequency, trapezoids in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    return float(np.trapezoid(power * frequency, np.log(frequency)))


# netlist

def ota_switches(netlist):
    """Switches of the OTA subcircuit: instance name -> 'dummy' or 'cmfb'.

    A MOS device whose gate is a phase is a switch. The ones with a terminal on
    the dummy capacitors' nets connect and reset the dummies; the rest belong
    to the switched-capacitor common-mode feedback.
    """
    match = re.search(r"(?ims)^\.subckt\s+ota\s(.*?)^\.ends", netlist)
    if match is None:
        raise ValueError("no ota subcircuit in the netlist")
    body = re.sub(r"\n\+", " ", match.group(1))
    switches = {}
    for line in body.split("\n"):
        words = line.lower().split()
        if len(words) < 6 or not words[0].startswith("x"):
            continue
        model = next((word for word in words[1:] if "=" not in word and word.startswith("sg13_")), None)
        if model is None or "mos" not in model:
            continue
        drain, gate, source = words[1:4]
        if gate in SWITCH_GATES:
            switches[words[0]] = "dummy" if {drain, source} & DUMMY_NETS else "cmfb"
    if not any(role == "dummy" for role in switches.values()):
        raise ValueError("no switch of the dummy input capacitors found in the ota subcircuit")
    return switches


# ngspice

def check_log(name, output, returncode):
    found = LOG_ERRORS.search(output)
    if found:
        raise RuntimeError(f"{name}: ngspice: {found.group(0).strip()}")
    if returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {returncode}")
    return output


def run_ngspice(folder, decks, at_once):
    """Run decks (file name -> text) in batch mode, at most at_once together. Returns name -> log text."""
    folder = Path(folder)
    pending = list(decks.items())
    running = {}
    logs = {}
    try:
        while pending or running:
            while pending and len(running) < at_once:
                name, text = pending.pop(0)
                (folder / name).write_text(text)
                log = open(folder / Path(name).with_suffix(".log"), "w+")
                running[name] = (subprocess.Popen(["ngspice", "-b", name], cwd=folder, stdout=log,
                                                  stderr=subprocess.STDOUT), log)
            name = next(iter(running))
            process, log = running.pop(name)
            try:
                process.wait(timeout=RUN_TIMEOUT)
            except subprocess.TimeoutExpired:
                process.kill()
                process.wait()
                raise RuntimeError(f"{name}: ngspice gave no answer in {RUN_TIMEOUT} s") from None
            log.seek(0)
            logs[name] = check_log(name, log.read(), process.returncode)
            log.close()
    finally:
        for process, log in running.values():
            process.kill()
            process.wait()
            log.close()
    return logs


def figures(output, names, source):
    """Values echoed as 'name = number'; a missing or unparsed one fails."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", output)
        if not found:
            raise ValueError(f"{source}: no value for {name}")
        try:
            value = float(found[-1])
        except ValueError:
            raise ValueError(f"{source}: unparsed value {found[-1]!r} for {name}") from None
        if not math.isfinite(value):
            raise ValueError(f"{source}: {name} = {value}")
        values[name] = value
    return values


def read_raw(path):
    """Vectors of a raw file written by ngspice, ASCII or binary: name -> array (real plots only)."""
    data = Path(path).read_bytes()
    binary_at = data.find(b"Binary:\n")
    values_at = data.find(b"Values:\n")
    if binary_at < 0 and values_at < 0:
        raise ValueError(f"{path}: not an ngspice raw file")
    split = binary_at if binary_at >= 0 else values_at
    lines = data[:split].decode(errors="replace").split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        flags = next(line for line in lines if line.startswith("Flags:")).split(":")[1].split()
        start = lines.index("Variables:")
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path}: unparsed raw file header") from None
    if "complex" in flags:
        raise ValueError(f"{path}: complex plot")
    names = []
    for line in lines[start + 1:]:
        fields = line.split("\t")
        if len(fields) < 3:
            continue
        names.append(fields[2])
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variables listed, header says {count}")
    if binary_at >= 0:
        body = data[binary_at + len(b"Binary:\n"):]
        if len(body) != 8 * points * count:
            raise ValueError(f"{path}: {len(body)} bytes of values, expected {8 * points * count}")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        words = data[values_at + len(b"Values:\n"):].split()
        if len(words) != points * (count + 1):
            raise ValueError(f"{path}: {len(words)} values, expected {points * (count + 1)}")
        try:
            table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
        except ValueError:
            raise ValueError(f"{path}: unparsed value") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite values")
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index])
    return vectors


def device_totals(vectors):
    """Per-device output noise densities of a noise plot: device -> density.

    A device's total is the vector whose name begins each of its sources'
    names. The totals must add up to the whole output noise, or the names were
    not read right.
    """
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    parents = {name[:index] for name in names for index, letter in enumerate(name) if letter == "_"}
    totals = {name[len("onoise_"):]: vectors[name] for name in names if name in parents}
    if not totals or "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise ValueError("no device noise in the noise plot")
    frequency = vectors["frequency"]
    whole = integrate(frequency, vectors["onoise_spectrum"])
    summed = sum(integrate(frequency, density) for density in totals.values())
    if not whole > 0 or abs(summed / whole - 1) > 0.02:
        raise ValueError(f"device noise adds to {summed:.4g} V^2 against {whole:.4g} V^2 in all")
    return totals


# decks

def capacitance_deck(vdd, vcm, vrefn, code):
    bits = [vdd * ((code >> bit) & 1) for bit in (3, 2, 1, 0)]
    spot = f"dec 1 {SPOT_FREQUENCY:g} {10 * SPOT_FREQUENCY:g}"
    return f"""* trestle-if noise estimate: capacitances of the extracted path cells, poly resistor noise
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}

* C1, C2 and C3 of each half: top plate driven, bottom plate sensed
XA1P t1p s1p 0 0 0 0 0 0 0 0 0 0 0 caparray
XA2P 0 0 t2p s2p 0 0 0 0 0 0 0 0 0 caparray
XA3P 0 0 0 0 t3p s3p 0 0 0 0 0 0 0 caparray
XA1N 0 0 0 0 0 0 t1n s1n 0 0 0 0 0 caparray
XA2N 0 0 0 0 0 0 0 0 t2n s2n 0 0 0 caparray
XA3N 0 0 0 0 0 0 0 0 0 0 t3n s3n 0 caparray
V1P t1p 0 dc 0 ac 1
V2P t2p 0 dc 0 ac 1
V3P t3p 0 dc 0 ac 1
V1N t1n 0 dc 0 ac 1
V2N t2n 0 dc 0 ac 1
V3N t3n 0 dc 0 ac 1
VS1P s1p 0 dc 0
VS2P s2p 0 dc 0
VS3P s3p 0 dc 0
VS1N s1n 0 dc 0
VS2N s2n 0 dc 0
VS3N s3n 0 dc 0

* trim bank at code {code}, top plate at VCMI, bottom plate at VCM
VDD vdd 0 {vdd}
VTB tb 0 dc {vrefn} ac 1
VSB sb 0 dc {vcm}
XTB sb tb b3 b2 b1 b0 tb vdd 0 trimbank
VB3 b3 0 {bits[0]:g}
VB2 b2 0 {bits[1]:g}
VB1 b1 0 {bits[2]:g}
VB0 b0 0 {bits[3]:g}

* P-side dummy input capacitor of the OTA, unpowered, so its switches are open
XOD 0 0 0 0 0 vcmis 0 0 0 0 0 0 0 ota
VDP xod.dp 0 dc 0 ac 1
VSC vcmis 0 dc 0

* the kit's poly resistors alone, at the OTA's sizes, for their noise
IRP 0 rpa dc {RESISTOR_BIAS:g} ac 1
XRP rpa 0 0 rppd w=0.5u l=3.9u
IRH 0 rha dc {RESISTOR_BIAS:g} ac 1
XRH rha 0 0 rhigh w=0.5u l=7u

.control
set num_threads=1
set filetype=binary
op
let r_rppd = v(rpa)/{RESISTOR_BIAS:g}
let r_rhigh = v(rha)/{RESISTOR_BIAS:g}
echo "r_rppd = $&r_rppd"
echo "r_rhigh = $&r_rhigh"
noise v(rpa) irp {spot}
setplot noise1
write noise_rppd.raw
noise v(rha) irh {spot}
setplot noise3
write noise_rhigh.raw
ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}
let w = 2*pi*{CAP_FREQUENCY:g}
let c1p_self = -imag(i(v1p))/w
let c1p = imag(i(vs1p))/w
let c2p_self = -imag(i(v2p))/w
let c2p = imag(i(vs2p))/w
let c3p = imag(i(vs3p))/w
let c1n_self = -imag(i(v1n))/w
let c1n = imag(i(vs1n))/w
let c2n_self = -imag(i(v2n))/w
let c2n = imag(i(vs2n))/w
let c3n = imag(i(vs3n))/w
let trim_self = -imag(i(vtb))/w
let trim = imag(i(vsb))/w
let dummy_self = -imag(i(vdp))/w
let dummy = imag(i(vsc))/w
echo "c1p_self = $&c1p_self"
echo "c1p = $&c1p"
echo "c2p_self = $&c2p_self"
echo "c2p = $&c2p"
echo "c3p = $&c3p"
echo "c1n_self = $&c1n_self"
echo "c1n = $&c1n"
echo "c2n_self = $&c2n_self"
echo "c2n = $&c2n"
echo "c3n = $&c3n"
echo "trim_self = $&trim_self"
echo "trim = $&trim"
echo "dummy_self = $&dummy_self"
echo "dummy = $&dummy"
.endc
.end
"""


CAPACITANCE_NAMES = ["c1p_self", "c1p", "c2p_self", "c2p", "c3p", "c1n_self", "c1n", "c2n_self", "c2n", "c3n",
                     "trim_self", "trim", "dummy_self", "dummy"]


def probe_deck(title, code, caps, body, control):
    """A deck of path probes: the path with its phases held, and the given instances and control lines."""
    c1, c2, c3, dummy = caps["c1"], caps["c2"] + caps["trim"], caps["c3"], caps["dummy_self"]
    return f"""* trestle-if noise estimate: {title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/circuit/path.spice

* One path with its phases held (ph1 sampling, ph2 transfer), the bit at 1 and
* the trim at code {code}. SET offsets the differential DC loop for the output
* range sweep and is 0 V otherwise.
.subckt probe VDD VSS SET ph1=0 ph2=1

VCMS vcms VSS {{vcm}}
RCM vcms VCM 50
VCMIS vcmis VSS {{vrefn}}
RCMI vcmis VCMI 50
VRPS vrps VSS {{vrefp}}
RRP vrps VREFP 50
VRNS vrns VSS {{vrefn}}
RRN vrns VREFN 50
VINP inps VSS {{vcm}}
RINP inps INP 200
VINN inns VSS {{vcm}}
RINN inns INN 200
CWINP INP VSS 15f
CWINN INN VSS 15f
IREF VDD iref 1u
XBIAS iref ib ibx VDD VSS bias
RBX VDD ibx 100k

VP1 p1 VSS {{ph1*vdd}}
VP1N p1n VSS {{(1-ph1)*vdd}}
VP1E p1e VSS {{ph1*vdd}}
VP2 p2 VSS {{ph2*vdd}}
VP2N p2n VSS {{(1-ph2)*vdd}}
VD d VSS {{vdd}}
VDB db VSS 0
VT3 t3 VSS {{vdd*{(code >> 3) & 1}}}
VT2 t2 VSS {{vdd*{(code >> 2) & 1}}}
VT1 t1 VSS {{vdd*{(code >> 1) & 1}}}
VT0 t0 VSS {{vdd*{code & 1}}}
* comparator held in reset as the load
VSTR str VSS 0
VRST rst VSS {{vdd}}

XP INP INN OUTP OUTN d db VCM VCMI VREFP VREFN ib p1 p1n p1e p2 p2n t3 t2 t1 t0 VDD VSS path
XCMP OUTP OUTN str rst q qb VDD VSS comparator

* DC-only loops through 1 TH, for the switched charge that holds the virtual
* grounds and the CMFB node, which a static operating point cannot see
Bgp gp VSS v = v(VCMI) + 0.5*(v(OUTP) - v(OUTN) - v(SET))
Bgn gn VSS v = v(VCMI) - 0.5*(v(OUTP) - v(OUTN) - v(SET))
Lgp xp.vgp gp 1e12
Lgn xp.vgn gn 1e12
Bcm cm VSS v = 0.5*(v(OUTP) + v(OUTN)) - v(VCM) + v(VCMI)
Lcm xp.xota.cmc cm 1e12

* Differential state that the charges frozen at the end of each phase leave
* after the next transfer, from charge conservation on the virtual-ground node.
* Sampling (es): the node keeps its charge less what the dummies carry away,
* and C2 brings the other side's output, so s = (CD dp + C2 (t2 - b2)) / C3.
* Transfer (et): C1 and C2 take their share of the node's charge away and the
* rest stays on C3, so s = (C1 (t1 - b1) - C2 (t2 - b2)) / C3.
Bes es VSS v = ({dummy:.6g}*(v(xp.xota.dp) - v(xp.xota.dn)) + {c2:.6g}*(v(xp.c2tp) - v(xp.c2tn) - v(xp.c2bp) + v(xp.c2bn)))/{c3:.6g}
Bet et VSS v = ({c1:.6g}*(v(xp.c1tp) - v(xp.c1tn) - v(xp.c1bp) + v(xp.c1bn)) - {c2:.6g}*(v(xp.c2tp) - v(xp.c2tn) - v(xp.c2bp) + v(xp.c2bn)))/{c3:.6g}
.ends probe

VDD vdd 0 {{vdd}}
VZERO zero 0 0
{body}
.control
set num_threads=1
set filetype=binary
{control}
.endc
.end
"""


def operating_lines(probe):
    return f"""op
let cm_mv = 1000*(0.5*(v({probe}.outp) + v({probe}.outn)) - v({probe}.vcm))
let out_mv = 1000*(v({probe}.outp) - v({probe}.outn))
echo "cm_mv = $&cm_mv"
echo "out_mv = $&out_mv"
"""


def noise_decks(code, caps):
    """The sampling and transfer noise decks and the output range deck, by file name."""
    sweep = " ".join(f"{value:g}" for value in CLIP_SWEEP)
    noise = f"dec {POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1"
    spot = f"dec 1 {SPOT_FREQUENCY:g} {10 * SPOT_FREQUENCY:g}"
    sampling = probe_deck("the path in its sampling configuration", code, caps, """
XS vdd 0 zero probe ph1=1 ph2=0
.nodeset v(xs.outp)={vcm} v(xs.outn)={vcm} v(xs.xp.vgp)={vrefn} v(xs.xp.vgn)={vrefn} v(xs.xp.xota.cmc)={vrefn}
* noise input, not used
INZS xs.xp.vgn xs.xp.vgp dc 0 ac 1
""", operating_lines("xs") + f"""noise v(xs.es) inzs {noise}
setplot noise1
write noise_sampling.raw
noise v(xs.xp.vgp, xs.xp.vgn) inzs {spot} 1
setplot noise3
write noise_ground.raw""")
    transfer = probe_deck("the path in its transfer configuration", code, caps, """
XT vdd 0 zero probe ph1=0 ph2=1
.nodeset v(xt.outp)={vcm} v(xt.outn)={vcm} v(xt.xp.vgp)={vrefn} v(xt.xp.vgn)={vrefn} v(xt.xp.xota.cmc)={vrefn}
* noise input, not used
INZT xt.xp.vgn xt.xp.vgp dc 0 ac 1
""", operating_lines("xt") + f"""noise v(xt.et) inzt {noise}
setplot noise1
write noise_transfer.raw""")
    # The sweep moves the differential DC loop's set point, so the loop holds
    # the output wherever the OTA can still drive it and the input shows the
    # gain. Tight tolerances, because the input steps are a few microvolts.
    clip = probe_deck("the OTA's output range in the transfer configuration", code, caps, """
VSET set 0 0
XC vdd 0 set probe ph1=0 ph2=1
.nodeset v(xc.outp)={vcm} v(xc.outn)={vcm} v(xc.xp.vgp)={vrefn} v(xc.xp.vgn)={vrefn} v(xc.xp.xota.cmc)={vrefn}
""", operating_lines("xc") + f"""option reltol=1e-5 vntol=1e-9
dc vset {sweep}
let out_d = v(xc.outp) - v(xc.outn)
let in_d = v(xc.xp.vgp) - v(xc.xp.vgn)
write noise_clip.raw out_d in_d""")
    return {"noise_sampling.sp": sampling, "noise_transfer.sp": transfer, "noise_clip.sp": clip}


# The DC loops hold the outputs at VCM and the differential output at 0 V; a
# failed operating point falls back to a transient one without notice.
OPERATING_NAMES = ["cm_mv", "out_mv"]
OPERATING_LIMIT_MV = 60


# figures

def measured_capacitors(values):
    """Both halves averaged: mutual C1, C2, C3, trim, and the self capacitance of each sampled node."""
    caps = {
        "c1": (values["c1p"] + values["c1n"]) / 2,
        "c1_self": (values["c1p_self"] + values["c1n_self"]) / 2,
        "c2": (values["c2p"] + values["c2n"]) / 2,
        "c2_self": (values["c2p_self"] + values["c2n_self"]) / 2,
        "c3": (values["c3p"] + values["c3n"]) / 2,
        "trim": values["trim"],
        "trim_self": values["trim_self"],
        "dummy": values["dummy"],
        "dummy_self": values["dummy_self"],
    }
    for name, value in caps.items():
        if not 0 < value < 5e-12:
            raise ValueError(f"capacitance {name} = {value:.4g} F is out of range")
    return caps


def ktc_parts(caps, temp_c):
    """kT/C of every capacitor that is sampled or reset each cycle, input-referred.

    The charge of each sampled top-plate node (its own capacitance to every
    neighbour) reaches C3 whole, so the self capacitance is used. C1 and C2
    with its trim capacitance are sampled at the end of both phases. The
    transfer figures take the whole kT C, which assumes the virtual ground
    holds at the switches' bandwidth, so they are a bound. The dummy input
    capacitors are reset in the transfer phase and join the virtual ground in
    the sampling phase, so that charge lands on C3. What they carry away when
    they leave is in the dummy_release part from the noise analysis, because
    the virtual ground does not hold at that switch's bandwidth. The CMFB
    capacitors are switched between the outputs, VCM, VCMI and the CMFB node,
    never onto a virtual ground, so their kT/C moves the outputs' common mode
    and no state charge; their switches' noise is in the cmfb part.
    """
    c1 = caps["c1"]
    return {
        "c1_sampling": ktc_input(caps["c1_self"], c1, temp_c),
        "c1_transfer": ktc_input(caps["c1_self"], c1, temp_c),
        "c2_sampling": ktc_input(caps["c2_self"], c1, temp_c),
        "c2_transfer": ktc_input(caps["c2_self"], c1, temp_c),
        "trim": 2 * ktc_input(caps["trim_self"], c1, temp_c),
        "dummy_reset": ktc_input(caps["dummy_self"], c1, temp_c),
    }


def classify(device, switches):
    """Group of a noisy device of the probes: 'ota', 'dummy', 'cmfb' or None (path switches and sources)."""
    segments = device.lower().split(".")
    if "xbias" in segments:
        return "ota"
    if "xota" not in segments:
        return None
    index = segments.index("xota")
    if index + 1 >= len(segments):
        return None
    return switches.get(segments[index + 1], "ota")


def ota_parts(sampling, transfer, switches, gain):
    """Noise of the OTA, its bias and its switches from the two noise analyses, input-referred.

    Returns the parts and, by phase, the noise of everything else (the path's
    switches, sources and comparator), which the kT/C parts stand for and which
    is only printed as a check of them.

    Each analysis reads the differential state that the charges frozen at the
    end of its phase leave after the next transfer (the es and et sources of
    the probe), and the state reaches the input through g. Sampling: C2 holds
    the output's noise and carries it, cross-coupled, onto C3, and the dummy
    input capacitors take away their share of the virtual ground's charge. At
    low frequency that is (2 + CD/C3) times the OTA's input noise, about 8,
    against 2 without dummies. Transfer: C1 and C2 leave the virtual ground
    with their share of its noise charge and the rest stays on C3. The sampled
    value is the whole integrated noise, because each phase ends long after
    the loop's time constant and the noise is frozen in one instant.
    """
    parts = {"ota_sampling": 0.0, "ota_transfer": 0.0, "dummy_release": 0.0, "cmfb": 0.0}
    rest = {"sampling": 0.0, "transfer": 0.0}
    for phase, vectors in (("sampling", sampling), ("transfer", transfer)):
        frequency = vectors["frequency"]
        for device, density in device_totals(vectors).items():
            group = classify(device, switches)
            variance = state_to_input(integrate(frequency, density), gain)
            if group is None:
                rest[phase] += variance
            elif group == "ota":
                parts[f"ota_{phase}"] += variance
            elif group == "dummy":
                parts["dummy_release"] += variance
            else:
                parts["cmfb"] += variance
    for name in ("ota_sampling", "ota_transfer", "dummy_release"):
        if not parts[name] > 0:
            raise ValueError(f"the noise analyses gave no {name.replace('_', ' ')} noise")
    return parts, rest


def ota_density(vectors, switches, frequency):
    """Density of the OTA and its bias alone at one frequency of a noise plot."""
    totals = device_totals(vectors)
    power = sum(density ** 2 for device, density in totals.items() if classify(device, switches) == "ota")
    scale = vectors["frequency"]
    if not scale[0] <= frequency <= scale[-1]:
        raise ValueError(f"noise plot does not reach {frequency:g} Hz")
    return float(np.sqrt(np.interp(np.log(frequency), np.log(scale), power)))


def sampling_noise_gain(state, ground, switches):
    """Frozen state noise over the virtual ground's differential noise, the OTA's alone, at the spot frequency.

    By charge conservation this is 2 + (CD + 2 Cp) / C3 at low frequency, with
    Cp the rest of the virtual-ground node.
    """
    return ota_density(state, switches, SPOT_FREQUENCY) / ota_density(ground, switches, SPOT_FREQUENCY)


def resistor_ratio(vectors, resistance, temp_c):
    """Noise density squared over 4kTR at the test frequency."""
    density = vectors.get("onoise_spectrum")
    frequency = vectors.get("frequency")
    if density is None or frequency is None or abs(frequency[0] / SPOT_FREQUENCY - 1) > 1e-6:
        raise ValueError(f"resistor noise: no spectrum point at {SPOT_FREQUENCY:g} Hz")
    if not resistance > 0:
        raise ValueError(f"resistor noise: resistance {resistance}")
    return float(density[0] ** 2 / (4 * BOLTZMANN * kelvin(temp_c) * resistance))


def require_resistor_noise(ratios):
    """The OTA's nulling and CMFB resistors are poly, so a silent poly resistor voids the estimate."""
    low, high = RESISTOR_RATIO_LIMITS
    for name, ratio in ratios.items():
        if not low <= ratio <= high:
            raise RuntimeError(f"{name} makes {ratio:.3g} times 4kTR in .noise")


def output_range(out, drive):
    """Differential output where the incremental gain has fallen to half its peak, on each side."""
    out = np.asarray(out, dtype=float)
    drive = np.asarray(drive, dtype=float)
    if len(out) < 5 or len(out) != len(drive):
        raise ValueError("output range: too few sweep points")
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = np.abs(np.gradient(out) / np.gradient(drive))
    gain = np.where(np.isfinite(gain), gain, 0.0)
    peak = int(np.argmax(gain))
    half = gain[peak] / 2
    edges = []
    for step in (1, -1):
        index = peak
        while 0 <= index + step < len(gain) and gain[index + step] >= half:
            index += step
        after = index + step
        if not 0 <= after < len(gain):
            raise ValueError("output range: the sweep ends before the gain falls to half")
        fraction = (gain[index] - half) / (gain[index] - gain[after])
        edges.append(out[index] + fraction * (out[after] - out[index]))
    high, low = max(edges), min(edges)
    if not (high > 0 > low):
        raise ValueError(f"output range: edges {low:.4g} V and {high:.4g} V do not straddle zero")
    return high, low


def run(folder, vdd, vcm, vrefp, vrefn, temp_c, code=7, at_once=2):
    """Noise estimate and output range at the corner of $SIGNOFF_HEADER. Fails on any ngspice error.

    at_once is the number of ngspice runs started together.
    """
    folder = Path(folder)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    switches = ota_switches(netlist)

    # a raw file left by an earlier run must not stand in for a missing one
    for name in RAW_FILES:
        (folder / name).unlink(missing_ok=True)

    output = run_ngspice(folder, {"noise_caps.sp": capacitance_deck(vdd, vcm, vrefn, code)}, at_once)["noise_caps.sp"]
    caps = measured_capacitors(figures(output, CAPACITANCE_NAMES, "noise_caps"))
    resistances = figures(output, ["r_rppd", "r_rhigh"], "noise_caps")
    gain = caps["c1"] / caps["c3"]

    logs = run_ngspice(folder, noise_decks(code, caps), at_once)
    for name, output in logs.items():
        operating = figures(output, OPERATING_NAMES, name)
        for figure, value in operating.items():
            if abs(value) > OPERATING_LIMIT_MV:
                raise RuntimeError(f"{name}: operating point suspect, {figure} = {value:.1f}")

    parts = ktc_parts(caps, temp_c)
    measured, rest = ota_parts(read_raw(folder / "noise_sampling.raw"), read_raw(folder / "noise_transfer.raw"),
                               switches, gain)
    parts.update(measured)
    total = sum(parts.values())
    noise_gain = sampling_noise_gain(read_raw(folder / "noise_sampling.raw"), read_raw(folder / "noise_ground.raw"),
                                     switches)

    ratios = {
        "rppd": resistor_ratio(read_raw(folder / "noise_rppd.raw"), resistances["r_rppd"], temp_c),
        "rhigh": resistor_ratio(read_raw(folder / "noise_rhigh.raw"), resistances["r_rhigh"], temp_c),
    }
    require_resistor_noise(ratios)

    sweep = read_raw(folder / "noise_clip.raw")
    if "out_d" not in sweep or "in_d" not in sweep:
        raise ValueError("noise_clip.raw: no out_d or in_d")
    clip_high, clip_low = output_range(sweep["out_d"], sweep["in_d"])
    clip_v = min(clip_high, -clip_low)
    return NoiseEstimate(parts=parts, total=total, dbfs=dbfs(total), clip_v=clip_v,
                         clip_ref=clip_v / (vrefp - vrefn), gain=gain, capacitors=caps,
                         resistor_ratios=ratios, clip_high_v=clip_high, clip_low_v=clip_low, switch_check=rest,
                         noise_gain=noise_gain)


def report(estimate, reference, code):
    """The estimate's figures and comment lines, as the noise and model benches print them."""
    caps = estimate.capacitors
    lines = []
    lines.append(f"# an estimate from .noise and kT/C, input-referred, differential, at code {code}: "
                 "ngspice has no periodic noise analysis")
    lines.append(f"# C1 {caps['c1'] * 1e15:.1f} fF, C2 {caps['c2'] * 1e15:.1f} fF, trim {caps['trim'] * 1e15:.2f} fF, "
                 f"C3 {caps['c3'] * 1e15:.1f} fF, dummy {caps['dummy_self'] * 1e15:.1f} fF (node), g = {estimate.gain:.4f}")
    lines.append(f"noise_estimate_dbfs = {estimate.dbfs:.2f}")
    for name, variance in estimate.parts.items():
        lines.append(f"noise_{name}_dbfs = {dbfs(variance):.2f}")
    lines.append("# the path's switches, sources and comparator in .noise, outside the sum: the kT/C parts of C2 "
                 "(sampling) and of C1 and C2 (transfer) stand for them")
    for phase, variance in estimate.switch_check.items():
        lines.append(f"switch_check_{phase}_dbfs = {dbfs(variance):.2f}")
    lines.append("# OTA noise frozen at the end of sampling over the virtual ground's, at 1 MHz")
    lines.append(f"noise_gain_sampling = {estimate.noise_gain:.3f}")
    lines.append(f"sigma_uv = {estimate.total ** 0.5 * 1e6:.1f}")
    lines.append(f"state_noise_ref = {state_noise(estimate.total, estimate.gain, reference):.6f}")
    lines.append(f"gain = {estimate.gain:.5f}")
    lines.append("# output range: differential output where the OTA's incremental gain in the transfer "
                 "configuration has fallen to half its peak, the smaller side")
    lines.append(f"clip_v = {estimate.clip_v:.4f}")
    lines.append(f"clip_ref = {estimate.clip_ref:.4f}")
    lines.append(f"clip_high_v = {estimate.clip_high_v:.4f}")
    lines.append(f"clip_low_v = {estimate.clip_low_v:.4f}")
    lines.append("# noise density of the kit's poly resistors in .noise over 4kTR, at 1 MHz")
    for name, ratio in estimate.resistor_ratios.items():
        lines.append(f"resistor_noise_ratio_{name} = {ratio:.4f}")
    return lines
