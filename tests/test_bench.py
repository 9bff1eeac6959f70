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
