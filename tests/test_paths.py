import re

import pytest

from bistable import kit, paths, sta
from bistable.measure.constraint import BracketError, SearchLimitError

CLOCK_SLEW = 0.1224745
LOADS = {"rise": 0.003385, "fall": 0.003386}


# bisection

class Threshold:
    """A made-up path that captures from `minimum` ns on, counting its runs."""

    def __init__(self, minimum):
        self.minimum = minimum
        self.periods = []

    def __call__(self, period):
        self.periods.append(period)
        return period >= self.minimum


def test_bisection_finds_the_threshold_within_the_resolution():
    path = Threshold(0.31734)
    period = paths.bisect_period(path, 0.0, 2.0, resolution=0.001, run_limit=30)
    assert 0.31734 <= period <= 0.31734 + 0.001
    assert len(path.periods) == 2 + 11
    assert path.periods[:2] == [2.0, 0.0]


def test_bisection_at_the_run_limit_runs():
    path = Threshold(0.6)
    period = paths.bisect_period(path, 0.0, 1.0, resolution=0.001, run_limit=12)
    assert 0.6 <= period <= 0.601
    assert len(path.periods) == 12


def test_bisection_just_past_the_run_limit_raises_before_running():
    path = Threshold(0.6)
    with pytest.raises(SearchLimitError):
        paths.bisect_period(path, 0.0, 1.0, resolution=0.001, run_limit=11)
    assert path.periods == []


@pytest.mark.parametrize("minimum", [-1.0, 3.0])
def test_bisection_that_cannot_bracket_raises(minimum):
    with pytest.raises(BracketError):
        paths.bisect_period(Threshold(minimum), 0.0, 2.0)


@pytest.mark.parametrize("low, high, resolution, halvings", [
    (0.0, 2.0, 0.001, 11),
    (0.0, 0.0005, 0.001, 0),
    (0.0, 0.001, 0.001, 0),
    (0.0, 0.0011, 0.001, 1),
])
def test_halving_count(low, high, resolution, halvings):
    assert paths.halving_count(low, high, resolution) == halvings


@pytest.mark.parametrize("low, high, resolution", [
    (0.5, 0.5, 0.001), (0.6, 0.5, 0.001), (-0.1, 0.5, 0.001), (0.0, 0.5, 0.0), (float("nan"), 0.5, 0.001),
    (0.0, 0.5, None),
])
def test_garbled_halving_count_fails(low, high, resolution):
    with pytest.raises((ValueError, TypeError)):
        paths.halving_count(low, high, resolution)


def test_interval_already_within_the_resolution_takes_two_runs():
    path = Threshold(0.3)
    assert paths.bisect_period(path, 0.2999, 0.3004, resolution=0.001, run_limit=2) == 0.3004
    assert path.periods == [0.3004, 0.2999]


# worse of the two launched edges

# the first two pairs are rounded from the committed libraries at a 0.1224745 ns clock slew
@pytest.mark.parametrize("periods, worse", [
    ({"rise": 0.2625, "fall": 0.2577}, ("rise", 0.2625)),
    ({"rise": 0.4432, "fall": 0.4587}, ("fall", 0.4587)),
    ({"fall": 0.4587, "rise": 0.4432}, ("fall", 0.4587)),
    ({"rise": 0.3, "fall": 0.3}, ("rise", 0.3)),
])
def test_worst_edge(periods, worse):
    assert paths.worst_edge(periods) == worse


@pytest.mark.parametrize("periods", [
    {},
    {"rise": 0.2625},
    {"rise": 0.2625, "fall": 0.2577, "either": 0.3},
    {"rise": 0.2625, "falling": 0.2577},
    {"rise": 0.2625, "fall": float("nan")},
    {"rise": float("inf"), "fall": 0.2577},
    {"rise": 0.2625, "fall": None},
    {"rise": "0.2625", "fall": 0.2577},
    None,
])
def test_garbled_edge_periods_fail(periods):
    with pytest.raises((ValueError, TypeError)):
        paths.worst_edge(periods)


def timing(min_period):
    return paths.EdgeTiming(clock_to_q=min_period - 0.05, arrival=min_period - 0.05, setup=0.05,
                            slack=paths.STA_PERIOD - min_period, period=paths.STA_PERIOD)


@pytest.mark.parametrize("rise, fall", [(0.2625, 0.2577), (0.4432, 0.4587)])
def test_liberty_period_is_the_worse_edge(monkeypatch, rise, fall):
    monkeypatch.setattr(paths, "liberty_path", lambda *arguments: {"rise": timing(rise), "fall": timing(fall)})
    assert paths.liberty_min_period("unused.lib", CLOCK_SLEW) == pytest.approx(max(rise, fall), abs=1e-12)


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "tt_025C_1v40"])
def test_committed_library_period_is_the_worse_edge(corner):
    library = f"liberty/bistable__{corner}.lib"
    timings = paths.liberty_path(library, CLOCK_SLEW)
    rise, fall = timings["rise"].min_period, timings["fall"].min_period
    assert abs(rise - fall) > 0.001
    assert paths.liberty_min_period(library, CLOCK_SLEW) == max(rise, fall)


# ngspice measurements

NAMES = ["launch_1", "capture_1"]

GOOD_OUTPUT = """\
Note: Compatibility modes selected: hs a

No. of Data Rows : 2604

  Measurements for Transient Analysis

launch_1            =  1.800000e+00
capture_1           =  3.947959e-07


Total analysis time (seconds) = 1.58287
"""


def test_measurements_read():
    values = paths.read_measurements(GOOD_OUTPUT, NAMES)
    assert values == {"launch_1": 1.8, "capture_1": pytest.approx(3.947959e-07)}


@pytest.mark.parametrize("garbled", [
    GOOD_OUTPUT.replace("3.947959e-07", "3.94x959e-07"),
    GOOD_OUTPUT.replace("capture_1           =  3.947959e-07\n", ""),
    GOOD_OUTPUT.replace("capture_1           =  3.947959e-07", "capture_1 = failed"),
    GOOD_OUTPUT.replace("capture_1", "capture_2"),
    GOOD_OUTPUT.replace("capture_1", "launch_1"),
    GOOD_OUTPUT.replace("launch_1            =  1.800000e+00", "launch_1 = 1.8 = 1.8"),
    GOOD_OUTPUT.replace("1.800000e+00", "nan"),
    GOOD_OUTPUT.replace("  Measurements for Transient Analysis\n", ""),
    GOOD_OUTPUT + "\n  Measurements for Transient Analysis\n\nlaunch_1 = 1.8\n",
])
def test_garbled_measurements_raise(garbled):
    with pytest.raises(paths.SimulationError):
        paths.read_measurements(garbled, NAMES)


def test_ngspice_runs_a_small_deck(tmp_path):
    deck = "* divider\nV1 top 0 1.8\nR1 top middle 1k\nR2 middle 0 1k\n.tran 1n 10n\n" \
           ".meas tran half find v(middle) at=5n\n.end\n"
    assert paths.run_ngspice(deck, ["half"], tmp_path) == {"half": pytest.approx(0.9)}


def test_ngspice_measurement_of_a_missing_node_raises(tmp_path):
    deck = "* divider\nV1 top 0 1.8\nR1 top middle 1k\nR2 middle 0 1k\n.tran 1n 10n\n" \
           ".meas tran half find v(elsewhere) at=5n\n.end\n"
    with pytest.raises(paths.SimulationError):
        paths.run_ngspice(deck, ["half"], tmp_path)


# the deck

def pulses(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(V\w+) \w+ 0 pulse\((.*)\)", line)
        if match:
            found[match.group(1)] = [float(value) for value in match.group(2).split()]
    return found


def test_deck_delays_the_capture_clock_by_the_period():
    corner = kit.corner("tt_025C_1v80")
    deck = paths.path_deck(corner, 0.2, 0.3125)
    found = pulses(deck.text)
    launch, capture = found["Vlaunch"], found["Vcapture"]
    assert capture[2] - launch[2] == pytest.approx(0.3125e-9)
    assert capture[3:] == launch[3:]
    assert launch[1] == 1.8
    assert deck.text.splitlines()[0].startswith("* ")
    assert deck.names() == [f"launch_{number}" for number in range(1, 5)] + \
        [f"capture_{number}" for number in range(1, 5)]
    assert [level for _, level in deck.captures] == [1, 0, 1, 0]


def test_deck_checks_the_launched_values():
    deck = paths.path_deck(kit.corner("tt_025C_1v40"), 0.2, 0.5)
    launched = {name: 1.4 * level for name, level in deck.launches}
    captured = {name: 1.4 * level for name, level in deck.captures}
    assert deck.captured(launched | captured, 1.4)

    missed = dict(captured, capture_3=1.4 - captured["capture_3"])
    assert not deck.captured(launched | missed, 1.4)
    undecided = dict(captured, capture_2=0.7)
    assert not deck.captured(launched | undecided, 1.4)
    with pytest.raises(paths.SimulationError):
        deck.captured(dict(launched, launch_2=0.7) | captured, 1.4)


# the OpenSTA report

def report(edge, clock_to_q=0.226788, setup=0.039761, period=paths.STA_PERIOD):
    mark = paths.EDGES[edge]
    load = LOADS[edge]
    required = period - setup
    slack = required - clock_to_q
    return f"""\
launched {edge}
Startpoint: reg1 (rising edge-triggered flip-flop clocked by clk)
Endpoint: reg2 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000   clock clk (rise edge)
                           0.000000    0.000000   clock source latency
   0.002770    0.122475    0.000000    0.000000 ^ clk (in)
               0.122475    0.000000    0.000000 ^ reg1/CLK (bistable__dff_1)
   {load:.6f}    0.042587    {clock_to_q:.6f}    {clock_to_q:.6f} {mark} reg1/Q (bistable__dff_1)
               0.042587    0.000000    {clock_to_q:.6f} {mark} reg2/D (bistable__dff_1)
                                       {clock_to_q:.6f}   data arrival time

                           {period:.6f}    {period:.6f}   clock clk (rise edge)
                           0.000000    {period:.6f}   clock source latency
   0.002770    0.122475    0.000000    {period:.6f} ^ clk (in)
               0.122475    0.000000    {period:.6f} ^ reg2/CLK (bistable__dff_1)
                           0.000000    {period:.6f}   clock reconvergence pessimism
                          {-setup:.6f}    {required:.6f}   library setup time
                                       {required:.6f}   data required time
---------------------------------------------------------------------------------------
                                       {required:.6f}   data required time
                                      {-clock_to_q:.6f}   data arrival time
---------------------------------------------------------------------------------------
                                       {slack:.6f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})


"""


GOOD_REPORT = report("rise") + report("fall", clock_to_q=0.214059, setup=0.051373)


def read(text):
    return paths.read_path_report(text, CLOCK_SLEW, LOADS, paths.STA_PERIOD)


def test_report_read():
    timings = read(GOOD_REPORT)
    assert timings["rise"].clock_to_q == pytest.approx(0.226788)
    assert timings["rise"].setup == pytest.approx(0.039761)
    assert timings["rise"].min_period == pytest.approx(0.226788 + 0.039761, abs=2e-6)
    assert timings["fall"].min_period == pytest.approx(0.214059 + 0.051373, abs=2e-6)


def test_violated_report_read():
    text = report("rise", clock_to_q=0.9, setup=0.2) + report("fall", clock_to_q=0.8, setup=0.3)
    assert read(text)["rise"].min_period == pytest.approx(1.1, abs=2e-6)


@pytest.mark.parametrize("garbled", [
    GOOD_REPORT.replace("library setup time", "library set-up time", 1),
    GOOD_REPORT.replace("   slack (MET)", "   slack (MET) extra", 1),
    GOOD_REPORT.replace("0.039761", "0.0397x1", 1),
    GOOD_REPORT.replace("Path Type: max", "Path Type: min", 1),
    GOOD_REPORT.replace("0.122475    0.000000    0.000000 ^ reg1/CLK", "0.500000    0.000000    0.000000 ^ reg1/CLK", 1),
    GOOD_REPORT.replace("0.003385", "0.004385", 1),
    GOOD_REPORT.replace("^ reg2/D", "v reg2/D", 1),
    re.sub(r"\n\s*\S+\s+slack \(MET\)", "\n", GOOD_REPORT, count=1),
    GOOD_REPORT.replace("                           0.000000    0.000000   clock source latency\n", "", 1),
    report("rise"),
    report("rise") + report("rise"),
    "Warning: something\n" + GOOD_REPORT,
    GOOD_REPORT.replace("launched fall", "No paths found."),
])
def test_garbled_report_raises(garbled):
    with pytest.raises(sta.ToolError):
        read(garbled)
