"""Input capacitance of the committed sample library against plain decks that set the stored Q first."""

from pathlib import Path

import numpy as np
import pytest

import spice_worker
from bistable import cells, characterise, kit, pending, plan
from bistable.liberty import read_library
from bistable.measure import layout
from bistable.measure.bench import input_nets
from bistable.measure.clock_to_q import CapacitanceError, pin_capacitance
from test_reset import JOB_SECONDS, deck_head, instance, pwl

ROOT = Path(__file__).resolve().parents[1]
SAMPLE_CELLS = ["bistable__dff_1", "bistable__dffr_1", "bistable__sdff_1", "bistable__edff_1"]
CORNERS = ["tt_025C_1v80", "tt_025C_1v40"]
BOUND = 0.05

# deck timing, ns: a priming clock edge with the stored value on D and the hold mux
# open, the inputs to rest while CLK is still high, then one ramp on the measured pin
PRIME_RISE = 2.0
REST = 4.0
PRIME_FALL = 6.0
MEASURED = 9.0
WINDOW = (8.8, 10.2)
STOP = 10.5
FAST = 0.02
RAMP = 0.1224745 / 0.6
LOAD = 0.005
STEP = 0.005
EDGES = ("rise", "fall")


def rest_level(spec, pin):
    """The method's state: every other input low, RESET_B high."""
    return 1 if pin == spec.reset else 0


def priming_level(spec, pin, stored):
    """Levels at the priming edge that write `stored` through D: DE high, SCE low, RESET_B high."""
    if pin == spec.data:
        return stored
    return {"DE": 1, "SCE": 0, "RESET_B": 1}.get(pin, 0)


# States outside the method's, in which a data pin's branch is selected or a select
# pin moves the mux output: the other inputs' levels that differ from rest
SELECTED_STATES = {
    "bistable__sdff_1": {"SCD": [{"SCE": 1}], "SCE": [{"D": 1}, {"SCD": 1}]},
    "bistable__edff_1": {"D": [{"DE": 1}], "DE": [{"D": 1}]},
}


def copies(spec):
    """(pin, edge, stored, state) of every copy, state () being the method's; RESET_B rising starts in reset,
    which leaves only a stored 0."""
    states = {pin: [()] + [tuple(sorted(state.items())) for state in selected]
              for pin, selected in SELECTED_STATES.get(spec.name, {}).items()}
    return [(pin, edge, stored, state) for pin in input_nets(spec) for state in states.get(pin, [()])
            for edge in EDGES for stored in (0, 1)
            if not (pin == spec.reset and edge == "rise" and stored == 1)]


def copy_name(pin, edge, stored, state):
    return "_".join([pin.lower(), edge, str(stored)] + [f"{name.lower()}{level}" for name, level in state])


def source_changes(spec, measured, edge, stored, state, pin):
    """(time, level) changes and the level at time zero of one input of one copy."""
    start = 0 if edge == "rise" else 1
    if pin == spec.clock:
        changes = [(PRIME_RISE, 1)]
        if pin != measured or edge == "rise":
            changes.append((PRIME_FALL, 0))
        if pin == measured:
            changes.append((MEASURED, 1 - start))
        return changes, 0
    level = start if pin == measured else dict(state).get(pin, rest_level(spec, pin))
    changes = [(REST, level)]
    if pin == measured:
        changes.append((MEASURED, 1 - start))
    return changes, priming_level(spec, pin, stored)


def capacitance_deck(cell_name, corner_name):
    spec = cells.cell(cell_name)
    corner = kit.corner(corner_name)
    lines = deck_head(f"{cell_name} input capacitance at {corner.vdd:.2f} V", corner, [spec])
    names = ["time"]
    for measured, edge, stored, state in copies(spec):
        name = copy_name(measured, edge, stored, state)
        nets = {pin: f"{pin.lower()}_{name}" for pin in input_nets(spec)}
        for pin, net in nets.items():
            changes, initial = source_changes(spec, measured, edge, stored, state, pin)
            ramp = RAMP if pin == measured else FAST
            lines.append(f"V{net} {net} 0 {pwl(changes, corner.vdd, ramp, initial=initial)}")
        lines += [instance(f"X{name}", spec, {**nets, spec.output: f"q_{name}"}), f"C{name} q_{name} 0 {LOAD}p"]
        names += [f"v(q_{name})", f"v{nets[measured]}#branch"]
    lines.append(".end")
    return "\n".join(lines) + "\n", f"tran {STEP}n {STOP}n 0 {STEP}n", names


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("capacitance")
    with spice_worker.job_pool(4) as pool:
        jobs = {(cell, corner): pool.submit(spice_worker.device_job, str(folder / f"{cell}-{corner}"),
                                            *capacitance_deck(cell, corner))
                for cell in SAMPLE_CELLS for corner in CORNERS}
        yield {key: job.result(timeout=JOB_SECONDS) for key, job in jobs.items()}


def direct(vectors, spec, corner_name, pin, edge, state=()):
    """Charge over swing of each stored Q, in pF; the stored Q is checked at the start of the window."""
    vdd = kit.corner(corner_name).vdd
    time = vectors["time"] * 1e9
    found = {}
    for measured, copy_edge, stored, copy_state in copies(spec):
        if (measured, copy_edge, copy_state) != (pin, edge, state):
            continue
        name = copy_name(measured, copy_edge, stored, state)
        output = float(np.interp(WINDOW[0], time, vectors[f"v(q_{name})"]))
        assert abs(output - stored * vdd) < 0.01 * vdd, f"{name}: Q at {output:.3f} V, not stored {stored}"
        inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
        current = vectors[f"v{pin.lower()}_{name}#branch"][inside]
        found[stored] = abs(float(np.trapezoid(current, time[inside] * 1e-9))) / vdd * 1e12
    return found


def written(corner_name, cell_name, pin):
    library = read_library(ROOT / "liberty" / f"bistable__{corner_name}.lib")
    group = library.group("cell", cell_name).group("pin", pin)
    return {edge: float(group.attributes[f"{edge}_capacitance"]) for edge in EDGES}


CASES = [(cell, corner, pin) for cell in SAMPLE_CELLS for corner in CORNERS for pin in input_nets(cells.cell(cell))]


@pytest.mark.parametrize("cell, corner_name, pin", CASES, ids=[f"{cell}-{corner}-{pin}" for cell, corner, pin in CASES])
def test_written_capacitance_is_the_larger_stored_state(runs, cell, corner_name, pin):
    """Each edge's written capacitance within 5% of the larger of the two stored values' direct runs."""
    spec = cells.cell(cell)
    values = written(corner_name, cell, pin)
    misses = []
    for edge in EDGES:
        found = direct(runs[(cell, corner_name)], spec, corner_name, pin, edge)
        largest = max(found.values())
        error = abs(values[edge] - largest) / largest
        print(f"{cell} {corner_name} {pin} {edge}: written {values[edge] * 1e3:.3f} fF, stored "
              + ", ".join(f"{stored} {value * 1e3:.3f} fF" for stored, value in sorted(found.items())))
        if error > BOUND:
            misses.append(f"{edge} {error:.1%}")
    assert not misses, f"written capacitance misses the larger stored state by {', '.join(misses)}"


SELECTED_CASES = [(cell, corner, pin) for cell, pins in SELECTED_STATES.items() for corner in CORNERS for pin in pins]

# A listed miss stays in: it passes as an expected failure while its row stands on
# signoff/pending, fails when it grows past the row's figure, and fails once it is met
# with the row still there.
SELECTED_MISS = "review:capacitance:selected_states"
SELECTED_MISS_FIGURE = 0.191


def selected_misses(runs, cell, corner_name, pin):
    """Each edge and selected state whose written capacitance is more than 5% under its largest stored value."""
    spec = cells.cell(cell)
    values = written(corner_name, cell, pin)
    misses = []
    for edge in EDGES:
        for state in SELECTED_STATES[cell][pin]:
            found = direct(runs[(cell, corner_name)], spec, corner_name, pin, edge, tuple(sorted(state.items())))
            under = 1 - values[edge] / max(found.values())
            print(f"{cell} {corner_name} {pin} {edge} with {state}: written {values[edge] * 1e3:.3f} fF, stored "
                  + ", ".join(f"{stored} {value * 1e3:.3f} fF" for stored, value in sorted(found.items())))
            assert round(under, 3) <= SELECTED_MISS_FIGURE, \
                f"{edge} with {state}: {under:.1%} under, past the {SELECTED_MISS_FIGURE:.1%} that {SELECTED_MISS} states"
            if under > BOUND:
                misses.append(f"{edge} with {state} {under:.1%} under")
    return misses


@pytest.mark.parametrize("cell, corner_name, pin", SELECTED_CASES,
                         ids=[f"{cell}-{corner}-{pin}" for cell, corner, pin in SELECTED_CASES])
def test_written_capacitance_covers_the_selected_states(runs, cell, corner_name, pin):
    """Each edge's written capacitance no more than 5% under the largest in the states in which the pin's branch
    is selected or the pin moves the mux output."""
    misses = selected_misses(runs, cell, corner_name, pin)
    if misses:
        assert SELECTED_MISS in dict(pending.read(ROOT / "signoff" / "pending")), \
            f"{', '.join(misses)} miss and {SELECTED_MISS} is not on signoff/pending"
        pytest.xfail(f"listed miss {SELECTED_MISS}: {', '.join(misses)} against 5%")


def test_the_selected_states_row_goes_once_every_case_is_met(runs):
    met = not any(selected_misses(runs, *case) for case in SELECTED_CASES)
    assert not (met and SELECTED_MISS in dict(pending.read(ROOT / "signoff" / "pending"))), \
        f"every selected state is met, so {SELECTED_MISS} must go"


# stored states and priming
@pytest.mark.parametrize("cell, pin, edge, rest, states", [
    ("bistable__dff_1", "D", "rise", {"D": 0}, [(0, {"D": 0}), (1, {"D": 1})]),
    ("bistable__dffr_1", "RESET_B", "rise", {"D": 0, "RESET_B": 1}, [(0, {"D": 0, "RESET_B": 1})]),
    ("bistable__dffr_1", "RESET_B", "fall", {"D": 0, "RESET_B": 1},
     [(0, {"D": 0, "RESET_B": 1}), (1, {"D": 1, "RESET_B": 1})]),
    ("bistable__sdff_1", "SCE", "fall", {"D": 0, "SCD": 0, "SCE": 0},
     [(0, {"D": 0, "SCD": 0, "SCE": 0}), (1, {"D": 1, "SCD": 0, "SCE": 0})]),
    ("bistable__edff_1", "DE", "rise", {"D": 0, "DE": 0}, [(0, {"D": 0, "DE": 1}), (1, {"D": 1, "DE": 1})]),
    ("bistable__edff_1", "CLK", "fall", {"D": 0, "DE": 0}, [(0, {"D": 0, "DE": 1}), (1, {"D": 1, "DE": 1})]),
])
def test_each_stored_value_is_written_whatever_q_held(cell, pin, edge, rest, states):
    spec = cells.cell(cell)
    found_rest, found_states = plan.capacitance_states(spec, pin, edge)
    assert (found_rest, found_states) == (rest, states)
    for stored, prime in found_states:
        assert {plan.next_q(spec, {**prime, plan.STORED: held}) for held in (0, 1)} == {stored}


@pytest.mark.parametrize("values, stored", [({0: 3.52, 1: 2.40}, 0), ({0: 2.40, 1: 3.52}, 1), ({0: 2.4, 1: 2.4}, 0),
                                            ({0: 2.9}, 0)])
def test_the_larger_stored_value_is_taken_in_either_order(values, stored):
    assert characterise.larger_stored(values) == stored


def test_the_written_edge_is_the_larger_and_names_its_stored_value():
    spec = cells.cell("bistable__edff_1")
    found = {("rise", 0): {"value": 0.00352, "errors": []}, ("rise", 1): {"value": 0.00240, "errors": []},
             ("fall", 0): {"value": 0.00247, "errors": []}, ("fall", 1): {"value": 0.00352, "errors": []}}
    target = {"pins": {"DE": {"capacitance": {}}}, "errors": []}
    characterise._capacitance(characterise.capacitance_task(spec, CORNERS[0], "DE"), found, target)
    assert target["pins"]["DE"] == {"capacitance": {"rise": 0.00352, "fall": 0.00352},
                                    "capacitance_stored": {"rise": 0, "fall": 1}}
    assert target["errors"] == []


@pytest.mark.parametrize("failed", [("rise", 0), ("rise", 1)])
def test_a_failed_or_missing_stored_value_fails_its_edge(failed):
    spec = cells.cell("bistable__edff_1")
    found = {(edge, stored): {"value": 0.003, "errors": []} for edge in EDGES for stored in (0, 1)}
    found[failed] = {"value": None, "errors": ["not primed"]}
    target = {"pins": {"DE": {"capacitance": {}}}, "errors": []}
    characterise._capacitance(characterise.capacitance_task(spec, CORNERS[0], "DE"), found, target)
    assert target["pins"]["DE"]["capacitance"] == {"fall": 0.003}
    assert [(error["edge"], error["stored"], error["reason"]) for error in target["errors"]] == [
        ("rise", failed[1], "not primed")]

    del found[failed]
    target = {"pins": {"DE": {"capacitance": {}}}, "errors": []}
    characterise._capacitance(characterise.capacitance_task(spec, CORNERS[0], "DE"), found, target)
    assert "rise" not in target["pins"]["DE"]["capacitance"]
    assert target["errors"][0]["reason"] == "not measured"


def test_the_stimulus_holds_every_input_at_its_level_through_the_ready_time():
    spec = cells.cell("bistable__edff_1")
    header = kit.read_header(kit.HEADER_LIBERTY, spec.counterpart)
    vdd = kit.corner(CORNERS[0]).vdd
    for pin, edge in [("CLK", "rise"), ("CLK", "fall"), ("DE", "rise"), ("D", "fall")]:
        rest, states = plan.capacitance_states(spec, pin, edge)
        stimulus = layout.capacitance_stimulus(pin, edge, 1, states[1][1], rest, 0.1224745, vdd, header)
        settings = dict(stimulus.measure)
        levels = dict(settings["levels"])
        earlier = 0.0 if edge == "rise" else vdd
        assert levels == {**{name: level * vdd for name, level in rest.items()}, "CLK": 0.0, pin: earlier}
        for name, points in stimulus.waves:
            times = [time for time, _ in points]
            assert all(later > before for before, later in zip(times, times[1:]))
            assert np.interp(settings["ready"], times, [level for _, level in points]) == levels[name]
            assert name == pin or all(level == levels[name] for time, level in points if time >= settings["ready"])
        assert dict(stimulus.waves)[pin][-1][1] == vdd - earlier
        assert settings["start"] == settings["ready"] < dict(stimulus.waves)[pin][-2][0]
        assert settings["primed"] == vdd


class ChargeBench:
    """Answers a capacitance run with the levels it was asked for, Q off by `q_error` and `pin_error` on DE."""

    def __init__(self, q_error=0.0, pin_error=0.0, levels=True):
        self.spec = cells.cell("bistable__edff_1")
        self.errors = (q_error, pin_error, levels)

    def run(self, stimulus):
        q_error, pin_error, levels = self.errors
        settings = dict(stimulus.measure)
        found = {name: level + (pin_error if name == "DE" else 0.0) for name, level in settings["levels"]}
        result = {"charge": -3.52e-15 * stimulus.vdd, "q_start": settings["primed"] + q_error}
        if levels:
            result["ready_levels"] = found
        return result


@pytest.mark.parametrize("q_error, pin_error, levels, passes", [
    (0.0, 0.0, True, True),
    (0.0099 * 1.8, 0.0, True, True), (0.0101 * 1.8, 0.0, True, False), (-0.0101 * 1.8, 0.0, True, False),
    (0.0, 0.0099 * 1.8, True, True), (0.0, 0.0101 * 1.8, True, False),
    (0.0, 0.0, False, False),
])
def test_a_run_not_in_its_stored_state_fails(q_error, pin_error, levels, passes):
    spec = cells.cell("bistable__edff_1")
    header = kit.read_header(kit.HEADER_LIBERTY, spec.counterpart)
    rest, states = plan.capacitance_states(spec, "DE", "rise")
    arguments = (ChargeBench(q_error, pin_error, levels), header, "DE", "rise", 1, states[1][1], rest, 1.8, 0.1224745)
    if passes:
        assert pin_capacitance(*arguments) == pytest.approx(0.00352, rel=1e-9)
    else:
        with pytest.raises(CapacitanceError, match="with a stored 1 was not primed"):
            pin_capacitance(*arguments)
