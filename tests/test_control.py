"""Logic constants and decisions against the RTL's rules"""

import pytest

from model import control


def test_parameter_reads_every_declaration_form(tmp_path):
    print("declarations in a scratch module")
    (tmp_path / "scratch.sv").write_text(
        "module scratch #(\n"
        "    parameter logic [3:0] CODE = 4'd13,\n"
        "    parameter int STEPS = 27,\n"
        "    parameter logic FLAG = 1'b1,\n"
        "    parameter logic [7:0] MASK = 8'h3c\n"
        ") ();\n"
        "    localparam logic [4:0] RATIO = 5'd8;\n"
        "endmodule\n")
    values = {name: control.parameter(name, "scratch", tmp_path) for name in ("CODE", "STEPS", "FLAG", "MASK",
                                                                               "RATIO")}
    assert values == {"CODE": 13, "STEPS": 27, "FLAG": 1, "MASK": 0x3C, "RATIO": 8}


def test_parameter_refuses_a_missing_or_repeated_name(tmp_path):
    print("missing, repeated and garbled declarations")
    (tmp_path / "scratch.sv").write_text("parameter int A = 1,\nparameter int A = 2,\nparameter int B = ,\n")
    for name in ("A", "B", "C"):
        with pytest.raises(ValueError):
            control.parameter(name, "scratch", tmp_path)
    with pytest.raises(OSError):
        control.parameter("A", "nomodule", tmp_path)


def test_constants_come_from_the_top_level():
    print(f"margin {control.MARGIN}, half step {control.HALF_STEP}, accept {control.ACCEPT}")
    text = (control.RTL / "jiafrac_ctrl.sv").read_text()
    assert f"MARGIN_RESET = 4'd{control.MARGIN}," in text
    assert f"SEARCH_HALF_STEP = {control.HALF_STEP}," in text
    assert control.SEARCH_RATIO == 8 and control.COUNT_WINDOW == 192


def test_sixteenth_is_a_sixteenth_of_a_count():
    print("one count is 16 f_ref / 192 at the VCO")
    assert 16 * control.SIXTEENTH_HZ == pytest.approx(16 * 125e6 / 192)


@pytest.mark.parametrize("failing, code", [(7, 10), (9, 12), (4, 7), (14, 15), (-1, 2), (-5, 2)])
def test_classc_code_counts_a_held_floor_one_below(failing, code):
    print(f"failing {failing} gives class-C code {code} with margin 3, floor 0, start-up 15")
    assert control.classc_code(failing, margin=3, startup=15, floor=0) == code


def test_classc_code_keeps_the_margin_above_a_raised_floor():
    print("floor 3: a part that holds down to the floor keeps the margin over code 2")
    assert control.classc_code(1, margin=3, startup=15, floor=3) == 5
    assert control.classc_code(3, margin=3, startup=15, floor=3) == 6


@pytest.mark.parametrize("n, target", [(12.8, 4915), (13.2, 5068), (13.44, 5160), (13.0, 4992)])
def test_target_truncates_as_the_logic(n, target):
    print(f"N = {n} gives {target} sixteenths")
    assert control.target_sixteenths(n) == target


def test_counts_give_both_roundings():
    print("307.2 edges read 307 or 308, 300 edges exactly read 300")
    assert control.counts(3.2e9) == [307, 308]
    assert control.counts(300 / 9.6e-8) == [300]
    for bad in (float("nan"), 0.0, -3e9):
        with pytest.raises(ValueError):
            control.counts(bad)


def bands_from(top, step):
    return {band: top * (1 - step) ** band for band in range(8)}


def test_search_returns_the_nearest_band_away_from_boundaries():
    bands = bands_from(3.5e9, 0.012)
    print("bands 1.2% apart, target on band 4's preset")
    target = control.target_sixteenths(bands[4] / 250e6)
    assert control.search_outcomes(bands.get, target, half_step=26, accept=71) == [(4, False)]


def test_search_branches_where_the_count_straddles_the_half_step():
    print("band 3 reads exactly the half step above the target in one rounding")
    bands = bands_from(3.5e9, 0.012)
    # band 3 at 307.6 edges reads 4912 or 4928 against 4915, so only 308 lies
    # above the half step of 12 and the first trial goes either way
    bands[3] = 307.6 * 16 * 125e6 / 192
    outcomes = control.search_outcomes(bands.get, 4915, half_step=12, accept=71)
    assert outcomes == [(3, False), (7, False)]


def test_search_fails_outside_every_band():
    bands = bands_from(3.5e9, 0.012)
    print("target 60 MHz below band 7")
    target = control.target_sixteenths((bands[7] - 60e6) / 250e6)
    assert control.search_outcomes(bands.get, target, half_step=26, accept=71) == [(7, True)]


def test_search_half_step_decides_between_neighbours_in_both_orders():
    bands = bands_from(3.5e9, 0.012)
    upper, lower = bands[3], bands[4]
    print("targets a count inside each side of the midpoint of bands 3 and 4")
    middle = 0.5 * (upper + lower)
    near_upper = control.target_sixteenths((middle + 12e6) / 250e6)
    near_lower = control.target_sixteenths((middle - 12e6) / 250e6)
    half = int((upper - lower) / 2 // control.SIXTEENTH_HZ)
    assert {band for band, _ in control.search_outcomes(bands.get, near_upper, half_step=half, accept=71)} == {3}
    assert {band for band, _ in control.search_outcomes(bands.get, near_lower, half_step=half, accept=71)} == {4}


def test_search_steps_from_the_bands():
    print("half of a 33.2 MHz spacing and 0.45 of a 103 MHz span")
    assert control.search_steps(16.6e6, 103e6) == (25, 71)
    with pytest.raises(ValueError):
        control.search_steps(0.0, 103e6)


def test_trial_bands_follow_the_decided_bits():
    print("trials 011, then 1x1 or 0x1, then the last bit")
    assert control.trial_band(0, 0) == 3
    assert (control.trial_band(1, 0b100), control.trial_band(1, 0b000)) == (5, 1)
    assert (control.trial_band(2, 0b110), control.trial_band(2, 0b010)) == (6, 2)
    for step, result in ((3, 0), (-1, 0), (0, 0b100), (1, 0b010)):
        with pytest.raises(ValueError):
            control.trial_band(step, result)


def test_walk_marks_the_code_after_the_synchronizer():
    print("amp_ok low before edge 3: the code that edge 4 leaves is marked")
    codes = [9, 9, 9, 9, 8, 8, 8]
    assert control.walk_failing_code([1, 1, 1, 0, 0, 0], codes) == 8
    assert control.walk_failing_code([1, 1, 0, 0, 0, 0], codes) == 9
    print("one flop marks the code of the low edge itself")
    assert control.walk_failing_code([1, 1, 1, 0, 0, 0, 0], codes, sync=1) == 9
    print("amp_ok never low")
    assert control.walk_failing_code([1] * 6, codes) is None


def test_walk_refuses_codes_that_do_not_cover_the_samples():
    print("missing codes, empty samples and no synchronizer")
    with pytest.raises(ValueError):
        control.walk_failing_code([1, 0], [9, 9])
    with pytest.raises(ValueError):
        control.walk_failing_code([], [9])
    with pytest.raises(ValueError):
        control.walk_failing_code([1, 0], [9, 9], sync=0)
