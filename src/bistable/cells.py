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
    side_pins: dict = field(default_factory=dict)
    constraint_grid: str = "full"

    def cell_area(self):
        """Our own cells carry an estimate; a kit cell's area comes from the kit's LEF."""
        return self.area if self.area is not None else kit.lef_area(self.name)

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
# one more for a doubled output stage, and 4 more for the reset gates.
UNITHD_SITE_AREA = 0.46 * 2.72
RESET_LEVELS = {"RESET_B": 1}


def _own(name, counterpart, sites, **options):
    return CellSpec(name=name, netlist=ROOT / "cells" / f"{name}.spice", counterpart=counterpart,
                    area=sites * UNITHD_SITE_AREA, **options)


CELLS = {
    "bistable__dff_1": _own("bistable__dff_1", "sky130_fd_sc_hd__dfxtp_1", 16),
    "bistable__dff_2": _own("bistable__dff_2", "sky130_fd_sc_hd__dfxtp_2", 17),
    "bistable__dffr_1": _own("bistable__dffr_1", "sky130_fd_sc_hd__dfrtp_1", 20, kind="dffr", reset="RESET_B",
                             side_pins=RESET_LEVELS),
    "bistable__dffr_2": _own("bistable__dffr_2", "sky130_fd_sc_hd__dfrtp_2", 21, kind="dffr", reset="RESET_B",
                             side_pins=RESET_LEVELS),
}

def _kit(name, **options):
    return CellSpec(name=name, netlist=ROOT / "build" / "extracted" / f"{name}.spice", counterpart=name,
                    library="reference", constraint_grid="kit", **options)


REFERENCE_CELLS = {
    "sky130_fd_sc_hd__dfxtp_1": _kit("sky130_fd_sc_hd__dfxtp_1"),
    "sky130_fd_sc_hd__dfrtp_1": _kit("sky130_fd_sc_hd__dfrtp_1", kind="dffr", reset="RESET_B",
                                     side_pins=RESET_LEVELS),
}


def cell(name):
    if name in CELLS:
        return CELLS[name]
    if name in REFERENCE_CELLS:
        return REFERENCE_CELLS[name]
    known = ", ".join(sorted(CELLS) + sorted(REFERENCE_CELLS))
    raise CellError(f"unknown cell {name!r}; known cells: {known}")
