"""Table plans: which arcs and constraint tables each kind of cell has, and in which side states."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from bistable import cells
from bistable.measure.bench import input_nets

PLANS = ("product", "sample")
CHECKS = {"setup": "setup_rising", "hold": "hold_rising"}
EDGES = ("rise", "fall")
DELAY_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
SAMPLE_FILE = cells.ROOT / "cells" / "sample.toml"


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

    def record(self):
        return {"pin": self.pin, "related_pin": self.related_pin, "timing_type": self.timing_type,
                "tables": ["rise_constraint", "fall_constraint"], "side": dict(self.side)}


def side_state(spec):
    """The levels of the side pins under which the data pin decides Q (RESET_B = 1)."""
    return tuple(sorted(spec.side_pins.items()))


def check_side_state(spec, pin, side):
    """Refuse a side state that leaves a pin unset, names an unknown one, or lets `pin` decide nothing."""
    side = dict(side)
    if pin not in input_nets(spec):
        raise SideStateError(f"{spec.name} has no input {pin}")
    unknown = sorted(set(side) - set(spec.side_pins))
    if unknown:
        raise SideStateError(f"{spec.name} has no side pin {unknown[0]}; its side pins are "
                             f"{', '.join(sorted(spec.side_pins)) or 'none'}")
    missing = sorted(set(spec.side_pins) - set(side))
    if missing:
        raise SideStateError(f"a search of {spec.name} {pin} must set {missing[0]}")
    for name, level in side.items():
        if level not in (0, 1):
            raise SideStateError(f"{name} = {level!r} is not a logic level")
    if spec.reset and side[spec.reset] == 0:
        raise SideStateError(f"{spec.reset} = 0 holds {spec.name} in reset, a side state in which {pin} "
                             "decides nothing")
    return tuple(sorted(side.items()))


def delay_arcs(spec):
    arcs = [DelayArc(spec.output, spec.clock, "rising_edge", "non_unate", EDGES)]
    if spec.reset:
        arcs.append(DelayArc(spec.output, spec.reset, "clear", "positive_unate", ("fall",)))
    return arcs


def constraint_tables(spec, checks=tuple(CHECKS)):
    side = side_state(spec)
    return [ConstraintTable(spec.data, spec.clock, check, side) for check in CHECKS if check in checks]


def required(spec, checks):
    """Every table a result of these checks must hold, as the writer requires them."""
    return ([arc.record() for arc in delay_arcs(spec)]
            + [table.record() for table in constraint_tables(spec, checks)])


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
