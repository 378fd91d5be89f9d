"""Corner environment, ngspice runs and figure lines"""

import os
import sys
import time

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import corner  # noqa: E402
from corner import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def signoff_env(tmp_path, header="drift_header.spice", **changes):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cp_ref iref vdd vss\n.ends\n.subckt div2 a b\n.ends\n")
    env = {
        "SIGNOFF_DIR": str(tmp_path / "run"),
        "SIGNOFF_HEADER": os.path.join(CASES, header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_CORNER": "ss",
    }
    env.update(changes)
    return {name: value for name, value in env.items() if value is not None}


# Header values

def test_header_values():
    text = read_case("drift_header.spice")
    assert corner.header_value(text, "temp") == -40
    assert corner.header_value(text, "vdd") == 1.14


def test_header_without_vdd_fails():
    with pytest.raises(MeasureError):
        corner.header_value(read_case("pump_header_novdd.spice"), "vdd")


def test_header_with_two_supplies_fails():
    with pytest.raises(MeasureError):
        corner.header_value(read_case("drift_header_twovdd.spice"), "vdd")


def test_header_without_temperature_fails():
    with pytest.raises(MeasureError):
        corner.header_value(read_case("drift_header_notemp.spice"), "temp")


def test_read_header_from_a_file():
    assert corner.read_header(os.path.join(CASES, "pump_header.spice"), "temp") == 125
    assert corner.read_header(os.path.join(CASES, "pump_header.spice"), "vdd") == pytest.approx(1.14)
    with pytest.raises(MeasureError):
        corner.read_header(os.path.join(CASES, "pump_header_novdd.spice"), "vdd")


def test_read_missing_header_fails():
    with pytest.raises(MeasureError):
        corner.read_header(os.path.join(CASES, "pump_header_absent.spice"), "vdd")


# Header rewrite

def test_rewrite_header():
    text = corner.rewrite_header(read_case("drift_header.spice"), 125, 1.26)
    assert corner.header_value(text, "temp") == 125
    assert corner.header_value(text, "vdd") == 1.26
    assert ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss" in text
    assert "res_wcs" in text and ".option seed=1" in text
    assert "-40" not in text and "1.14" not in text


def test_rewrite_header_both_ways():
    text = read_case("drift_header.spice")
    there = corner.rewrite_header(text, 125, 1.26)
    back = corner.rewrite_header(there, -40, 1.14)
    assert back == text


def test_rewrite_header_no_temp():
    with pytest.raises(MeasureError):
        corner.rewrite_header(read_case("drift_header_notemp.spice"), 125, 1.14)


def test_rewrite_header_two_supplies():
    with pytest.raises(MeasureError):
        corner.rewrite_header(read_case("drift_header_twovdd.spice"), 125, 1.14)


# Corner from the environment

def test_corner_from_header(tmp_path):
    site = corner.Corner.from_env(signoff_env(tmp_path))
    assert (site.name, site.vdd, site.temp) == ("ss", 1.14, -40)
    assert site.workdir == (tmp_path / "run").resolve() and site.workdir.is_dir()
    assert site.header.is_absolute() and site.netlist.is_absolute()


def test_corner_supply_and_temperature_from_signoff(tmp_path):
    site = corner.Corner.from_env(signoff_env(tmp_path, SIGNOFF_VDD="1.26", SIGNOFF_TEMP="125"))
    assert (site.vdd, site.temp) == (1.26, 125)


def test_corner_name_defaults_to_typical(tmp_path):
    assert corner.Corner.from_env(signoff_env(tmp_path, SIGNOFF_CORNER=None)).name == "tt"


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_corner_without_a_variable_fails(tmp_path, name):
    with pytest.raises(MeasureError, match=name):
        corner.Corner.from_env(signoff_env(tmp_path, **{name: None}), bench="pfd_cp")


def test_corner_with_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        corner.Corner.from_env(signoff_env(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "none.spice")))


def test_corner_with_a_header_lacking_temperature_fails(tmp_path):
    with pytest.raises(MeasureError):
        corner.Corner.from_env(signoff_env(tmp_path, header="drift_header_notemp.spice"))


def test_corner_with_a_header_lacking_vdd_fails(tmp_path):
    with pytest.raises(MeasureError):
        corner.Corner.from_env(signoff_env(tmp_path, header="pump_header_novdd.spice"))


def test_has_cell_matches_whole_names(tmp_path):
    site = corner.Corner.from_env(signoff_env(tmp_path))
    assert site.has_cell("cp_ref") and site.has_cell("div2")
    assert not site.has_cell("cp") and not site.has_cell("div")


# .spiceinit

def test_place_spiceinit_copies_the_kit_file(tmp_path):
    source = tmp_path / "kit.spiceinit"
    source.write_text("osdi 'psp103.osdi'\nosdi 'r3_cmc.osdi'\n")
    target = corner.place_spiceinit(tmp_path, source)
    assert target == tmp_path / ".spiceinit"
    assert target.read_bytes() == source.read_bytes()


def test_place_spiceinit_keeps_an_identical_file(tmp_path):
    source = tmp_path / "kit.spiceinit"
    source.write_text("osdi 'psp103.osdi'\nosdi 'r3_cmc.osdi'\n")
    target = corner.place_spiceinit(tmp_path, source)
    before = target.stat().st_ino
    corner.place_spiceinit(tmp_path, source)
    assert target.stat().st_ino == before


def test_place_spiceinit_replaces_a_cut_file(tmp_path):
    source = tmp_path / "kit.spiceinit"
    source.write_text("osdi 'psp103.osdi'\nosdi 'r3_cmc.osdi'\n")
    (tmp_path / ".spiceinit").write_text("osdi 'psp103.osdi'\n")
    corner.place_spiceinit(tmp_path, source)
    assert (tmp_path / ".spiceinit").read_bytes() == source.read_bytes()
    assert [path.name for path in tmp_path.iterdir() if path.name.startswith(".spiceinit.")] == []


def test_place_spiceinit_without_the_kit_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        corner.place_spiceinit(tmp_path, tmp_path / "nokit" / ".spiceinit")
    assert not (tmp_path / ".spiceinit").exists()


# ngspice runs, with a stand-in for ngspice

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints its folder, PDK and deck, and exits with the code in the deck's title."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text('#!/bin/sh\necho "folder $PWD pdk $PDK"\ncat "$2"\nexit $(head -c 2 "$2" | tail -c 1)\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return folder


def test_run_deck_writes_runs_and_logs(tmp_path, fake_ngspice):
    workdir = tmp_path / "run"
    text = corner.run_deck("*0 title\n.end\n", workdir, "flop", suffix=".sp")
    assert (workdir / "flop.sp").read_text() == "*0 title\n.end\n"
    assert (workdir / "flop.log").read_text() == text
    assert f"folder {workdir.resolve()} pdk ihp-sg13g2" in text and "*0 title" in text
    assert (workdir / ".spiceinit").is_file()


def test_run_deck_with_a_failed_ngspice_fails(tmp_path, fake_ngspice):
    with pytest.raises(MeasureError, match="exited with 1"):
        corner.run_deck("*1 title\n.end\n", tmp_path / "run", "flop")


def test_started_run_finishes_with_its_log(tmp_path, fake_ngspice):
    deck = tmp_path / "settle.sp"
    deck.write_text("*0 settle\n.end\n")
    text = corner.finish_ngspice(*corner.start_ngspice(deck, tmp_path, "settle.log"))
    assert "*0 settle" in text and (tmp_path / "settle.log").read_text() == text


# Figure and time lines

def test_print_figure_formats(capsys):
    corner.print_figure("ratio_errors", 3)
    corner.print_figure("freq_ghz", 3.3012345678)
    corner.print_figure("freq_ghz", 3.3012345678, digits=3)
    corner.print_figure("ref_spur_dbc", -59.2249, decimals=2)
    corner.print_figure("band", 4, decimals=0)
    corner.print_figure("small", 0.000123456789)
    assert capsys.readouterr().out.splitlines() == [
        "ratio_errors = 3",
        "freq_ghz = 3.30123",
        "freq_ghz = 3.3",
        "ref_spur_dbc = -59.22",
        "band = 4",
        "small = 0.000123457",
    ]


def test_report_time_line_and_figures(capsys, monkeypatch):
    monkeypatch.setattr(corner, "cpu_seconds", lambda: 252.0)
    corner.report_time("divider", time.monotonic() - 90)
    assert capsys.readouterr().out.splitlines() == [
        "divider: 4.2 CPU-minutes, 1.5 minutes wall",
        "cpu_seconds = 252",
        "wall_seconds = 90",
    ]
