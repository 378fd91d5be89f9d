"""VCO bench figures"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import vco  # noqa: E402
from vco_lib import MeasureError  # noqa: E402

VTUNES = (0.3, 0.6, 0.9)


def point(freq, amplitude=1.5, power=5e-3, state="held", vtune=0.3, thin=1.2, thick=2.5, drift=10.0, offset=0.001):
    return {"freq": freq, "amplitude": amplitude, "amplitude_first": amplitude, "drift_ppm": drift,
            "vtune_read": vtune + offset,
            "current": power / 1.2,
            "power": power, "state": state, "held": state == "held", "vtune": vtune,
            "stress": {"thin": (thin, "xdiv.xmmc1", "gs"), "thick": (thick, "xvco.xm1", "gd")},
            "bulk": {"thick": (thick - 0.4, "xvco.xm1", "db")}}


def two_bands():
    # band 0 from 3.30 to 3.42 GHz, band 1 from 3.20 to 3.32 GHz
    return {
        0: [point(3.30e9), point(3.36e9, power=6e-3), point(3.42e9, offset=-0.004)],
        1: [point(3.20e9), point(3.26e9, drift=-40.0), point(3.32e9)],
    }


def test_known_figures():
    values = vco.figures(two_bands(), VTUNES)
    assert values["range_low_ghz"] == pytest.approx(3.20)
    assert values["range_high_ghz"] == pytest.approx(3.42)
    assert values["overlap_min_pct"] == pytest.approx(100 * 0.02 / 0.12)
    assert values["kvco_min_mhz_v"] == pytest.approx(200)
    assert values["kvco_max_mhz_v"] == pytest.approx(200)
    assert values["core_mw_max"] == pytest.approx(6.0)
    assert values["core_mw_min"] == pytest.approx(5.0)
    assert values["drift_max_ppm"] == pytest.approx(40.0)
    assert values["vtune_offset_max_mv"] == pytest.approx(4.0)
    assert values["dead_points"] == 0


def test_worst_slope_found_in_either_band():
    results = two_bands()
    results[1][2] = point(3.35e9)
    assert vco.figures(results, VTUNES)["kvco_max_mhz_v"] == pytest.approx(300)
    results = two_bands()
    results[0][0] = point(3.27e9)
    assert vco.figures(results, VTUNES)["kvco_max_mhz_v"] == pytest.approx(300)


@pytest.mark.parametrize("state", ["dead", "decaying", "growing"])
def test_point_not_held_is_left_out(state):
    results = two_bands()
    results[1][0] = point(3.10e9, amplitude=0.9, state=state)
    values = vco.figures(results, VTUNES)
    assert values["dead_points"] == 1
    assert values["range_low_ghz"] == pytest.approx(3.26)
    assert values["amplitude_min_v"] == pytest.approx(1.5)


def test_dead_band_fails():
    results = two_bands()
    results[1] = [point(3.2e9, amplitude=0.0, state="dead")] * 3
    with pytest.raises(MeasureError):
        vco.figures(results, VTUNES)


# stress figures
@pytest.mark.parametrize("startup_worse", [True, False])
def test_stress_worst_from_either_code(startup_worse):
    classc = two_bands()
    startup = {7: [point(3.5e9, thin=1.4 if startup_worse else 1.0, thick=3.1 if startup_worse else 2.0,
                         vtune=0.85)]}
    classc[1][2] = point(3.32e9, vtune=0.9, thin=1.3, thick=2.9)
    values, lines = vco.stress_figures(classc, startup)
    assert values["stress_thin_v"] == pytest.approx(1.4 if startup_worse else 1.3)
    assert values["stress_thick_v"] == pytest.approx(3.1 if startup_worse else 2.9)
    assert any("start-up code is 3.100 V, xvco.xm1 gd, band 7" in line for line in lines) == startup_worse
    assert any("class-C code is 2.900 V, xvco.xm1 gd, band 1 at vtune 0.9" in line for line in lines)


def test_stress_kept_apart_by_oxide():
    classc = {0: [point(3.3e9, thin=1.1, thick=3.0), point(3.4e9, thin=1.5, thick=2.0)]}
    values, _ = vco.stress_figures(classc, {})
    assert values["stress_thin_v"] == pytest.approx(1.5)
    assert values["stress_thick_v"] == pytest.approx(3.0)
    assert values["stress_thick_bulk_v"] == pytest.approx(2.6)
    assert "stress_thin_bulk_v" not in values


def test_no_thick_device_gives_zero_and_says_so():
    classc = {0: [point(3.3e9)]}
    del classc[0][0]["stress"]["thick"]
    values, lines = vco.stress_figures(classc, {})
    assert values["stress_thick_v"] == 0.0
    assert "vco: no thick-oxide device on the tank" in lines


def test_missing_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco_core a b\n.ends\n.subckt gate_bias a\n.ends\n.subckt div2 a\n.ends\n"
                       ".subckt peak_det a\n.ends\n")
    with pytest.raises(MeasureError):
        vco.require_cells(str(netlist))
    netlist.write_text(netlist.read_text() + ".SUBCKT bias a\n.ends\n")
    vco.require_cells(str(netlist))


# whole bench on stand-in points
class FakeBench:
    full_ppm = 20.0

    def __init__(self, workdir, header, netlist, vdd, parallel, echo=print):
        self.cpu = 0.0
        self.simulated = 0.0

    def run(self, points):
        results = []
        for item in points:
            freq = 3.5e9 - 60e6 * item.band + 220e6 * (item.vtune - 0.3)
            if item.full_deck:
                freq *= 1 + self.full_ppm * 1e-6
            result = point(freq, vtune=item.vtune, thin=1.5 if item.code == vco.vco_lib.STARTUP_CODE else 1.2)
            result.update(cpu=30.0, band=item.band, code=item.code)
            results.append(result)
            self.cpu += 30.0
            self.simulated += 92e-9
        return results


def run_main(monkeypatch, tmp_path, capsys, full_ppm):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a\n.ends\n" for cell in vco.NEEDED_CELLS))
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    for name, value in (("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(FakeBench, "full_ppm", full_ppm)
    monkeypatch.setattr(vco.vco_point, "PointBench", FakeBench)
    status = vco.main()
    out = capsys.readouterr().out
    return status, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_bench_prints_its_figures_and_time(monkeypatch, tmp_path, capsys):
    status, values = run_main(monkeypatch, tmp_path, capsys, 20.0)
    assert status == 0
    for name in ("range_low_ghz", "range_high_ghz", "overlap_min_pct", "stress_thin_v", "stress_thick_v",
                 "full_deck_ppm", "cpu_seconds", "wall_seconds"):
        assert name in values
    assert values["range_low_ghz"] == pytest.approx(3.08)
    assert values["range_high_ghz"] == pytest.approx(3.621)
    assert values["stress_thin_v"] == pytest.approx(1.5)
    assert values["full_deck_ppm"] == pytest.approx(-20.0, rel=1e-3)
    assert (tmp_path / "run" / "vco_tuning.json").is_file()


def test_bench_fails_when_the_full_deck_disagrees(monkeypatch, tmp_path, capsys):
    status, values = run_main(monkeypatch, tmp_path, capsys, 150.0)
    assert status == 1
    assert "range_low_ghz" not in values and "cpu_seconds" in values


# band spacing for the search
def presets_with(steps, top=3.5e9):
    values = [top]
    for step in steps:
        values.append(values[-1] - step)
    return dict(enumerate(values))


@pytest.mark.parametrize("narrow", [0, 6])
def test_spacing_finds_the_narrowest_step_in_either_place(narrow):
    steps = [40e6] * 7
    steps[narrow] = 33e6
    print(f"a 33 MHz step between bands {narrow} and {narrow + 1}, the rest 40 MHz")
    spacing, span = vco.vco_lib.search_spacing(presets_with(steps), (3.10e9, 3.2035e9))
    assert spacing == pytest.approx(33e6)
    assert span == pytest.approx(103.5e6)


@pytest.mark.parametrize("case", ["rising", "missing", "nan", "span"])
def test_spacing_refuses_bad_presets(case):
    print(f"bad presets: {case}")
    presets = presets_with([40e6] * 7)
    span = (3.10e9, 3.20e9)
    if case == "rising":
        presets[3], presets[4] = presets[4], presets[3]
    elif case == "missing":
        del presets[5]
    elif case == "nan":
        presets[2] = float("nan")
    else:
        span = (3.20e9, 3.10e9)
    with pytest.raises(MeasureError):
        vco.vco_lib.search_spacing(presets, span)


def test_bench_prints_the_search_room(monkeypatch, tmp_path, capsys):
    status, values = run_main(monkeypatch, tmp_path, capsys, 20.0)
    control = vco.control
    print(f"stand-in bands 60 MHz apart and 121 MHz wide, logic {control.HALF_STEP} and {control.ACCEPT}")
    assert status == 0
    assert values["band_step_min_mhz"] == pytest.approx(60.0)
    assert values["walk_band_span_mhz"] == pytest.approx(121.0)
    assert values["search_half_step_room"] == int(30e6 // control.SIXTEENTH_HZ) - control.HALF_STEP
    assert values["search_accept_room"] == int(0.45 * 121e6 // control.SIXTEENTH_HZ) - control.ACCEPT
