"""Input capacitance of the committed sample library against plain decks that set the stored Q first."""

from pathlib import Path

import numpy as np
import pytest

import spice_worker
from bistable import cells, kit, pending
from bistable.liberty import read_library
from bistable.measure.bench import input_nets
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
STEP = 0.002
EDGES = ("rise", "fall")

# A listed miss stays in: it passes as an expected failure while its row stands on
# signoff/pending, and fails once it is met with the row still there.
LISTED_MISSES = {("bistable__edff_1", "tt_025C_1v80", "DE"): "brief:library:bistable__edff_1/tt_025C_1v80/DE/capacitance"}


def rest_level(spec, pin):
    """The method's state: every other input low, RESET_B high."""
    return 1 if pin == spec.reset else 0


def priming_level(spec, pin, stored):
    """Levels at the priming edge that write `stored` through D: DE high, SCE low, RESET_B high."""
    if pin == spec.data:
        return stored
    return {"DE": 1, "SCE": 0, "RESET_B": 1}.get(pin, 0)


def copies(spec):
    """(pin, edge, stored) of every copy; RESET_B rising starts in reset, which leaves only a stored 0."""
    return [(pin, edge, stored) for pin in input_nets(spec) for edge in EDGES for stored in (0, 1)
            if not (pin == spec.reset and edge == "rise" and stored == 1)]


def copy_name(pin, edge, stored):
    return f"{pin.lower()}_{edge}_{stored}"


def source_changes(spec, measured, edge, stored, pin):
    """(time, level) changes and the level at time zero of one input of one copy."""
    start = 0 if edge == "rise" else 1
    if pin == spec.clock:
        changes = [(PRIME_RISE, 1)]
        if pin != measured or edge == "rise":
            changes.append((PRIME_FALL, 0))
        if pin == measured:
            changes.append((MEASURED, 1 - start))
        return changes, 0
    level = start if pin == measured else rest_level(spec, pin)
    changes = [(REST, level)]
    if pin == measured:
        changes.append((MEASURED, 1 - start))
    return changes, priming_level(spec, pin, stored)


def capacitance_deck(cell_name, corner_name):
    spec = cells.cell(cell_name)
    corner = kit.corner(corner_name)
    lines = deck_head(f"{cell_name} input capacitance at {corner.vdd:.2f} V", corner, [spec])
    names = ["time"]
    for measured, edge, stored in copies(spec):
        name = copy_name(measured, edge, stored)
        nets = {pin: f"{pin.lower()}_{name}" for pin in input_nets(spec)}
        for pin, net in nets.items():
            changes, initial = source_changes(spec, measured, edge, stored, pin)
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


def direct(vectors, spec, corner_name, pin, edge):
    """Charge over swing of each stored Q, in pF; the stored Q is checked at the start of the window."""
    vdd = kit.corner(corner_name).vdd
    time = vectors["time"] * 1e9
    found = {}
    for measured, copy_edge, stored in copies(spec):
        if (measured, copy_edge) != (pin, edge):
            continue
        name = copy_name(measured, copy_edge, stored)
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
    listed = LISTED_MISSES.get((cell, corner_name, pin))
    rows = dict(pending.read(ROOT / "signoff" / "pending"))
    if misses and listed:
        assert listed in rows, f"{', '.join(misses)} miss and {listed} is not on signoff/pending"
        pytest.xfail(f"listed miss {listed}: {', '.join(misses)} against 5%")
    assert not misses, f"written capacitance misses the larger stored state by {', '.join(misses)}"
    assert listed is None or listed not in rows, f"{listed} is met, so its row must go"
