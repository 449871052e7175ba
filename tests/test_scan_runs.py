"""Priming of the scan flip-flop from either stored state, and one SCE setup entry against a plain deck."""

import numpy as np
import pytest

import spice_worker
from bistable import cells, kit
from test_reset import crossing, deck_head, instance, pwl

CELL = "bistable__sdff_1"
CORNER = "tt_025C_1v80"
SLEW = 0.1224745
RAMP = SLEW / 0.6
LOAD = 0.005
NODES = ["master", "master_b", "slave", "slave_b"]

# Each case primes Q through another input: through D while SCE waits to select
# SCD, through SCD, and through D for a D search.
PRIMING_CASES = [
    ("SCE", {"D": 1, "SCD": 0}, "hold", "rise"),
    ("SCE", {"D": 0, "SCD": 1}, "hold", "fall"),
    ("SCD", {"D": 0, "SCE": 1}, "setup", "fall"),
    ("D", {"SCD": 1, "SCE": 0}, "hold", "rise"),
]

# SCE rising with D = 1 and SCD = 0 stores a 0 over a primed 1
SETUP_SIDE = {"D": 1, "SCD": 0}
DEGRADE = 0.10
CAPTURE_EDGE = 4.0
PRIME_EDGES = [(0.5, 1), (1.5, 0), (CAPTURE_EDGE, 1)]
RELAXED_LEAD = 1.5
OFFSETS_PS = (-3.0, -1.5, 0.0, 1.5, 3.0)
PLAIN_STEP = 0.002
STOP = 7.0


def plain_deck(setup_ns):
    """One copy of the cell for the relaxed run and one for each offset around `setup_ns`, all on one clock."""
    spec = cells.cell(CELL)
    corner = kit.corner(CORNER)
    vdd = corner.vdd
    lines = deck_head(f"{CELL} SCE setup around {setup_ns * 1000:.2f} ps", corner, [spec])
    lines += [f"Vclk clk 0 {pwl(PRIME_EDGES, vdd, RAMP)}", f"Vd d 0 {vdd}", "Vscd scd 0 0"]
    leads = {"relaxed": RELAXED_LEAD}
    leads.update({f"at_{number}": setup_ns + offset / 1000.0 for number, offset in enumerate(OFFSETS_PS)})
    for name, lead in leads.items():
        lines += [f"Vsce_{name} sce_{name} 0 {pwl([(CAPTURE_EDGE - lead, 1)], vdd, RAMP)}",
                  instance(f"X{name}", spec, {"CLK": "clk", "D": "d", "SCD": "scd", "SCE": f"sce_{name}",
                                              "Q": f"q_{name}"}),
                  f"Cload_{name} q_{name} 0 {LOAD}p"]
    lines.append(".end")
    analysis = f"tran {PLAIN_STEP}n {STOP}n 0 {PLAIN_STEP}n"
    return "\n".join(lines) + "\n", analysis, ["time", "v(clk)"] + [f"v(q_{name})" for name in leads]


def plain_clock_to_q(vectors, name):
    vdd = kit.corner(CORNER).vdd
    time = vectors["time"] * 1e9
    before = CAPTURE_EDGE - RELAXED_LEAD - RAMP
    assert np.interp(before, time, vectors[f"v(q_{name})"]) > 0.9 * vdd, f"{name}: Q was not primed to 1"
    assert vectors[f"v(q_{name})"][-1] < 0.1 * vdd, f"{name}: Q did not store 0"
    clock = crossing(time, vectors["v(clk)"], vdd / 2, CAPTURE_EDGE - RAMP, True)
    return crossing(time, vectors[f"v(q_{name})"], vdd / 2, clock, False) - clock


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("scan")
    with spice_worker.job_pool() as pool:
        search = pool.submit(spice_worker.side_search, str(folder / "search"), CELL, "SCE", SETUP_SIDE, "setup",
                             "rise", SLEW, SLEW, LOAD)
        primed = {level: pool.submit(spice_worker.primed_from_nodeset, str(folder / f"nodeset_{level}"), CELL,
                                     level, PRIMING_CASES, NODES) for level in (0, 1)}
        found = search.result(timeout=300)
        plain = pool.submit(spice_worker.device_job, str(folder / "plain"), *plain_deck(found["pushout"]))
        yield {"search": found, "primed": {level: job.result(timeout=300) for level, job in primed.items()},
               "plain": plain.result(timeout=300)}


def check_primed(low, high, inputs, vdd):
    """Two runs primed from opposite stored values reach the same state, and the bench's own check passes in both."""
    assert abs(low["levels"]["start"] - high["levels"]["start"]) > 0.8 * vdd
    for name, value in low["levels"].items():
        if name != "start":
            assert value == pytest.approx(high["levels"][name], abs=0.01 * vdd), name
    assert low["levels"]["v(q)"] == pytest.approx(low["primed"], abs=0.01 * vdd)
    for found in (low, high):
        assert found["result"]["q_start"] == pytest.approx(found["primed"], abs=0.01 * vdd)
        assert set(found["result"]["ready_levels"]) == set(inputs)


@pytest.mark.parametrize("number", range(len(PRIMING_CASES)))
def test_priming_reaches_one_state_from_either_nodeset(runs, number):
    low, high = (runs["primed"][level][number] for level in (0, 1))
    check_primed(low, high, ("CLK", "D", "SCD", "SCE"), kit.corner(CORNER).vdd)


def plain_setup(vectors, setup, search_relaxed):
    """The plain deck's pushout point, interpolated between its copies around `setup`, and its relaxed clock-to-Q,
    which must agree with the search's within 2 ps."""
    relaxed = plain_clock_to_q(vectors, "relaxed")
    assert relaxed == pytest.approx(search_relaxed, abs=0.002)

    leads = np.array([setup + offset / 1000.0 for offset in OFFSETS_PS])
    excess = np.array([plain_clock_to_q(vectors, f"at_{number}") for number in range(len(OFFSETS_PS))])
    excess -= (1 + DEGRADE) * relaxed

    # clock-to-Q falls as the pin leads by more, so the limit is crossed once among the copies
    assert np.all(np.diff(excess) < 0)
    assert excess[0] > 0 > excess[-1]
    return float(np.interp(0.0, excess[::-1], leads[::-1])), relaxed


def test_sce_setup_agrees_with_a_plain_deck(runs):
    """The plain deck's pushout point, interpolated between copies 1.5 ps apart, within 1 ps of the search."""
    setup = runs["search"]["pushout"]
    found, relaxed = plain_setup(runs["plain"], setup, runs["search"]["relaxed"])
    print(f"SCE setup: search {setup * 1000:.2f} ps, plain deck {found * 1000:.2f} ps; relaxed clock-to-Q "
          f"{runs['search']['relaxed'] * 1000:.2f} ps and {relaxed * 1000:.2f} ps")
    assert found == pytest.approx(setup, abs=0.001)
