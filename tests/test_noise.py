import math
import struct
from pathlib import Path

import numpy as np
import pytest

from trestle import noise

CASES = Path(__file__).parent / "cases"
KT_300 = 1.380649e-23 * 300.0
CELSIUS_300 = 300.0 - 273.15


# kT/C and the referral to the input

def test_ktc_of_one_picofarad_at_300_kelvin():
    # 2 kT/C for both halves: 8.2839e-9 V^2
    assert noise.ktc_input(1e-12, 1e-12, CELSIUS_300) == pytest.approx(2 * KT_300 / 1e-12, rel=1e-9)
    assert noise.ktc_input(1e-12, 1e-12, CELSIUS_300) == pytest.approx(8.2839e-9, rel=1e-4)


def test_ktc_referred_through_c1():
    # a capacitor four times C1 adds 4 kT/C1, and a C1 twice as large quarters it
    c1 = 75e-15
    one = noise.ktc_input(c1, c1, CELSIUS_300)
    assert noise.ktc_input(4 * c1, c1, CELSIUS_300) == pytest.approx(4 * one, rel=1e-12)
    assert noise.ktc_input(c1, 2 * c1, CELSIUS_300) == pytest.approx(one / 4, rel=1e-12)


def test_state_variance_referred_through_gain():
    assert noise.state_to_input(1e-6, 0.5) == pytest.approx(4e-6, rel=1e-12)
    assert noise.state_noise(4e-6, 0.5, 0.5) == pytest.approx(2e-3, rel=1e-12)


def test_dbfs_of_known_sigma():
    # 10 V^2 a sample spread over OSR 80 is 0.125 V^2 in band, full scale
    assert noise.dbfs(10.0) == pytest.approx(0.0, abs=1e-12)
    assert noise.dbfs(1e-5) == pytest.approx(-60.0, abs=1e-9)
    # sigma 1 mV: 1e-6 / 80 / 0.125 is -70 dBFS
    assert noise.dbfs(1e-3 ** 2) == pytest.approx(-70.0, abs=1e-9)


@pytest.mark.parametrize("variance", [0.0, -1e-6, float("nan")])
def test_dbfs_refuses_a_variance_that_is_not_positive(variance):
    with pytest.raises(ValueError):
        noise.dbfs(variance)


def test_ktc_parts_and_their_sum():
    caps = {"c1": 100e-15, "c1_self": 100e-15, "c2_self": 400e-15, "trim_self": 10e-15,
            "dummy_self": 1e-12}
    parts = noise.ktc_parts(caps, CELSIUS_300)
    unit = 2 * KT_300 / 100e-15
    expected = {"c1_sampling": 1, "c1_transfer": 1, "c2_sampling": 4, "c2_transfer": 4, "trim": 0.2,
                "dummy_reset": 10}
    assert set(parts) == set(expected)
    for name, multiple in expected.items():
        assert parts[name] == pytest.approx(multiple * unit, rel=1e-9), name
    assert sum(parts.values()) == pytest.approx(20.2 * unit, rel=1e-9)


def test_integrate_white_and_single_pole():
    frequency = np.logspace(0, 6, 121)
    assert noise.integrate(frequency, np.full_like(frequency, 1e-8)) == pytest.approx(1e-16 * (1e6 - 1),
                                                                                      rel=1e-3)
    corner = 1e6
    frequency = np.logspace(2, 11, 181)
    density = 1e-8 / np.sqrt(1 + (frequency / corner) ** 2)
    assert noise.integrate(frequency, density) == pytest.approx(1e-16 * corner * math.pi / 2, rel=5e-3)


# output range

def soft_clip(drive, gain, high, low):
    return np.where(drive >= 0, high * np.tanh(gain * drive / high), low * np.tanh(gain * drive / low))


@pytest.mark.parametrize("high,low", [(0.9, 0.7), (0.7, 0.9)])
def test_output_range_at_half_gain_on_each_side(high, low):
    # tanh has half its slope where it reaches 1/sqrt(2) of its limit
    drive = np.linspace(-2e-3, 2e-3, 4001)
    top, bottom = noise.output_range(soft_clip(drive, 2000.0, high, low), drive)
    assert top == pytest.approx(high / math.sqrt(2), rel=2e-3)
    assert bottom == pytest.approx(-low / math.sqrt(2), rel=2e-3)


def test_output_range_fails_when_the_sweep_is_too_short():
    drive = np.linspace(-0.2e-3, 0.2e-3, 401)
    with pytest.raises(ValueError):
        noise.output_range(soft_clip(drive, 2000.0, 0.9, 0.9), drive)


# resistor check

def test_resistor_ratio_of_4ktr_is_one():
    resistance = 23e3
    density = math.sqrt(4 * KT_300 * resistance)
    vectors = {"frequency": np.array([1e6, 1e7]), "onoise_spectrum": np.array([density, density])}
    assert noise.resistor_ratio(vectors, resistance, CELSIUS_300) == pytest.approx(1.0, rel=1e-9)


def test_a_silent_poly_resistor_fails():
    vectors = {"frequency": np.array([1e6, 1e7]), "onoise_spectrum": np.array([0.0, 0.0])}
    ratio = noise.resistor_ratio(vectors, 2e3, CELSIUS_300)
    with pytest.raises(RuntimeError):
        noise.require_resistor_noise({"rppd": ratio, "rhigh": 1.0})
    noise.require_resistor_noise({"rppd": 1.0, "rhigh": 1.002})


# netlist

OTA = """* test netlist
.subckt ota INP INN OUTP OUTN VCM VCMI IBIAS P1 P1N P2 P2N VDD VSS
X1 xn INP tail tail sg13_lv_pmos w=2.5u l=0.5u
X2 dp P1 INP VSS sg13_lv_nmos w=3u l=0.13u
X3 VCMI P2 dn VSS sg13_lv_nmos w=1u l=0.13u
X4 sop P1N VCM VDD sg13_lv_pmos w=0.4u
+ l=0.13u
X5 cmg cmc VSS rppd l=3.9u w=0.5u
X6 dp VCMI cap_cmim l=25u w=25u
.ends ota
"""


def test_ota_switches_by_gate_and_net():
    assert noise.ota_switches(OTA) == {"x2": "dummy", "x3": "dummy", "x4": "cmfb"}


def test_ota_switches_fail_without_ota_or_dummy_switch():
    with pytest.raises(ValueError):
        noise.ota_switches(OTA.replace(".subckt ota", ".subckt other"))
    with pytest.raises(ValueError):
        noise.ota_switches(OTA.replace(" dp P1", " xp P1").replace(" dn VSS", " xq VSS"))


def test_classify_devices():
    switches = {"x2": "dummy", "x4": "cmfb"}
    assert noise.classify("n.xs.xp.xota.x22.nsg13_lv_pmos", switches) == "ota"
    assert noise.classify("n.xs.xp.xota.x2.nsg13_lv_nmos", switches) == "dummy"
    assert noise.classify("n.xs.xp.xota.x4.nsg13_lv_pmos", switches) == "cmfb"
    assert noise.classify("n.xs.xbias.xmna.nsg13_lv_nmos", switches) == "ota"
    assert noise.classify("n.xs.xp.xs2p.xmn.nsg13_lv_nmos", switches) is None
    assert noise.classify("r.xs.rrn", switches) is None


# ngspice output

def test_read_ascii_raw_and_device_totals():
    vectors = noise.read_raw(CASES / "noise_plot_ascii.txt")
    assert list(vectors["frequency"]) == [1e6, 1e7, 1e8]
    totals = noise.device_totals(vectors)
    assert set(totals) == {"n.xs.xp.xota.x22.nsg13_lv_pmos", "r.xs.rrn"}
    assert totals["r.xs.rrn"][0] == pytest.approx(4e-8)


def test_read_binary_raw(tmp_path):
    header = ("Title: test\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 2\n"
              "No. Points: 2\nVariables:\n\t0\tfrequency\tfrequency grid=3\n\t1\tonoise_spectrum\tvoltage-density\n"
              "Binary:\n")
    path = tmp_path / "plot.raw"
    path.write_bytes(header.encode() + struct.pack("<4d", 1e6, 2e-8, 1e7, 1e-8))
    vectors = noise.read_raw(path)
    assert list(vectors["onoise_spectrum"]) == [2e-8, 1e-8]
    path.write_bytes(header.encode() + struct.pack("<3d", 1e6, 2e-8, 1e7))
    with pytest.raises(ValueError):
        noise.read_raw(path)


@pytest.mark.parametrize("garble", [
    lambda text: text[:-60],
    lambda text: text.replace("4.000000000000000e-08", "nan", 1),
    lambda text: text.replace("3.000000000000000e-08", "3.0e-08x", 1),
    lambda text: text.replace("No. Variables: 7", "No. Variables: 6"),
    lambda text: text.replace("Values:", "Numbers:"),
    lambda text: "",
])
def test_garbled_raw_fails(tmp_path, garble):
    path = tmp_path / "garbled.raw"
    path.write_text(garble((CASES / "noise_plot_ascii.txt").read_text()))
    with pytest.raises(ValueError):
        noise.read_raw(path)


def test_device_totals_that_do_not_add_up_fail(tmp_path):
    path = tmp_path / "short.raw"
    # a device dropped from the plot leaves the totals short of the spectrum
    text = (CASES / "noise_plot_ascii.txt").read_text().replace("onoise_r.xs.rrn_thermal", "onoise_r.xs.rrm_thermal")
    path.write_text(text)
    with pytest.raises(ValueError):
        noise.device_totals(noise.read_raw(path))


def test_figures_read_and_refuse():
    log = "c1p = 7.51773E-14\nc3p = 1.54874E-13\nbad = abc\nnan_value = nan\n"
    assert noise.figures(log, ["c1p", "c3p"], "log") == {"c1p": 7.51773e-14, "c3p": 1.54874e-13}
    for name in ("missing", "bad", "nan_value"):
        with pytest.raises(ValueError):
            noise.figures(log, [name], "log")


@pytest.mark.parametrize("log,code", [
    ("Error: no such vector xs.es\n", 0),
    ("doAnalyses: TRAN:  Timestep too small\n", 0),
    ("Error on line 12 :\n  xs probe\n", 0),
    ("all fine\n", 1),
])
def test_ngspice_log_with_an_error_fails(log, code):
    with pytest.raises(RuntimeError):
        noise.check_log("deck.sp", log, code)


def test_clean_ngspice_log_passes():
    assert noise.check_log("deck.sp", "cm_mv = 1.1\n", 0) == "cm_mv = 1.1\n"


def test_measured_capacitors_refuse_a_missing_or_negative_value():
    values = {"c1p": 75e-15, "c1n": 75e-15, "c1p_self": 82e-15, "c1n_self": 81e-15, "c2p": 300e-15,
              "c2n": 300e-15, "c2p_self": 333e-15, "c2n_self": 331e-15, "c3p": 155e-15, "c3n": 155e-15,
              "trim": 9.5e-15, "trim_self": 22e-15, "dummy": 949e-15, "dummy_self": 970e-15}
    caps = noise.measured_capacitors(values)
    assert caps["c1"] == pytest.approx(75e-15)
    assert caps["c1_self"] == pytest.approx(81.5e-15)
    with pytest.raises(ValueError):
        noise.measured_capacitors(dict(values, c3p=-155e-15, c3n=-155e-15))
    with pytest.raises(KeyError):
        noise.measured_capacitors({name: value for name, value in values.items() if name != "trim"})


def test_ota_density_and_noise_gain():
    vectors = noise.read_raw(CASES / "noise_plot_ascii.txt")
    # only x22 is the OTA's; the source resistor's 4e-8 is left out
    assert noise.ota_density(vectors, {}, 1e7) == pytest.approx(3e-8, rel=1e-9)
    doubled = dict(vectors)
    for name in vectors:
        if name.startswith("onoise_"):
            doubled[name] = 2 * vectors[name]
    assert noise.sampling_noise_gain(doubled, vectors, {}) == pytest.approx(2.0, rel=1e-9)
    assert noise.sampling_noise_gain(vectors, doubled, {}) == pytest.approx(0.5, rel=1e-9)
    with pytest.raises(ValueError):
        noise.ota_density(vectors, {}, 1e9)


def test_run_ngspice_returns_the_log_and_fails_on_an_error(tmp_path):
    good = '* good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet i_ma = -1000*i(v1)\necho "i_ma = $&i_ma"\n.endc\n.end\n'
    bad = "* bad\nV1 a 0 1\nX1 a 0 nosuch\n.control\nop\n.endc\n.end\n"
    logs = noise.run_ngspice(tmp_path, {"good.sp": good}, 2)
    assert noise.figures(logs["good.sp"], ["i_ma"], "good") == {"i_ma": pytest.approx(1.0)}
    with pytest.raises(RuntimeError):
        noise.run_ngspice(tmp_path, {"good.sp": good, "bad.sp": bad}, 2)
