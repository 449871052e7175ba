"""Table plans: which arcs and constraint tables each kind of cell has, and in which side states."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from bistable import cells, logic
from bistable.measure.bench import input_nets

PLANS = ("product", "sample")
CHECKS = {"setup": "setup_rising", "hold": "hold_rising"}
EDGES = ("rise", "fall")
DELAY_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
SAMPLE_FILE = cells.ROOT / "cells" / "sample.toml"
STORED = "IQ"


class PlanError(ValueError):
    pass


class SideStateError(PlanError):
    """A side state in which the constrained pin cannot change what the cell stores."""


@dataclass(frozen=True)
class DelayArc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    edges: tuple

    def tables(self):
        return [name for edge in EDGES if edge in self.edges for name in DELAY_TABLES[edge]]

    def record(self):
        return {"pin": self.pin, "related_pin": self.related_pin, "timing_type": self.timing_type,
                "tables": self.tables()}


@dataclass(frozen=True)
class ConstraintTable:
    pin: str
    related_pin: str
    check: str
    side: tuple

    @property
    def timing_type(self):
        return CHECKS[self.check]


def state_label(side):
    """A side state as text, such as SCD=0 SCE=0."""
    return " ".join(f"{pin}={level}" for pin, level in sorted(dict(side).items())) or "no side pins"


def side_pins(spec, pin):
    """The inputs other than the clock and `pin`, which a side state sets."""
    return [name for name in input_nets(spec) if name not in (spec.clock, pin)]


def stores(spec):
    """Whether the next state reads the stored value, as a hold mux does."""
    return STORED in logic.Function(spec.next_state).pins


def next_q(spec, levels):
    """The value the next clock edge stores, or 0 while the clear holds the cell."""
    if spec.reset and levels[spec.reset] == 0:
        return 0
    function = logic.Function(spec.next_state)
    if STORED in function.pins and STORED not in levels:
        either = {function({**levels, STORED: stored}) for stored in (0, 1)}
        if len(either) > 1:
            raise SideStateError(f"with {state_label(levels)}, {spec.name} stores what it held, so IQ must be given")
        return either.pop()
    return function(levels)


def decides(spec, pin, side):
    """Whether `pin` changes what the cell stores when the other inputs (and IQ, where it counts) hold `side`."""
    levels = dict(side)
    return next_q(spec, {**levels, pin: 0}) != next_q(spec, {**levels, pin: 1})


def sense(spec, pin, side):
    """positive when the stored value follows `pin`, negative when it follows its inverse."""
    return "positive" if next_q(spec, {**dict(side), pin: 1}) == 1 else "negative"


def _without_stored(spec, pin, levels):
    """The levels without IQ when the capture of `pin` comes out the same for either stored value."""
    if STORED not in levels:
        return levels
    flipped = {**levels, STORED: 1 - levels[STORED]}
    if all(next_q(spec, {**levels, pin: level}) == next_q(spec, {**flipped, pin: level}) for level in (0, 1)):
        return {name: level for name, level in levels.items() if name != STORED}
    return levels


def side_states(spec, pin, every=False):
    """Every state of the other inputs in which `pin` decides Q, held pins at their level.

    Where the next state reads the stored value, IQ is part of a state in which it counts
    (DE of the enable cell decides Q only with D unequal to it). A kit cell's constraint
    tables of a data pin take the first such state only, unless `every` is asked for. Its
    select pin keeps every state, because the kit's own SCE tables lie by the larger of
    its two states.
    """
    free = [name for name in side_pins(spec, pin) if name not in spec.held_levels]
    free += [STORED] if stores(spec) else []
    states = []
    for number in range(2 ** len(free)):
        levels = {name: (number >> (len(free) - 1 - place)) & 1 for place, name in enumerate(free)}
        levels = {**levels, **spec.held_levels}
        if decides(spec, pin, levels):
            side = tuple(sorted(_without_stored(spec, pin, levels).items()))
            if side not in states:
                states.append(side)
    if not states:
        raise SideStateError(f"{pin} of {spec.name} decides Q in no side state")
    if spec.side_states == "first" and not every and pin not in spec.select_pins:
        return states[:1]
    return states


def side_state(spec, pin=None):
    """The only side state of `pin` (the data pin by default); a cell with several has to name one."""
    states = side_states(spec, pin or spec.data)
    if len(states) != 1:
        raise SideStateError(f"{spec.name} {pin or spec.data} has {len(states)} side states, so one must be named")
    return states[0]


def check_side_state(spec, pin, side):
    """Refuse a side state that leaves a pin unset, names an unknown one, or lets `pin` decide nothing."""
    side = dict(side)
    if pin not in input_nets(spec) or pin == spec.clock:
        raise SideStateError(f"{spec.name} has no data input {pin}")
    if pin in spec.held_levels:
        raise SideStateError(f"{pin} is held at {spec.held_levels[pin]} in every side state of {spec.name}")
    expected = side_pins(spec, pin)
    stored = stores(spec) and any(STORED in dict(state) for state in side_states(spec, pin, every=True))
    unknown = sorted(set(side) - set(expected) - ({STORED} if stored else set()))
    if unknown:
        raise SideStateError(f"{spec.name} has no side pin {unknown[0]}; the side pins of {pin} are "
                             f"{', '.join(expected + ([STORED] if stored else [])) or 'none'}")
    missing = [name for name in expected + ([STORED] if stored else []) if name not in side]
    if missing:
        raise SideStateError(f"a search of {spec.name} {pin} must set {missing[0]}")
    for name, level in side.items():
        if level not in (0, 1) or isinstance(level, bool):
            raise SideStateError(f"{name} = {level!r} is not a logic level")
    if spec.reset and side[spec.reset] == 0:
        raise SideStateError(f"{spec.reset} = 0 holds {spec.name} in reset, a side state in which {pin} "
                             "decides nothing")
    if not decides(spec, pin, side):
        raise SideStateError(f"{pin} of {spec.name} decides nothing with {state_label(side)}: Q would be "
                             f"{next_q(spec, {**side, pin: 0})} either way")
    return tuple(sorted(side.items()))


def prime_levels(spec, pin, side, earlier, primed):
    """Input levels at the priming edge, which writes `primed` through the input the state selects.

    The state before the capture (`side`, and `pin` at its earlier level) is kept when it
    already stores `primed`. Otherwise the fewest inputs are changed, a data input before a
    select pin and the constrained pin first, never a held pin. Q before the priming edge
    is unknown, so the levels must write `primed` whatever it held: the enable cell is
    primed through D with DE = 1.
    """
    levels = {name: level for name, level in dict(side).items() if name != STORED}
    levels[pin] = earlier
    changeable = [name for name in [pin] + sorted(set(side_pins(spec, pin)) - {pin})
                  if name not in spec.held_levels]

    def writes(candidate):
        return all(next_q(spec, {**candidate, STORED: stored}) == primed for stored in (0, 1))

    choices = []
    for number in range(2 ** len(changeable)):
        changed = [name for place, name in enumerate(changeable) if number >> place & 1]
        selects = sum(name in spec.select_pins for name in changed)
        choices.append((len(changed), selects, [changeable.index(name) for name in changed], changed))
    for _, _, _, changed in sorted(choices):
        candidate = {**levels, **{name: 1 - levels[name] for name in changed}}
        if writes(candidate):
            return tuple(sorted(candidate.items()))
    raise SideStateError(f"no inputs of {spec.name} write Q = {primed} from {state_label(levels)}")


def capacitance_states(spec, pin, edge):
    """The rest levels of the inputs while `pin` is measured, and each stored Q the cell can hold there with
    the levels of the priming edge that write it.

    Every other input rests low and a held pin at its level, CLK too unless it is measured.
    A measured pin whose earlier level clears the cell (RESET_B rising) leaves a stored 0 only.
    """
    rest = {name: spec.held_levels.get(name, 0) for name in input_nets(spec) if name != spec.clock}
    earlier = 0 if edge == "rise" else 1
    cleared = pin == spec.reset and earlier == 0
    side = {name: level for name, level in rest.items() if name != spec.data}
    states = [(stored, dict(prime_levels(spec, spec.data, side, rest[spec.data], stored)))
              for stored in ((0,) if cleared else (0, 1))]
    return rest, states


def _expected(direction, check, data_edge):
    """Q after a capture: what the new level selects for setup, the old one for hold."""
    final = 1 if data_edge == "rise" else 0
    level = final if check == "setup" else 1 - final
    return level if direction == "positive" else 1 - level


def capture_options(spec, pin, side, check, data_edge):
    """Pin, side state, sense, priming levels and stored value of one capture of `pin`.

    A state with IQ fixes the Q held before the capture. Without it the capture is primed
    to the opposite of what it must store, so every capture has a Q edge.
    """
    side = check_side_state(spec, pin, side)
    direction = sense(spec, pin, side)
    expected = _expected(direction, check, data_edge)
    stored = dict(side).get(STORED)
    primed = 1 - expected if stored is None else stored
    earlier = 0 if data_edge == "rise" else 1
    return {"pin": pin, "side": tuple((name, value) for name, value in side if name != STORED),
            "sense": direction, "prime": prime_levels(spec, pin, side, earlier, primed), "stored": stored}


def keeps_q(spec, pin, side, check, data_edge):
    """Whether a capture passes by keeping the stored Q, so it has no Q edge to push out."""
    side = check_side_state(spec, pin, side)
    stored = dict(side).get(STORED)
    return stored is not None and _expected(sense(spec, pin, side), check, data_edge) == stored


def constrained_pins(spec):
    """Inputs with setup and hold tables: every input but the clock and the held ones."""
    return [name for name in input_nets(spec) if name != spec.clock and name not in spec.held_levels]


def delay_states(spec):
    """(pin, side state) pairs in which clock-to-Q is measured: each data input in each state where it decides.

    Every state counts, for a kit cell too, because the written delay must be the slowest.
    """
    pins = [name for name in constrained_pins(spec) if name not in spec.select_pins]
    return [(pin, side) for pin in pins for side in side_states(spec, pin, every=True)]


def delay_arcs(spec):
    arcs = [DelayArc(spec.output, spec.clock, "rising_edge", "non_unate", EDGES)]
    if spec.reset:
        arcs.append(DelayArc(spec.output, spec.reset, "clear", "positive_unate", ("fall",)))
    return arcs


def constraint_tables(spec, checks=tuple(CHECKS)):
    """One table a constrained pin, check and side state; the written table is the largest over the states."""
    return [ConstraintTable(pin, spec.clock, check, side) for pin in constrained_pins(spec)
            for check in CHECKS if check in checks for side in side_states(spec, pin)]


def written_tables(spec, checks=tuple(CHECKS)):
    """The written (pin, check) pairs with their side states, in plan order."""
    found = {}
    for table in constraint_tables(spec, checks):
        found.setdefault((table.pin, table.check), []).append(table.side)
    return found


def largest(values_by_state):
    """Entry by entry, the largest value over the side states and the state that set it.

    `values_by_state` maps a state label to a table (rows of values, None for a failed
    table). A failed state fails the whole table, since its entries could be the largest.
    """
    if not values_by_state:
        raise PlanError("no side state to take the largest value of")
    tables = list(values_by_state.items())
    if any(table is None for _, table in tables):
        return None, None
    shape = [len(row) for row in tables[0][1]]
    for label, table in tables:
        if [len(row) for row in table] != shape:
            raise PlanError(f"the table of side state {label} has another shape")
    values, states = [], []
    for row_number, row in enumerate(tables[0][1]):
        value_row, state_row = [], []
        for column in range(len(row)):
            label, value = max(((label, table[row_number][column]) for label, table in tables),
                               key=lambda pair: pair[1])
            value_row.append(value)
            state_row.append(label)
        values.append(value_row)
        states.append(state_row)
    return values, states


def required(spec, checks):
    """Every table a result of these checks must hold, as the writer requires them."""
    records = [arc.record() for arc in delay_arcs(spec)]
    for (pin, check), sides in written_tables(spec, checks).items():
        criteria = {f"{edge}_constraint": "glitch" if keeps_q(spec, pin, sides[0], check, edge) else "pushout"
                    for edge in EDGES}
        records.append({"pin": pin, "related_pin": spec.clock, "timing_type": CHECKS[check],
                        "tables": ["rise_constraint", "fall_constraint"], "side_states": [dict(side) for side in sides],
                        "criteria": criteria})
    return records


def sample(path=SAMPLE_FILE):
    """The CI sample, run at both corners: {cell: {"constraints": bool, "golden": path or None}}."""
    try:
        entries = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise PlanError(f"cannot read the CI sample {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise PlanError(f"{path} is not TOML: {error}") from None
    found = {}
    for name, entry in entries.items():
        cells.cell(name)
        if not isinstance(entry, dict) or set(entry) - {"constraints", "golden"}:
            raise PlanError(f"{path} [{name}] takes constraints and golden only")
        constraints, golden = entry.get("constraints"), entry.get("golden")
        if not isinstance(constraints, bool):
            raise PlanError(f"{path} [{name}] needs constraints = true or false")
        if not constraints and not isinstance(golden, str):
            raise PlanError(f"{path} [{name}] has no constraint tables, so it needs a golden file")
        found[name] = {"constraints": constraints, "golden": golden}
    if not found:
        raise PlanError(f"{path} lists no cell")
    return found


def planned_checks(spec, plan, path=SAMPLE_FILE):
    """The constraint checks a plan measures for a cell: both in the product, the sample's own choice in CI."""
    if plan not in PLANS:
        raise PlanError(f"unknown plan {plan!r}; plans are {', '.join(PLANS)}")
    if plan == "product":
        return tuple(CHECKS)
    entries = sample(path)
    if spec.name not in entries:
        raise PlanError(f"{spec.name} is not in the CI sample {path}; sample cells: {', '.join(entries)}")
    return tuple(CHECKS) if entries[spec.name]["constraints"] else ()


def main(argv):
    """Lists of the CI sample for the Makefile: its cells, those with constraint tables, its golden files."""
    entries = sample()
    if argv == ["cells"]:
        print(" ".join(entries))
    elif argv == ["constrained"]:
        print(" ".join(name for name, entry in entries.items() if entry["constraints"]))
    elif argv == ["golden"]:
        print(" ".join(f"{name}={entry['golden']}" for name, entry in entries.items() if entry["golden"]))
    else:
        raise SystemExit("usage: python -m bistable.plan cells|constrained|golden")


if __name__ == "__main__":
    import sys

    main(sys.argv[1:])
