import pytest

from bistable import offgrid
from bistable.liberty.tables import Table

# setup = 0.1 + 0.2 * clock + 0.3 * data + 0.05 * clock * data, in ns, on a grid with unequal corners
AXIS = [0.01, 0.5, 1.5]
TABLE = Table(AXIS, AXIS, [[0.1 + 0.2 * c + 0.3 * d + 0.05 * c * d for d in AXIS] for c in AXIS])


def direct(value, clock=1.0, data=1.0, edge="rise"):
    return {"corner": "tt_025C_1v80", "pin": "D", "timing_type": "setup_rising", "edge": edge, "where": "between",
            "clock_slew": clock,
            "data_slew": data, "value": value, "error": ""}


def tables():
    return {("D", "setup_rising", "rise"): TABLE}


def test_bilinear_value_in_last_interval():
    # on this bilinear table the lookup is exact: 0.1 + 0.2 + 0.3 + 0.05 = 0.65 ns at (1, 1)
    row = offgrid.judge([direct(0.65)], tables())[0]
    assert row["library_ps"] == pytest.approx(650.0)
    assert row["within"]


def test_bound_is_five_percent_of_the_direct_value():
    # the library gives 650 ps; a direct d is within when |650 - d| <= 0.05 d,
    # so from 650 / 1.05 = 619.05 ps up to 650 / 0.95 = 684.21 ps
    assert offgrid.judge([direct(0.61910)], tables())[0]["within"]
    assert not offgrid.judge([direct(0.61900)], tables())[0]["within"]
    assert offgrid.judge([direct(0.68420)], tables())[0]["within"]
    assert not offgrid.judge([direct(0.68430)], tables())[0]["within"]


def test_bound_is_two_ps_near_zero():
    small = Table(AXIS, AXIS, [[0.001] * 3] * 3)
    found = {("D", "setup_rising", "rise"): small}
    assert offgrid.allowed_ps(1.0) == 2.0
    assert offgrid.judge([direct(0.001 + 0.00199)], found)[0]["within"]
    assert not offgrid.judge([direct(0.001 + 0.00201)], found)[0]["within"]


def test_missing_table_fails_its_point():
    [row] = offgrid.judge([direct(0.65, edge="fall")], tables())
    assert not row["within"] and row["library_ps"] is None
    assert row["error"] == "the library has no D setup_rising fall_constraint table"


def test_failed_search_fails_its_point():
    point = direct(None)
    point["error"] = "no failing offset"
    [row] = offgrid.judge([point], tables())
    assert not row["within"] and row["direct_ps"] is None and row["library_ps"] == pytest.approx(650.0)
    assert row["error"] == "the direct search failed: no failing offset"
    with pytest.raises(offgrid.OffGridError, match="gave nan"):
        offgrid.judge([direct(float("nan"))], tables())


def test_points_are_off_grid_in_both_axes_and_reach_the_last_interval():
    clock_axis, data_axis = [0.01, 0.05, 0.2, 0.5, 0.65, 1.0, 1.5], [0.01, 0.05, 0.2, 0.5, 0.65, 1.5]
    found = [(clock, data) for where, clock, data in offgrid.points(clock_axis, data_axis, ("between",))]
    for clock, data in found:
        assert clock not in clock_axis and data not in data_axis
    assert any(clock == pytest.approx(1.25) and data == pytest.approx(1.075) for clock, data in found)
    assert any(clock == pytest.approx(0.825) and data == pytest.approx(0.125) for clock, data in found)


def test_midpoint_of_last_and_first_intervals():
    assert offgrid.midpoint([0.01, 0.5, 1.5], -1) == 1.0
    assert offgrid.midpoint([0.01, 0.5, 1.5], 0) == 0.255


def test_grid_points_lie_on_the_kit_and_our_axes():
    from bistable import characterise, kit
    header = kit.read_header(kit.HEADER_LIBERTY, "sky130_fd_sc_hd__dfxtp_1")
    settings = characterise.default_settings(header)
    for where, clock, data in offgrid.points(settings.clock_slews, settings.data_slews, ("grid",)):
        assert where == "grid"
        assert clock in settings.clock_slews and data in settings.data_slews
        assert clock in (0.01, 0.5, 1.5) and data in (0.01, 0.5, 1.5)


def test_report_marks_a_miss():
    rows = offgrid.judge([direct(0.65), direct(0.60)], tables())
    text = offgrid.report(rows)
    assert text.count("MISS") == 1


@pytest.mark.parametrize("direct_ps, allowed", [
    (650.0, 32.5), (10.0, 2.0), (-650.0, 32.5), (-10.0, 2.0),
    (40.0, 2.0), (40.2, 2.01), (39.8, 2.0), (-40.2, 2.01),
])
def test_allowed_is_the_greater_of_five_percent_and_two_ps(direct_ps, allowed):
    assert offgrid.allowed_ps(direct_ps) == pytest.approx(allowed)


def test_bound_holds_for_negative_values():
    # the library gives -650 ps; a direct d is within when |-650 - d| <= 0.05 |d|
    negative = {("D", "setup_rising", "rise"): Table(AXIS, AXIS, [[-0.65] * 3] * 3)}
    assert offgrid.judge([direct(-0.61910)], negative)[0]["within"]
    assert not offgrid.judge([direct(-0.61900)], negative)[0]["within"]
    assert offgrid.judge([direct(-0.68420)], negative)[0]["within"]
    assert not offgrid.judge([direct(-0.68430)], negative)[0]["within"]


@pytest.mark.parametrize("direct_ps", [None, "650"])
def test_garbled_allowed_fails(direct_ps):
    with pytest.raises(TypeError):
        offgrid.allowed_ps(direct_ps)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_non_finite_direct_value_is_never_within(value):
    try:
        rows = offgrid.judge([direct(value)], tables())
    except (offgrid.OffGridError, ValueError):
        return
    row = rows[0]
    assert not row["within"], \
        f"direct {row['direct_ps']} ps, error {row['error_ps']} ps, allowed {row['allowed_ps']} ps"


# the gate of the written library, on the 9 by 9 axes
FULL_AXIS = [0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.0, 1.5]
FULL = Table(FULL_AXIS, FULL_AXIS, [[0.1 + 0.2 * c + 0.3 * d + 0.05 * c * d for d in FULL_AXIS] for c in FULL_AXIS])


def judged_rows(table=FULL, where=("grid", "between"), corner="tt_025C_1v80"):
    rows = []
    for kind, clock, data in offgrid.points(table.index_1, table.index_2, where):
        value = table.lookup(clock, data)
        rows += offgrid.judge([{**direct(value, clock, data), "where": kind, "corner": corner}],
                              {("D", "setup_rising", "rise"): table})
    return rows


def gate(rows):
    return offgrid.Gate({"bistable__dff_1": rows}, "tt_025C_1v80")


def test_gate_passes_a_table_searched_everywhere():
    assert gate(judged_rows())("bistable__dff_1", "D", "setup_rising", "rise_constraint", FULL) is None


def test_gate_refuses_a_table_without_searches():
    reason = gate(judged_rows())("bistable__dff_1", "D", "setup_rising", "fall_constraint", FULL)
    assert reason == "no direct searches between grid points"
    other_corner = gate(judged_rows(corner="tt_025C_1v40"))
    assert other_corner("bistable__dff_1", "D", "setup_rising", "rise_constraint", FULL) is not None


def test_gate_refuses_a_table_missing_one_search():
    rows = judged_rows()[:-1]
    assert "1 of its 9 direct searches were not run" == gate(rows)(
        "bistable__dff_1", "D", "setup_rising", "rise_constraint", FULL)


def test_gate_refuses_a_table_other_than_the_judged_one():
    moved = Table(FULL_AXIS, FULL_AXIS, FULL.values + 0.001)
    reason = gate(judged_rows())("bistable__dff_1", "D", "setup_rising", "rise_constraint", moved)
    assert "differs from the one judged" in reason


def test_gate_names_the_worst_miss():
    rows = judged_rows()
    rows[0] = {**rows[0], "within": False, "error_ps": 3.0, "allowed_ps": 2.0}
    rows[4] = {**rows[4], "within": False, "error_ps": -4.5, "allowed_ps": 2.0}
    reason = gate(rows)("bistable__dff_1", "D", "setup_rising", "rise_constraint", FULL)
    assert reason.startswith("2 of 9 direct searches off the table, worst -4.50 ps against 2.00 ps allowed")


def test_gate_leaves_out_a_table_with_a_failed_search_only():
    rows = judged_rows()
    rows[2] = {**rows[2], "direct_ps": None, "error_ps": None, "allowed_ps": None, "within": False,
               "error": "the direct search failed: no failing offset"}
    reason = gate(rows)("bistable__dff_1", "D", "setup_rising", "rise_constraint", FULL)
    assert reason.startswith("1 of its 9 direct searches failed, first at")
    assert reason.endswith("no failing offset")
    assert offgrid.worst_miss(rows[:3])["error_ps"] is not None
    with pytest.raises(offgrid.OffGridError, match="no judged rows"):
        offgrid.worst_miss([rows[2]])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_miss_in_both_orders(order):
    small = {"error_ps": 2.5, "allowed_ps": 2.0}
    large = {"error_ps": -30.0, "allowed_ps": 25.0}
    wide = {"error_ps": 6.0, "allowed_ps": 2.0}
    assert offgrid.worst_miss([small, large, wide][::order]) is large
    with pytest.raises(offgrid.OffGridError):
        offgrid.worst_miss([])


def test_missing_or_garbled_rows_fail(tmp_path):
    with pytest.raises(offgrid.OffGridError, match="is missing"):
        offgrid.read(tmp_path / "absent.offgrid.json")
    path = tmp_path / "garbled.offgrid.json"
    path.write_text('{"rows": [{"corner": "tt_025C_1v80"}]}')
    with pytest.raises(offgrid.OffGridError, match="garbled"):
        offgrid.read(path)
    offgrid.save(judged_rows(), path, "lib.lib")
    assert len(offgrid.read(path)) == 9
