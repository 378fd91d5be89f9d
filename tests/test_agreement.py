# Model agreement measure tests

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import agreement  # noqa: E402
import divider  # noqa: E402
from corner import Corner, MeasureError  # noqa: E402
from model import bench as model_bench  # noqa: E402
from model import mash  # noqa: E402
from model.params import LoopParams  # noqa: E402
from model.timedomain import LoopSimulator  # noqa: E402

CASES = os.path.join(HERE, "cases")

# Lock point like the tt fit of the loop bench
ICP = 29.3e-6
TT = LoopParams(n=13.2, icp_up=ICP, icp_dn=ICP, i_offset=-0.2 * ICP, t_reset=340e-12, r1=17.9e3, c1=90e-12,
                c2=3e-12, r3=2.8e3, c3=1.8e-12, kvco=240e6, v_preset=0.572, v_lock=0.573)

# Ratios of the ten-cycle run and its 1 ns step
TEN_RATIOS = [13, 13, 13, 13, 16, 10, 15, 12]
TEN_STEP = 1e-9

# Filter state (zero, vctrl, vtune) and phase error where the modulator took
# over in the loop bench's settling run at tt (schematic pump and filter,
# behavioural VCO)
LANDING_STATE = [0.5603, 0.2849, 0.2925]
LANDING_PHASE = -2.801e-9
SETTLE_CYCLES = 125


def gain_variants(p):
    return {
        "half pump current": p.with_values(icp_up=p.icp_up / 2, icp_dn=p.icp_dn / 2, i_offset=p.i_offset / 2),
        "twice pump current": p.with_values(icp_up=p.icp_up * 2, icp_dn=p.icp_dn * 2, i_offset=p.i_offset * 2),
        "half Kvco": p.with_values(kvco=p.kvco / 2),
        "twice Kvco": p.with_values(kvco=p.kvco * 2),
    }


def ten_cycle(p):
    return agreement.step_model(p, TT.static_error + TEN_STEP, 10, TEN_RATIOS, static_error=TT.static_error)


def settling(p):
    moduli = mash.moduli(p.n, SETTLE_CYCLES + 40)
    result = LoopSimulator(p).run(SETTLE_CYCLES, LANDING_STATE, LANDING_PHASE, moduli=moduli)
    return result["freq_error_ppm"]


# Step agreement
def test_step_same_model_passes():
    run = ten_cycle(TT)
    assert np.ptp(run) > 500
    assert agreement.step_agreement(run, ten_cycle(TT)) < 0.1


@pytest.mark.parametrize("name", list(gain_variants(TT)))
def test_step_half_and_twice_gain_fail_in_both_orders(name):
    run = ten_cycle(TT)
    model = ten_cycle(gain_variants(TT)[name])
    error = agreement.step_agreement(run, model)
    print(f"step agreement, {name}: {error:.1f} % (swapped {agreement.step_agreement(model, run):.1f} %)")
    assert error > 40
    assert agreement.step_agreement(model, run) > 40


def test_step_known_fraction_and_offset():
    run = np.array([3366, 3502, 3700, 3852, 3935, 3957, 4118, 4441, 4482, 4592.0])
    model = run[0] - 1000 + 0.75 * (run - run[0])
    assert agreement.step_agreement(run, model) == pytest.approx(25.0, rel=1e-9)

    # The run's change sets the scale, so the order matters
    assert agreement.step_agreement(model, run) == pytest.approx(100 / 3, rel=1e-9)


def test_step_ignores_a_frequency_offset():
    run = ten_cycle(TT)
    assert agreement.step_agreement(run + 3400, run) < 1e-9


def test_step_refuses_a_run_that_does_not_move():
    with pytest.raises(MeasureError):
        agreement.step_agreement(np.full(10, 3400.0), np.linspace(0, 100, 10))


# Settling agreement
def test_settle_starts_like_the_settling_run():
    run = settling(TT)
    assert -23000 < run[0] < -18000
    assert abs(np.mean(run[-10:])) < 0.1 * abs(run[0])


def test_settle_same_model_passes():
    assert agreement.settle_agreement(settling(TT), settling(TT)) < 0.1


@pytest.mark.parametrize("name", list(gain_variants(TT)))
def test_settle_half_and_twice_gain_fail_in_both_orders(name):
    run = settling(TT)
    model = settling(gain_variants(TT)[name])
    error = agreement.settle_agreement(run, model)
    print(f"settle agreement, {name}: {error:.1f} % (swapped {agreement.settle_agreement(model, run):.1f} %)")
    assert error > 20
    assert agreement.settle_agreement(model, run) > 20


def test_settle_known_fraction():
    run = settling(TT)
    assert agreement.settle_agreement(run, 1.3 * run) == pytest.approx(30.0, rel=1e-9)
    assert agreement.settle_agreement(run, 0.9 * run) == pytest.approx(10.0, rel=1e-9)


def test_settle_refuses_a_run_without_error():
    with pytest.raises(MeasureError):
        agreement.settle_agreement(np.zeros(20), np.ones(20))


# Input checks of both measures
@pytest.mark.parametrize("measure", [agreement.step_agreement, agreement.settle_agreement])
@pytest.mark.parametrize("run, model", [
    (np.arange(10.0), np.arange(9.0)),
    (np.arange(9.0), np.arange(10.0)),
    (np.array([1.0, np.nan, 3.0, 4.0]), np.arange(4.0)),
    (np.arange(4.0), np.array([1.0, 2.0, np.inf, 4.0])),
    (np.array([]), np.array([])),
    (np.array([1.0, 2.0]), np.array([1.0, 2.0])),
    (np.ones((3, 3)), np.ones((3, 3))),
    (["1", "x", "3"], [1, 2, 3]),
])
def test_measures_refuse_unpaired_or_garbled_responses(measure, run, model):
    with pytest.raises(MeasureError):
        measure(run, model)


# Cycle frequency from edges
def test_cycle_frequency_known_offset_and_sign():
    target = 3.3e9
    vco = np.arange(2000) / (target * (1 + 500e-6))
    ref = 1e-9 + np.arange(5) * 8e-9
    assert agreement.cycle_frequency_ppm(vco, ref, target) == pytest.approx(np.full(4, 500.0), abs=1e-3)
    slow = np.arange(2000) / (target * (1 - 500e-6))
    assert agreement.cycle_frequency_ppm(slow, ref, target) == pytest.approx(np.full(4, -500.0), abs=1e-3)


def test_cycle_frequency_follows_a_step():
    target = 3.3e9
    first = np.arange(100) / target
    second = first[-1] + np.arange(1, 200) / (2 * target)
    ref = [0.0, first[-1], first[-1] + 40 / target]
    frequency = agreement.cycle_frequency_ppm(np.concatenate((first, second)), ref, target)
    assert frequency == pytest.approx([0.0, 1e6], abs=1e-3)


@pytest.mark.parametrize("vco, ref", [
    (np.arange(100) * 1e-10, [0.0, 2e-8]),
    (np.arange(100) * 1e-10, [1e-9]),
    (np.arange(100)[::-1] * 1e-10, [1e-9, 2e-9]),
    (np.array([0.0, np.nan, 2e-10]), [0.0, 1e-10]),
    (np.arange(100) * 1e-10, [2e-9, 1e-9]),
])
def test_cycle_frequency_refuses_bad_edges(vco, ref):
    with pytest.raises(MeasureError):
        agreement.cycle_frequency_ppm(vco, ref, 3.3e9)


# Static error in the model
@pytest.mark.parametrize("static", [1.754e-9, 1.5e-9, -0.2e-9])
def test_with_static_error_moves_only_the_offset(static):
    moved = agreement.with_static_error(TT.with_values(icp_dn=0.99 * ICP), static)
    assert moved.static_error == pytest.approx(static, abs=1e-15)
    assert (moved.icp_up, moved.icp_dn, moved.t_reset) == (TT.icp_up, 0.99 * ICP, TT.t_reset)


def test_step_model_starts_at_the_first_error_and_uses_the_static_error():
    first = 1.754e-9 + 0.848e-9
    moved = agreement.step_model(TT, first, 10, TEN_RATIOS, static_error=1.754e-9)
    formula = agreement.step_model(TT, first, 10, TEN_RATIOS)

    # A smaller step from the larger static error raises the frequency less
    assert moved[-1] - moved[0] < formula[-1] - formula[0]
    assert moved[-1] > moved[0]


# vtune load
def test_read_load_known_capacitance():
    capacitance = agreement.read_load(os.path.join(CASES, "vtune_ac_ok.txt"))
    assert capacitance == pytest.approx([1.5e-12, 1.5e-12], rel=1e-9)


def test_read_load_refuses_an_inductive_sign(tmp_path):
    text = open(os.path.join(CASES, "vtune_ac_ok.txt")).read().replace(" -9.4", " 9.4")
    path = tmp_path / "flipped.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        agreement.read_load(path)


def test_read_load_refuses_a_conducting_load(tmp_path):
    text = open(os.path.join(CASES, "vtune_ac_ok.txt")).read().replace("-2.000000000000e-08", "-5.0e-05")
    path = tmp_path / "leaky.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        agreement.read_load(path)


@pytest.mark.parametrize("name", ["vtune_ac_garbled.txt", "no_such_file.txt"])
def test_read_load_refuses_garbled_or_missing_file(name):
    with pytest.raises(MeasureError):
        agreement.read_load(os.path.join(CASES, name))


def test_vtune_load_deck_holds_the_model_fit_load(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(open(os.path.join(CASES, "pump_header.spice")).read())
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    site = Corner("tt", tmp_path, header, netlist, 1.2, 27.0)
    deck = agreement.vtune_load_deck(site, 0.5732).splitlines()
    for line in model_bench.vtune_load(site):
        assert line in deck
    assert "vload vtune 0 dc 0.5732 ac 1" in deck
    assert "set num_threads=1" in deck


# Divider delay
def fb_delay_wave(path, buffer_delay, mmd_delay, ratio=13, clocks=120, vdd=1.2, fvco=3.3e9):
    """wrdata file of qp, qn, mmd_clk and fb with set delays between their edges."""
    clock = 2 / fvco
    time = np.arange(int(clocks * clock / 2e-12)) * 2e-12
    qp = vdd - 0.2 + 0.2 * np.sin(2 * np.pi * time / clock)
    qn = vdd - 0.2 - 0.2 * np.sin(2 * np.pi * time / clock)
    edge = 40e-12

    def square(crossing, period, high):
        phase = (time - crossing + edge / 2) % period
        return vdd * np.clip(phase / edge, 0, 1) * np.clip((high + edge - phase) / edge, 0, 1)

    mmd_clk = square(buffer_delay, clock, clock / 2)
    fb = square(buffer_delay + mmd_delay + 3 * clock, ratio * clock, 4 * clock)
    columns = []
    for wave in (qp, qn, mmd_clk, fb):
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_fb_delay_known_delays(tmp_path):
    path = fb_delay_wave(tmp_path / "fb_delay.txt", 200e-12, 262e-12)
    parts = divider.fb_delay_from_wave(str(path), 1.2)
    assert parts["buffer_s"] == pytest.approx(200e-12, abs=2e-12)
    assert parts["mmd_s"] == pytest.approx(262e-12, abs=2e-12)
    assert parts["total_s"] == pytest.approx(462e-12, abs=3e-12)


def test_fb_delay_refuses_too_few_fb_edges(tmp_path):
    path = fb_delay_wave(tmp_path / "fb_delay.txt", 200e-12, 262e-12, clocks=40)
    with pytest.raises(MeasureError):
        divider.fb_delay_from_wave(str(path), 1.2)


def test_fb_delay_refuses_garbled_or_missing_file(tmp_path):
    path = fb_delay_wave(tmp_path / "fb_delay.txt", 200e-12, 262e-12)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace(lines[500].split()[3], "nan", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        divider.fb_delay_from_wave(str(path), 1.2)
    with pytest.raises(MeasureError):
        divider.fb_delay_from_wave(str(tmp_path / "missing.txt"), 1.2)


def test_fb_delay_needs_every_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt div23 clk modin p modout out vdd vss\n.ends\n"
                       ".subckt cml2cmos inp inn out ibias vdd vss\n.ends\n")
    with pytest.raises(MeasureError, match="div2, bias"):
        divider.fb_delay_includes(str(netlist))
    netlist.write_text(netlist.read_text() + ".subckt div2 a b c d e f g vdd vss\n.ends\n"
                       ".subckt bias a b c d vdd vss\n.ends\n")
    assert divider.fb_delay_includes(str(netlist)) == []


def test_fb_delay_deck_holds_the_lock_ratio(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(open(os.path.join(CASES, "pump_header.spice")).read())
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    deck = divider.fb_delay_deck(str(header), str(netlist), 1.2, ratio=13).splitlines()
    levels = {line.split()[0]: float(line.split()[3]) for line in deck if line.startswith("vp")}
    assert [levels[f"vp{bit}"] > 0 for bit in range(5)] == [True, False, True, True, False]
    assert "xfbbuf qp qn mmd_clk ib_fb vdd 0 cml2cmos" in deck
    assert "set num_threads=1" in deck
