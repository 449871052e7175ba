import pytest

from bistable import report

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def write(tmp_path, lines):
    path = tmp_path / "reference.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_medians_by_kind(tmp_path):
    # delay errors 10%, 20%, 30% (median 20%); slew errors 5% and 15% (median 10%); constraint 50%
    path = write(tmp_path, [
        "c,CLK-Q,rising_edge,cell_rise,0 0,110,100",
        "c,CLK-Q,rising_edge,cell_fall,0 1,80,100",
        "c,CLK-Q,rising_edge,cell_rise,0 2,130,100",
        "c,CLK-Q,rising_edge,rise_transition,0 0,105,100",
        "c,CLK-Q,rising_edge,fall_transition,0 0,85,100",
        "c,CLK-D,setup_rising,rise_constraint,0 0,-15,-10",
    ])
    assert report.reference_medians(path) == {"constraint": (1, 50.0), "delay": (3, 20.0), "slew": (2, 10.0)}


def test_median_does_not_depend_on_row_order(tmp_path):
    lines = ["c,CLK-Q,rising_edge,cell_rise,0 0,110,100", "c,CLK-Q,rising_edge,cell_rise,0 1,150,100",
             "c,CLK-Q,rising_edge,cell_rise,0 2,101,100"]
    forward = report.reference_medians(write(tmp_path, lines))
    backward = report.reference_medians(write(tmp_path, lines[::-1]))
    assert forward == backward == {"delay": (3, pytest.approx(10.0))}


def test_garbled_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(ValueError):
        report.reference_medians(write(tmp_path, ["c,CLK-Q,rising_edge,cell_rise,0 0,fast,100"]))
    with pytest.raises(ValueError):
        report.reference_medians(write(tmp_path, ["c,CLK-Q,rising_edge,cell_sideways,0 0,1,100"]))
    with pytest.raises(ValueError):
        report.reference_medians(write(tmp_path, ["c,CLK-Q,rising_edge,cell_rise,0 0,1,0"]))
    with pytest.raises(ValueError):
        report.reference_medians(write(tmp_path, []))
    with pytest.raises(FileNotFoundError):
        report.reference_medians(tmp_path / "absent.csv")


# a two-point delay axis: the kit's clock-to-Q grows 10 ps (rise) and 30 ps (fall) more than ours
DRIFT_ROWS = [
    "c,CLK-Q,rising_edge,cell_rise,0 0,300,300",
    "c,CLK-Q,rising_edge,cell_rise,1 0,400,410",
    "c,CLK-Q,rising_edge,cell_fall,0 0,280,280",
    "c,CLK-Q,rising_edge,cell_fall,1 0,380,410",
    "c,CLK-Q,rising_edge,cell_fall,1 1,999,1",
    "c,CLK-D,setup_rising,rise_constraint,1 0,120,100",
    "c,CLK-D,hold_rising,rise_constraint,1 0,-70,-50",
    "c,CLK-D,setup_rising,fall_constraint,0 0,110,100",
]


def test_clock_drift_by_hand(tmp_path):
    # mean drift 20 ps at the slow end, 10 ps halfway, none at the fast end
    path = write(tmp_path, DRIFT_ROWS)
    assert report.clock_drift(path, [0.0, 1.0], [0.0, 0.5, 1.0]) == pytest.approx([0.0, 10.0, 20.0])


def test_median_without_drift_by_hand(tmp_path):
    # setup 120 - 20 = 100 and hold -70 + 20 = -50 meet the kit; the fast setup stays 10% off
    path = write(tmp_path, DRIFT_ROWS)
    assert report.constraint_median_without_drift(path, [0.0, 1.0], [0.0, 1.0]) == pytest.approx(0.0)
    rows = DRIFT_ROWS[:-3] + ["c,CLK-D,setup_rising,fall_constraint,0 0,110,100",
                              "c,CLK-D,setup_rising,rise_constraint,1 1,125,100",
                              "c,CLK-D,hold_rising,rise_constraint,1 1,-90,-50"]
    assert report.constraint_median_without_drift(write(tmp_path, rows), [0.0, 1.0], [0.0, 1.0]) == pytest.approx(10.0)


def test_drift_needs_every_delay_row(tmp_path):
    with pytest.raises(ValueError):
        report.clock_drift(write(tmp_path, DRIFT_ROWS[:3]), [0.0, 1.0], [0.0])
    with pytest.raises(FileNotFoundError):
        report.clock_drift(tmp_path / "absent.csv", [0.0, 1.0], [0.0])


# runs an entry

@pytest.mark.parametrize("counts, mean, most", [
    ([14, 9, 10], 11.0, 14),
    ([9, 10, 14], 11.0, 14),
    ([7], 7.0, 7),
    ([12, 12], 12.0, 12),
])
def test_run_counts(counts, mean, most):
    assert report.run_counts(counts) == (pytest.approx(mean), most)


@pytest.mark.parametrize("counts", [[], [10, 10.5], [10, None], ["10", "12"], [10, -1], [[10, 12]]])
def test_garbled_run_counts_fail(counts):
    with pytest.raises((ValueError, TypeError)):
        report.run_counts(counts)


def result_with_counts(pass_fail, pushout):
    return {"cell": "bistable__dff_1", "corner": "tt_025C_1v80", "run_id": "test",
            "settings": {"constraint_load": 0.005, "degrade_pct": 10.0},
            "pass_fail": [], "constraints": [], "bracket_errors": [], "delays": [], "pins": {}, "errors": [],
            "scope": {"plan": "product", "complete": True},
            "runs": {"simulated": 0, "seconds": 0.0},
            "runs_per_entry": {"pass_fail": pass_fail, "pushout": pushout}}


@pytest.mark.parametrize("pass_fail, pushout", [([18, 9, 10], [5, 12, 4]), ([9, 10, 18], [12, 5, 4])])
def test_reports_print_the_most_runs_an_entry(pass_fail, pushout):
    results = [result_with_counts(pass_fail, pushout)]
    text = report.render(results)
    assert "runs per entry, pass_fail: mean 12.3, max 18" in text
    assert "runs per entry, pushout: mean 7.0, max 12" in text
    rst = report.render_rst(results)
    assert ("pass-fail 12.3 runs an entry on average, 18 at most. "
            "pushout 7.0 runs an entry on average, 12 at most.") in rst


def test_reports_refuse_an_empty_run_count():
    results = [result_with_counts([], [5])]
    with pytest.raises(ValueError):
        report.render(results)
    with pytest.raises(ValueError):
        report.render_rst(results)


def test_medians_of_each_counterpart_and_together(tmp_path):
    path = write(tmp_path, [
        "first,CLK-Q,rising_edge,cell_rise,0 0,110,100",
        "first,CLK-Q,rising_edge,cell_rise,0 1,120,100",
        "second,CLK-Q,rising_edge,cell_rise,0 0,150,100",
        "second,RESET_B-Q,clear,cell_fall,0 0,140,100",
    ])
    assert report.reference_cells(path) == ["first", "second"]
    assert report.reference_medians(path, "first") == {"delay": (2, 15.0)}
    assert report.reference_medians(path, "second") == {"delay": (2, 45.0)}
    assert report.reference_medians(path) == {"delay": (4, 30.0)}
    with pytest.raises(ValueError, match="no rows of third"):
        report.reference_medians(path, "third")


def test_clock_drift_leaves_the_clear_arc_out(tmp_path):
    lines = []
    for cell in ("first", "second"):
        for table in ("cell_rise", "cell_fall"):
            lines += [f"{cell},CLK-Q,rising_edge,{table},0 0,100,100", f"{cell},CLK-Q,rising_edge,{table},1 0,100,120"]
    lines += ["second,RESET_B-Q,clear,cell_fall,0 0,100,500", "second,RESET_B-Q,clear,cell_fall,1 0,100,100"]
    path = write(tmp_path, lines)
    assert report.clock_drift(path, [0.0, 1.0], [0.0, 1.0], "second") == pytest.approx([0.0, 20.0])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_direct_search_in_both_orders(order):
    # 1.5 of 2 ps allowed is a larger share than 4 of 6.5 ps, though smaller in ps
    near = {"error_ps": 1.5, "allowed_ps": 2.0}
    far = {"error_ps": -4.0, "allowed_ps": 6.5}
    small = {"error_ps": 0.1, "allowed_ps": 2.0}
    assert report.worst_offgrid([near, far, small][::order]) is near
    with pytest.raises(ValueError):
        report.worst_offgrid([])


def test_summary_line_of_a_cell():
    result = {"cell": "bistable__dffr_1", "corner": "tt_025C_1v80", "run_id": "test",
              "delays": [{"cell_rise": [[1]], "cell_fall": [[1]], "rise_transition": [[1]], "fall_transition": [[1]]},
                         {"cell_rise": None, "cell_fall": [[1]], "rise_transition": None, "fall_transition": [[1]]}],
              "constraints": [{"rise_constraint": [[1]], "fall_constraint": None}],
              "runs_per_entry": {"pass_fail": [10, 12], "pushout": [5, 6]},
              "runs": {"simulated": 40, "cached": 0, "seconds": 6.0}}
    rows = {"bistable__dffr_1": [{"corner": "tt_025C_1v80", "error_ps": 1.2, "allowed_ps": 2.0, "clock_slew": 1.25,
                                  "data_slew": 0.03809, "timing_type": "setup_rising", "edge": "fall",
                                  "where": "between"},
                                 {"corner": "tt_025C_1v40", "error_ps": 1.9, "allowed_ps": 2.0, "clock_slew": 1.25,
                                  "data_slew": 1.25, "timing_type": "hold_rising", "edge": "rise",
                                  "where": "between"}]}
    line = report.summary([result], rows).splitlines()[1].split()
    assert line[:11] == ["bistable__dffr_1", "tt_025C_1v80", "test", "7", "2", "40", "11.0", "5.5", "0.0", "0.150",
                         "+1.20"]

    # entries filled by the glitch rule count as entries, with their own runs
    result["runs_per_entry"]["glitch"] = [8, 9, 10]
    line = report.summary([result], rows).splitlines()[1].split()
    assert line[4] == "5" and line[8] == "9.0"


def test_summary_counts_failed_direct_searches():
    result = {"cell": "bistable__sdff_1", "corner": "tt_025C_1v80", "run_id": "test",
              "delays": [], "constraints": [], "runs_per_entry": {}, "runs": {"simulated": 0, "cached": 0, "seconds": 0}}
    judged = {"corner": "tt_025C_1v80", "error_ps": 0.5, "allowed_ps": 2.0, "clock_slew": 0.01, "data_slew": 0.01,
              "timing_type": "setup_rising", "edge": "rise", "where": "grid"}
    failed = {**judged, "error_ps": None, "allowed_ps": None}
    assert report.summary([result], {"bistable__sdff_1": [failed, judged]}).splitlines()[1].endswith("; 1 failed")
    assert report.summary([result], {"bistable__sdff_1": [failed]}).splitlines()[1].endswith("all 1 failed")
    with pytest.raises(ValueError, match="no judged"):
        report.worst_offgrid([failed])


# every table of a result

SLEWS = [0.01, 1.5]
LOADS = [0.0005, 0.2]


def reset_cell_result():
    result = result_with_counts([10, 12], [5, 6])
    result["cell"] = "bistable__dffr_1"
    result["constraints"] = [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "criterion": "pushout",
                              "index_1": SLEWS, "index_2": SLEWS, "side_states": ["no side pins"],
                              "rise_constraint": [[0.081, 0.082], [0.083, 0.084]],
                              "fall_constraint": [[0.091, 0.092], [0.093, 0.094]]}]
    result["delays"] = [
        {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "index_1": SLEWS, "index_2": LOADS,
         "side_states": ["D"], "cell_rise": [[0.311, 0.312], [0.313, 0.314]],
         "cell_fall": [[0.291, 0.292], [0.293, 0.294]], "rise_transition": [[0.051, 0.052], [0.053, 0.054]],
         "fall_transition": [[0.041, 0.042], [0.043, 0.044]]},
        {"pin": "Q", "related_pin": "RESET_B", "timing_type": "clear", "index_1": SLEWS, "index_2": LOADS,
         "side_states": ["RESET_B"], "cell_fall": [[0.171, 0.172], [0.173, 0.174]],
         "fall_transition": [[0.031, 0.032], [0.033, 0.034]]},
    ]
    result["pins"] = {"CLK": {"direction": "input", "clock": True, "capacitance": {"rise": 0.0018, "fall": 0.0017}},
                      "D": {"direction": "input", "capacitance": {"rise": 0.0016, "fall": 0.0015},
                            "capacitance_stored": {"rise": 1, "fall": 0}},
                      "RESET_B": {"direction": "input", "capacitance": {"rise": 0.0021}},
                      "Q": {"direction": "output", "function": "IQ"}}
    result["errors"] = [{"measurement": "capacitance", "pin": "RESET_B", "edge": "fall", "reason": "no crossing"}]
    return result


def test_every_table_kind_appears_with_its_units():
    text = report.render([reset_cell_result()])
    constraint = "(ps; rows clock slew, columns data slew, ns)"
    clock, clear = (f"(ps; rows {pin} slew in ns, columns load in pF)" for pin in ("CLK", "RESET_B"))
    lines = text.splitlines()
    for title, first in [(f"setup_rising D rise data, pushout {constraint}", 81.0),
                         (f"setup_rising D fall data, pushout {constraint}", 91.0),
                         (f"rising_edge CLK to Q cell_rise {clock}", 311.0),
                         (f"rising_edge CLK to Q cell_fall {clock}", 291.0),
                         (f"rising_edge CLK to Q rise_transition {clock}", 51.0),
                         (f"rising_edge CLK to Q fall_transition {clock}", 41.0),
                         (f"clear RESET_B to Q cell_fall {clear}", 171.0),
                         (f"clear RESET_B to Q fall_transition {clear}", 31.0)]:
        assert title in lines, title
        row = lines[lines.index(title) + 2].split()
        assert [float(value) for value in row] == [0.01, first, first + 1.0]
    assert "clear RESET_B to Q cell_rise" not in text
    assert "CLK capacitance: rise 1.80 fF, fall 1.70 fF" in text
    assert "D capacitance: rise 1.60 fF (stored Q 1), fall 1.50 fF (stored Q 0)" in text
    assert "RESET_B capacitance: rise 2.10 fF, fall failed" in text
    assert "Q capacitance" not in text
    assert "failed entry: " in text and "no crossing" in text


def test_a_failed_delay_table_is_named():
    result = reset_cell_result()
    result["delays"][0]["cell_rise"] = result["delays"][0]["rise_transition"] = None
    text = report.render([result])
    assert "rising_edge CLK to Q cell_rise: left out, see the failed entries" in text
    assert "rising_edge CLK to Q rise_transition: left out, see the failed entries" in text
    assert "rising_edge CLK to Q cell_fall (ps; rows CLK slew in ns, columns load in pF)" in text


PARTIAL_SCOPE = {"plan": "product", "complete": False, "checks": ["setup"], "constraint_slews": [0.05313, 1.5],
                 "data_slews": [0.05313, 1.5], "delay_slews": [1.5], "delay_loads": [0.2],
                 "constraint_load_pf": 0.005, "degrade_pct": 10.0}


@pytest.mark.parametrize("order", [1, -1])
def test_a_partial_result_says_so_first(order):
    partial, whole = reset_cell_result(), reset_cell_result()
    partial["scope"] = PARTIAL_SCOPE
    whole["cell"] = "bistable__dff_1"
    lines = report.render([partial, whole][::order]).splitlines()
    headers = [line for line in lines if line.startswith("== ")]
    assert "== bistable__dffr_1 at tt_025C_1v80, run test, partial" in headers
    assert "== bistable__dff_1 at tt_025C_1v80, run test" in headers
    first = lines.index("== bistable__dffr_1 at tt_025C_1v80, run test, partial")
    assert lines[first + 1] == ("partial result of the product plan, holding checks setup, clock slews 0.05313 1.5 ns, "
                                "data slews 0.05313 1.5 ns, delay slews 1.5 ns, loads 0.2 pF, search load 5 fF, "
                                "pushout 10%")
    assert sum("partial" in line for line in lines) == 2


@pytest.mark.parametrize("scope", [None, {}, {"complete": "no"}, {"complete": 0}, []],
                         ids=["missing", "empty", "text", "number", "list"])
def test_a_result_without_a_readable_scope_fails(scope):
    result = reset_cell_result()
    if scope is None:
        del result["scope"]
    else:
        result["scope"] = scope
    with pytest.raises(report.ReportError, match="bistable__dffr_1 at tt_025C_1v80") as raised:
        report.render([result])
    assert "\n" not in str(raised.value)


@pytest.mark.parametrize("key", ["delays", "pins", "errors"])
def test_a_result_without_its_tables_fails(key):
    result = reset_cell_result()
    del result[key]
    with pytest.raises(report.ReportError, match=f"hold no {key}"):
        report.render([result])


def scan_group(pin, states, criterion="pushout"):
    return {"pin": pin, "related_pin": "CLK", "timing_type": "setup_rising", "criterion": criterion,
            "index_1": SLEWS, "index_2": SLEWS, "side_states": states,
            "rise_constraint": [[0.1, 0.2], [0.3, 0.4]], "fall_constraint": None}


def test_rst_captions_name_the_pin_and_side_states():
    result = result_with_counts([10], [5])
    result["cell"] = "bistable__sdff_1"
    result["constraints"] = [scan_group("D", ["SCD=0 SCE=0", "SCD=1 SCE=0"]), scan_group("SCD", ["D=0 SCE=1"])]
    result["pass_fail"] = [scan_group("SCE", ["D=0 SCD=1", "D=1 SCD=0"], "pass_fail")]
    lines = report.render_rst([result]).splitlines()
    assert ".. csv-table:: D setup_rising, rise data, pushout, largest of SCD=0 SCE=0 and SCD=1 SCE=0" in lines
    assert ".. csv-table:: SCD setup_rising, rise data, pushout, side state D=0 SCE=1" in lines
    assert ".. csv-table:: SCE setup_rising, rise data, pass-fail, largest of D=0 SCD=1 and D=1 SCD=0" in lines
    assert ("D setup_rising, fall data, pushout, largest of SCD=0 SCE=0 and SCD=1 SCE=0: "
            "left out after a bracket error.") in lines


def test_rst_caption_of_a_cell_without_side_pins():
    result = result_with_counts([10], [5])
    result["constraints"] = [scan_group("D", ["no side pins"])]
    assert ".. csv-table:: D setup_rising, rise data, pushout" in report.render_rst([result]).splitlines()


def test_a_table_names_its_own_criterion():
    group = {"criterion": "pushout", "fall_constraint_criterion": "glitch"}
    assert report.criterion_name(group, "fall") == "pass-fail, glitch rule"
    assert report.criterion_name(group, "rise") == "pushout"
    assert report.criterion_name({"criterion": "pass_fail"}, "rise") == "pass-fail"
