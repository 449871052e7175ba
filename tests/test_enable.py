"""The enable flip-flop: DE searches under the glitch rule, priming through the hold mux, and one DE setup entry
against a plain deck."""

from pathlib import Path

import numpy as np
import pytest

import spice_worker
from bistable import cells, characterise, kit, pending, plan
from bistable.measure.constraint import CAPTURE_TOLERANCE, ConstraintSearch
from bistable.measure.layout import Capture
from test_reset import JOB_SECONDS, MARGIN, RESET_LOAD, deck_head, instance, output_net, pwl, short, transient
from test_scan import WINDOW, case_sources
from test_scan_runs import (CAPTURE_EDGE, CORNER, LOAD, NODES, OFFSETS_PS, PLAIN_STEP, PRIME_EDGES, RAMP, RELAXED_LEAD,
                            SLEW, STOP, check_primed, plain_setup)

CELL = "bistable__edff_1"
ROOT = Path(__file__).resolve().parents[1]
ENABLE_CELLS = ["bistable__edff_1", "bistable__edff_2"]

# DE setup with falling DE and hold with rising DE keep the stored Q; the other two
# cases prime through D and then move DE or D to their own earlier level
PRIMING_CASES = [
    ("DE", {"D": 0, "IQ": 1}, "setup", "fall"),
    ("DE", {"D": 1, "IQ": 0}, "hold", "rise"),
    ("DE", {"D": 0, "IQ": 1}, "setup", "rise"),
    ("D", {"DE": 1}, "hold", "rise"),
]
GLITCH_CASES = [
    ("DE", {"D": 0, "IQ": 1}, "setup", "fall"),
    ("DE", {"D": 1, "IQ": 0}, "hold", "rise"),
]

# DE rising with D = 0 stores a 0 over a primed 1, on the scan cell's plain-deck timing
SETUP_SIDE = {"D": 0, "IQ": 1}
SIDE_MOVE = 1.0


def plain_deck(setup_ns):
    """Copies of the cell on one clock, primed to 1 through D with DE = 1, then D low and DE low until DE rises
    `setup_ns` (plus each offset) before the capturing edge, and a relaxed copy."""
    spec = cells.cell(CELL)
    corner = kit.corner(CORNER)
    vdd = corner.vdd
    lines = deck_head(f"{CELL} DE setup around {setup_ns * 1000:.2f} ps", corner, [spec])
    lines += [f"Vclk clk 0 {pwl(PRIME_EDGES, vdd, RAMP)}", f"Vd d 0 {pwl([(SIDE_MOVE, 0)], vdd, RAMP, initial=1)}"]
    leads = {"relaxed": RELAXED_LEAD}
    leads.update({f"at_{number}": setup_ns + offset / 1000.0 for number, offset in enumerate(OFFSETS_PS)})
    for name, lead in leads.items():
        enable = pwl([(SIDE_MOVE, 0), (CAPTURE_EDGE - lead, 1)], vdd, RAMP, initial=1)
        lines += [f"Vde_{name} de_{name} 0 {enable}",
                  instance(f"X{name}", spec, {"CLK": "clk", "D": "d", "DE": f"de_{name}", "Q": f"q_{name}"}),
                  f"Cload_{name} q_{name} 0 {LOAD}p"]
    lines.append(".end")
    analysis = f"tran {PLAIN_STEP}n {STOP}n 0 {PLAIN_STEP}n"
    return "\n".join(lines) + "\n", analysis, ["time", "v(clk)"] + [f"v(q_{name})" for name in leads]


# (D, DE) before each rising edge, after a preload of 1: every level of D, DE and the
# stored Q once
PRELOAD = (1, 1)
FUNCTION_CASES = [(0, 0), (1, 0), (1, 1), (0, 1), (1, 0), (0, 0), (0, 1), (1, 1)]


def stored_values():
    """Q before and after each case's edge."""
    values, stored = [], 1
    for data, enable in FUNCTION_CASES:
        after = data if enable else stored
        values.append((stored, after))
        stored = after
    return values


def function_deck():
    """Every case in one transient on both cells."""
    corner = kit.corner(CORNER)
    specs = [cells.cell(name) for name in ENABLE_CELLS]
    lines = deck_head(f"hold mux at {corner.vdd:.2f} V", corner, specs)
    lines += case_sources(("D", "DE"), [PRELOAD] + FUNCTION_CASES, corner.vdd)
    for spec in specs:
        nets = {"CLK": "clk", "D": "d", "DE": "de", "Q": output_net(spec.name)}
        lines += [instance(f"X{short(spec.name)}", spec, nets),
                  f"Cload_{short(spec.name)} {output_net(spec.name)} 0 {RESET_LOAD}p"]
    lines.append(".end")
    stop = (len(FUNCTION_CASES) + 1) * WINDOW
    return "\n".join(lines) + "\n", transient(stop), ["time"] + [f"v({output_net(name)})" for name in ENABLE_CELLS]


@pytest.fixture(scope="module")
def function_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hold_mux")
    with spice_worker.job_pool(1) as pool:
        yield pool.submit(spice_worker.device_job, str(folder), *function_deck()).result(timeout=JOB_SECONDS)


@pytest.mark.parametrize("number", range(len(FUNCTION_CASES)),
                         ids=[f"d{data}_de{enable}" for data, enable in FUNCTION_CASES])
@pytest.mark.parametrize("cell", ENABLE_CELLS, ids=[short(cell) for cell in ENABLE_CELLS])
def test_hold_mux_keeps_q_while_de_is_low(function_run, cell, number):
    vdd = kit.corner(CORNER).vdd
    time = function_run["time"] * 1e9
    start = (number + 1) * WINDOW
    output = function_run[f"v({output_net(cell)})"]
    before, after = stored_values()[number]
    measured = {"before": float(np.interp(start + 1.9, time, output)),
                "after": float(np.interp(start + 3.9, time, output))}
    wrong = {probe: round(value, 3) for probe, value in measured.items()
             if abs(value - {"before": before, "after": after}[probe] * vdd) > MARGIN * vdd}
    assert wrong == {}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("enable")
    with spice_worker.job_pool() as pool:
        search = pool.submit(spice_worker.side_search, str(folder / "search"), CELL, "DE", SETUP_SIDE, "setup",
                             "rise", SLEW, SLEW, LOAD)
        glitches = [pool.submit(spice_worker.side_search, str(folder / f"glitch_{number}"), CELL, pin, side, check,
                                edge, SLEW, SLEW, LOAD)
                    for number, (pin, side, check, edge) in enumerate(GLITCH_CASES)]
        primed = {level: pool.submit(spice_worker.primed_from_nodeset, str(folder / f"nodeset_{level}"), CELL,
                                     level, PRIMING_CASES, NODES) for level in (0, 1)}
        data_first = pool.submit(spice_worker.enable_hold_with_data_first, str(folder / "data_first"), CELL, SLEW,
                                 SLEW, 1, LOAD)
        found = search.result(timeout=300)
        plain = pool.submit(spice_worker.device_job, str(folder / "plain"), *plain_deck(found["pushout"]))
        yield {"search": found, "glitches": [job.result(timeout=300) for job in glitches],
               "data_first": data_first.result(timeout=300),
               "primed": {level: job.result(timeout=300) for level, job in primed.items()},
               "plain": plain.result(timeout=300)}


# side states and criteria
def test_de_decides_only_with_d_unequal_to_the_stored_q():
    spec = cells.cell(CELL)
    assert plan.side_states(spec, "DE") == [(("D", 0), ("IQ", 1)), (("D", 1), ("IQ", 0))]
    assert plan.side_states(spec, "D") == [(("DE", 1),)]
    for side in ({"D": 1, "IQ": 1}, {"D": 0, "IQ": 0}):
        with pytest.raises(plan.SideStateError, match="decides nothing"):
            plan.check_side_state(spec, "DE", side)
    with pytest.raises(plan.SideStateError, match="must set IQ"):
        plan.check_side_state(spec, "DE", {"D": 0})
    with pytest.raises(plan.SideStateError, match="no side pin IQ"):
        plan.check_side_state(spec, "D", {"DE": 1, "IQ": 0})


def test_only_de_falling_for_setup_and_rising_for_hold_keep_q():
    spec = cells.cell(CELL)
    kept = {(pin, check, edge) for pin in ("D", "DE") for side in plan.side_states(spec, pin)
            for check in ("setup", "hold") for edge in ("rise", "fall") if plan.keeps_q(spec, pin, side, check, edge)}
    assert kept == {("DE", "setup", "fall"), ("DE", "hold", "rise")}
    criteria = {record["pin"] + " " + record["timing_type"]: record["criteria"]
                for record in plan.required(spec, ("setup", "hold")) if "criteria" in record}
    assert criteria["DE setup_rising"] == {"rise_constraint": "pushout", "fall_constraint": "glitch"}
    assert criteria["DE hold_rising"] == {"rise_constraint": "glitch", "fall_constraint": "pushout"}
    assert criteria["D setup_rising"] == criteria["D hold_rising"] == {"rise_constraint": "pushout",
                                                                       "fall_constraint": "pushout"}


def test_priming_writes_q_through_d_with_de_high():
    spec = cells.cell(CELL)
    for pin, side, check, edge in PRIMING_CASES:
        options = plan.capture_options(spec, pin, side, check, edge)
        prime = dict(options["prime"])
        assert prime["DE"] == 1, (pin, side, check, edge)
        capture = Capture(check, edge, SLEW, SLEW, LOAD, 1.8, **options)
        assert prime["D"] * 1.8 == capture.primed


# the glitch rule on made-up runs
class FixedBench:
    """Answers every run with Q primed and the inputs at their ready levels, and Q's swing as given."""

    def __init__(self, capture, excursion):
        self.capture = capture
        self.excursion = excursion

    def run(self, stimulus):
        return {"q_start": self.capture.primed, "q_final": self.capture.primed, "clock_time": 2.0,
                "clock_to_q": None, "transition": None, "ready_levels": self.capture.ready_levels(),
                "q_excursion": self.excursion}


def glitch_capture():
    spec = cells.cell(CELL)
    return Capture("setup", "fall", SLEW, SLEW, LOAD, 1.8,
                   **plan.capture_options(spec, "DE", {"D": 0, "IQ": 1}, "setup", "fall"))


@pytest.mark.parametrize("excursion, kept", [(CAPTURE_TOLERANCE * 1.8 * 0.999, True),
                                             (CAPTURE_TOLERANCE * 1.8 * 1.001, False),
                                             (None, False)])
def test_a_glitch_just_past_a_tenth_of_vdd_fails_the_rule(excursion, kept):
    capture = glitch_capture()
    assert capture.keeps_q
    header = kit.read_header(kit.HEADER_LIBERTY, cells.cell(CELL).counterpart)
    search = ConstraintSearch(FixedBench(capture, excursion), capture, header, 10.0)
    assert search.evaluate(0.3).captured is kept


def test_a_capture_that_keeps_q_has_no_pushout():
    capture = glitch_capture()
    header = kit.read_header(kit.HEADER_LIBERTY, cells.cell(CELL).counterpart)
    search = ConstraintSearch(FixedBench(capture, 0.0), capture, header, 10.0)
    search.measure_relaxed()
    with pytest.raises(ValueError, match="no clock-to-Q to push out"):
        search.pushout()


# simulated
@pytest.mark.parametrize("number", range(len(GLITCH_CASES)))
def test_de_searches_that_keep_q_bracket_under_the_glitch_rule(runs, number):
    found = runs["glitches"][number]
    assert found["keeps_q"] and found["pushout"] is None
    failing = [offset for offset, kept in found["outcomes"] if not kept]
    passing = [offset for offset, kept in found["outcomes"] if kept]
    assert failing and passing
    assert max(failing) < found["pass_fail"] <= min(passing)
    assert min(passing) - max(failing) <= 0.00025


@pytest.mark.parametrize("number", range(len(PRIMING_CASES)))
def test_priming_reaches_one_state_from_either_nodeset(runs, number):
    vdd = kit.corner(CORNER).vdd
    low, high = (runs["primed"][level][number] for level in (0, 1))
    check_primed(low, high, ("CLK", "D", "DE"), vdd)

    # a DE search starts with D unequal to the stored Q
    pin, side, _, _ = PRIMING_CASES[number]
    if pin == "DE":
        assert abs(low["result"]["ready_levels"]["D"] - low["primed"]) > 0.99 * vdd


def test_de_setup_agrees_with_a_plain_deck(runs):
    """The plain deck's pushout point, interpolated between copies 1.5 ps apart, within 1 ps of the search."""
    setup = runs["search"]["pushout"]
    found, relaxed = plain_setup(runs["plain"], setup, runs["search"]["relaxed"])
    print(f"DE setup: search {setup * 1000:.2f} ps, plain deck {found * 1000:.2f} ps; relaxed clock-to-Q "
          f"{runs['search']['relaxed'] * 1000:.2f} ps and {relaxed * 1000:.2f} ps")
    assert found == pytest.approx(setup, abs=0.001)


# the written value of a table that keeps Q
def test_a_table_that_keeps_q_is_written_from_its_pass_fail_values():
    spec = cells.cell(CELL)
    settings = characterise.Settings(clock_slews=(0.01, 0.5), data_slews=(0.01, 0.5))
    side = (("D", 0), ("IQ", 1))
    table = plan.ConstraintTable("DE", "CLK", "setup", side)
    entries = {}
    for edge in ("rise", "fall"):
        glitch = edge == "fall"
        for row, clock_slew in enumerate(settings.clock_slews):
            entries[("tt_025C_1v80", "DE", "setup", side, edge, clock_slew)] = [
                {"data_slew": data_slew, "pass_fail": 0.1 + row + column, "errors": [],
                 "pushout": None if glitch else 0.2 + row + column, "glitch": glitch,
                 "runs": {"glitch": 9} if glitch else {"pass_fail": 7, "pushout": 5}}
                for column, data_slew in enumerate(settings.data_slews)]
    target = {"bracket_errors": [], "runs_per_entry": {}}
    written = characterise._constraint_group(spec, table, "pushout", settings, entries, "tt_025C_1v80", target)
    reported = characterise._constraint_group(spec, table, "pass_fail", settings, entries, "tt_025C_1v80", target)

    assert written["fall_constraint"] == reported["fall_constraint"] == [[0.1, 1.1], [1.1, 2.1]]
    assert written["rise_constraint"] == [[0.2, 1.2], [1.2, 2.2]]
    assert written["fall_constraint_criterion"] == reported["fall_constraint_criterion"] == "glitch"
    assert (written["rise_constraint_criterion"], reported["rise_constraint_criterion"]) == ("pushout", "pass_fail")

    # each entry's runs are counted once, under its own criterion
    assert target["runs_per_entry"] == {"pushout": [5] * 4, "pass_fail": [7] * 4, "glitch": [9] * 4}
    assert target["bracket_errors"] == []
    assert characterise.written_value(entries[("tt_025C_1v80", "DE", "setup", side, "fall", 0.01)][0]) == 0.1
    assert characterise.written_value(entries[("tt_025C_1v80", "DE", "setup", side, "rise", 0.01)][0]) == 0.2


# A listed miss stays in: it passes as an expected failure while its row stands on
# signoff/pending, and fails once it is met with the row still there.
PRIMING_ORDER_MISS = "brief:library:bistable__edff_1/tt_025C_1v80/DE/hold_rising/rise_constraint"


def test_de_hold_does_not_depend_on_the_order_of_priming(runs):
    """Our DE hold with rising DE (D = 1, a stored 0) against runs that set D while DE is still 1, within 1 ps."""
    ours = runs["glitches"][1]["pass_fail"]
    data_first = runs["data_first"]
    error = abs(ours - data_first)
    print(f"DE hold rising: {ours * 1000:.2f} ps primed together, {data_first * 1000:.2f} ps with D set first")
    rows = dict(pending.read(ROOT / "signoff" / "pending"))
    if error > 0.001:
        assert PRIMING_ORDER_MISS in rows, f"{error * 1e3:.2f} ps misses and {PRIMING_ORDER_MISS} is not listed"
        pytest.xfail(f"listed miss {PRIMING_ORDER_MISS}: {error * 1e3:.2f} ps against 1 ps")
    assert PRIMING_ORDER_MISS not in rows, f"{PRIMING_ORDER_MISS} is met ({error * 1e3:.2f} ps), so its row must go"
