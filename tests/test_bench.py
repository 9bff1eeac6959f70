import os
import sys

import pytest

from trestle import bench


def test_corner_value_reads_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert bench.corner_value("vdd") == pytest.approx(1.08)


def test_corner_value_missing_stops_naming_the_bench(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VREFP", raising=False)
    monkeypatch.setattr(sys, "argv", ["benches/model.py"])
    with pytest.raises(SystemExit, match="model: SIGNOFF_VREFP is not set"):
        bench.corner_value("vrefp")


def test_corner_value_garbled_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(ValueError):
        bench.corner_value("temp")


def test_cpu_seconds_grows():
    before = bench.cpu_seconds()
    sum(index * index for index in range(200000))
    assert bench.cpu_seconds() > before


def test_supply_sources_put_each_value_on_its_own_source():
    lines = bench.supply_sources(1.08, 0.6, 0.85, 0.35).splitlines()
    assert "vvdd vdd_src 0 1.08" in lines
    assert "vvcm vcm_src 0 0.6" in lines
    assert "vvrefp vrefp_src 0 0.85" in lines
    assert "vvrefn vrefn_src 0 0.35" in lines
    assert "rvdd vdd_src vdd 1" in lines and "cvdd vdd 0 100p" in lines


HEADER = """* ff_cold
.lib /kit/cornerMOSlv.lib mos_ff
.lib /kit/cornerCAP.lib cap_bcs
.option seed=3 rshunt=1e12
.temp -40
.param vdd=1.32
.param vcm=0.66
.param vrefp=0.91
.param vrefn=0.41
"""


def test_header_at_sets_the_test_condition_and_keeps_the_process():
    lines = bench.header_at(HEADER).splitlines()
    assert ".temp 27" in lines and ".temp -40" not in lines
    for line in (".param vdd=1.2", ".param vcm=0.6", ".param vrefp=0.85", ".param vrefn=0.35"):
        assert line in lines
    assert ".lib /kit/cornerMOSlv.lib mos_ff" in lines
    assert ".lib /kit/cornerCAP.lib cap_bcs" in lines
    assert ".option seed=3 rshunt=1e12" in lines
    assert ".param vdd=1.32" not in lines


def test_header_at_takes_another_condition():
    hot = dict(bench.TEST_CONDITION, temp=85.0, vdd=1.08)
    lines = bench.header_at(HEADER, hot).splitlines()
    assert ".temp 85" in lines and ".param vdd=1.08" in lines


def test_header_at_refuses_a_header_without_a_line_or_with_two():
    with pytest.raises(ValueError, match="0 lines set temp"):
        bench.header_at(HEADER.replace(".temp -40\n", ""))
    with pytest.raises(ValueError, match="2 lines set vrefn"):
        bench.header_at(HEADER + ".param vrefn=0.3\n")


def test_at_condition_in_both_directions():
    assert bench.at_condition(dict(bench.TEST_CONDITION))
    assert not bench.at_condition(dict(bench.TEST_CONDITION, temp=-40.0))
    assert not bench.at_condition(dict(bench.TEST_CONDITION, vrefn=0.29))


def test_header_for_points_at_the_copy_and_restores(tmp_path, monkeypatch):
    original = tmp_path / "header.original"
    original.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(original))
    folder = tmp_path / "test"
    folder.mkdir()
    with bench.header_for(folder) as path:
        assert os.environ["SIGNOFF_HEADER"] == str(path)
        assert ".temp 27" in path.read_text().splitlines()
    assert os.environ["SIGNOFF_HEADER"] == str(original)
