"""VCO drift measurement tests"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import hold_lib  # noqa: E402
import vco_drift as bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 1 / (3.3e9 * 50)


def read_case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


# Header rewrite

def test_rewrite_header():
    text = bench.hold_lib.rewrite_header(read_case("drift_header.spice"), 125, 1.26)
    assert hold_lib.header_value(text, "temp") == 125
    assert hold_lib.header_value(text, "vdd") == 1.26
    assert ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss" in text
    assert "res_wcs" in text and ".option seed=1" in text
    assert "-40" not in text and "1.14" not in text


def test_rewrite_header_both_ways():
    text = read_case("drift_header.spice")
    there = hold_lib.rewrite_header(text, 125, 1.26)
    back = hold_lib.rewrite_header(there, -40, 1.14)
    assert back == text


def test_rewrite_header_no_temp():
    with pytest.raises(bench.MeasureError):
        hold_lib.rewrite_header(read_case("drift_header_notemp.spice"), 125, 1.14)


def test_rewrite_header_two_supplies():
    with pytest.raises(bench.MeasureError):
        hold_lib.rewrite_header(read_case("drift_header_twovdd.spice"), 125, 1.14)


# vtune interpolation

def test_interpolate_vtune_rising():
    vtunes = (0.30, 0.575, 0.85)
    freqs = (3.10e9, 3.20e9, 3.24e9)
    assert hold_lib.interpolate_vtune(vtunes, freqs, 3.15e9) == pytest.approx(0.4375)
    assert hold_lib.interpolate_vtune(vtunes, freqs, 3.22e9) == pytest.approx(0.7125)


def test_interpolate_vtune_falling():
    vtunes = (0.30, 0.575, 0.85)
    freqs = (3.24e9, 3.20e9, 3.10e9)
    assert hold_lib.interpolate_vtune(vtunes, freqs, 3.22e9) == pytest.approx(0.4375)
    assert hold_lib.interpolate_vtune(vtunes, freqs, 3.15e9) == pytest.approx(0.7125)


def test_interpolate_vtune_beyond_ends():
    vtunes = (0.30, 0.85)
    freqs = (3.10e9, 3.21e9)
    assert hold_lib.interpolate_vtune(vtunes, freqs, 3.32e9) == pytest.approx(1.40)
    assert hold_lib.interpolate_vtune(vtunes, freqs, 3.05e9) == pytest.approx(0.05)


def test_interpolate_vtune_bad_input():
    with pytest.raises(bench.MeasureError):
        hold_lib.interpolate_vtune((0.30, 0.575, 0.85), (3.1e9, 3.2e9), 3.15e9)
    with pytest.raises(bench.MeasureError):
        hold_lib.interpolate_vtune((0.30, 0.575, 0.85), (3.1e9, np.nan, 3.2e9), 3.15e9)
    with pytest.raises(bench.MeasureError):
        hold_lib.interpolate_vtune((0.30, 0.575, 0.85), (3.1e9, 3.3e9, 3.2e9), 3.15e9)
    with pytest.raises(bench.MeasureError):
        hold_lib.interpolate_vtune((0.85, 0.30), (3.1e9, 3.2e9), 3.15e9)


# Steps and figures

def test_step_points():
    points = bench.step_points((-40.0, 1.26), (125.0, 1.14), 3)
    assert points[0] == (-40.0, 1.26)
    assert points[1] == pytest.approx((42.5, 1.20))
    assert points[2] == (125.0, 1.14)
    assert bench.step_points((125.0, 1.14), (-40.0, 1.26), 3)[0] == (125.0, 1.14)
    with pytest.raises(bench.MeasureError):
        bench.step_points((-40.0, 1.26), (125.0, 1.14), 1)


def test_margin_needed():
    assert bench.margin_needed(5, 7) == 3
    assert bench.margin_needed(7, 5) == 1
    assert bench.margin_needed(5, 5) == 1
    assert bench.margin_needed(-1, 2) == 4


def test_vtune_span_both_orders():
    assert bench.vtune_span([0.41, 0.77]) == (0.41, 0.77)
    assert bench.vtune_span([0.77, 0.41]) == (0.41, 0.77)


def test_vtune_span_bad_input():
    with pytest.raises(bench.MeasureError):
        bench.vtune_span([])
    with pytest.raises(bench.MeasureError):
        bench.vtune_span([0.5, float("nan")])


# Memoized runs

def fake_wave(freq, amplitude=2.0, amp_ok=1.2, stop=40e-9):
    time = np.arange(0.0, stop, STEP)
    swing = amplitude / 2 * np.sin(2 * np.pi * freq * time)
    return {"time": time, "outp": 1.2 + swing, "outn": 1.2 - swing, "itank": np.full(time.size, 3e-3),
            "icore": np.zeros(time.size), "amp_ok": np.full(time.size, amp_ok), "vgate": np.full(time.size, 0.6)}


def test_drift_runs_once_per_key(tmp_path, monkeypatch):
    calls = []

    def hold_run(folder, header, netlist, vdd, band, schedule, stop, vtune):
        calls.append((header, vdd, band, schedule[-1][1], vtune))
        return fake_wave(3.2e9)

    monkeypatch.setattr(hold_lib, "hold_run", hold_run)
    drift = bench.Drift(tmp_path, read_case("drift_header.spice"), tmp_path / "cells.spice")
    drift.run((125.0, 1.14), 4, 7, 0.575, 30e-9)
    drift.run((125.0, 1.14), 4, 7, 0.575, 30e-9)
    drift.run((125.0, 1.14), 4, 8, 0.575, 30e-9)
    assert len(calls) == 2
    assert calls[0][1] == 1.14 and calls[0][3] == 7
    header = calls[0][0].read_text()
    assert hold_lib.header_value(header, "temp") == 125 and hold_lib.header_value(header, "vdd") == 1.14


def test_drift_step(tmp_path, monkeypatch):
    freqs = {0.30: 3.10e9, 0.575: 3.20e9, 0.85: 3.24e9}

    def run(point, band, code, vtune, stop):
        return fake_wave(freqs[vtune], stop=stop)

    drift = bench.Drift(tmp_path, read_case("drift_header.spice"), tmp_path / "cells.spice")
    monkeypatch.setattr(drift, "run", run)
    result = drift.step((42.5, 1.2), 4, 7, 3.15e9)
    assert not result["lost"]
    assert result["vtune"] == pytest.approx(0.4375, abs=2e-3)
    assert result["freqs"][0] == pytest.approx(3.10e9, rel=1e-3)


def test_drift_step_amp_ok_lost(tmp_path, monkeypatch):
    def run(point, band, code, vtune, stop):
        return fake_wave(3.2e9, amp_ok=0.0 if vtune == 0.85 else 1.2, stop=stop)

    drift = bench.Drift(tmp_path, read_case("drift_header.spice"), tmp_path / "cells.spice")
    monkeypatch.setattr(drift, "run", run)
    result = drift.step((42.5, 1.2), 4, 7, 3.15e9)
    assert result["lost"]
    assert np.isnan(result["vtune"])


def test_drift_step_collapse(tmp_path, monkeypatch):
    def run(point, band, code, vtune, stop):
        return fake_wave(3.2e9, amplitude=0.0 if vtune == 0.30 else 2.0, stop=stop)

    drift = bench.Drift(tmp_path, read_case("drift_header.spice"), tmp_path / "cells.spice")
    monkeypatch.setattr(drift, "run", run)
    assert drift.step((42.5, 1.2), 4, 7, 3.15e9)["lost"]


def test_main_without_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 2


def test_drift_failing_top_code_fails(tmp_path, monkeypatch):
    def run(point, band, code, vtune, stop):
        return fake_wave(3.2e9, amplitude=0.3, stop=stop + 1e-9)

    drift = bench.Drift(tmp_path, read_case("drift_header.spice"), tmp_path / "cells.spice")
    monkeypatch.setattr(drift, "run", run)
    assert drift.failing((125.0, 1.14), 4) == bench.STARTUP_CODE - 1


def test_drift_failing_found(tmp_path, monkeypatch):
    def run(point, band, code, vtune, stop):
        return fake_wave(3.2e9, amplitude=2.0 if code > 4 else 0.3, stop=stop + 1e-9)

    drift = bench.Drift(tmp_path, read_case("drift_header.spice"), tmp_path / "cells.spice")
    monkeypatch.setattr(drift, "run", run)
    assert drift.failing((125.0, 1.14), 4) == 4
