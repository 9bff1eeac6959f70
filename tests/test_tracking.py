import cmath
import math

import numpy as np
import pytest

from trestle import tracking

FREQUENCY = 4.0113e6
# charge per full scale and at zero input, as the circuit gives them (negative slope)
DC_GAIN = -37e-15
DC_OFFSET = 40e-15


def record(h, a3, shift=0, plan=None, static=True, a2=0.0):
    """A path's transfers for x_net + a3 x_net^3, with x_net = Re(H A e^j(wt + phase)).

    With static, the same cubic also bends the DC levels, as a memoryless
    network would.
    """
    plan = tracking.schedule(FREQUENCY) if plan is None else plan
    rows = {name: [] for name in ("time", "level", "amplitude", "phase", "charge")}
    for edge, level, amplitude, phase in plan:
        time = tracking.edge_time(edge + shift)
        if amplitude == 0:
            net = level
            value = net + (a3 * net ** 3 if static else 0.0)
        else:
            net = (h * amplitude * cmath.exp(1j * (2 * math.pi * FREQUENCY * time + phase))).real
            value = net + a3 * net ** 3 + a2 * net ** 2
        for name, item in zip(rows, (time, level, amplitude, phase, DC_OFFSET + DC_GAIN * value)):
            rows[name].append(item)
    return tracking.PathSamples(**{name: np.array(values) for name, values in rows.items()})


def delay(h):
    return cmath.phase(h) / (2 * math.pi * FREQUENCY) * 1e12


@pytest.mark.parametrize("h_a,h_b", [
    (0.9990 * cmath.exp(-0.012j), 0.9975 * cmath.exp(-0.0135j)),
    (0.9975 * cmath.exp(-0.0135j), 0.9990 * cmath.exp(-0.012j)),
])
def test_known_gain_phase_and_skew_both_orders(h_a, h_b):
    result = tracking.analyse({"a": record(h_a, 0.0), "b": record(h_b, 0.0, shift=-1)}, FREQUENCY)
    assert result.h_a == pytest.approx(h_a, abs=1e-9)
    assert result.h_b == pytest.approx(h_b, abs=1e-9)
    assert result.skew_ps == pytest.approx(delay(h_b) - delay(h_a), abs=1e-3)
    # 0.0015 rad at 4.0113 MHz is about 59.5 ps
    assert abs(result.skew_ps) == pytest.approx(0.0015 / (2 * math.pi * FREQUENCY) * 1e12, abs=1e-3)
    assert result.image_rejection_db == pytest.approx(
        20 * math.log10(abs(h_a + h_b) / abs(h_a - h_b)), abs=1e-6)


def test_late_path_has_positive_phase():
    # a path that samples 100 ps after its CLK edge reads the tone 100 ps later
    late = cmath.exp(2j * math.pi * FREQUENCY * 100e-12)
    result = tracking.analyse({"a": record(1.0, 0.0), "b": record(late, 0.0, shift=-1)}, FREQUENCY)
    assert result.skew_ps == pytest.approx(100.0, abs=1e-3)
    assert result.readings["b"].delay_ps == pytest.approx(100.0, abs=1e-3)


@pytest.mark.parametrize("a3_a,a3_b", [(-2e-3, 5e-4), (5e-4, -2e-3)])
def test_known_a3_both_orders(a3_a, a3_b):
    h_a, h_b = 0.999 * cmath.exp(-0.01j), 0.998 * cmath.exp(-0.011j)
    records = {"a": record(h_a, a3_a), "b": record(h_b, a3_b, shift=-1)}
    result = tracking.analyse(records, FREQUENCY)
    assert result.a3_a == pytest.approx(a3_a, rel=1e-6)
    assert result.a3_b == pytest.approx(a3_b, rel=1e-6)
    assert result.h_a == pytest.approx(h_a, abs=1e-9)
    for path, a3 in (("a", a3_a), ("b", a3_b)):
        reading = result.readings[path]
        assert reading.a3_compression == pytest.approx(a3, rel=1e-6)
        assert reading.dc_cubic == pytest.approx(a3, rel=1e-6)
        # the fundamental compresses by 3 a3 |H|^2 A^2 / 4 at each amplitude
        for dbfs, gain in reading.by_amplitude:
            amplitude = 10 ** (dbfs / 20)
            assert abs(gain) / abs(reading.h) - 1 == pytest.approx(
                0.75 * a3 * abs(reading.h) ** 2 * amplitude ** 2, rel=1e-4)
    h = abs(h_a)
    assert result.hd3_dbc("a") == pytest.approx(20 * math.log10(abs(a3_a) * h ** 2 / 4), abs=1e-6)


def relabelled(scale):
    """Records made with every tone amplitude times scale, labelled with the plan's."""
    plan = tracking.schedule(FREQUENCY)
    scaled = [(edge, level, amplitude * scale, phase) for edge, level, amplitude, phase in plan]
    records = {"a": record(1.0, 0.0, plan=scaled), "b": record(1.0, 0.0, shift=-1, plan=scaled)}
    for samples in records.values():
        samples.amplitude = np.array([amplitude for _, _, amplitude, _ in plan])
    return records


def test_wrong_tone_level_is_seen():
    result = tracking.analyse(relabelled(0.8), FREQUENCY)
    assert abs(result.h_a) == pytest.approx(0.8, abs=1e-9)
    with pytest.raises(ValueError, match="not an input network"):
        tracking.analyse(relabelled(0.5), FREQUENCY)


def test_tone_against_dc_sign_is_kept():
    # a tone response opposite to the DC response is not a network's gain
    records = {"a": record(-1.0, 0.0), "b": record(1.0, 0.0, shift=-1)}
    with pytest.raises(ValueError, match="not an input network"):
        tracking.analyse(records, FREQUENCY)


def test_quadrature_third_harmonic_keeps_its_magnitude():
    # a third-order term 90 degrees off the fundamental still gives its HD3
    h = 0.999
    records = {}
    for path, shift in (("a", 0), ("b", -1)):
        samples = record(h, 0.0, shift=shift)
        theta = 2 * math.pi * FREQUENCY * samples.time + samples.phase
        extra = np.where(samples.amplitude > 0,
                         1e-3 / 4 * (h * samples.amplitude) ** 3 * -np.sin(3 * theta), 0.0)
        samples.charge = samples.charge + DC_GAIN * extra
        records[path] = samples
    result = tracking.analyse(records, FREQUENCY)
    assert abs(result.a3_a) == pytest.approx(1e-3, rel=1e-6)
    assert abs(cmath.phase(result.readings["a"].a3_harmonic)) == pytest.approx(math.pi / 2, abs=1e-6)


def test_second_order_term_leaves_h_and_a3_alone():
    h = 0.999 * cmath.exp(-0.01j)
    records = {"a": record(h, 1e-3, a2=2e-3), "b": record(h, 1e-3, shift=-1, a2=-1e-3)}
    result = tracking.analyse(records, FREQUENCY)
    assert result.h_a == pytest.approx(h, abs=1e-9)
    assert result.h_b == pytest.approx(h, abs=1e-9)
    assert result.a3_a == pytest.approx(1e-3, rel=1e-6)
    assert result.readings["a"].hd2_dbc == pytest.approx(20 * math.log10(2e-3 * abs(h) / 2), abs=1e-6)
    assert result.readings["b"].hd2_dbc == pytest.approx(20 * math.log10(1e-3 * abs(h) / 2), abs=1e-6)


def test_missing_path_fails():
    with pytest.raises(ValueError, match="path B"):
        tracking.analyse({"a": record(1.0, 0.0)}, FREQUENCY)


def test_short_record_fails():
    plan = tracking.schedule(FREQUENCY)
    short = plan[:len(tracking.DC_LEVELS) + tracking.PHASES[0]]
    records = {"a": record(1.0, 0.0, plan=short), "b": record(1.0, 0.0, shift=-1, plan=short)}
    with pytest.raises(ValueError, match="three amplitudes"):
        tracking.analyse(records, FREQUENCY)


def test_record_without_dc_levels_fails():
    plan = tracking.schedule(FREQUENCY)[len(tracking.DC_LEVELS):]
    records = {"a": record(1.0, 0.0, plan=plan), "b": record(1.0, 0.0, shift=-1, plan=plan)}
    with pytest.raises(ValueError, match="DC levels"):
        tracking.analyse(records, FREQUENCY)


def test_shuffled_charges_fail():
    records = {"a": record(1.0, 0.0), "b": record(1.0, 0.0, shift=-1)}
    order = np.random.default_rng(7).permutation(len(records["a"].charge))
    tone = records["a"].amplitude[order] > 0
    records["a"].charge = np.where(records["a"].amplitude > 0, records["a"].charge[order], records["a"].charge)
    assert np.any(tone)
    with pytest.raises(ValueError):
        tracking.analyse(records, FREQUENCY)


def test_nan_charge_fails():
    records = {"a": record(1.0, 0.0), "b": record(1.0, 0.0, shift=-1)}
    records["b"].charge[12] = np.nan
    with pytest.raises(ValueError, match="finite"):
        tracking.analyse(records, FREQUENCY)


def test_source_tables_follow_the_plan():
    plan = tracking.schedule(FREQUENCY)
    tables = tracking.source_tables(plan, FREQUENCY, tracking.stop_time(plan))
    for edge, level, amplitude, phase in plan:
        for shift in (0, -1):
            time = tracking.edge_time(edge + shift)
            expected = level + amplitude * math.cos(2 * math.pi * FREQUENCY * time + phase)
            assert tracking.source_value(tables, FREQUENCY, time) == pytest.approx(expected, abs=1e-12)


def phase_lines(time, plan, shift, vdd):
    """P1E, P1 and P2 of one path: sampling ends just after each of its CLK edges."""
    lines = {name: np.zeros_like(time) for name in ("1e", "1", "2")}
    edges = [edge for edge, *_rest in plan]
    for edge in edges + [edges[-1] + 2]:
        nominal = tracking.edge_time(edge + shift)
        for name, (start, stop) in (("1e", (-60e-9, 0.3e-9)), ("1", (-60.3e-9, 0.5e-9)),
                                    ("2", (2e-9, 63e-9))):
            lines[name][(time > nominal + start) & (time < nominal + stop)] = vdd
    return lines


def test_sampled_records_read_each_transfer():
    plan = tracking.schedule(FREQUENCY)[:3]
    vdd = 1.2
    time = np.arange(0, tracking.stop_time(plan), 0.05e-9)
    data = {"time": time}
    charges = {}
    for path, shift in (("a", 0), ("b", -1)):
        for name, line in phase_lines(time, plan, shift, vdd).items():
            data[f"v(p{path}{name})"] = line
        integrator = np.zeros_like(time)
        charges[path] = []
        for number, (edge, *_rest) in enumerate(plan):
            nominal = tracking.edge_time(edge + shift)
            charge = (number + 1) * 1e-15 * (1 if path == "a" else -2)
            integrator += np.where(time > nominal + 10e-9, charge, 0.0)
            # charge that arrives while the path samples is not the transfer's
            integrator += np.where(time > nominal + 90e-9, 0.3e-15, 0.0)
            charges[path].append(charge)
        data[f"v(q{path})"] = integrator * tracking.INTEGRATOR_GAIN / tracking.INTEGRATOR_C
    records = tracking.sampled_records(data, plan, vdd)
    for path in "ab":
        assert records[path].charge == pytest.approx(charges[path], rel=1e-9)

    # path B's edges where path A's should be
    for name in ("1e", "1", "2"):
        data[f"v(pa{name})"], data[f"v(pb{name})"] = data[f"v(pb{name})"], data[f"v(pa{name})"]
    with pytest.raises(ValueError, match="sample first"):
        tracking.sampled_records(data, plan, vdd)


def test_phase_load_comes_from_the_ota(tmp_path):
    load = tracking.ota_phase_load()
    assert load.startswith(".subckt otaphases VGP VGN")
    assert "XSD1 VGP P1 DP VSS" in load and "XSD2 VGN P1 DN VSS" in load
    ota = (tracking.ROOT / "circuit" / "ota.spice").read_text()
    dummy = next(line for line in ota.splitlines() if line.startswith("XCDP "))
    assert dummy in load
    # the load follows the OTA's own dummy size
    resized = tmp_path / "resized.spice"
    resized.write_text(ota.replace(dummy, "XCDP DP VCMI cap_cmim w=17u l=17u"))
    assert "XCDP DP VCMI cap_cmim w=17u l=17u" in tracking.ota_phase_load(resized)
    # a dummy switch missing from the OTA must stop the deck
    cut = tmp_path / "ota.spice"
    cut.write_text("\n".join(line for line in ota.splitlines() if not line.startswith("XSD3")))
    with pytest.raises(ValueError, match="XSD3"):
        tracking.ota_phase_load(cut)
