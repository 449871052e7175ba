import json
from pathlib import Path

import pytest

from bistable import cells, characterise, golden, offgrid, plan
from bistable.liberty import Table


def point(edge, pushout, pass_fail, clock=0.01, data=0.01):
    return {"edge": edge, "clock_slew": clock, "data_slew": data, "pushout_ns": pushout, "pass_fail_ns": pass_fail}


def test_within_tolerance_holds():
    expected = [point("rise", 0.050, 0.040)]
    measured = [point("rise", 0.050 + 0.00099, 0.040 - 0.00099)]
    assert golden.compare(expected, measured, 1.0) == []


def test_just_past_tolerance_moves():
    expected = [point("rise", 0.050, 0.040)]
    measured = [point("rise", 0.050 + 0.00101, 0.040)]
    misses = golden.compare(expected, measured, 1.0)
    assert len(misses) == 1 and "pushout" in misses[0]


def test_either_direction_moves():
    expected = [point("fall", 0.050, 0.040)]
    assert golden.compare(expected, [point("fall", 0.0489, 0.040)], 1.0)
    assert golden.compare(expected, [point("fall", 0.0511, 0.040)], 1.0)


def test_edges_are_kept_apart():
    expected = [point("rise", 0.048, 0.040), point("fall", 0.072, 0.055)]
    swapped = [point("rise", 0.072, 0.055), point("fall", 0.048, 0.040)]
    assert len(golden.compare(expected, swapped, 1.0)) == 4


def test_missing_point_is_a_miss():
    expected = [point("rise", 0.050, 0.040), point("fall", 0.070, 0.055)]
    misses = golden.compare(expected, [point("rise", 0.050, 0.040)], 1.0)
    assert misses == ["D setup fall at 0.01/0.01 ns was not measured"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(golden.GoldenError):
        golden.read(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps({"points": [{"edge": "rise", "clock_slew": "fast"}], "tolerance_ps": 1.0}))
    with pytest.raises(golden.GoldenError):
        golden.read(path)
    path.write_text("{not json")
    with pytest.raises(golden.GoldenError):
        golden.read(path)


def test_committed_file_reads():
    expected, tolerance = golden.read("tests/cases/golden_setup.json")
    assert tolerance == 1.0
    assert {point["edge"] for point in expected["points"]} == {"rise", "fall"}
    assert expected["generator"] == "bistable golden --write FILE --cell bistable__dff_1"


# coverage of a sample cell's golden file
def covering(cell="bistable__dffr_1", corner="tt_025C_1v80"):
    points = []
    for check in ("setup", "hold"):
        for edge in ("rise", "fall"):
            for clock, data in ((0.1224745, 0.1224745), (1.25, 1.25)):
                points.append({"pin": "D", "check": check, "edge": edge, "clock_slew": clock, "data_slew": data,
                               "pushout_ns": 0.05})
    return {"cell": cell, "corner": corner, "points": points}


def test_a_golden_file_covering_every_table_is_accepted():
    golden.check_coverage(covering(), "bistable__dffr_1")


@pytest.mark.parametrize("change, message", [
    (lambda found: found.update(cell="bistable__dff_1"), "holds points of bistable__dff_1"),
    (lambda found: found.update(corner="tt_025C_1v40"), "not tt_025C_1v80"),
    (lambda found: found["points"].pop(), "no last interval point of D hold_rising with .*falling data"),
    (lambda found: found["points"].pop(0), "no grid point of D setup_rising with .*rising data"),
])
def test_a_golden_file_of_another_cell_or_short_of_a_table_is_refused(change, message):
    found = covering()
    change(found)
    with pytest.raises(golden.GoldenError, match=message):
        golden.check_coverage(found, "bistable__dffr_1")


def test_the_setup_golden_file_does_not_cover_the_reset_cell():
    expected, _ = golden.read("tests/cases/golden_setup.json")
    with pytest.raises(golden.GoldenError):
        golden.check_coverage(expected, "bistable__dffr_1")


# golden points of a scan cell from a product run
def scan_run(folder, drop=None, stale=None, cell_name="bistable__sdff_1"):
    spec = cells.cell(cell_name)
    settings = characterise.default_settings(characterise.header_for(spec), spec=spec)
    axis = list(settings.clock_slews)
    last = (offgrid.midpoint(axis, -1), offgrid.midpoint(axis, -1))
    groups, rows = [], {}
    for number, table in enumerate(plan.constraint_tables(spec)):
        group = {"pin": table.pin, "related_pin": "CLK", "timing_type": table.timing_type, "side": dict(table.side),
                 "criterion": "pushout", "index_1": axis, "index_2": axis}
        for edge_number, edge in enumerate(golden.EDGES):
            values = [[0.001 * (number + 10 * edge_number) + 0.0001 * (row + column) for column in range(len(axis))]
                      for row in range(len(axis))]
            group[f"{edge}_constraint"] = None if (table.pin, edge) == drop else values
            glitch = plan.keeps_q(spec, table.pin, table.side, table.check, edge)
            group[f"{edge}_constraint_criterion"] = "glitch" if glitch else "pushout"
            key = (table.pin, table.timing_type, edge)
            rows.setdefault(key, {"corner": golden.CORNER, "pin": table.pin, "timing_type": table.timing_type,
                                  "edge": edge, "where": "between", "clock_slew": last[0], "data_slew": last[1],
                                  "library_ps": 0.0, "within": True, "table_hash": "0" * 64, "states": {}})
            rows[key]["states"][plan.state_label(table.side)] = 0.5 + number + edge_number
        groups.append(group)

    # the written tables, and the hash of each in its rows, as bistable offgrid stores it
    written = []
    for pin_check in {(group["pin"], group["timing_type"]) for group in groups}:
        largest = characterise._largest_group([group for group in groups
                                               if (group["pin"], group["timing_type"]) == pin_check])
        written.append(largest)
        for edge in golden.EDGES:
            if largest[f"{edge}_constraint"] is not None:
                rows[(*pin_check, edge)]["table_hash"] = offgrid.table_hash(
                    Table(axis, axis, largest[f"{edge}_constraint"]))
    if stale:
        rows[stale]["table_hash"] = "0" * 64
    result = {"cell": spec.name, "corner": golden.CORNER, "run_id": "20261220T1100Z-test",
              "settings": {"constraint_load": 0.005, "degrade_pct": 10.0}, "side_tables": groups, "constraints": written,
              "scope": {"plan": "product", "complete": True, "checks": ["setup", "hold"], "constraint_slews": axis,
                        "data_slews": axis, "constraint_load_pf": 0.005, "degrade_pct": 10.0}}
    path = characterise.result_path(spec.name, golden.CORNER, folder, "product")
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(result))
    offgrid.save(list(rows.values()), offgrid.result_path(spec.name, folder, "product"), "staging")
    return spec


def test_golden_points_of_every_side_state_from_a_product_run(tmp_path):
    spec = scan_run(tmp_path)
    found = golden.from_run(spec.name, tmp_path)
    assert len(found["points"]) == 48
    golden.check_coverage(found, spec.name)

    # the SCE setup table of D = 1 and SCD = 0 is the fourth table; its state's own values are taken
    grid, between = [point for point in found["points"] if point["pin"] == "SCE" and point["check"] == "setup"
                     and point["side"] == {"D": 1, "SCD": 0} and point["edge"] == "fall"]
    number = [table.side for table in plan.constraint_tables(spec)].index((("D", 1), ("SCD", 0)))
    assert grid["pushout_ns"] == pytest.approx(0.001 * (number + 10) + 0.0001 * 6)
    assert between["pushout_ns"] == 0.5 + number + 1

    # a point of one state missing from the file fails the coverage
    found["points"] = [point for point in found["points"] if point is not between]
    with pytest.raises(golden.GoldenError, match="no last interval point of SCE setup_rising with D=1 SCD=0"):
        golden.check_coverage(found, spec.name)


def test_golden_points_of_tables_that_keep_q_carry_their_glitch_value(tmp_path):
    spec = scan_run(tmp_path, cell_name="bistable__edff_1")
    found = golden.from_run(spec.name, tmp_path)
    assert len(found["points"]) == 24
    golden.check_coverage(found, spec.name)
    kept = {(point["pin"], point["check"], point["edge"]) for point in found["points"] if "glitch_ns" in point}
    assert kept == {("DE", "setup", "fall"), ("DE", "hold", "rise")}
    assert all(("glitch_ns" in point) != ("pushout_ns" in point) for point in found["points"])


def glitch_point(value):
    return {"pin": "DE", "side": {"D": 0, "IQ": 1}, "check": "setup", "edge": "fall", "clock_slew": 0.01,
            "data_slew": 0.01, "glitch_ns": value}


def test_a_glitch_value_is_held_to_the_tolerance():
    assert golden.compare([glitch_point(0.0500)], [glitch_point(0.0509)], 1.0) == []
    misses = golden.compare([glitch_point(0.0500)], [glitch_point(0.0511)], 1.0)
    assert len(misses) == 1 and "glitch: 50.00 ps committed, 51.10 ps now" in misses[0]


def test_a_value_measured_under_another_criterion_is_a_miss():
    measured = {**glitch_point(0.05)}
    measured["pushout_ns"] = measured.pop("glitch_ns")
    misses = golden.compare([glitch_point(0.05)], [measured], 1.0)
    assert misses == ["DE with D=0 IQ=1 setup fall at 0.01/0.01 ns has glitch committed and was measured under "
                      "another criterion"]


@pytest.mark.parametrize("keys", [("pushout_ns", "glitch_ns"), ()])
def test_a_point_with_both_or_neither_value_is_garbled(tmp_path, keys):
    found = json.loads(Path("tests/cases/golden_setup.json").read_text())
    point = found["points"][0]
    value = point.pop("pushout_ns")
    point.update({key: value for key in keys})
    path = tmp_path / "golden.json"
    path.write_text(json.dumps(found))
    with pytest.raises(golden.GoldenError, match="garbled"):
        golden.read(path)


def test_a_failed_side_table_stops_the_golden_file(tmp_path):
    spec = scan_run(tmp_path, drop=("SCD", "rise"))
    with pytest.raises(golden.GoldenError, match="bistable__sdff_1 SCD setup_rising rise_constraint with D=0 SCE=1 failed"):
        golden.from_run(spec.name, tmp_path)


# the file's own load, and the project's tolerance
def fake_measure(seen, pushout=0.06):
    def measure(spec, corner, tasks, settings, cache, workers, progress=None, folder="build/run"):
        seen.update(spec=spec, corner=corner, tasks=tasks, settings=settings, cache=cache)
        entries = {number: {slew: {"data_slew": slew, "pushout": pushout, "pass_fail": pushout - 0.005, "errors": []}
                            for slew in task.data_slews} for number, task in enumerate(tasks)}
        return {"entries": entries, "failures": {}, "counts": {}}
    return measure


@pytest.mark.parametrize("load", [0.005, 0.05])
def test_golden_points_are_searched_at_the_files_load(monkeypatch, load):
    seen = {}
    monkeypatch.setattr(characterise, "measure", fake_measure(seen))
    expected, _ = golden.read("tests/cases/golden_setup.json")
    measured = golden.measure({**expected, "constraint_load_pf": load})
    assert seen["settings"].constraint_load == load and seen["settings"].degrade_pct == 10.0
    assert seen["cache"] is None and seen["corner"].name == "tt_025C_1v80"
    assert [(task.check, task.edge, task.clock_slew, task.data_slews) for task in seen["tasks"]] == [
        (point["check"], point["edge"], point["clock_slew"], (point["data_slew"],)) for point in expected["points"]]
    assert len(measured) == 4

    # a file that gives its pushout percentage is searched at it
    golden.measure({**expected, "constraint_load_pf": load, "degrade_pct": 20.0})
    assert seen["settings"].degrade_pct == 20.0


def test_golden_measure_without_a_load_fails(monkeypatch):
    monkeypatch.setattr(characterise, "measure", fake_measure({}))
    expected, _ = golden.read("tests/cases/golden_setup.json")
    del expected["constraint_load_pf"]
    with pytest.raises(golden.GoldenError, match="has no constraint_load_pf"):
        golden.measure(expected)


@pytest.mark.parametrize("name", ["golden_setup", "golden_dffr_1", "golden_sdff_1"])
def test_committed_files_are_at_our_tolerance_and_load(name):
    expected, tolerance = golden.read(f"tests/cases/{name}.json")
    assert tolerance == golden.TOLERANCE_PS == 1.0
    assert expected["constraint_load_pf"] == 0.005


def rewritten(tmp_path, **changes):
    found = json.loads(open("tests/cases/golden_setup.json").read())
    found.update(changes)
    for name in [name for name, value in changes.items() if value is None]:
        del found[name]
    path = tmp_path / "golden.json"
    path.write_text(json.dumps(found))
    return path


@pytest.mark.parametrize("stated", [2.0, 1.0000001, 0.5, "1.0", True])
def test_a_file_with_its_own_tolerance_fails(tmp_path, stated):
    with pytest.raises(golden.GoldenError, match="golden points are held to 1.0 ps") as caught:
        golden.read(rewritten(tmp_path, tolerance_ps=stated))
    assert "\n" not in str(caught.value)


def test_a_file_without_a_tolerance_is_held_to_ours(tmp_path):
    assert golden.read(rewritten(tmp_path, tolerance_ps=None))[1] == 1.0


@pytest.mark.parametrize("changes, message", [
    ({"constraint_load_pf": None}, "has no constraint_load_pf"),
    ({"constraint_load_pf": "0.005"}, "constraint_load_pf '0.005', not a positive number"),
    ({"constraint_load_pf": 0}, "constraint_load_pf 0, not a positive number"),
    ({"constraint_load_pf": -0.005}, "not a positive number"),
    ({"degrade_pct": float("inf")}, "degrade_pct inf, not a positive number"),
    ({"degrade_pct": None}, "has no degrade_pct"),
])
def test_a_file_without_a_sound_load_fails(tmp_path, changes, message):
    with pytest.raises(golden.GoldenError, match=message) as caught:
        golden.read(rewritten(tmp_path, **changes))
    assert "\n" not in str(caught.value)


def test_golden_points_from_a_run_carry_its_load(tmp_path):
    spec = scan_run(tmp_path)
    path = characterise.result_path(spec.name, golden.CORNER, tmp_path, "product")
    result = json.loads(path.read_text())
    result["scope"].update(constraint_load_pf=0.05, degrade_pct=20.0)
    path.write_text(json.dumps(result))
    found = golden.from_run(spec.name, tmp_path)
    assert (found["constraint_load_pf"], found["degrade_pct"], found["tolerance_ps"]) == (0.05, 20.0, 1.0)

    # a result whose scope lacks its load gives no golden file
    del result["scope"]["constraint_load_pf"]
    path.write_text(json.dumps(result))
    with pytest.raises(offgrid.OffGridError, match="has no constraint_load_pf in its scope"):
        golden.from_run(spec.name, tmp_path)


def test_golden_points_need_direct_searches_of_the_tables_the_run_wrote(tmp_path):
    spec = scan_run(tmp_path, stale=("SCE", "hold_rising", "fall"))
    with pytest.raises(golden.GoldenError, match="SCE hold_rising fall judged another table than the product run"):
        golden.from_run(spec.name, tmp_path)


def test_golden_points_refuse_a_table_changed_after_its_direct_searches(tmp_path):
    spec = scan_run(tmp_path)
    path = characterise.result_path(spec.name, golden.CORNER, tmp_path, "product")
    result = json.loads(path.read_text())
    (group,) = [group for group in result["constraints"] if (group["pin"], group["timing_type"]) == ("D", "setup_rising")]
    group["rise_constraint"][2][5] += 0.05
    path.write_text(json.dumps(result))
    with pytest.raises(golden.GoldenError, match="D setup_rising rise judged another table"):
        golden.from_run(spec.name, tmp_path)
