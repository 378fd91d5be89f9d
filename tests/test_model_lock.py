"""Cold-start steps against the sequencer's cycles"""

import pytest

from model import control

WALK, START, DESCEND, SEARCH = "walk", "start", "descend", "search"


def sequencer_walk(startup, floor, margin, failing, dwell=28, descent=4, rail_wait=0, amp_ok_back=3):
    """Cycles from the first WALK cycle to the first SEARCH cycle, stepped as rtl/startup_sequencer.sv.

    amp_ok drops in the last cycle of the dwell at the failing code (a code
    below the floor never drops). rail_wait counts START cycles before the
    start-up code after a return, and amp_ok_back the START cycles after it
    until amp_ok is taken. Returns the cycles, the class-C code and the returns.
    """
    state, ladder, timer, code, returns, waited = WALK, startup, 0, None, 0, 0
    cycles = 0
    while state != SEARCH:
        cycles += 1
        if cycles > 10000:
            raise RuntimeError("walk does not end")
        if state == WALK:
            if timer < dwell - 1:
                timer += 1
            elif ladder == failing:
                code = min(max(ladder + margin, 0), startup)
                state, timer, waited, returns = START, 0, 0, returns + 1
            elif ladder > floor:
                timer, ladder = 0, ladder - 1
            else:
                code = min(max(ladder - 1 + margin, 0), startup)
                state = SEARCH if code == ladder else DESCEND
                timer, ladder = 0, code
        elif state == START:
            waited += 1
            if waited == rail_wait + amp_ok_back:
                state, ladder, timer = DESCEND, startup, 0
        elif state == DESCEND:
            if ladder > code:
                if timer == descent - 1:
                    timer, ladder = 0, ladder - 1
                else:
                    timer += 1
            elif timer == dwell - 1:
                state = SEARCH
            else:
                timer += 1
    return cycles, code, returns


CODES = [(15, 0, 3), (15, 0, 4), (14, 0, 3), (15, 3, 3), (15, 4, 9), (15, 12, 3), (9, 0, 0), (15, 3, 1)]


@pytest.mark.parametrize("startup, floor, margin", CODES)
def test_walk_cycles_match_the_stepped_sequencer(startup, floor, margin):
    print(f"start-up {startup}, floor {floor}, margin {margin}: every failing code and a floor that holds")
    for failing in range(floor - 2, startup):
        cycles, code, returns = sequencer_walk(startup, floor, margin, failing)
        assert control.walk_cycles(failing, startup, floor, margin) == (cycles, returns), failing
        assert control.classc_code(failing, margin, startup, floor) == code, failing


def test_walk_cycles_known_answers():
    print(f"dwell {control.DWELL_CYCLES}, descent {control.DESCENT_CYCLES}, start-up 15, floor 0, margin 3")
    assert (control.DWELL_CYCLES, control.DESCENT_CYCLES) == (28, 4)
    # Twelve dwells down to a drop at 4, three START cycles, the descent to 7 and its dwell
    assert control.walk_cycles(4, 15, 0, 3) == (12 * 28 + 3 + 8 * 4 + 28, 1) == (399, 1)
    # Sixteen dwells down to a drop at the floor
    assert control.walk_cycles(0, 15, 0, 3) == (16 * 28 + 3 + 12 * 4 + 28, 1)
    # A floor that holds steps straight to code 2 and dwells there
    assert control.walk_cycles(-1, 15, 0, 3) == (16 * 28 + 28, 0)
    # A margin of one keeps the floor that held, which has had its dwell
    assert control.walk_cycles(-1, 15, 0, 1) == (16 * 28, 0)


def test_walk_cycles_default_to_the_registers():
    print(f"start-up {control.STARTUP_CODE}, floor {control.FLOOR_CODE}, margin {control.MARGIN}")
    for failing in (control.FLOOR_CODE - 1, control.FLOOR_CODE, control.STARTUP_CODE - 1):
        assert control.walk_cycles(failing) == control.walk_cycles(failing, control.STARTUP_CODE, control.FLOOR_CODE,
                                                                   control.MARGIN)


def test_walk_cycles_catch_a_dwell_a_descent_or_a_rail_wait():
    print("one cycle more a dwell, a slower descent, or a rail wait at the return give another count")
    expected = control.walk_cycles(0, 15, 0, 3)[0]
    assert sequencer_walk(15, 0, 3, 0)[0] == expected
    assert sequencer_walk(15, 0, 3, 0, dwell=29)[0] != expected
    assert sequencer_walk(15, 0, 3, 0, descent=5)[0] != expected
    assert sequencer_walk(15, 0, 3, 0, rail_wait=control.BOOST_CYCLES)[0] == expected + 32


def test_walk_cycles_keep_the_margin_above_a_raised_floor():
    print("floor 3: failing at 2 and at 1 end at 5, failing at 3 drops and ends at 6")
    assert sequencer_walk(15, 3, 3, 2)[1:] == (5, 0)
    assert control.walk_cycles(2, 15, 3, 3) == control.walk_cycles(1, 15, 3, 3) == (13 * 28 + 28, 0)
    assert control.walk_cycles(3, 15, 3, 3) == (13 * 28 + 3 + 9 * 4 + 28, 1)


def test_walk_cycles_refuse_codes_out_of_order():
    print("a drop at the start-up code, a floor above it or a negative margin")
    for arguments in ((15, 15, 0, 3), (16, 15, 0, 3), (4, 14, 15, 3), (4, 15, 0, -1), (4, 15, -1, 3)):
        with pytest.raises(ValueError):
            control.walk_cycles(*arguments)
    with pytest.raises(ValueError):
        control.walk_cycles("four")


def test_startup_cycles():
    print("reset synchronizer 2, IDLE 1, rail wait 32, amp_ok synchronizer 2 and the START cycle that takes it")
    assert control.startup_cycles() == 2 + 1 + control.BOOST_CYCLES + 2 + 1 == 38


def test_count_handover_takes_the_slowest_feedback():
    print("3.2 GHz: three fb_clk periods of 5 ns end within two reference cycles, then two flops")
    assert control.count_handover_cycles((3.2e9, 3.36e9)) == 4
    assert control.count_handover_cycles((3.36e9, 3.2e9)) == 4
    # Three periods of 5.52 ns at 2.9 GHz pass the second reference edge
    assert control.count_handover_cycles((2.9e9, 3.36e9)) == 5
    assert control.count_handover_cycles((3.36e9, 2.9e9)) == 5
    # At 3.0 GHz the third edge meets a reference edge, and the later one is taken
    assert control.count_handover_cycles((3.0e9, 3.36e9)) == 5


def test_count_handover_refuses_a_bad_range():
    print("zero, negative and NaN frequencies")
    for bad in ((0.0, 3.3e9), (-3.2e9, 3.3e9), (float("nan"), 3.3e9), (3.3e9, float("nan")), ()):
        with pytest.raises(ValueError):
            control.count_handover_cycles(bad)


def test_search_and_recheck_cycles():
    print("four trials of 16 settling, 1 start, 192 counted, 4 hand-over and 1 done cycles, then 1 to the recheck")
    assert control.search_cycles() == 4 * (16 + 1 + 192 + 4 + 1) + 1 == 857
    assert control.search_cycles((2.9e9, 3.36e9)) == 857 + 4
    assert control.recheck_cycles() == control.DWELL_CYCLES == 28
