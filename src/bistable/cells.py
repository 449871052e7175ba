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


# Area is 16 placement sites of the kit's unithd site (0.46 um by 2.72 um), our
# estimate for a 24-device flip-flop without a layout.
UNITHD_SITE_AREA = 0.46 * 2.72

CELLS = {
    "bistable__dff_1": CellSpec(
        name="bistable__dff_1", netlist=ROOT / "cells" / "bistable__dff_1.spice",
        counterpart="sky130_fd_sc_hd__dfxtp_1", area=16 * UNITHD_SITE_AREA),
}

REFERENCE_CELLS = {
    "sky130_fd_sc_hd__dfxtp_1": CellSpec(
        name="sky130_fd_sc_hd__dfxtp_1", netlist=ROOT / "build" / "extracted" / "sky130_fd_sc_hd__dfxtp_1.spice",
        counterpart="sky130_fd_sc_hd__dfxtp_1", library="reference", constraint_grid="kit"),
}


def cell(name):
    if name in CELLS:
        return CELLS[name]
    if name in REFERENCE_CELLS:
        return REFERENCE_CELLS[name]
    known = ", ".join(sorted(CELLS) + sorted(REFERENCE_CELLS))
    raise CellError(f"unknown cell {name!r}; known cells: {known}")
