from pathlib import Path

from bistable import verilog
from bistable.liberty import read_library

SAMPLE = "liberty/bistable__tt_025C_1v80.lib"


def test_committed_model_is_generated_from_committed_sample():
    assert Path("verilog/bistable__dff_1.v").read_text() == verilog.render(SAMPLE, "bistable__dff_1")


def test_specify_values_are_the_table_entries():
    values = verilog.point_values(SAMPLE, "bistable__dff_1")
    cell = read_library(SAMPLE).group("cell", "bistable__dff_1")
    q = cell.group("pin", "Q")
    arc = q.all("timing")[0]
    assert values["cell_rise"] == arc.group("cell_rise").table().values[3, 3]
    assert values["cell_fall"] == arc.group("cell_fall").table().values[3, 3]
    d = cell.group("pin", "D")
    for timing in d.all("timing"):
        kind = timing.attributes["timing_type"]
        rise = timing.group("rise_constraint").table().values[3, 3]
        fall = timing.group("fall_constraint").table().values[3, 3]
        assert values[kind] == max(rise, fall)
        assert rise != fall
