import math

import pytest

from bistable import kit
from bistable.measure.constraint import (MINIMUM_SETTLE, PASS_FAIL_RESOLUTION, PUSHOUT_RESOLUTION,
                                         RUN_LIMIT, START_WIDTH, BracketError, ConstraintSearch,
                                         SearchLimitError, bracket_start, settle_window)
from bistable.measure.layout import Capture

COUNTERPART = "sky130_fd_sc_hd__dfxtp_1"
VDD = 1.8
DEGRADE_PCT = 10.0

# made-up flip-flop, in ns: captures above 40 ps of setup, and its clock-to-Q of
# 200 ps grows by 50 ps * exp(-(offset - 40 ps) / 10 ps) towards the boundary
BOUNDARY = 0.040
SETTLED_DELAY = 0.200
PUSH = 0.050
SPREAD = 0.010

# 0.2 + 0.05 * exp(-u) = 1.1 * 0.2 at u = ln(0.05 / 0.02)
PUSHOUT_ROOT = BOUNDARY + SPREAD * math.log(PUSH / (DEGRADE_PCT / 100 * SETTLED_DELAY))


@pytest.fixture(scope="module")
def header():
    return kit.read_header(kit.HEADER_LIBERTY, COUNTERPART)


def model_delay(offset):
    return SETTLED_DELAY + PUSH * math.exp(-(offset - BOUNDARY) / SPREAD)


def middle_of_last_edge(points):
    (start, _), (end, _) = points[-2], points[-1]
    return (start + end) / 2


class FakeBench:
    """Answers runs from a model of the flip-flop, reading the offset from the stimulus edges."""

    def __init__(self, captures=lambda offset: offset > BOUNDARY, delay=model_delay):
        self.captures = captures
        self.delay = delay
        self.offsets = []

    def run(self, stimulus):
        # Round off the float error of the edge placement, so that an offset on the
        # model's boundary fails as the model says.
        waves = dict(stimulus.waves)
        offset = round(middle_of_last_edge(waves["CLK"]) - middle_of_last_edge(waves["D"]), 9)
        self.offsets.append(offset)
        settings = dict(stimulus.measure)
        captured = self.captures(offset)
        return {"q_start": settings["primed"], "ready_levels": dict(settings["levels"]),
                "q_final": settings["expected"] if captured else settings["primed"],
                "clock_to_q": self.delay(offset) if captured else None,
                "transition": 0.1, "clock_time": 3.0}


def make_search(header, bench=None, run_limit=RUN_LIMIT, data_edge="rise"):
    capture = Capture("setup", data_edge, 0.1224745, 0.1224745, 0.05, VDD)
    return ConstraintSearch(bench or FakeBench(), capture, header, DEGRADE_PCT, run_limit)


def read_back_matches(search):
    requested = sorted(search.outcomes)
    read = sorted(search.bench.offsets)
    return len(requested) == len(read) and all(abs(a - b) < 1e-9 for a, b in zip(requested, read))


# pass-fail

@pytest.mark.parametrize("data_edge", ["rise", "fall"])
def test_pass_fail_finds_the_boundary(header, data_edge):
    search = make_search(header, data_edge=data_edge)
    search.measure_relaxed()
    setup = search.pass_fail()

    assert BOUNDARY < setup <= BOUNDARY + PASS_FAIL_RESOLUTION
    assert search.outcomes[round(setup, 7)].captured
    assert read_back_matches(search)


@pytest.mark.parametrize("guess", [-1.5, 1.0, 5.0])
def test_far_guess_still_brackets(header, guess):
    search = make_search(header)
    search.measure_relaxed()
    setup = search.pass_fail(guess)

    assert BOUNDARY < setup <= BOUNDARY + PASS_FAIL_RESOLUTION
    assert read_back_matches(search)


# pushout

def test_pushout_finds_the_root(header):
    search = make_search(header)
    search.measure_relaxed()
    assert search.limit == pytest.approx(1.1 * SETTLED_DELAY)

    # 40 + 10 * ln 2.5 = 49.16 ps
    setup = search.pushout(search.pass_fail() + 0.005)
    assert setup == pytest.approx(PUSHOUT_ROOT, abs=PUSHOUT_RESOLUTION)
    assert model_delay(setup) == pytest.approx(search.limit, rel=0.02)
    assert read_back_matches(search)


# run limit

def runs_needed(header):
    search = make_search(header)
    search.measure_relaxed()
    search.pass_fail()
    return search.runs


def test_run_limit(header):
    needed = runs_needed(header)

    short = make_search(header, run_limit=needed - 1)
    short.measure_relaxed()
    with pytest.raises(SearchLimitError):
        short.pass_fail()

    enough = make_search(header, run_limit=needed)
    enough.measure_relaxed()
    assert BOUNDARY < enough.pass_fail() <= BOUNDARY + PASS_FAIL_RESOLUTION
    assert enough.runs == needed


# models without a boundary

def test_always_captures(header):
    search = make_search(header, FakeBench(captures=lambda offset: True))
    search.measure_relaxed()
    with pytest.raises(BracketError):
        search.pass_fail()


def test_never_captures(header):
    search = make_search(header, FakeBench(captures=lambda offset: False))
    with pytest.raises(BracketError):
        search.measure_relaxed()


def test_relaxed_point_fails(header):
    # captures only in a window that ends before the relaxed offset of 1.2 ns
    bench = FakeBench(captures=lambda offset: BOUNDARY < offset < 0.5)
    search = make_search(header, bench)
    with pytest.raises(BracketError):
        search.measure_relaxed()


# settle window after the relaxed run

@pytest.mark.parametrize("delay, settle", [(0.1, MINIMUM_SETTLE), (0.4, 1.2)])
def test_settle_follows_the_relaxed_delay(header, delay, settle):
    search = make_search(header, FakeBench(delay=lambda offset: delay))
    search.measure_relaxed()
    assert search.settle == pytest.approx(settle)


@pytest.mark.parametrize("delay, settle", [(0.1, 0.6), (0.4, 1.2), (0.2, 0.6), (0.2001, 0.6003)])
def test_settle_window(delay, settle):
    assert settle_window(delay) == pytest.approx(settle)


@pytest.mark.parametrize("delay", [0.0, -0.1, float("nan"), float("inf"), None])
def test_garbled_relaxed_delay_fails(delay):
    with pytest.raises((ValueError, TypeError)):
        settle_window(delay)


# where the first two runs go

@pytest.mark.parametrize("guess, relaxed, start", [
    (0.1, 1.2, 0.1),
    (5.0, 1.2, 1.2 - START_WIDTH),
    (None, 1.2, 0.0),
    (None, 0.01, 0.01 - START_WIDTH),
    (1.18, 1.2, 1.18),
])
def test_bracket_start(guess, relaxed, start):
    assert bracket_start(guess, relaxed) == pytest.approx(start)


@pytest.mark.parametrize("guess, relaxed", [(float("nan"), 1.2), (float("-inf"), 1.2), (0.1, float("nan")),
                                            ("0.1", 1.2), (0.1, None)])
def test_garbled_bracket_start_fails(guess, relaxed):
    with pytest.raises((ValueError, TypeError)):
        bracket_start(guess, relaxed)


def test_first_runs_straddle_the_guess_or_the_relaxed_offset(header):
    near = make_search(header)
    near.measure_relaxed()
    near.pass_fail(0.1)
    assert near.bench.offsets[1:3] == pytest.approx([0.11, 0.09])

    far = make_search(header)
    relaxed = far.measure_relaxed().offset
    far.pass_fail(5.0)
    assert far.bench.offsets[1:3] == pytest.approx([relaxed - 0.01, relaxed - 0.03])
