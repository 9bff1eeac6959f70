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
