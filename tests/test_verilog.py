from pathlib import Path

import pytest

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


def test_checks_take_the_greater_of_rise_and_fall_in_both_orders(tmp_path):
    from test_writer import made_up_result, plane

    from bistable import kit
    from bistable.liberty import write_library

    header = kit.read_header(kit.HEADER_LIBERTY, "sky130_fd_sc_hd__dfxtp_1")
    slews = list(header.slew_axis)
    result = made_up_result(header, "tt_025C_1v80")
    setup, hold = result["constraints"][0], result["constraints"][1]
    setup["rise_constraint"] = plane(slews, slews, 0.20, 0.0, 0.0)
    setup["fall_constraint"] = plane(slews, slews, 0.10, 0.0, 0.0)
    hold["rise_constraint"] = plane(slews, slews, -0.05, 0.0, 0.0)
    hold["fall_constraint"] = plane(slews, slews, 0.03, 0.0, 0.0)
    path = write_library(tmp_path / "orders.lib", header, "tt_025C_1v80", [result])

    values = verilog.point_values(path, "bistable__dff_1")
    assert values["setup_rising"] == 0.20
    assert values["hold_rising"] == 0.03


def test_missing_table_fails(tmp_path):
    import pytest
    from test_writer import made_up_result

    from bistable import kit
    from bistable.liberty import write_library

    header = kit.read_header(kit.HEADER_LIBERTY, "sky130_fd_sc_hd__dfxtp_1")
    path = write_library(tmp_path / "partial.lib", header, "tt_025C_1v80", [made_up_result(header, "tt_025C_1v80")],
                         partial=True)
    with pytest.raises(KeyError):
        verilog.point_values(path, "bistable__dff_1")


# setup, then hold, at 1.80 V and 0.1224745 ns in the last full run, in both orders
@pytest.mark.parametrize("rise, fall, greater", [
    (0.0602, 0.0783, 0.0783),
    (0.0783, 0.0602, 0.0783),
    (-0.0469, -0.0345, -0.0345),
    (-0.0345, -0.0469, -0.0345),
    (0.05, 0.05, 0.05),
])
def test_greater_constraint(rise, fall, greater):
    assert verilog.greater_constraint(rise, fall) == greater


@pytest.mark.parametrize("rise, fall", [
    (float("nan"), 0.06), (0.06, float("nan")), (float("inf"), 0.06), (0.06, float("-inf")),
    (None, 0.06), (0.06, "0.07"),
])
def test_garbled_constraint_entry_fails(rise, fall):
    with pytest.raises((ValueError, TypeError)):
        verilog.greater_constraint(rise, fall)
