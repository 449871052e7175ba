from pathlib import Path

import pytest

from bistable import cells, kit, logic, plan, sta, verilog
from bistable.liberty import Table, read_library, write_library

COUNTERPART = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
TOLERANCE = 1e-4
FLOPS = Path(__file__).parent / "cases" / "flops_with_and_without_checks.lib"
SCAN = Path(__file__).parent / "cases" / "scan_flop.lib"
SCAN_D_ONLY = Path(__file__).parent / "cases" / "scan_flop_checks_on_d_only.lib"
SCAN_PINS = ("D", "SCD", "SCE")
ENABLE = Path(__file__).parent / "cases" / "enable_flop.lib"
ENABLE_PINS = ("D", "DE")
CHECKS = [(timing_type, kind)
          for timing_type in ("setup_rising", "hold_rising")
          for kind in ("rise_constraint", "fall_constraint")]

# small.v holds four plain registers, one with an asynchronous active-low reset and
# one with an enable, which becomes a plain register and a mux without an enable cell
REGISTERS = {"bistable__dff_1": 5, "bistable__dffr_1": 1}
ENABLE_REGISTERS = {"bistable__dff_1": 4, "bistable__dffr_1": 1, "bistable__edff_1": 1}


# Made-up surfaces; the square terms keep them off a plane so that interpolating
# in the wrong interval shows.
def setup_rise(clock, data):
    return 0.1 + 0.3 * clock - 0.2 * data + 0.05 * clock * data + 0.04 * clock ** 2


def setup_fall(clock, data):
    return 0.16 + 0.22 * clock - 0.12 * data + 0.07 * clock * data - 0.03 * data ** 2


def hold_rise(clock, data):
    return -0.04 + 0.18 * clock - 0.15 * data - 0.02 * clock * data + 0.05 * data ** 2


def hold_fall(clock, data):
    return -0.07 + 0.26 * clock - 0.09 * data + 0.03 * clock * data - 0.02 * clock ** 2


SURFACES = {
    ("setup_rising", "rise_constraint"): setup_rise,
    ("setup_rising", "fall_constraint"): setup_fall,
    ("hold_rising", "rise_constraint"): hold_rise,
    ("hold_rising", "fall_constraint"): hold_fall,
}


def grid(surface, index_1, index_2):
    return [[surface(clock, data) for data in index_2] for clock in index_1]


def made_up_result(header):
    slews = list(header.slew_axis)
    clock, load = list(header.delay_index_1), list(header.delay_index_2)
    delay = [[0.3 + 0.1 * slew + 4.0 * capacitance for capacitance in load] for slew in clock]
    transition = [[0.03 + 0.01 * slew + 9.0 * capacitance for capacitance in load] for slew in clock]
    constraints = []
    for timing_type in ("setup_rising", "hold_rising"):
        record = {"pin": "D", "related_pin": "CLK", "timing_type": timing_type, "criterion": "pushout",
                  "index_1": slews, "index_2": slews}
        for kind in ("rise_constraint", "fall_constraint"):
            record[kind] = grid(SURFACES[timing_type, kind], slews, slews)
        constraints.append(record)
    return {
        "cell": "bistable__dff_1",
        "corner": CORNER,
        "area": 20.0192,
        "pins": {
            "CLK": {"direction": "input", "clock": True, "capacitance": {"rise": 0.0018, "fall": 0.0017}},
            "D": {"direction": "input", "capacitance": {"rise": 0.0016, "fall": 0.0015}},
            "Q": {"direction": "output", "function": "IQ"},
        },
        "ff": {"clocked_on": "CLK", "next_state": "D"},
        "required": plan.required(cells.cell("bistable__dff_1"), ("setup", "hold")),
        "delays": [{
            "pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
            "index_1": clock, "index_2": load,
            "cell_rise": delay, "cell_fall": delay,
            "rise_transition": transition, "fall_transition": transition,
        }],
        "constraints": constraints,
        "bracket_errors": [],
        "scope": {"plan": "product", "complete": True, "checks": ["setup", "hold"], "constraint_slews": slews,
                  "delay_slews": clock, "delay_loads": load, "constraint_load_pf": 0.005,
                  "degrade_pct": 10.0},
    }


@pytest.fixture(scope="module")
def header():
    return kit.read_header(kit.HEADER_LIBERTY, COUNTERPART)


@pytest.fixture(scope="module")
def library(tmp_path_factory, header):
    folder = tmp_path_factory.mktemp("sta")
    return write_library(folder / "made_up.lib", header, CORNER, [made_up_result(header)])


def points(axis):
    return {
        "grid point": (axis[3], axis[5]),
        "off grid": (0.2, 0.09),
        "last interval": (1.1, 0.9),
    }


# OpenSTA

def test_points_lie_where_they_are_named(header):
    axis = list(header.slew_axis)
    named = points(axis)
    assert named["grid point"][0] in axis and named["grid point"][1] in axis
    for clock, data in (named["off grid"], named["last interval"]):
        assert clock not in axis and data not in axis
    assert axis[3] < 0.2 < axis[4] and axis[2] < 0.09 < axis[3]
    assert all(axis[-2] < slew < axis[-1] for slew in named["last interval"])


@pytest.mark.parametrize("point", ["grid point", "off grid", "last interval"])
def test_opensta_applies_the_library_checks(library, header, point):
    slews = list(header.slew_axis)
    clock_slew, data_slew = points(slews)[point]
    reported = sta.check_values(library, clock_slew, data_slew)

    for (timing_type, kind), surface in SURFACES.items():
        table = Table(slews, slews, grid(surface, slews, slews))
        expected = table.lookup(clock_slew, data_slew)
        assert reported[timing_type][kind] == pytest.approx(expected, abs=TOLERANCE), (timing_type, kind)


def test_last_interval_lookup_is_not_the_surface(header):
    slews = list(header.slew_axis)
    clock_slew, data_slew = points(slews)["last interval"]
    for surface in SURFACES.values():
        table = Table(slews, slews, grid(surface, slews, slews))
        assert abs(table.lookup(clock_slew, data_slew) - surface(clock_slew, data_slew)) > 10 * TOLERANCE


def test_rise_and_fall_checks_stay_apart(library):
    reported = sta.check_values(library, 0.2, 0.09)
    assert reported["setup_rising"]["rise_constraint"] != pytest.approx(
        reported["setup_rising"]["fall_constraint"], abs=TOLERANCE)
    assert reported["hold_rising"]["rise_constraint"] != pytest.approx(
        reported["hold_rising"]["fall_constraint"], abs=TOLERANCE)


# reset flip-flop

def case_tables(path, cell, pin="D"):
    timings = read_library(path).group("cell", cell).group("pin", pin).all("timing")
    tables = {}
    for timing in timings:
        for kind in ("rise_constraint", "fall_constraint"):
            for group in timing.all(kind):
                tables[timing.attributes["timing_type"], kind] = group.table()
    return tables


def case_points(axis):
    return {
        "grid point": (axis[3], axis[2]),
        "off grid": (0.07, 0.03),
        "last interval": (0.25, 0.16),
    }


def test_case_points_lie_where_they_are_named():
    axis = list(case_tables(FLOPS, "bistable__dffr_1")["setup_rising", "rise_constraint"].index_1)
    named = case_points(axis)
    assert named["grid point"][0] in axis and named["grid point"][1] in axis
    assert axis[2] < 0.07 < axis[3] and axis[1] < 0.03 < axis[2]
    assert all(axis[-2] < slew < axis[-1] for slew in named["last interval"])


@pytest.mark.parametrize("point", ["grid point", "off grid", "last interval"])
def test_opensta_applies_the_reset_flop_checks(point):
    tables = case_tables(FLOPS, "bistable__dffr_1")
    assert sorted(tables) == sorted(CHECKS)
    clock_slew, data_slew = case_points(list(tables["setup_rising", "rise_constraint"].index_1))[point]
    reported = sta.check_values(FLOPS, clock_slew, data_slew, cell="bistable__dffr_1")
    for (timing_type, kind), table in tables.items():
        expected = table.lookup(clock_slew, data_slew)
        assert reported[timing_type][kind] == pytest.approx(expected, abs=TOLERANCE), (timing_type, kind)


def test_reset_flop_checks_are_not_the_plain_flop_checks():
    plain = sta.check_values(FLOPS, 0.07, 0.03)
    reset = sta.check_values(FLOPS, 0.07, 0.03, cell="bistable__dffr_1")
    for timing_type, kind in CHECKS:
        assert plain[timing_type][kind] != pytest.approx(reset[timing_type][kind], abs=TOLERANCE)


def test_plain_flop_netlist_is_the_timed_path_netlist():
    netlist = sta.two_register_netlist("liberty/bistable__tt_025C_1v80.lib", "bistable__dff_1")
    assert netlist == sta.TWO_REGISTER_NETLIST.read_text()


def test_reset_flop_netlist_holds_reset_high():
    netlist = sta.two_register_netlist(FLOPS, "bistable__dffr_1")
    assert "    bistable__dffr_1 reg1 (.CLK(clk), .D(data_in), .RESET_B(1'b1), .Q(stage));\n" in netlist
    assert "    bistable__dffr_1 reg2 (.CLK(clk), .D(stage), .RESET_B(1'b1), .Q(data_out));\n" in netlist


def test_input_without_a_tie_raises(tmp_path):
    # without its clear, RESET_B would be left floating
    path = tmp_path / "loose.lib"
    path.write_text(FLOPS.read_text().replace('clear : "!RESET_B";', ""))
    with pytest.raises(sta.ToolError, match="inputs RESET_B that the two-register netlist cannot tie"):
        sta.check_values(path, 0.1, 0.1, cell="bistable__dffr_1")


def test_cell_without_checks_raises():
    with pytest.raises(sta.ToolError, match=r"found no setup_rising check for a rising D at reg2 \(bistable__dffr_2\)"):
        sta.check_values(FLOPS, 0.1, 0.1, cell="bistable__dffr_2")


def test_absent_cell_raises():
    with pytest.raises(sta.ToolError, match="holds 0 cells named bistable__dff_2"):
        sta.check_values(FLOPS, 0.1, 0.1, cell="bistable__dff_2")


@pytest.fixture(scope="module")
def without_hold_fall(tmp_path_factory):
    text = FLOPS.read_text()
    hold = text.index("timing_type : hold_rising;", text.index('cell ("bistable__dffr_1")'))
    start = text.index('fall_constraint ("constraint_5x5")', hold)
    end = text.index("}\n", start) + 2
    path = tmp_path_factory.mktemp("sta") / "without_hold_fall.lib"
    path.write_text(text[:start] + text[end:])
    return path


def test_held_tables_alone_are_checked(without_hold_fall):
    tables = case_tables(without_hold_fall, "bistable__dffr_1")
    assert sorted(tables) == sorted(set(CHECKS) - {("hold_rising", "fall_constraint")})
    reported = sta.check_values(without_hold_fall, 0.07, 0.03, cell="bistable__dffr_1", tables=tables)
    assert {(timing_type, kind) for timing_type, kinds in reported.items() for kind in kinds} == set(tables)
    for (timing_type, kind), table in tables.items():
        assert reported[timing_type][kind] == pytest.approx(table.lookup(0.07, 0.03), abs=TOLERANCE)
    with pytest.raises(sta.ToolError, match="found no hold_rising check for a falling D"):
        sta.check_values(without_hold_fall, 0.07, 0.03, cell="bistable__dffr_1")


def test_check_timed_without_its_table_raises():
    held = [pair for pair in CHECKS if pair != ("hold_rising", "fall_constraint")]
    with pytest.raises(sta.ToolError, match="timed a hold_rising check for a falling D .* holds no fall_constraint"):
        sta.check_values(FLOPS, 0.07, 0.03, cell="bistable__dffr_1", tables=held)


@pytest.mark.parametrize("tables", [[], [("hold_rising", "skew")]])
def test_unknown_tables_are_refused(tables):
    with pytest.raises(ValueError, match="tables must be drawn from"):
        sta.check_values(FLOPS, 0.1, 0.1, cell="bistable__dffr_1", tables=tables)


# scan flip-flop

def mux_cases():
    """(library, cell, pin) of every constrained pin of the scan and enable case cells."""
    return [(SCAN, "bistable__sdff_1", pin) for pin in SCAN_PINS] + [(ENABLE, "bistable__edff_1", pin)
                                                                      for pin in ENABLE_PINS]


@pytest.mark.parametrize("library, cell, pin", mux_cases())
def test_mux_points_lie_where_they_are_named(library, cell, pin):
    for table in case_tables(library, cell, pin).values():
        for axis in (list(table.index_1), list(table.index_2)):
            named = case_points(axis)
            assert named["grid point"][0] in axis and named["grid point"][1] in axis
            assert axis[2] < 0.07 < axis[3] and axis[1] < 0.03 < axis[2]
            assert all(axis[-2] < slew < axis[-1] for slew in named["last interval"])


@pytest.mark.parametrize("point", ["grid point", "off grid", "last interval"])
@pytest.mark.parametrize("library, cell, pin", mux_cases())
def test_opensta_applies_the_mux_flop_checks(library, cell, pin, point):
    tables = case_tables(library, cell, pin)
    assert sorted(tables) == sorted(CHECKS)
    clock_slew, data_slew = case_points(list(tables["setup_rising", "rise_constraint"].index_1))[point]
    reported = sta.check_values(library, clock_slew, data_slew, cell=cell, pin=pin)
    for (timing_type, kind), table in tables.items():
        expected = table.lookup(clock_slew, data_slew)
        assert reported[timing_type][kind] == pytest.approx(expected, abs=TOLERANCE), (timing_type, kind)


@pytest.mark.parametrize("library, cell, pin", mux_cases())
def test_mux_tables_bend_in_the_last_interval_and_have_four_corners(library, cell, pin):
    # our lookup would miss an interpolation across the wrong interval
    clock_slew, data_slew = 0.25, 0.16
    for (timing_type, kind), table in case_tables(library, cell, pin).items():
        before = Table(table.index_1[:-1], table.index_2[:-1], table.values[:-1, :-1])
        assert abs(table.lookup(clock_slew, data_slew) - before.lookup(clock_slew, data_slew)) > 10 * TOLERANCE, \
            (timing_type, kind)
        corners = table.values[[0, 0, -1, -1], [0, -1, 0, -1]]
        assert len(set(corners)) == 4, (timing_type, kind)


def test_scan_pins_have_their_own_checks():
    reported = {pin: sta.check_values(SCAN, 0.25, 0.16, cell="bistable__sdff_1", pin=pin) for pin in SCAN_PINS}
    for timing_type, kind in CHECKS:
        values = [reported[pin][timing_type][kind] for pin in SCAN_PINS]
        assert min(abs(a - b) for i, a in enumerate(values) for b in values[i + 1:]) > 10 * TOLERANCE


@pytest.mark.parametrize("pin, capture", [
    ("D", "(.CLK(clk), .D(stage), .SCD(1'b0), .SCE(1'b0), .Q(data_out))"),
    ("SCD", "(.CLK(clk), .SCD(stage), .D(1'b0), .SCE(1'b1), .Q(data_out))"),
    ("SCE", "(.CLK(clk), .SCE(stage), .D(1'b0), .SCD(1'b1), .Q(data_out))"),
])
def test_scan_netlist_ties_the_other_inputs(pin, capture):
    netlist = sta.two_register_netlist(SCAN, "bistable__sdff_1", pin)
    assert "    bistable__sdff_1 reg1 (.CLK(clk), .D(data_in), .SCD(1'b0), .SCE(1'b0), .Q(stage));\n" in netlist
    assert f"    bistable__sdff_1 reg2 {capture};\n" in netlist


@pytest.mark.parametrize("pin", SCAN_PINS)
def test_ties_leave_the_constrained_pin_deciding(pin):
    expression = read_library(SCAN).group("cell", "bistable__sdff_1").group("ff").attributes["next_state"]
    ties = {name: int(level == "1'b1") for name, level in sta.deciding_levels(expression, pin).items()}
    assert sorted([pin, *ties]) == sorted(SCAN_PINS)
    for level in (0, 1):
        assert logic.Function(expression)({**ties, pin: level}) == level


def test_ties_of_a_pin_the_next_state_never_follows_fail():
    with pytest.raises(sta.ToolError, match="follows A under no levels"):
        sta.deciding_levels("!A & B", "A")
    with pytest.raises(sta.ToolError, match="does not take C"):
        sta.deciding_levels("A & B", "C")
    assert sta.deciding_levels("D", "D") == {}


def test_pin_outside_the_next_state_raises():
    with pytest.raises(sta.ToolError, match="does not take CLK"):
        sta.two_register_netlist(SCAN, "bistable__sdff_1", "CLK")
    with pytest.raises(sta.ToolError, match="does not take SCD"):
        sta.check_values(FLOPS, 0.1, 0.1, cell="bistable__dff_1", pin="SCD")


def test_unknown_next_state_raises(tmp_path):
    path = tmp_path / "xor.lib"
    path.write_text(SCAN.read_text().replace('"(D&!SCE) | (SCD&SCE)"', '"D^SCE"', 1))
    with pytest.raises(sta.ToolError, match="next_state is 'D\\^SCE', neither a pin nor a two-input mux"):
        sta.check_values(path, 0.1, 0.1, cell="bistable__sdff_1")


def test_scan_pin_without_checks_raises():
    assert sta.check_values(SCAN_D_ONLY, 0.07, 0.03, cell="bistable__sdff_2")
    with pytest.raises(sta.ToolError, match=r"found no setup_rising check for a rising SCD at reg2 \(bistable__sdff_2\)"):
        sta.check_values(SCAN_D_ONLY, 0.07, 0.03, cell="bistable__sdff_2", pin="SCD")


def test_the_script_checks_the_asked_pin(tmp_path, monkeypatch):
    # a script that ignores PIN times D whatever pin is asked, so the SCE check finds no SCE path
    script = tmp_path / "two_register.tcl"
    script.write_text(sta.TWO_REGISTER_SCRIPT.read_text().replace("$::env(PIN)", '"D"'))
    monkeypatch.setattr(sta, "TWO_REGISTER_SCRIPT", script)
    with pytest.raises(sta.ToolError, match="found no setup_rising check for a rising SCE"):
        sta.check_values(SCAN, 0.1, 0.1, cell="bistable__sdff_1", pin="SCE")
    monkeypatch.setattr(sta, "TWO_REGISTER_SCRIPT", tmp_path / "absent.tcl")
    with pytest.raises(FileNotFoundError, match="absent.tcl"):
        sta.check_values(SCAN, 0.1, 0.1, cell="bistable__sdff_1", pin="SCD")


# enable flip-flop

@pytest.mark.parametrize("pin, capture", [
    ("D", "(.CLK(clk), .D(stage), .DE(1'b1), .Q(data_out))"),
    ("DE", "(.CLK(clk), .DE(stage), .D(1'b1), .Q(data_out))"),
])
def test_enable_netlist_ties_the_other_input(pin, capture):
    netlist = sta.two_register_netlist(ENABLE, "bistable__edff_1", pin)
    assert "    bistable__edff_1 reg1 (.CLK(clk), .D(data_in), .DE(1'b1), .Q(stage));\n" in netlist
    assert f"    bistable__edff_1 reg2 {capture};\n" in netlist
    assert "IQ" not in netlist


@pytest.mark.parametrize("expression, pin, ties", [
    ("(D&DE) | (IQ&!DE)", "D", {"DE": "1'b1"}),
    ("(D&DE) | (IQ&!DE)", "DE", {"D": "1'b1"}),
    ("(IQ&!DE) | (D&DE)", "DE", {"D": "1'b1"}),
    ("(D&!DE) | (IQ&DE)", "D", {"DE": "1'b0"}),
    ("(D&!DE) | (IQ&DE)", "DE", {"D": "1'b0"}),
])
def test_ties_of_a_hold_mux_leave_out_the_stored_state(expression, pin, ties):
    assert sta.deciding_levels(expression, pin) == ties

    # the pin decides for one stored value at least, and D for both
    levels = {name: int(level == "1'b1") for name, level in ties.items()}
    following = [stored for stored in (0, 1)
                 if all(logic.Function(expression)({**levels, pin: level, "IQ": stored}) == level for level in (0, 1))]
    assert following == ([0, 1] if pin == "D" else [1 - levels["D"]])


def test_the_stored_state_is_no_pin():
    with pytest.raises(sta.ToolError, match="IQ is the ff's own state in '\\(D&DE\\) \\| \\(IQ&!DE\\)'"):
        sta.deciding_levels("(D&DE) | (IQ&!DE)", "IQ")
    with pytest.raises(sta.ToolError, match="which does not take IQ"):
        sta.two_register_netlist(ENABLE, "bistable__edff_1", "IQ")
    # the ff names its own state, so a next state that reads another name reads a pin
    assert sta.deciding_levels("(D&DE) | (IQ&!DE)", "DE", stored="STATE") == {"D": "1'b1", "IQ": "1'b0"}


def test_enable_pins_have_their_own_checks():
    reported = {pin: sta.check_values(ENABLE, 0.07, 0.03, cell="bistable__edff_1", pin=pin) for pin in ENABLE_PINS}
    for timing_type, kind in CHECKS:
        assert abs(reported["D"][timing_type][kind] - reported["DE"][timing_type][kind]) > 10 * TOLERANCE


def test_enable_flop_without_checks_raises():
    with pytest.raises(sta.ToolError, match=r"found no setup_rising check for a rising DE at reg2 \(bistable__edff_2\)"):
        sta.check_values(ENABLE, 0.07, 0.03, cell="bistable__edff_2", pin="DE")


@pytest.mark.parametrize("next_state", ["(D&DE) | (IQ&DE)", "(D&IQ) | (DE&!IQ)", "IQ"])
def test_enable_flop_reading_iq_otherwise_raises(next_state, tmp_path):
    path = tmp_path / "other_form.lib"
    path.write_text(ENABLE.read_text().replace('"(D&DE) | (IQ&!DE)"', f'"{next_state}"', 1))
    with pytest.raises(sta.ToolError, match="reads IQ other than as a hold mux") as raised:
        sta.check_values(path, 0.1, 0.1, cell="bistable__edff_1", pin="DE")
    assert "\n" not in str(raised.value)


# Yosys

def test_yosys_maps_registers_to_our_cells():
    counts = sta.map_design(FLOPS)
    assert {name: count for name, count in counts.items() if name.startswith("bistable__")} == REGISTERS, counts
    others = set(counts) - set(REGISTERS)
    assert others
    assert all(name.startswith("sky130_fd_sc_hd__") for name in others)


def test_yosys_leaves_the_scan_flop_to_scan_insertion(tmp_path):
    flops, scan = FLOPS.read_text(), SCAN.read_text()
    cell = scan[scan.index('    cell ("bistable__sdff_1")'):scan.rindex("}")]
    path = tmp_path / "with_scan.lib"
    path.write_text(flops[:flops.rindex("}")] + cell + "}\n")
    assert read_library(path).group("cell", "bistable__sdff_1")
    counts = sta.map_design(path)
    assert {name: count for name, count in counts.items() if name.startswith("bistable__")} == REGISTERS, counts


def with_enable_cells(tmp_path):
    flops, enable = FLOPS.read_text(), ENABLE.read_text()
    cells = enable[enable.index('    cell ("bistable__edff_1")'):enable.rindex("}")]
    path = tmp_path / "with_enable.lib"
    path.write_text(flops[:flops.rindex("}")] + cells + "}\n")
    return path


def test_yosys_maps_the_enable_register_to_the_enable_cell(tmp_path):
    # drive 2 is also in the library, and dfflibmap takes the smaller cell
    path = with_enable_cells(tmp_path)
    assert read_library(path).group("cell", "bistable__edff_2")
    counts = sta.map_design(path)
    assert {name: count for name, count in counts.items() if name.startswith("bistable__")} == ENABLE_REGISTERS, \
        counts


def test_yosys_without_the_enable_cell_adds_a_mux():
    counts = sta.map_design(FLOPS)
    assert counts.get("sky130_fd_sc_hd__mux2_1") == 1, counts
    assert "bistable__edff_1" not in counts


def test_library_without_reset_flop_fails_to_map(library):
    with pytest.raises(sta.ToolError, match="async set or reset"):
        sta.map_design(library)


# failures

def test_missing_liberty_raises(tmp_path):
    absent = tmp_path / "absent.lib"
    with pytest.raises(FileNotFoundError, match="absent.lib"):
        sta.check_values(absent, 0.1, 0.1)
    with pytest.raises(FileNotFoundError, match="absent.lib"):
        sta.map_design(absent)


def test_missing_gate_library_raises(library, tmp_path):
    with pytest.raises(FileNotFoundError, match="nokit"):
        sta.map_design(library, gates=tmp_path / "nokit.lib")


def test_liberty_warning_raises(library, tmp_path):
    # one value too many in the first row of the first table
    text = library.read_text()
    first_row = text.index('values ("') + len('values ("')
    broken = tmp_path / "broken.lib"
    broken.write_text(text[:first_row] + "0.5, " + text[first_row:])
    with pytest.raises(sta.ToolError, match="Warning"):
        sta.check_values(broken, 0.1, 0.1)


def test_unreadable_liberty_raises(tmp_path):
    garbage = tmp_path / "garbage.lib"
    garbage.write_text("library (garbage) {\n  cell (\n")
    with pytest.raises(sta.ToolError):
        sta.check_values(garbage, 0.1, 0.1)
    with pytest.raises(sta.ToolError):
        sta.map_design(garbage)


def test_absent_check_raises(header, tmp_path):
    result = made_up_result(header)
    result["constraints"][1]["fall_constraint"] = None
    path = write_library(tmp_path / "no_hold_fall.lib", header, CORNER, [result], partial=True)
    with pytest.raises(sta.ToolError, match="hold_rising check for a falling D"):
        sta.check_values(path, 0.1, 0.1)


def test_missing_tool_raises(library, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.ToolError, match="sta is not on PATH"):
        sta.check_values(library, 0.1, 0.1)
    with pytest.raises(sta.ToolError, match="yosys is not on PATH"):
        sta.map_design(library)


def test_negative_slew_is_refused(library):
    with pytest.raises(ValueError, match="clock slew"):
        sta.check_values(library, -0.1, 0.1)


# tables left out of a library and the pending list

def every_table(pins):
    return {pin: set(CHECKS) for pin in pins}


def keys_of(pins, cell="bistable__sdff_1", corner=CORNER):
    return {sta.pending_table_key(cell, corner, pin, timing_type, kind) for pin in pins for timing_type, kind in CHECKS}


def test_pending_key_is_the_one_bistable_liberty_asks_for():
    from bistable import cli

    item = {"cell": "bistable__sdff_1", "corner": CORNER, "table": "SCE hold_rising fall_constraint"}
    key = sta.pending_table_key("bistable__sdff_1", CORNER, "SCE", "hold_rising", "fall_constraint")
    assert key == cli.pending_key(item)


def test_every_table_present_needs_no_row():
    assert sta.unlisted_tables("bistable__sdff_1", CORNER, SCAN_PINS, every_table(SCAN_PINS), set()) == {}


def test_an_input_gated_out_whole_passes_with_its_rows():
    found = every_table(("D", "SCD"))
    assert sta.unlisted_tables("bistable__sdff_1", CORNER, SCAN_PINS, found, keys_of(["SCE"])) == {}


@pytest.mark.parametrize("change", ["one row short", "other corner", "other cell", "other pin"])
def test_an_input_gated_out_without_every_row_fails(change):
    rows = keys_of(["SCE"])
    short = sta.pending_table_key("bistable__sdff_1", CORNER, "SCE", "setup_rising", "rise_constraint")
    rows = {"one row short": rows - {short},
            "other corner": keys_of(["SCE"], corner="tt_025C_1v40"),
            "other cell": keys_of(["SCE"], cell="bistable__sdff_2"),
            "other pin": keys_of(["SCD"])}[change]
    unlisted = sta.unlisted_tables("bistable__sdff_1", CORNER, SCAN_PINS, every_table(("D", "SCD")), rows)
    assert list(unlisted) == ["SCE"]
    if change == "one row short":
        assert unlisted["SCE"] == [short]
    else:
        assert sorted(unlisted["SCE"]) == sorted(keys_of(["SCE"]))


def test_one_table_missing_without_a_row_fails():
    found = every_table(SCAN_PINS)
    found["D"].discard(("hold_rising", "fall_constraint"))
    key = sta.pending_table_key("bistable__sdff_1", CORNER, "D", "hold_rising", "fall_constraint")
    assert sta.unlisted_tables("bistable__sdff_1", CORNER, SCAN_PINS, found, set()) == {"D": [key]}
    assert sta.unlisted_tables("bistable__sdff_1", CORNER, SCAN_PINS, found, {key}) == {}
