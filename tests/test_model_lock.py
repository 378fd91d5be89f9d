"""Cold-start steps against the sequencer's cycles"""

import pytest

from model import lock

WALK, START, DESCEND, SEARCH = "walk", "start", "descend", "search"


def sequencer_walk(startup, floor, margin, failing, dwell=28, descent=4, amp_ok_back=1, boost=32):
    """Cycles from the first WALK cycle to the first SEARCH cycle, stepped as rtl/startup_sequencer.sv.

    failing is the code at which amp_ok is seen low at the last cycle of its
    dwell (None when every code holds); boost counts the START cycles of the
    rail wait after a return, and amp_ok_back the START cycles after it until
    amp_ok is seen again.
    """
    state, ladder, timer, calibrated = WALK, startup, 0, None
    waited = 0
    cycles = 0
    while state != SEARCH:
        cycles += 1
        if cycles > 10000:
            raise RuntimeError("walk does not end")
        if state == WALK:
            if ladder == failing and timer == dwell - 1:
                calibrated = min(ladder + margin, startup)
                state, ladder, timer = START, startup, 0
            elif timer == dwell - 1:
                timer = 0
                if ladder > floor:
                    ladder -= 1
                else:
                    calibrated = ladder
                    state = SEARCH
            else:
                timer += 1
        elif state == START:
            waited += 1
            if waited == boost + amp_ok_back:
                state, timer = DESCEND, 0
        elif state == DESCEND:
            if ladder > calibrated:
                if timer == descent - 1:
                    timer, ladder = 0, ladder - 1
                else:
                    timer += 1
            elif timer == dwell - 1:
                state = SEARCH
            else:
                timer += 1
    return cycles, calibrated


@pytest.mark.parametrize("startup, floor, margin", [(15, 0, 3), (15, 0, 4), (14, 0, 4), (15, 2, 4), (15, 4, 9),
                                                    (15, 12, 4), (9, 0, 0)])
def test_walk_cycles_match_the_sequencer(startup, floor, margin):
    print(f"drop at the floor: start-up {startup}, floor {floor}, margin {margin}")
    cycles, code = sequencer_walk(startup, floor, margin, failing=floor)
    assert code == min(floor + margin, startup)
    assert lock.walk_cycles(startup, floor, margin) + lock.START_CYCLES == cycles


def test_drop_at_the_floor_is_the_longest_walk():
    print("a drop higher up or a floor that holds takes fewer cycles")
    longest, _ = sequencer_walk(15, 0, 4, failing=0)
    for failing in (None, 1, 5, 14):
        assert sequencer_walk(15, 0, 4, failing=failing)[0] < longest


def test_walk_cycles_catch_a_short_dwell():
    print("dwells of 27 cycles would give another count")
    assert sequencer_walk(15, 0, 4, failing=0, dwell=27)[0] != lock.walk_cycles() + lock.START_CYCLES
    assert sequencer_walk(15, 0, 4, failing=0, descent=5)[0] != lock.walk_cycles() + lock.START_CYCLES


def test_walk_cycles_count_the_rail_wait_once():
    print("a return without the rail wait, or with two, gives another count")
    assert sequencer_walk(15, 0, 4, failing=0, boost=0)[0] + 32 == lock.walk_cycles() + lock.START_CYCLES
    assert sequencer_walk(15, 0, 4, failing=0, boost=64)[0] - 32 == lock.walk_cycles() + lock.START_CYCLES
    assert lock.walk_cycles(15, 0, 3) - lock.walk_cycles(14, 0, 3) == 28 + 4


def test_sequence_times():
    print("steps of the cold start at 125 MHz")
    times = lock.sequence_times(125e6)
    assert lock.walk_cycles() == 16 * 28 + 32 + 11 * 4 + 28
    assert times["walk"] == pytest.approx(552 * 8e-9 + lock.RETURN_ALLOWANCE_S)
    assert times["rail"] == pytest.approx(32 * 8e-9)
    assert lock.RETURN_ALLOWANCE_S == pytest.approx(119e-9 + 12.8e-9 + 3 * 8e-9)
    assert times["amplitude"] == pytest.approx(lock.AMPLITUDE_ALLOWANCE_S + 6 * 8e-9)
    assert times["search"] == pytest.approx(4 * (16 + 192) * 8e-9)
    assert times["recheck"] == pytest.approx(28 * 8e-9)
    lines = lock.describe_times(125e6)
    assert any(line.startswith("allowance AMPLITUDE_ALLOWANCE_S") and "not simulated" in line for line in lines)
    assert any(line.startswith("rail wait of 32 cycles (0.256 us)") for line in lines)
