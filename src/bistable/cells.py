"""The cells we characterise and the kit counterparts we check the method on."""

from dataclasses import dataclass, field
from pathlib import Path
import re

from bistable import kit

ROOT = Path(__file__).resolve().parents[2]


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class CellSpec:
    name: str
    netlist: Path
    counterpart: str
    kind: str = "dff"
    clock: str = "CLK"
    data: str = "D"
    output: str = "Q"
    area: float | None = None
    library: str = "bistable"
    reset: str = ""
    held_levels: dict = field(default_factory=dict)
    constraint_grid: str = "full"
    next_state: str = "D"
    select_pins: tuple = ()
    pin_types: dict = field(default_factory=dict)
    side_states: str = "all"
    extra_clock_slews: tuple = ()

    def cell_area(self):
        """Our own cells carry an estimate; a kit cell's area comes from the kit's LEF."""
        return self.area if self.area is not None else kit.lef_area(self.name)

    def data_inputs(self):
        """The pins whose level is stored: D, and the scan input of a scan cell."""
        return tuple(dict.fromkeys([self.data] + [pin for pin, kind in self.pin_types.items()
                                                  if kind in ("data", "scan_in")]))

    def ports(self):
        """Port names of the subcircuit, in order, read from the netlist."""
        if not self.netlist.exists():
            raise CellError(f"netlist {self.netlist} of {self.name} is missing")
        pattern = re.compile(rf"^\.subckt\s+{re.escape(self.name)}\s+(.*)$", re.IGNORECASE | re.MULTILINE)
        match = pattern.search(self.netlist.read_text())
        if not match:
            raise CellError(f"{self.netlist} has no .subckt {self.name}")
        return match.group(1).split()


# Areas are estimates in placement sites of the kit's unithd site (0.46 um by
# 2.72 um), since the cells have no layout: 16 sites for the 24-device flip-flop,
# one more for a doubled output stage, 4 more for the reset gates and 4 more for
# the scan or hold mux.
UNITHD_SITE_AREA = 0.46 * 2.72
RESET_LEVELS = {"RESET_B": 1}
SCAN = {"next_state": "(D&!SCE) | (SCD&SCE)", "select_pins": ("SCE",),
        "pin_types": {"D": "data", "SCD": "scan_in", "SCE": "scan_enable"}}

# The hold mux feeds the stored Q back when DE is low, so DE's side states hold D
# unequal to the stored Q, and the kit declares no nextstate_type for DE.
ENABLE = {"next_state": "(D&DE) | (IQ&!DE)", "select_pins": ("DE",), "pin_types": {"D": "data"}}

# The two side states of SCE cross between the 0.65 and 1.0 ns clock slews at 1.40 V,
# and the kink in their largest was looked up 3.3 ps high there, so the scan cells'
# clock axis gains the middle of that interval.
SCAN_CLOCK_SLEWS = (0.825,)


def _own(name, counterpart, sites, **options):
    return CellSpec(name=name, netlist=ROOT / "cells" / f"{name}.spice", counterpart=counterpart,
                    area=sites * UNITHD_SITE_AREA, **options)


CELLS = {
    "bistable__dff_1": _own("bistable__dff_1", "sky130_fd_sc_hd__dfxtp_1", 16),
    "bistable__dff_2": _own("bistable__dff_2", "sky130_fd_sc_hd__dfxtp_2", 17),
    "bistable__dffr_1": _own("bistable__dffr_1", "sky130_fd_sc_hd__dfrtp_1", 20, kind="dffr", reset="RESET_B",
                             held_levels=RESET_LEVELS),
    "bistable__dffr_2": _own("bistable__dffr_2", "sky130_fd_sc_hd__dfrtp_2", 21, kind="dffr", reset="RESET_B",
                             held_levels=RESET_LEVELS),
    "bistable__sdff_1": _own("bistable__sdff_1", "sky130_fd_sc_hd__sdfxtp_1", 20, kind="sdff",
                             extra_clock_slews=SCAN_CLOCK_SLEWS, **SCAN),
    "bistable__sdff_2": _own("bistable__sdff_2", "sky130_fd_sc_hd__sdfxtp_2", 21, kind="sdff",
                             extra_clock_slews=SCAN_CLOCK_SLEWS, **SCAN),
    "bistable__edff_1": _own("bistable__edff_1", "sky130_fd_sc_hd__edfxtp_1", 20, kind="edff", **ENABLE),
    # the kit has no edfxtp_2, so drive 2 takes its grids from dfxtp_2
    "bistable__edff_2": _own("bistable__edff_2", "sky130_fd_sc_hd__dfxtp_2", 21, kind="edff", **ENABLE),
}

# A kit cell is checked on the kit's three slews and, for its constraint tables, in
# the first side state only. Its netlist is the one that signoff extract writes, with
# sa and sb from the kit's layout (bistable stress annotate).
ANNOTATED = ROOT / "build" / "annotated"


def _kit(name, **options):
    return CellSpec(name=name, netlist=ANNOTATED / f"{name}.spice", counterpart=name,
                    library="reference", constraint_grid="kit", side_states="first", **options)


REFERENCE_CELLS = {
    "sky130_fd_sc_hd__dfxtp_1": _kit("sky130_fd_sc_hd__dfxtp_1"),
    "sky130_fd_sc_hd__dfrtp_1": _kit("sky130_fd_sc_hd__dfrtp_1", kind="dffr", reset="RESET_B",
                                     held_levels=RESET_LEVELS),
    "sky130_fd_sc_hd__sdfxtp_1": _kit("sky130_fd_sc_hd__sdfxtp_1", kind="sdff", **SCAN),
    "sky130_fd_sc_hd__edfxtp_1": _kit("sky130_fd_sc_hd__edfxtp_1", kind="edff", **ENABLE),
}


# The stress rule is derived from these layouts. edfxtp_1 came after the rule, so its
# layout is one the rule never saw, and the rule's check on it is a held-out one.
STRESS_RULE_CELLS = ("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__sdfxtp_1")


def cell(name):
    if name in CELLS:
        return CELLS[name]
    if name in REFERENCE_CELLS:
        return REFERENCE_CELLS[name]
    known = ", ".join(sorted(CELLS) + sorted(REFERENCE_CELLS))
    raise CellError(f"unknown cell {name!r}; known cells: {known}")
