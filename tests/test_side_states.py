"""Side states of the scan flip-flop: which are measured, how a run is primed, and the largest of them."""

from dataclasses import replace

import pytest

from bistable import cells, characterise, kit, logic, offgrid, plan
from bistable.measure import layout
from bistable.liberty.tables import Table
from bistable.plan import SideStateError

SCAN = "bistable__sdff_1"
SLEW = 0.1224745


def scan():
    return cells.cell(SCAN)


# the mux function
@pytest.mark.parametrize("levels, stored", [
    ({"D": 1, "SCD": 0, "SCE": 0}, 1), ({"D": 0, "SCD": 1, "SCE": 0}, 0),
    ({"D": 0, "SCD": 1, "SCE": 1}, 1), ({"D": 1, "SCD": 0, "SCE": 1}, 0),
])
def test_next_state_selects_d_or_scd(levels, stored):
    assert logic.Function(scan().next_state)(levels) == stored


@pytest.mark.parametrize("expression, message", [
    ("(D&!SCE", "unclosed parenthesis|ends too early"),
    ("D & # SCE", "not a Liberty operator"),
    ("D SCE)", "where the expression should end"),
    ("", "ends too early"),
])
def test_a_garbled_function_fails(expression, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.Function(expression)


def test_a_function_needs_every_level():
    function = logic.Function("(D&!SCE) | (SCD&SCE)")
    assert function.pins == ["D", "SCD", "SCE"]
    with pytest.raises(logic.LogicError, match="needs a level for SCD"):
        function({"D": 1, "SCE": 0})
    with pytest.raises(logic.LogicError, match="not a logic level"):
        function({"D": 1, "SCD": 0, "SCE": 0.5})
    assert logic.Function("A' + B * 1")({"A": 1, "B": 1}) == 1


@pytest.mark.parametrize("levels", [{"A": a, "B": b, "C": c} for a in (0, 1) for b in (0, 1) for c in (0, 1)])
def test_a_space_between_operands_is_and(levels):
    assert logic.Function("A B")(levels) == logic.Function("A&B")(levels)
    assert logic.Function("A B | C")(levels) == logic.Function("(A&B) | C")(levels)
    assert logic.Function("A !B")(levels) == logic.Function("A&!B")(levels)
    assert logic.Function("A (B | C)")(levels) == logic.Function("A&(B | C)")(levels)
    assert logic.Function("A ^ B")({"A": 1, "B": 1}) == 0


# Liberty binds ^ tighter than & and *, and those tighter than | and +; at the levels given,
# the other grouping of each expression has the other value
@pytest.mark.parametrize("expression, liberty, other, levels", [
    ("A & B ^ C", "A & (B ^ C)", "(A & B) ^ C", {"A": 0, "B": 0, "C": 1}),
    ("A ^ B & C", "(A ^ B) & C", "A ^ (B & C)", {"A": 1, "B": 0, "C": 0}),
    ("A * B ^ C", "A * (B ^ C)", "(A * B) ^ C", {"A": 0, "B": 1, "C": 1}),
    ("A ^ B * C", "(A ^ B) * C", "A ^ (B * C)", {"A": 1, "B": 1, "C": 0}),
    ("!A ^ B & C", "(!A ^ B) & C", "!A ^ (B & C)", {"A": 0, "B": 1, "C": 0}),
    ("A ^ B | C", "(A ^ B) | C", "A ^ (B | C)", {"A": 1, "B": 0, "C": 1}),
    ("A | B & C", "A | (B & C)", "(A | B) & C", {"A": 1, "B": 0, "C": 0}),
    ("A & B + C", "(A & B) + C", "A & (B + C)", {"A": 0, "B": 0, "C": 1}),
])
def test_liberty_operator_order(expression, liberty, other, levels):
    function = logic.Function(expression)
    assert function(levels) == logic.Function(liberty)(levels) != logic.Function(other)(levels)
    for number in range(8):
        every = {pin: (number >> place) & 1 for place, pin in enumerate("ABC")}
        assert function(every) == logic.Function(liberty)(every), every


# state selection
def test_each_constrained_pin_gets_the_states_in_which_it_decides():
    spec = scan()
    assert plan.side_states(spec, "D") == [(("SCD", 0), ("SCE", 0)), (("SCD", 1), ("SCE", 0))]
    assert plan.side_states(spec, "SCD") == [(("D", 0), ("SCE", 1)), (("D", 1), ("SCE", 1))]
    assert plan.side_states(spec, "SCE") == [(("D", 0), ("SCD", 1)), (("D", 1), ("SCD", 0))]
    assert len(plan.constraint_tables(spec)) * 2 == 24
    for pin in ("D", "SCD", "SCE"):
        for side in plan.side_states(spec, pin):
            assert plan.check_side_state(spec, pin, dict(side)) == side


@pytest.mark.parametrize("pin, side", [
    ("D", {"SCD": 0, "SCE": 1}), ("D", {"SCD": 1, "SCE": 1}),
    ("SCD", {"D": 0, "SCE": 0}), ("SCD", {"D": 1, "SCE": 0}),
    ("SCE", {"D": 0, "SCD": 0}), ("SCE", {"D": 1, "SCD": 1}),
])
def test_a_state_in_which_the_pin_decides_nothing_is_refused(pin, side):
    with pytest.raises(SideStateError, match=f"{pin} of {SCAN} decides nothing"):
        plan.check_side_state(scan(), pin, side)


@pytest.mark.parametrize("pin, side, message", [
    ("D", {"SCE": 0}, "must set SCD"),
    ("D", {"SCD": 0, "SCE": 0, "RESET_B": 1}, "no side pin RESET_B"),
    ("SCE", {"D": 0, "SCD": True}, "not a logic level"),
    ("CLK", {"D": 0, "SCD": 1, "SCE": 0}, "no data input CLK"),
])
def test_an_incomplete_or_garbled_state_is_refused(pin, side, message):
    with pytest.raises(SideStateError, match=message):
        plan.check_side_state(scan(), pin, side)


def test_a_kit_cell_takes_the_first_state_of_a_data_pin_and_every_other_state():
    # the kit's extracted netlist is written after the unit tests, so ours stands in for its ports
    assert cells.cell("sky130_fd_sc_hd__sdfxtp_1").side_states == "first"
    kit_cell = replace(scan(), side_states="first")
    assert [table.side for table in plan.constraint_tables(kit_cell, ("setup",))] == [
        (("SCD", 0), ("SCE", 0)), (("D", 0), ("SCE", 1)), (("D", 0), ("SCD", 1)), (("D", 1), ("SCD", 0))]
    assert plan.delay_states(kit_cell) == plan.delay_states(scan())
    with pytest.raises(SideStateError, match="2 side states"):
        plan.side_state(scan(), "SCE")


def test_clock_to_q_is_measured_through_each_data_input():
    assert plan.delay_states(scan()) == [
        ("D", (("SCD", 0), ("SCE", 0))), ("D", (("SCD", 1), ("SCE", 0))),
        ("SCD", (("D", 0), ("SCE", 1))), ("SCD", (("D", 1), ("SCE", 1)))]
    assert plan.delay_states(cells.cell("bistable__dffr_1")) == [("D", (("RESET_B", 1),))]


# priming
@pytest.mark.parametrize("check, edge, side, sense, prime", [
    # SCE moving from D to SCD: Q primed through D, which SCE = 0 selects
    ("setup", "rise", {"D": 0, "SCD": 1}, "positive", {"D": 0, "SCD": 1, "SCE": 0}),
    ("hold", "rise", {"D": 0, "SCD": 1}, "positive", {"D": 1, "SCD": 1, "SCE": 0}),
    ("setup", "rise", {"D": 1, "SCD": 0}, "negative", {"D": 1, "SCD": 0, "SCE": 0}),
    ("hold", "rise", {"D": 1, "SCD": 0}, "negative", {"D": 0, "SCD": 0, "SCE": 0}),

    # SCE moving from SCD to D: primed through SCD
    ("hold", "fall", {"D": 0, "SCD": 1}, "positive", {"D": 0, "SCD": 0, "SCE": 1}),
    ("hold", "fall", {"D": 1, "SCD": 0}, "negative", {"D": 1, "SCD": 1, "SCE": 1}),
])
def test_a_select_pin_is_primed_through_the_input_it_selects(check, edge, side, sense, prime):
    options = plan.capture_options(scan(), "SCE", side, check, edge)
    assert options["sense"] == sense
    assert dict(options["prime"]) == prime


@pytest.mark.parametrize("pin, side", [("D", {"SCD": 1, "SCE": 0}), ("SCD", {"D": 1, "SCE": 1})])
def test_a_data_pin_primes_itself(pin, side):
    hold = plan.capture_options(scan(), pin, side, "hold", "fall")
    assert dict(hold["prime"]) == {**side, pin: 0}
    setup = plan.capture_options(scan(), pin, side, "setup", "fall")
    assert dict(setup["prime"]) == {**side, pin: 1}


def test_the_capture_holds_every_input_at_its_level_when_ready():
    spec = scan()
    header = characterise.header_for(spec)
    vdd = kit.corner("tt_025C_1v80").vdd
    options = plan.capture_options(spec, "SCE", {"D": 1, "SCD": 0}, "hold", "rise")
    capture = layout.Capture("hold", "rise", SLEW, SLEW, 0.005, vdd, **options)
    stimulus = layout.capture_stimulus(capture, 0.05, header, 1.0)
    waves = dict(stimulus.waves)
    ready = dict(stimulus.measure)["ready"]

    # Q is stored as 0 through D, then D returns to 1 while CLK is high, so a hold keeps 1
    assert capture.primed == 0.0 and capture.expected == pytest.approx(vdd)
    assert waves["D"][0] == (0.0, 0.0) and waves["D"][-1][1] == pytest.approx(vdd)
    assert waves["D"][-1][0] < layout.PRIME_FALL
    assert waves["SCD"] == ((0.0, 0.0), (1.0, 0.0))
    assert waves["SCE"][0][1] == 0.0 and waves["SCE"][-1][1] == pytest.approx(vdd)
    assert dict(dict(stimulus.measure)["levels"]) == {"CLK": 0.0, "SCE": 0.0, "D": pytest.approx(vdd), "SCD": 0.0}
    assert waves["SCE"][-2][0] >= ready


@pytest.mark.parametrize("found, message", [
    ({"q_start": 1.8, "ready_levels": {"CLK": 0.0, "D": 1.8, "SCD": 0.0, "SCE": 0.017}}, None),
    ({"q_start": 1.75, "ready_levels": {"CLK": 0.0, "D": 1.8, "SCD": 0.0, "SCE": 0.0}}, "Q was 1.750 V"),
    ({"q_start": 1.8, "ready_levels": {"CLK": 0.0, "D": 1.8, "SCD": 0.0, "SCE": 0.019}}, "SCE was 0.019 V"),
    ({"q_start": 1.8, "ready_levels": {"CLK": 0.0, "D": 1.8, "SCD": 0.0}}, "not ['CLK', 'D', 'SCD', 'SCE']"),
    ({"q_start": 1.8}, "reports inputs []"),
])
def test_the_ready_check_sees_q_and_every_input(found, message):
    # 1% of VDD is 18 mV: 17 mV on SCE passes and 19 mV fails
    levels = {"CLK": 0.0, "D": 1.8, "SCD": 0.0, "SCE": 0.0}
    problem = layout.ready_error(found, levels, 1.8, 1.8)
    if message is None:
        assert problem is None
    else:
        assert message in problem


def test_a_capture_refuses_priming_levels_that_miss_a_pin():
    with pytest.raises(ValueError, match="do not set exactly"):
        layout.Capture("setup", "rise", SLEW, SLEW, 0.005, 1.8, (("D", 0), ("SCD", 1)), "SCE", "positive",
                       (("D", 0), ("SCE", 0)))
    with pytest.raises(ValueError, match="negative sense"):
        layout.Capture("setup", "rise", SLEW, SLEW, 0.005, 1.8, (("D", 1), ("SCD", 0)), "SCE", "negative")


# the largest over the states
@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_the_largest_value_and_its_state_in_both_orders(order):
    tables = {"first": [[1.0, 5.0], [-2.0, 0.5]], "second": [[3.0, 2.0], [-1.0, 0.25]]}
    values, states = plan.largest({name: tables[name] for name in order})
    assert values == [[3.0, 5.0], [-1.0, 0.5]]
    assert states == [["second", "first"], ["second", "first"]]


def test_a_failed_state_fails_the_largest_table():
    assert plan.largest({"first": [[1.0]], "second": None}) == (None, None)
    with pytest.raises(plan.PlanError, match="another shape"):
        plan.largest({"first": [[1.0, 2.0]], "second": [[1.0]]})
    with pytest.raises(plan.PlanError, match="no side state"):
        plan.largest({})


def delay_entries(slews, loads, delay, transition):
    return {slew: {(edge, load): {"value": (delay, transition), "errors": []} for edge in ("rise", "fall")
                   for load in loads} for slew in slews}


@pytest.mark.parametrize("reverse", [False, True])
def test_clock_to_q_is_the_slowest_state_with_its_own_transition(reverse):
    settings = characterise.Settings(delay_slews=(0.01, 0.5), delay_loads=(0.001, 0.1))
    fast = (("D", (("SCD", 0), ("SCE", 0))), delay_entries((0.01, 0.5), (0.001, 0.1), 0.20, 0.05))
    slow = (("SCD", (("D", 1), ("SCE", 1))), delay_entries((0.01, 0.5), (0.001, 0.1), 0.26, 0.04))
    slow[1][0.5][("rise", 0.1)] = {"value": (0.19, 0.07), "errors": []}
    pairs = [slow, fast] if reverse else [fast, slow]
    arc = plan.delay_arcs(scan())[0]
    target = {"errors": []}
    record = characterise._delay_arc(arc, dict(pairs), settings, target)
    assert record["cell_rise"] == [[0.26, 0.26], [0.26, 0.20]]
    assert record["rise_transition"] == [[0.04, 0.04], [0.04, 0.05]]
    assert record["cell_rise_state"][1] == ["SCD with D=1 SCE=1", "D with SCD=0 SCE=0"]
    assert target["errors"] == []


def test_a_failed_state_fails_the_clock_to_q_table():
    settings = characterise.Settings(delay_slews=(0.01,), delay_loads=(0.001,))
    good = delay_entries((0.01,), (0.001,), 0.2, 0.05)
    bad = delay_entries((0.01,), (0.001,), 0.2, 0.05)
    bad[0.01][("fall", 0.001)] = {"value": None, "errors": ["Q did not complete its edge"]}
    target = {"errors": []}
    record = characterise._delay_arc(plan.delay_arcs(scan())[0], {("D", ()): good, ("SCD", ()): bad}, settings,
                                     target)
    assert record["cell_fall"] is None and record["cell_rise"] is not None
    assert target["errors"][0]["side"] == "SCD" and "complete its edge" in target["errors"][0]["reason"]


@pytest.mark.parametrize("values", [(0.080, 0.140), (0.140, 0.080)])
def test_offgrid_judges_the_largest_search_of_a_point(values):
    point = {"corner": "tt_025C_1v80", "pin": "SCE", "timing_type": "setup_rising", "where": "between",
             "edge": "rise", "clock_slew": 0.2, "data_slew": 0.3, "error": ""}
    searches = [{**point, "side": "D=0 SCD=1", "value": values[0]}, {**point, "side": "D=1 SCD=0", "value": values[1]}]
    [row] = offgrid.largest_over_states(searches)
    assert row["value"] == 0.140
    assert row["side"] == ("D=1 SCD=0" if values[1] > values[0] else "D=0 SCD=1")
    assert row["states"] == {"D=0 SCD=1": values[0], "D=1 SCD=0": values[1]}


def test_offgrid_fails_a_point_with_a_failed_state():
    point = {"corner": "tt_025C_1v80", "pin": "D", "timing_type": "hold_rising", "where": "grid", "edge": "fall",
             "clock_slew": 0.01, "data_slew": 0.5}
    searches = [{**point, "side": "SCD=0 SCE=0", "value": 0.01, "error": ""},
                {**point, "side": "SCD=1 SCE=0", "value": None, "error": "no failing offset"}]
    [row] = offgrid.largest_over_states(searches)
    assert row["value"] is None and row["error"] == "SCD=1 SCE=0: no failing offset"
    [judged] = offgrid.judge([row], {("D", "hold_rising", "fall"): Table([0.01, 1.0], [0.01, 1.0], [[0.0, 0.1], [0.2, 0.4]])})
    assert not judged["within"] and judged["error"] == "the direct search failed: SCD=1 SCE=0: no failing offset"
    with pytest.raises(offgrid.OffGridError, match="searched twice"):
        offgrid.largest_over_states(searches[:1] * 2)


def test_the_writer_refuses_a_group_of_other_side_states():
    from bistable.liberty.writer import LibertyError, _prepare

    spec = scan()
    record = {"pin": "SCE", "related_pin": "CLK", "timing_type": "setup_rising", "criterion": "pushout",
              "index_1": [0.01, 1.5], "index_2": [0.01, 1.5], "side_states": ["D=0 SCD=1"],
              "rise_constraint": [[0.1, 0.2], [0.3, 0.4]], "fall_constraint": [[0.1, 0.2], [0.3, 0.4]]}
    result = {"cell": spec.name, "corner": "tt_025C_1v80", "pins": {"SCE": {}, "Q": {}, "CLK": {}, "D": {},
                                                                     "SCD": {}},
              "ff": {"clocked_on": "CLK", "next_state": spec.next_state}, "bracket_errors": [], "delays": [],
              "constraints": [record],
              "required": [found for found in plan.required(spec, ("setup",)) if "side_states" in found],
              "scope": {"plan": "product", "complete": True, "checks": ["setup"], "constraint_slews": [0.01, 1.5],
                        "delay_slews": [0.01], "delay_loads": [0.001],
                        "constraint_load_pf": 0.005, "degrade_pct": 10.0}}
    with pytest.raises(LibertyError, match="measured in side states \\['D=0 SCD=1'\\], and the plan has"):
        _prepare(result, kit.corner("tt_025C_1v80"), partial=True)


def test_the_scan_cells_clock_axis_splits_the_interval_where_the_sce_states_cross():
    settings = characterise.default_settings(characterise.header_for(scan()), spec=scan())
    plain = characterise.default_settings(characterise.header_for(scan()), spec=cells.cell("bistable__dff_1"))
    assert settings.clock_slews == tuple(sorted(plain.clock_slews + (0.825,)))
    assert settings.data_slews == plain.data_slews
    assert len(offgrid.points(settings.clock_slews, settings.data_slews)) == 9


def test_the_notes_count_the_entries_each_state_set():
    from bistable import report
    from bistable.liberty.writer import LibertyError, state_counts, state_note

    record = {"pin": "SCE", "timing_type": "setup_rising", "side_states": ["D=0 SCD=1", "D=1 SCD=0"],
              "rise_constraint_state": [["D=1 SCD=0", "D=0 SCD=1"], ["D=1 SCD=0", "D=1 SCD=0"]]}
    assert state_counts(record, "rise_constraint") == {"D=0 SCD=1": 1, "D=1 SCD=0": 3}
    assert state_note(record, "rise_constraint", "the largest") == (
        "rise_constraint: the largest of 2 side states, D=0 SCD=1 (1 entry), D=1 SCD=0 (3 entries)")
    assert report._states(record, "rise_constraint", "the largest")[1:] == [
        "        " + f"{2:>8} {1:>8}", "        " + f"{2:>8} {2:>8}"]

    # a single named state is said as such, and a state outside the list is refused
    single = {"pin": "D", "timing_type": "setup_rising", "side_states": ["SCD=0 SCE=0"],
              "rise_constraint_state": [["SCD=0 SCE=0"]]}
    assert state_note(single, "rise_constraint", "the largest") == "rise_constraint: side state SCD=0 SCE=0"
    with pytest.raises(LibertyError, match="names side state 'D=1 SCD=1'"):
        state_counts({**record, "rise_constraint_state": [["D=1 SCD=1"]]}, "rise_constraint")
