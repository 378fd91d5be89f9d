"""VCO start-up measurement tests"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import vco_startup as bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2
F_VCO = 3.3e9
STEP = 1 / (F_VCO * 50)


def bits(code, width=4):
    return [(code >> k) & 1 for k in reversed(range(width))]


def startup_wave(startup=(0.45, 3.3e-3), classc=(0.65, 2.1e-3), codes=range(14, 3, -1), dwell=128e-9,
                 step_start=100e-9, search=True):
    """Tank, current and logic traces of a sequencer stepping the ladder once a dwell."""
    codes = list(codes)
    stop = step_start + dwell * len(codes) + (50e-9 if search else 0.0)
    time = np.arange(0.0, stop, STEP)
    ladder = np.full(time.size, codes[0])
    for k, code in enumerate(codes):
        ladder[time >= step_start + k * dwell] = code
    state = np.where(time < step_start, 1, 2)
    if search:
        state[time >= step_start + dwell * len(codes)] = 3

    # amplitude and current follow the code from start-up to class C
    share = (codes[0] - ladder) / max(codes[0] - codes[-1], 1)
    amp = startup[0] + share * (classc[0] - startup[0])
    current = startup[1] + share * (classc[1] - startup[1])
    phase = 2 * np.pi * F_VCO * time
    wave = {
        "time": time,
        "outp": VDD + amp / 2 * np.sin(phase),
        "outn": VDD - amp / 2 * np.sin(phase),
        "itank": 0.9 * current * (1 + 0.5 * np.cos(2 * phase)),
        "icore": 0.1 * current * np.ones(time.size),
        "amp_ok": np.full(time.size, VDD),
    }
    for k in range(4):
        wave[f"ladder{k}"] = VDD * ((ladder >> k) & 1)
        wave[f"state{k}"] = VDD * ((state >> k) & 1)
    return wave


# Waveform files

def test_read_wave_good():
    wave = bench.read_wave(os.path.join(CASES, "startup_wave_ok.txt"))
    assert wave["time"].size == 12
    assert wave["outp"][0] == pytest.approx(1.2)
    assert wave["icore"][3] == pytest.approx(2.0e-4)
    assert wave["state0"][-1] == pytest.approx(1.2)


def test_read_wave_garbled():
    with pytest.raises(bench.MeasureError):
        bench.read_wave(os.path.join(CASES, "startup_wave_garbled.txt"))


def test_read_wave_missing(tmp_path):
    with pytest.raises(bench.MeasureError):
        bench.read_wave(tmp_path / "none.txt")


def test_read_wave_short_columns():
    with pytest.raises(bench.MeasureError):
        bench.read_wave(os.path.join(CASES, "startup_wave_ok.txt"), bench.COLUMNS[:-1] + ("extra", "more"))


# Logic levels

def test_code_msb_first():
    levels = [np.array([VDD, 0.0]), np.array([VDD, 0.0]), np.array([VDD, VDD]), np.array([0.0, 0.0])]
    assert list(bench.code_of(levels, VDD)) == [14, 2]
    assert list(bench.code_of(levels[::-1], VDD)) == [7, 4]


def test_segments():
    time = np.arange(6.0)
    assert bench.segments(time, [1, 1, 2, 2, 2, 3]) == [(0.0, 2.0, 1), (2.0, 5.0, 2), (5.0, 5.0, 3)]


# Amplitude and current

def test_amplitude_known_sine():
    time = np.arange(0, 60e-9, STEP)
    diff = 0.65 * np.sin(2 * np.pi * F_VCO * time) + 0.02
    assert bench.amplitude(time, diff, 10e-9, 50e-9) == pytest.approx(0.65, rel=2e-3)


def test_amplitude_too_few_cycles():
    time = np.arange(0, 60e-9, STEP)
    diff = 0.65 * np.sin(2 * np.pi * F_VCO * time)
    with pytest.raises(bench.MeasureError):
        bench.amplitude(time, diff, 10e-9, 12e-9)


def test_amplitude_no_oscillation():
    time = np.arange(0, 60e-9, STEP)
    with pytest.raises(bench.MeasureError):
        bench.amplitude(time, np.full(time.size, 0.3), 10e-9, 50e-9)


def test_window_figures():
    wave = startup_wave(codes=[14], search=False)
    figures = bench.window_figures(wave, 150e-9, 220e-9)
    assert figures["current"] == pytest.approx(3.3e-3, rel=1e-3)
    assert figures["amplitude"] == pytest.approx(0.45, rel=2e-3)
    assert figures["cycles"] > 200


# Dwell windows

def test_dwell_windows():
    wave = startup_wave()
    windows = bench.dwell_windows(wave, VDD)
    assert windows["codes"] == list(range(14, 3, -1))
    assert windows["final_code"] == 4
    search_start = 100e-9 + 11 * 128e-9
    assert windows["classc"][1] == pytest.approx(search_start, abs=STEP)
    assert windows["startup"][1] == pytest.approx(100e-9 + 128e-9, abs=STEP)
    startup = bench.window_figures(wave, *windows["startup"])
    classc = bench.window_figures(wave, *windows["classc"])
    assert startup["current"] == pytest.approx(3.3e-3, rel=1e-3)
    assert classc["current"] == pytest.approx(2.1e-3, rel=1e-3)
    assert classc["amplitude"] == pytest.approx(0.65, rel=2e-3)


def test_dwell_windows_skewed_bits():
    wave = startup_wave()
    step = 100e-9 + 4 * 128e-9
    skew = (wave["time"] >= step) & (wave["time"] < step + 100e-12)
    wave["ladder0"][skew] = VDD
    wave["ladder1"][skew] = 0.0
    assert 9 in bench.code_of([wave[f"ladder{k}"] for k in (3, 2, 1, 0)], VDD)
    assert bench.dwell_windows(wave, VDD)["codes"] == list(range(14, 3, -1))


def test_dwell_windows_backed_up():
    wave = startup_wave(codes=[14, 13, 12, 11, 12])
    assert bench.dwell_windows(wave, VDD)["final_code"] == 12


def test_dwell_windows_no_search():
    with pytest.raises(bench.MeasureError):
        bench.dwell_windows(startup_wave(search=False), VDD)


def test_dwell_windows_never_stepped():
    with pytest.raises(bench.MeasureError):
        bench.dwell_windows(startup_wave(codes=[14]), VDD)


# Figures

def test_current_cut():
    assert bench.current_cut_pct(3.3e-3, 2.1e-3) == pytest.approx(36.364, abs=1e-3)
    assert bench.current_cut_pct(2.1e-3, 3.3e-3) == pytest.approx(-57.143, abs=1e-3)


def test_current_cut_bad_input():
    with pytest.raises(bench.MeasureError):
        bench.current_cut_pct(0.0, 2.1e-3)
    with pytest.raises(bench.MeasureError):
        bench.current_cut_pct(3.3e-3, float("nan"))


def test_worst_both_orders():
    assert bench.worst([41.0, 36.5]) == 36.5
    assert bench.worst([36.5, 41.0]) == 36.5
    assert bench.worst([0.61, 0.72]) == 0.61
    assert bench.worst([0.72, 0.61]) == 0.61


def test_worst_bad_input():
    with pytest.raises(bench.MeasureError):
        bench.worst([])
    with pytest.raises(bench.MeasureError):
        bench.worst([36.0, float("nan")])


def test_find_band():
    edges = [(3.45e9, 3.60e9), (3.34e9, 3.48e9), (3.25e9, 3.38e9), (3.16e9, 3.28e9), (3.08e9, 3.19e9)]
    probed = []

    def edges_of(band):
        probed.append(band)
        return edges[band]

    assert bench.find_band(3.36e9, edges_of, start=4, bands=range(5)) == 2
    assert probed == [4, 3, 2]
    assert bench.find_band(3.20e9, edges_of, start=0, bands=range(5)) == 3


def test_find_band_outside():
    edges = [(3.25e9, 3.38e9), (3.16e9, 3.28e9)]
    with pytest.raises(bench.MeasureError):
        bench.find_band(3.10e9, lambda band: edges[band], start=0, bands=range(2))
    with pytest.raises(bench.MeasureError):
        bench.find_band(3.50e9, lambda band: edges[band], start=1, bands=range(2))


def test_find_band_gap():
    edges = [(3.40e9, 3.50e9), (3.20e9, 3.30e9)]
    with pytest.raises(bench.MeasureError):
        bench.find_band(3.35e9, lambda band: edges[band], start=0, bands=range(2))


def test_find_band_inverted_edges():
    with pytest.raises(bench.MeasureError):
        bench.find_band(3.30e9, lambda band: (3.40e9, 3.20e9), start=0, bands=range(2))


# Deck and logic build

def test_deck_text(tmp_path):
    deck = bench.deck_text(tmp_path / "header.spice", tmp_path / "cells.spice", 1.14,
                           tmp_path / "ctrl.so", tmp_path / "wave.txt")
    assert deck.count("sg13g2_buf_1") == 7
    assert f'd_cosim(simulation="{tmp_path / "ctrl.so"}")' in deck
    assert "vsup vdd 0 pwl(0 0 10n 1.14)" in deck
    assert "stop when v(state1) gt 0.570 when v(state0) gt 0.570" in deck
    stop = float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[2])
    assert stop == pytest.approx(bench.STOP)
    assert stop < 1e-6


def test_build_logic_needs_dwell(tmp_path, monkeypatch):
    wrapper = tmp_path / "ctrl_cosim.sv"
    wrapper.write_text("module ctrl_cosim #(parameter logic [2:0] BAND_RESET = 3'd4) ();\nendmodule\n")
    monkeypatch.setattr(bench, "WRAPPER", wrapper)
    with pytest.raises(bench.MeasureError):
        bench.build_logic(tmp_path, 3)


def test_refuses_without_long_run(monkeypatch, capsys):
    monkeypatch.delenv("JIAFRAC_LONG_BENCHES", raising=False)
    assert bench.main() == 1
    assert "not run" in capsys.readouterr().err
