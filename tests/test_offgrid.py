import json

import pytest

from bistable import characterise, offgrid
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
    with pytest.raises(offgrid.OffGridError, match="garbled: row 0 has no pin"):
        offgrid.read(path)

    # a run never merges into a garbled file, and leaves it as it was
    with pytest.raises(offgrid.OffGridError, match="garbled"):
        offgrid.save(judged_rows(), path, "lib.lib")
    assert path.read_text() == '{"rows": [{"corner": "tt_025C_1v80"}]}'
    path.unlink()
    offgrid.save(judged_rows(), path, "lib.lib")
    assert len(offgrid.read(path)) == 9

    # a file of rows without their table hash, as written before the gate compared whole tables
    path.write_text(json.dumps({"rows": [{key: value for key, value in row.items() if key != "table_hash"}
                                         for row in judged_rows()]}))
    with pytest.raises(offgrid.OffGridError, match="row 0 has no table_hash; run bistable offgrid again"):
        offgrid.read(path)


# a rerun merges its rows into the file
def rows_of(corner="tt_025C_1v80", timing_type="setup_rising", where=("grid", "between"), shift=0.0):
    rows = []
    for edge in ("rise", "fall"):
        for kind, clock, data in offgrid.points(FULL_AXIS, FULL_AXIS, where):
            point = {**direct(FULL.lookup(clock, data) + shift, clock, data, edge), "where": kind, "corner": corner,
                     "timing_type": timing_type}
            rows += offgrid.judge([point], {("D", timing_type, edge): FULL})
    return rows


def test_a_one_corner_run_keeps_the_other_corners_rows(tmp_path):
    path = tmp_path / "bistable__dff_1.offgrid.json"
    offgrid.save(rows_of("tt_025C_1v80") + rows_of("tt_025C_1v40"), path)
    offgrid.save(rows_of("tt_025C_1v40", shift=0.001), path)
    rows = offgrid.read(path)
    assert len(rows) == 36
    nominal = [row for row in rows if row["corner"] == "tt_025C_1v80"]
    reduced = [row for row in rows if row["corner"] == "tt_025C_1v40"]
    assert len(nominal) == len(reduced) == 18
    assert all(row["error_ps"] == pytest.approx(0.0) for row in nominal)
    assert all(row["error_ps"] == pytest.approx(-1.0) for row in reduced)

    # the gate of the nominal corner still finds all its searches
    gate = offgrid.Gate({"bistable__dff_1": rows}, "tt_025C_1v80")
    assert gate("bistable__dff_1", "D", "setup_rising", "rise_constraint", FULL) is None


def test_a_setup_run_keeps_the_hold_rows_and_a_grid_run_the_points_between(tmp_path):
    path = tmp_path / "bistable__dff_1.offgrid.json"
    offgrid.save(rows_of(timing_type="setup_rising") + rows_of(timing_type="hold_rising"), path)
    offgrid.save(rows_of(timing_type="setup_rising", shift=0.001), path)
    rows = offgrid.read(path)
    assert len(rows) == 36
    assert all(row["error_ps"] == pytest.approx(0.0) for row in rows if row["timing_type"] == "hold_rising")
    assert all(row["error_ps"] == pytest.approx(-1.0) for row in rows if row["timing_type"] == "setup_rising")

    offgrid.save(rows_of(timing_type="hold_rising", where=("grid",), shift=0.002), path)
    hold = [row for row in offgrid.read(path) if row["timing_type"] == "hold_rising"]
    assert sorted((row["where"], round(row["error_ps"], 6)) for row in hold) == sorted(
        [("grid", -2.0)] * 6 + [("between", 0.0)] * 12)


def test_a_rerun_on_other_axes_replaces_the_points_of_the_old_axes(tmp_path):
    path = tmp_path / "bistable__dff_1.offgrid.json"
    offgrid.save(rows_of(), path)
    small = Table(AXIS, AXIS, TABLE.values)
    rows = offgrid.judge([{**direct(small.lookup(clock, data), clock, data), "where": kind}
                          for kind, clock, data in offgrid.points(AXIS, AXIS)], {("D", "setup_rising", "rise"): small})
    offgrid.save(rows, path)
    kept = offgrid.read(path)
    assert len([row for row in kept if row["edge"] == "rise"]) == len(rows) == 7
    assert len([row for row in kept if row["edge"] == "fall"]) == 9


# the gate judges the whole table
def test_the_gate_fails_a_table_changed_at_one_entry_no_search_sees():
    values = FULL.values.copy()
    values[2][5] += 0.050
    moved = Table(FULL_AXIS, FULL_AXIS, values)

    # entry [2][5] (clock 0.0531 ns, data 0.5 ns) lies outside every interval the searches use
    for _, clock, data in offgrid.points(FULL_AXIS, FULL_AXIS):
        assert moved.lookup(clock, data) == FULL.lookup(clock, data)
    reason = gate(judged_rows())("bistable__dff_1", "D", "setup_rising", "rise_constraint", moved)
    assert reason is not None and "differs from the one judged" in reason
    assert gate(judged_rows())("bistable__dff_1", "D", "setup_rising", "rise_constraint", FULL) is None


def test_a_table_read_back_from_liberty_hashes_as_before_writing(tmp_path):
    from test_writer import complete_result
    from bistable import kit
    from bistable.liberty import write_library

    header = kit.read_header(kit.HEADER_LIBERTY, "sky130_fd_sc_hd__dfxtp_1")
    result = complete_result(header, "tt_025C_1v80")
    setup = result["constraints"][0]
    setup["rise_constraint"] = [[value + 1e-4 / 3 for value in row] for row in setup["rise_constraint"]]
    path = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [result])
    written = offgrid.library_tables(path, "bistable__dff_1")[("D", "setup_rising", "rise")]
    before = Table(setup["index_1"], setup["index_2"], setup["rise_constraint"])
    assert offgrid.table_hash(written) == offgrid.table_hash(before)

    # a change in the tenth significant digit is a change
    values = before.values.copy()
    values[0][0] *= 1 + 2e-9
    assert offgrid.table_hash(Table(before.index_1, before.index_2, values)) != offgrid.table_hash(before)


def test_rows_of_a_table_without_a_hash_fail_the_gate():
    rows = [{**row, "table_hash": None} for row in judged_rows()]
    assert "differs from the one judged" in gate(rows)("bistable__dff_1", "D", "setup_rising", "rise_constraint", FULL)


# points on a result's own axes
KIT_THREE = [0.01, 0.0230506, 0.0531329]


def test_a_three_by_three_table_is_searched_on_its_own_axes():
    found = offgrid.points(KIT_THREE, KIT_THREE)
    grid = [(clock, data) for where, clock, data in found if where == "grid"]
    between = [(clock, data) for where, clock, data in found if where == "between"]
    assert grid == [(0.01, 0.0230506), (0.0230506, 0.01), (0.0230506, 0.0531329)]
    assert len(between) == 4
    for clock, data in between:
        assert 0.01 < clock < 0.0531329 and 0.01 < data < 0.0531329
        assert clock not in KIT_THREE and data not in KIT_THREE

    # the kit's own 3 by 3 points keep the kit's grid points
    assert [(clock, data) for where, clock, data in offgrid.points([0.01, 0.5, 1.5], [0.01, 0.5, 1.5], ("grid",))] \
        == [(0.01, 0.5), (0.5, 0.01), (0.5, 1.5)]


def test_a_three_by_three_table_passes_the_gate_searched_on_its_own_axes():
    small = Table(KIT_THREE, KIT_THREE, [[0.1 + 0.2 * c + 0.3 * d for d in KIT_THREE] for c in KIT_THREE])
    rows = judged_rows(small)
    assert len(rows) == 7
    assert gate(rows)("bistable__dff_1", "D", "setup_rising", "rise_constraint", small) is None

    # rows of the full grid judge no point of the small table
    reason = gate(judged_rows())("bistable__dff_1", "D", "setup_rising", "rise_constraint", small)
    assert reason == "7 of its 7 direct searches were not run"


@pytest.mark.parametrize("clock_axis, data_axis, name", [([0.01, 0.5], KIT_THREE, "clock"),
                                                          (KIT_THREE, [0.01, 0.5], "data"),
                                                          ([0.01], [0.01], "clock")])
def test_an_axis_too_short_for_its_searches_is_one_line(clock_axis, data_axis, name):
    with pytest.raises(offgrid.OffGridError, match=f"the {name} slew axis .* has .* points, and direct searches "
                                                   "need 3 or more") as caught:
        offgrid.points(clock_axis, data_axis)
    assert "\n" not in str(caught.value)
    short = Table(clock_axis, data_axis, [[0.1] * len(data_axis)] * len(clock_axis))
    reason = gate(judged_rows())("bistable__dff_1", "D", "setup_rising", "rise_constraint", short)
    assert "need 3 or more" in reason


@pytest.mark.parametrize("interval", [2, -3, 7])
def test_an_interval_off_the_axis_is_one_line(interval):
    with pytest.raises(offgrid.OffGridError, match=f"has no interval {interval}"):
        offgrid.midpoint(KIT_THREE, interval)
    assert offgrid.midpoint(KIT_THREE, 1) == offgrid.midpoint(KIT_THREE, -1)


# the searches run on what the result says
def result_of(axis, load=0.005, percent=10.0, checks=("setup", "hold"), corner="tt_025C_1v80"):
    return {"cell": "bistable__dff_1", "corner": corner,
            "scope": {"plan": "product", "complete": False, "checks": list(checks), "constraint_slews": list(axis),
                      "data_slews": list(axis), "constraint_load_pf": load, "degrade_pct": percent}}


def fake_pool(calls):
    def measure(spec, corner, tasks, settings, cache, workers, progress=None, folder="build/run"):
        calls.append({"tasks": tasks, "settings": settings, "cache": cache})
        entries = {number: {slew: {"data_slew": slew, "pushout": 0.05, "pass_fail": 0.04, "errors": []}
                            for slew in task.data_slews} for number, task in enumerate(tasks)}
        return {"entries": entries, "failures": {}, "counts": {}}
    return measure


def test_searches_run_on_the_results_axes_load_and_percentage(monkeypatch):
    calls = []
    monkeypatch.setattr(characterise, "measure", fake_pool(calls))
    rows = offgrid.measure("bistable__dff_1", {"tt_025C_1v80": result_of(KIT_THREE, load=0.05, percent=20.0)})
    [call] = calls
    assert call["settings"].constraint_load == 0.05 and call["settings"].degrade_pct == 20.0
    assert call["cache"] is None
    for task in call["tasks"]:
        assert 0.01 <= task.clock_slew <= 0.0531329 and 0.01 <= task.data_slews[0] <= 0.0531329
    # 7 points, two edges, setup and hold
    assert len(call["tasks"]) == len(rows) == 28


def test_corners_at_other_loads_are_searched_apart(monkeypatch):
    calls = []
    monkeypatch.setattr(characterise, "measure", fake_pool(calls))
    rows = offgrid.measure("bistable__dff_1", {"tt_025C_1v80": result_of(FULL_AXIS, load=0.005),
                                               "tt_025C_1v40": result_of(KIT_THREE, load=0.05, corner="tt_025C_1v40")})
    assert [call["settings"].constraint_load for call in calls] == [0.005, 0.05]
    assert {task.corner for task in calls[0]["tasks"]} == {"tt_025C_1v80"}
    assert {task.corner for task in calls[1]["tasks"]} == {"tt_025C_1v40"}
    assert len(rows) == 2 * 2 * 9 + 2 * 2 * 7


def test_the_searched_checks_are_those_the_result_holds(monkeypatch):
    calls = []
    monkeypatch.setattr(characterise, "measure", fake_pool(calls))
    offgrid.measure("bistable__dff_1", {"tt_025C_1v80": result_of(FULL_AXIS, checks=("setup",))})
    assert {task.check for task in calls[0]["tasks"]} == {"setup"}
    with pytest.raises(offgrid.OffGridError, match="holds no hold tables \\(its checks: setup\\)"):
        offgrid.measure("bistable__dff_1", {"tt_025C_1v80": result_of(FULL_AXIS, checks=("setup",))},
                        checks=("hold",))
    with pytest.raises(offgrid.OffGridError, match="holds no setup or hold table"):
        offgrid.measure("bistable__dff_1", {"tt_025C_1v80": result_of(FULL_AXIS, checks=())})


@pytest.mark.parametrize("change, message", [
    (lambda result: result["scope"].pop("constraint_load_pf"), "has no constraint_load_pf in its scope"),
    (lambda result: result["scope"].update(degrade_pct="10"), "scope degrade_pct '10', not a positive number"),
    (lambda result: result["scope"].update(constraint_load_pf=0.0), "constraint_load_pf 0.0, not a positive number"),
    (lambda result: result["scope"].update(data_slews=KIT_THREE[::-1]), "not an increasing list of slews"),
    (lambda result: result["scope"].update(data_slews=[0.01, 0.5]), "data slew axis .* has 2 points"),
    (lambda result: result.update(corner="tt_025C_1v40"), "result at tt_025C_1v80 holds bistable__dff_1 at tt_025C_1v40"),
])
def test_a_garbled_result_stops_the_searches_before_they_run(monkeypatch, change, message):
    calls = []
    monkeypatch.setattr(characterise, "measure", fake_pool(calls))
    result = result_of(KIT_THREE)
    change(result)
    with pytest.raises(offgrid.OffGridError, match=message) as caught:
        offgrid.measure("bistable__dff_1", {"tt_025C_1v80": result})
    assert "\n" not in str(caught.value) and calls == []


def test_a_staging_table_on_other_axes_than_the_result_is_refused():
    tables = {("D", "setup_rising", "rise"): FULL}
    offgrid.check_axes(tables, result_of(FULL_AXIS), "staging.lib")
    with pytest.raises(offgrid.OffGridError, match="staging.lib D setup_rising rise_constraint has axes other than"):
        offgrid.check_axes(tables, result_of(KIT_THREE), "staging.lib")
