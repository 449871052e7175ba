import re
import subprocess
from pathlib import Path

import pytest

from bistable import cells, plan, sta, verilog
from bistable.liberty import read_library

SAMPLE = "liberty/bistable__tt_025C_1v80.lib"
CASES = Path(__file__).parent / "cases"
FLOPS = CASES / "flops_with_and_without_checks.lib"
SCAN = CASES / "scan_flop.lib"
SCAN_D_ONLY = CASES / "scan_flop_checks_on_d_only.lib"
ENABLE = CASES / "enable_flop.lib"

# Entries of the case library at index (3, 3): base + 0.03 + 0.003. Setup is the
# greater on rise and hold on fall for dff_1, and the other way round for dffr_1.
FLOP_VALUES = {
    "bistable__dff_1": {"cell_rise": 0.233, "cell_fall": 0.213,
                        "setup_rising": {"D": 0.093}, "hold_rising": {"D": 0.013}},
    "bistable__dffr_1": {"cell_rise": 0.283, "cell_fall": 0.263, "clear": 0.233,
                         "setup_rising": {"D": 0.103}, "hold_rising": {"D": 0.043}},
    "bistable__dffr_2": {"cell_rise": 0.333, "cell_fall": 0.313, "clear": 0.283},
}

# Entries of scan_flop.lib at index (3, 3). Fall is the greater for the setup of D
# and the hold of SCD, rise for the other four checks.
SCAN_VALUES = {
    "cell_rise": 0.3396, "cell_fall": 0.2937,
    "setup_rising": {"D": 0.1980, "SCD": 0.2089, "SCE": 0.2737},
    "hold_rising": {"D": -0.0227, "SCD": -0.0476, "SCE": -0.0463},
}

# Entries of enable_flop.lib at index (3, 3). Fall is the greater for both checks
# of D, rise for both of DE.
ENABLE_VALUES = {
    "cell_rise": 0.3584, "cell_fall": 0.31,
    "setup_rising": {"D": 0.1729, "DE": 0.2624},
    "hold_rising": {"D": -0.0195, "DE": -0.0308},
}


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
        assert values[kind] == {"D": max(rise, fall)}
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
    assert values["setup_rising"] == {"D": 0.20}
    assert values["hold_rising"] == {"D": 0.03}


def test_missing_table_fails(tmp_path):
    from test_writer import made_up_result

    from bistable import kit
    from bistable.liberty import write_library

    header = kit.read_header(kit.HEADER_LIBERTY, "sky130_fd_sc_hd__dfxtp_1")
    path = write_library(tmp_path / "partial.lib", header, "tt_025C_1v80", [made_up_result(header, "tt_025C_1v80")],
                         partial=True)
    with pytest.raises(verilog.ModelError, match="D hold_rising holds 0 fall_constraint tables") as raised:
        verilog.point_values(path, "bistable__dff_1")
    assert "\n" not in str(raised.value)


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


# specify point

def test_specify_points_sit_at_the_middle_slew_and_load():
    cell = read_library(SAMPLE).group("cell", "bistable__dff_1")
    arc = cell.group("pin", "Q").all("timing")[0].group("cell_rise").table()
    assert arc.index_1[verilog.DELAY_POINT[0]] == pytest.approx(0.1224745, abs=1e-6)
    assert arc.index_2[verilog.DELAY_POINT[1]] == pytest.approx(0.009, abs=1e-5)
    check = cell.group("pin", "D").all("timing")[0].group("rise_constraint").table()
    assert check.index_1[verilog.CONSTRAINT_POINT[0]] == 0.1224745
    assert check.index_2[verilog.CONSTRAINT_POINT[1]] == 0.1224745


def test_clear_delay_is_its_own_entry_at_the_delay_point():
    cell = read_library(FLOPS).group("cell", "bistable__dffr_1")
    (clear,) = [timing for timing in cell.group("pin", "Q").all("timing")
                if timing.attributes["timing_type"] == "clear"]
    table = clear.group("cell_fall").table()
    assert verilog.point_values(FLOPS, "bistable__dffr_1")["clear"] == table.values[verilog.DELAY_POINT]
    assert table.index_1[verilog.DELAY_POINT[0]] == pytest.approx(0.1224745, abs=1e-6)


# reset flip-flop

@pytest.mark.parametrize("cell", sorted(FLOP_VALUES))
def test_point_values_of_the_case_library(cell):
    values = verilog.point_values(FLOPS, cell)
    assert values.keys() == FLOP_VALUES[cell].keys()
    for name, expected in FLOP_VALUES[cell].items():
        assert values[name] == pytest.approx(expected, abs=1e-12), name


def test_reset_flop_model():
    text = verilog.render(FLOPS, "bistable__dffr_1")
    assert text.splitlines()[0] == f"// Generated by `bistable verilog` from {FLOPS.as_posix()}; do not edit."
    assert "module bistable__dffr_1 (\n" in text
    assert ("    input  wire CLK,\n    input  wire D,\n    input  wire RESET_B,\n    output reg  Q\n);\n"
            in text)
    assert ("    always @(posedge CLK or negedge RESET_B)\n"
            "        if (!RESET_B)\n"
            "            Q <= 1'b0;\n"
            "        else\n"
            "            Q <= D;\n") in text
    assert ("    specify\n"
            "        (posedge CLK => (Q +: D)) = (0.2830, 0.2630);\n"
            "        (negedge RESET_B => (Q +: RESET_B)) = (0.2330);\n"
            "        $setuphold(posedge CLK, D &&& RESET_B, 0.1030, 0.0430, notifier);\n"
            "    endspecify\n") in text
    assert "    reg notifier;\n" in text
    assert "`ifndef SYNTHESIS\n" in text and "    always @(notifier)\n        #0 Q <= 1'bx;\n`endif\n" in text


def test_reset_flop_without_checks_gets_no_setuphold():
    text = verilog.render(FLOPS, "bistable__dffr_2")
    assert ("    specify\n"
            "        (posedge CLK => (Q +: D)) = (0.3330, 0.3130);\n"
            "        (negedge RESET_B => (Q +: RESET_B)) = (0.2830);\n"
            "    endspecify\n") in text
    assert "$setuphold" not in text
    assert "notifier" not in text


def test_plain_flop_of_the_case_library():
    text = verilog.render(FLOPS, "bistable__dff_1")
    assert "    always @(posedge CLK)\n        Q <= D;\n" in text
    assert "RESET_B" not in text
    assert "        $setuphold(posedge CLK, D, 0.0930, 0.0130, notifier);\n" in text


# Yosys reads each model with slang and keeps one register of the right kind;
# run_tool refuses any warning.
ELABORATED = {
    "bistable__dff_1": ["t:$dff r:CLK_POLARITY=1 %i",
                        "w:CLK %co1:+$dff[CLK] t:$dff %i", "w:D %co1:+$dff[D] t:$dff %i"],
    "bistable__dffr_1": ["t:$adff r:CLK_POLARITY=1 %i r:ARST_POLARITY=0 %i r:ARST_VALUE=1'0 %i",
                         "w:RESET_B %co1:+$adff[ARST] t:$adff %i", "w:D %co1:+$adff[D] t:$adff %i"],
    "bistable__dffr_2": ["t:$adff r:CLK_POLARITY=1 %i r:ARST_POLARITY=0 %i r:ARST_VALUE=1'0 %i",
                         "w:RESET_B %co1:+$adff[ARST] t:$adff %i", "w:D %co1:+$adff[D] t:$adff %i"],
}


@pytest.mark.parametrize("cell", sorted(ELABORATED))
def test_model_elaborates_to_its_register(cell, tmp_path):
    model = tmp_path / f"{cell}.v"
    model.write_text(verilog.render(FLOPS, cell))
    selections = ["t:*", *ELABORATED[cell]]
    commands = [f"read_slang {model.name}", "proc", "opt"]
    commands += [f"select -assert-count 1 {selection}" for selection in selections]
    sta.run_tool([sta.find_tool("yosys"), "-Q", "-T", "-p", "; ".join(commands)], None, 120, "Yosys", cwd=tmp_path)


# failures, each a one-line error naming its cause

def edited(tmp_path, old, new, source=FLOPS):
    text = source.read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def one_line_failure(liberty, cell, match):
    with pytest.raises(verilog.ModelError, match=match) as raised:
        verilog.render(liberty, cell)
    assert "\n" not in str(raised.value)


def test_missing_library_fails(tmp_path):
    one_line_failure(tmp_path / "absent.lib", "bistable__dffr_1", "absent.lib does not exist")


def test_truncated_library_fails():
    one_line_failure(CASES / "truncated_clear_arc.lib", "bistable__dffr_1",
                     r"unreadable Liberty: .*truncated_clear_arc.lib:18: cannot read")


def test_absent_cell_fails():
    one_line_failure(FLOPS, "bistable__dff_2", "holds 0 cell bistable__dff_2")


# the first 0.283 is the cell_rise entry of dffr_1 at the delay point
@pytest.mark.parametrize("old, new, message", [
    ("0.283,", "0.28.3,", "Q rising_edge arc cell_rise: could not convert"),
    ('clear : "!RESET_B";', 'clear : "RESET_B";', "clear 'RESET_B', not an active-low pin"),
    ("timing_type : clear;", "timing_type : falling_edge;", "holds 0 clear arcs from RESET_B"),
    ('clear : "!RESET_B";', 'clear : "!RESET";', "ff clear is 'RESET', not one of the cell's pins"),
    ("timing_sense : positive_unate;", "timing_sense : negative_unate;", "clear arc from RESET_B is 'negative_unate'"),
], ids=["garbled entry", "active-high clear", "clear without its arc", "clear of a missing pin",
        "negative-unate clear"])
def test_an_edited_reset_cell_fails(tmp_path, old, new, message):
    one_line_failure(edited(tmp_path, old, new), "bistable__dffr_1", message)


def test_setup_without_hold_fails(tmp_path):
    text = FLOPS.read_text()
    cell = text.index('cell ("bistable__dffr_1")')
    hold = text.index("timing_type : hold_rising;", cell)
    path = tmp_path / "setup_only.lib"
    path.write_text(text[:hold] + "timing_type : removal_rising;" + text[hold + len("timing_type : hold_rising;"):])
    one_line_failure(path, "bistable__dffr_1", "holds 0 hold_rising groups on D")


# scan flip-flop

def greater_edges(library, cell_name, pins, values):
    """(pin, edge) of the greater table at the point of each check, with each point value the greater entry."""
    cell = read_library(library).group("cell", cell_name)
    greater = set()
    for pin in pins:
        for timing in cell.group("pin", pin).all("timing"):
            kind = timing.attributes["timing_type"]
            rise = timing.group("rise_constraint").table().values[verilog.CONSTRAINT_POINT]
            fall = timing.group("fall_constraint").table().values[verilog.CONSTRAINT_POINT]
            assert values[kind][pin] == max(rise, fall)
            greater.add((pin, "rise" if rise > fall else "fall"))
    return greater


def test_scan_point_values_are_the_greater_entries():
    values = verilog.point_values(SCAN, "bistable__sdff_1")
    assert values.keys() == SCAN_VALUES.keys()
    for name, expected in SCAN_VALUES.items():
        assert values[name] == pytest.approx(expected, abs=1e-12), name

    assert {edge for _, edge in greater_edges(SCAN, "bistable__sdff_1", ("D", "SCD", "SCE"), values)} == {"rise", "fall"}


def test_scan_flop_model():
    text = verilog.render(SCAN, "bistable__sdff_1")
    assert "module bistable__sdff_1 (\n" in text
    assert ("`endif\n"
            "    input  wire CLK,\n    input  wire D,\n    input  wire SCD,\n    input  wire SCE,\n"
            "    output reg  Q\n);\n\n    reg notifier;\n\n") in text
    assert "    always @(posedge CLK)\n        Q <= SCE ? SCD : D;\n" in text
    assert ("    specify\n"
            "        (posedge CLK => (Q +: SCE ? SCD : D)) = (0.3396, 0.2937);\n"
            "        $setuphold(posedge CLK, D &&& !SCE, 0.1980, -0.0227, notifier);\n"
            "        $setuphold(posedge CLK, SCD &&& SCE, 0.2089, -0.0476, notifier);\n"
            "        $setuphold(posedge CLK, SCE &&& (D != SCD), 0.2737, -0.0463, notifier);\n"
            "    endspecify\n") in text


# SCE picks SCD on B and D on A, and the mux alone feeds the register
SCAN_ELABORATED = [
    "t:*", "t:$mux", "t:$dff r:CLK_POLARITY=1 %i", "w:CLK %co1:+$dff[CLK] t:$dff %i",
    "w:SCE %co1:+$mux[S] t:$mux %i", "w:D %co1:+$mux[A] t:$mux %i", "w:SCD %co1:+$mux[B] t:$mux %i",
    "t:$mux %co1:+$mux[Y] %co1:+$dff[D] t:$dff %i", "t:$dff %co1:+$dff[Q] w:Q %i",
]


def test_scan_model_elaborates_to_a_mux_and_a_register(tmp_path):
    model = tmp_path / "bistable__sdff_1.v"
    model.write_text(verilog.render(SCAN, "bistable__sdff_1"))
    commands = [f"read_slang {model.name}", "proc", "opt", "select -assert-count 2 t:*"]
    commands += [f"select -assert-count 1 {selection}" for selection in SCAN_ELABORATED[1:]]
    sta.run_tool([sta.find_tool("yosys"), "-Q", "-T", "-p", "; ".join(commands)], None, 120, "Yosys", cwd=tmp_path)


@pytest.mark.parametrize("expression, low, select, high", [
    ("D", "D", None, None),
    ("(D&!SCE) | (SCD&SCE)", "D", "SCE", "SCD"),
    ("(SCD&SCE) | (D&!SCE)", "D", "SCE", "SCD"),
    ("(!SCE&D)|(SCE&SCD)", "D", "SCE", "SCD"),
    ("D&!SCE | SCD&SCE", "D", "SCE", "SCD"),
    ("(D&SCE) | (SCD&!SCE)", "SCD", "SCE", "D"),
])
def test_next_state_forms(expression, low, select, high):
    state = verilog.read_next_state(expression, "here")
    assert (state.low, state.select, state.high) == (low, select, high)


@pytest.mark.parametrize("expression", [
    None, "", "!D", "D^SCE", "D&!SCE", "(D&!SCE) + (SCD&SCE)", "(D&!SCE) | (SCD&DE)",
    "(D&!SCE) | (SCD&!SCE)", "(D&!SCE) | (D&SCE)", "(D&!SCE) | (SCD&SCE) | (SI&SE)",
    "(D&!SCE&SCD) | (SCD&SCE)", "(D&!SCE | (SCD&SCE)", "(D&!SCE) | (!SCD&SCE)", "(!SCE&!SCE) | (SCD&SCE)",
    "(D&!SCE) | (SCE&SCE)", "(SCE&!SCE) | (SCD&SCE)", "(SCD&!SCE) | (SCD&SCE)",
])
def test_unknown_next_state_is_refused(expression):
    with pytest.raises(verilog.ModelError, match="here ff"):
        verilog.read_next_state(expression, "here")


def test_scan_flop_with_unknown_next_state_fails(tmp_path):
    path = edited(tmp_path, 'next_state : "(D&!SCE) | (SCD&SCE)";', 'next_state : "(D&!SCE) ^ (SCD&SCE)";', SCAN)
    one_line_failure(path, "bistable__sdff_1", r"ff next_state is '\(D&!SCE\) \^ \(SCD&SCE\)', neither a pin")


def test_scan_flop_with_checks_on_d_only_fails():
    one_line_failure(SCAN_D_ONLY, "bistable__sdff_2", "holds 0 setup_rising groups on SCD, not one")


def test_scan_flop_without_one_setup_group_fails(tmp_path):
    text = SCAN.read_text()
    setup = text.index("timing_type : setup_rising;", text.index('pin ("SCE")'))
    path = tmp_path / "sce_hold_only.lib"
    path.write_text(text[:setup] + "timing_type : removal_rising;" + text[setup + len("timing_type : setup_rising;"):])
    one_line_failure(path, "bistable__sdff_1", "holds 0 setup_rising groups on SCE, not one")


def test_input_outside_the_next_state_fails(tmp_path):
    path = edited(tmp_path, 'next_state : "(D&!SCE) | (SCD&SCE)";', 'next_state : "D";', SCAN)
    one_line_failure(path, "bistable__sdff_1", "has inputs CLK, D, SCD, SCE, and its ff group uses CLK, D$")


# enable flip-flop

@pytest.mark.parametrize("expression, low, high, verilog_text", [
    ("(D&DE) | (IQ&!DE)", "IQ", "D", "DE ? D : Q"),
    ("(IQ&!DE) | (D&DE)", "IQ", "D", "DE ? D : Q"),
    ("(!DE&IQ)|(DE&D)", "IQ", "D", "DE ? D : Q"),
    ("(D&!DE) | (IQ&DE)", "D", "IQ", "DE ? Q : D"),
])
def test_hold_mux_forms(expression, low, high, verilog_text):
    state = verilog.read_next_state(expression, "here")
    assert (state.low, state.select, state.high, state.stored) == (low, "DE", high, "IQ")
    assert state.inputs == ("D", "DE")
    assert state.data == "D" and state.source == "D"
    assert state.verilog("Q") == verilog_text
    assert state.condition("DE") is None


def test_a_mux_of_pins_reads_no_stored_state():
    state = verilog.read_next_state("(D&!SCE) | (SCD&SCE)", "here")
    assert state.stored is None and state.data == "D" and state.source == state.verilog("Q") == "SCE ? SCD : D"


@pytest.mark.parametrize("expression", [
    "IQ", " IQ ", "!IQ", "D^IQ", "(D&DE) | (IQ&DE)", "(D&IQ) | (SCD&!IQ)", "(IQ&!DE) | (IQ&DE)",
    "(D&DE) | (!IQ&!DE)", "(D&DE) | (IQ&!DE) | (SCD&SCE)", "(D&DE&IQ) | (IQ&!DE)", "(D&DE) | IQ",
])
def test_next_state_reading_iq_otherwise_is_refused(expression):
    with pytest.raises(verilog.ModelError, match="^here ff next_state is .* reads IQ other than as a hold mux") \
            as raised:
        verilog.read_next_state(expression, "here")
    assert "\n" not in str(raised.value)


def test_enable_point_values_are_the_greater_entries():
    values = verilog.point_values(ENABLE, "bistable__edff_1")
    assert values.keys() == ENABLE_VALUES.keys()
    for name, expected in ENABLE_VALUES.items():
        assert values[name] == pytest.approx(expected, abs=1e-12), name

    assert greater_edges(ENABLE, "bistable__edff_1", ("D", "DE"), values) == {("D", "fall"), ("DE", "rise")}


def test_enable_flop_model():
    text = verilog.render(ENABLE, "bistable__edff_1")
    assert "module bistable__edff_1 (\n" in text
    assert ("`endif\n"
            "    input  wire CLK,\n    input  wire D,\n    input  wire DE,\n"
            "    output reg  Q\n);\n\n    reg notifier;\n\n") in text
    assert "    always @(posedge CLK)\n        Q <= DE ? D : Q;\n" in text
    assert ("    specify\n"
            "        (posedge CLK => (Q +: D)) = (0.3584, 0.3100);\n"
            "        $setuphold(posedge CLK, D &&& DE, 0.1729, -0.0195, notifier);\n"
            "        $setuphold(posedge CLK, DE, 0.2624, -0.0308, notifier);\n"
            "    endspecify\n") in text
    assert "IQ" not in text


def test_enable_flop_without_checks_gets_no_setuphold():
    text = verilog.render(ENABLE, "bistable__edff_2")
    assert "    always @(posedge CLK)\n        Q <= DE ? D : Q;\n" in text
    assert ("    specify\n"
            "        (posedge CLK => (Q +: D)) = (0.3984, 0.3500);\n"
            "    endspecify\n") in text
    assert "$setuphold" not in text and "notifier" not in text


# the register takes D on the enable and no mux is left in front of it
ENABLE_ELABORATED = [
    "t:$dffe r:CLK_POLARITY=1 %i r:EN_POLARITY=1 %i", "w:CLK %co1:+$dffe[CLK] t:$dffe %i",
    "w:DE %co1:+$dffe[EN] t:$dffe %i", "w:D %co1:+$dffe[D] t:$dffe %i", "t:$dffe %co1:+$dffe[Q] w:Q %i",
]


@pytest.mark.parametrize("cell", ["bistable__edff_1", "bistable__edff_2"])
def test_enable_model_elaborates_to_a_register_with_an_enable(cell, tmp_path):
    model = tmp_path / f"{cell}.v"
    model.write_text(verilog.render(ENABLE, cell))
    commands = [f"read_slang {model.name}", "proc", "opt", "select -assert-count 1 t:*"]
    commands += [f"select -assert-count 1 {selection}" for selection in ENABLE_ELABORATED]
    sta.run_tool([sta.find_tool("yosys"), "-Q", "-T", "-p", "; ".join(commands)], None, 120, "Yosys", cwd=tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ('next_state : "(D&DE) | (IQ&!DE)";', 'next_state : "(D&DE) | (!IQ&!DE)";', "reads IQ other than as a hold mux"),
    ('ff ("IQ", "IQN")', 'ff ("STATE", "STATEN")', "ff next_state input is 'IQ', not one of the cell's pins"),
], ids=["inverted state", "state under another name"])
def test_an_edited_enable_cell_fails(tmp_path, old, new, message):
    one_line_failure(edited(tmp_path, old, new, ENABLE), "bistable__edff_1", message)


# simulation in Icarus Verilog

ICARUS_NOTE = "warning: Timing checks are not supported."
PORT = re.compile(r"^    input  wire (\w+),$", re.MULTILINE)
CHECK = re.compile(r"^        \$setuphold\(posedge CLK, (\w+)(?: &&& (.+?))?, [-0-9.]+, [-0-9.]+, notifier\);$",
                   re.MULTILINE)


def icarus(tmp_path, *sources):
    """Compile with Icarus, refusing every message but its note that timing checks are not run."""
    program = tmp_path / "simulation.vvp"
    compiled = subprocess.run([sta.find_tool("iverilog"), "-g2005", "-gspecify", "-Wall", "-o", str(program),
                               *map(str, sources)], capture_output=True, text=True, timeout=120)
    messages = [line for line in (compiled.stdout + compiled.stderr).splitlines()
                if not line.rstrip().endswith(ICARUS_NOTE)]
    assert compiled.returncode == 0 and not messages, "\n".join(messages)
    return program


def simulate(tmp_path, model, bench):
    (tmp_path / "model.v").write_text(model)
    (tmp_path / "bench.v").write_text(bench)
    program = icarus(tmp_path, tmp_path / "model.v", tmp_path / "bench.v")
    run = subprocess.run([sta.find_tool("vvp"), "-n", str(program)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout.splitlines()


@pytest.mark.parametrize("model", sorted(Path("verilog").glob("*.v")), ids=lambda path: path.stem)
def test_committed_model_compiles_in_icarus(model, tmp_path):
    icarus(tmp_path, model)


def signal_ports(model):
    """The input ports, without the power pins of USE_POWER_PINS."""
    return PORT.findall(model.split("`endif\n", 1)[1])


def bench_head(model, cell):
    ports = signal_ports(model)
    connections = ", ".join(f".{port}({port})" for port in ports + ["Q"])
    return ["`timescale 1ns / 1ps", "`default_nettype none", "", "module bench;",
            f"    reg {', '.join(ports)};", "    wire Q;", "    integer number;", "",
            f"    {cell} model ({connections});", ""]


# Icarus parses timing checks but never runs them, so the bench toggles the notifier at
# a clock edge, as a checking simulator does on a setup violation. It does so once
# before and once after the edge in the same time step.
VIOLATIONS = """    initial begin
        CLK = 0; D = 1;{levels}
        #5 CLK = 1; #5 $display("%b", Q); CLK = 0; D = 0;
        #5 CLK = 1; model.notifier = model.notifier !== 1'b1; #5 $display("%b", Q); CLK = 0;
        #5 CLK = 1; #5 $display("%b", Q); CLK = 0; D = 1;
        #5 model.notifier = model.notifier !== 1'b1; CLK = 1; #5 $display("%b", Q); CLK = 0;
        #5 CLK = 1; #5 $display("%b", Q);
    end
endmodule
"""


@pytest.mark.parametrize("liberty, cell", [(SAMPLE, "bistable__dff_1"), (FLOPS, "bistable__dff_1"),
                                           (FLOPS, "bistable__dffr_1"), (SCAN, "bistable__sdff_1"),
                                           (ENABLE, "bistable__edff_1")])
def test_a_timing_violation_makes_q_unknown(liberty, cell, tmp_path):
    model = verilog.render(liberty, cell)
    levels = {"RESET_B": 1, "SCD": 0, "SCE": 0, "DE": 1}
    settings = "".join(f" {pin} = {level};" for pin, level in levels.items() if pin in signal_ports(model))
    bench = "\n".join(bench_head(model, cell)) + "\n" + VIOLATIONS.format(levels=settings)
    assert simulate(tmp_path, model, bench) == ["1", "x", "0", "x", "1"]


# The bench's registers carry the port names, so each check's condition, read from the
# model, takes the same value in the bench as in the model.
@pytest.mark.parametrize("liberty, cell, checked", [(SCAN, "bistable__sdff_1", ["D", "SCD", "SCE"]),
                                                    (FLOPS, "bistable__dffr_1", ["D"])])
def test_each_check_applies_only_while_its_pin_decides(liberty, cell, checked, tmp_path):
    model = verilog.render(liberty, cell)
    conditions = dict(CHECK.findall(model))
    assert sorted(conditions) == checked
    spec = cells.cell(cell)
    others = [pin for pin in signal_ports(model) if pin != spec.clock]
    values = " ".join(["%b"] * (len(others) + len(checked)))
    lines = bench_head(model, cell) + [
        "    initial begin",
        f"        {spec.clock} = 0;",
        f"        for (number = 0; number < {2 ** len(others)}; number = number + 1) begin",
        f"            {{{', '.join(others)}}} = number;",
        f"            #1 $display(\"{values}\", {', '.join(others + [conditions[pin] for pin in checked])});",
        "        end",
        "    end",
        "endmodule", ""]
    found = simulate(tmp_path, model, "\n".join(lines))
    assert len(found) == 2 ** len(others)
    for line in found:
        bits = [int(bit) for bit in line.split()]
        levels = dict(zip(others, bits))
        for pin, enabled in zip(checked, bits[len(others):]):
            side = {name: level for name, level in levels.items() if name != pin}
            assert enabled == plan.decides(spec, pin, side), (pin, levels)


# D differs from Q at both edges with DE low, where Q must keep its value
HOLDING = """    initial begin
        CLK = 0; DE = 1; D = 1;
        #5 CLK = 1; #5 $display("%b", Q); CLK = 0; DE = 0; D = 0;
        #5 CLK = 1; #5 $display("%b", Q); CLK = 0; DE = 1;
        #5 CLK = 1; #5 $display("%b", Q); CLK = 0; DE = 0; D = 1;
        #5 CLK = 1; #5 $display("%b", Q); CLK = 0; DE = 1;
        #5 CLK = 1; #5 $display("%b", Q);
    end
endmodule
"""


@pytest.mark.parametrize("cell", ["bistable__edff_1", "bistable__edff_2"])
def test_enable_model_holds_q_while_de_is_low(cell, tmp_path):
    model = verilog.render(ENABLE, cell)
    bench = "\n".join(bench_head(model, cell)) + "\n" + HOLDING
    assert simulate(tmp_path, model, bench) == ["1", "1", "0", "0", "1"]


def without_lines(path, first, last, tmp_path):
    """A copy of a case file with lines first to last (1-based, inclusive) removed."""
    lines = Path(path).read_text().splitlines(keepends=True)
    copy = tmp_path / Path(path).name
    copy.write_text("".join(lines[:first - 1] + lines[last:]))
    return copy


def test_a_check_with_a_withheld_table_is_not_written(tmp_path):
    # DE's hold with rising DE withheld from the library: DE keeps its setup alone
    library = without_lines(ENABLE, 168, 176, tmp_path)
    text = verilog.render(library, "bistable__edff_1", {("DE", "hold_rising", "rise_constraint")})
    assert "        $setuphold(posedge CLK, D &&& DE, 0.1729, -0.0195, notifier);\n" in text
    assert "        $setup(DE, posedge CLK, 0.2624, notifier);\n" in text
    assert "$setuphold(posedge CLK, DE," not in text and "$hold(" not in text


@pytest.mark.parametrize("withheld", [set(), {("DE", "hold_rising", "fall_constraint")},
                                      {("D", "hold_rising", "rise_constraint")}])
def test_a_missing_table_that_is_not_withheld_fails(tmp_path, withheld):
    library = without_lines(ENABLE, 168, 176, tmp_path)
    with pytest.raises(verilog.ModelError, match="DE hold_rising holds 0 rise_constraint tables"):
        verilog.render(library, "bistable__edff_1", withheld)


def test_the_command_withholds_only_the_tables_its_corner_lists(tmp_path, monkeypatch):
    from bistable import cli

    library = tmp_path / "bistable__tt_025C_1v80.lib"
    library.write_text(without_lines(ENABLE, 168, 176, tmp_path).read_text())
    pending = tmp_path / "pending"
    pending.write_text("brief:library:bistable__edff_1/tt_025C_1v40/DE/hold_rising/rise_constraint  other corner\n")
    (tmp_path / "verilog").mkdir()
    monkeypatch.chdir(tmp_path)
    arguments = ["verilog", "--cell", "bistable__edff_1", "--liberty", str(library), "--pending", str(pending)]
    assert cli.main(arguments) == 1
    pending.write_text(pending.read_text()
                       + "brief:library:bistable__edff_1/tt_025C_1v80/DE/hold_rising/rise_constraint  too early\n")
    assert cli.main(arguments) == 0
    assert "$setup(DE, posedge CLK, 0.2624, notifier);" in (tmp_path / "verilog" / "bistable__edff_1.v").read_text()
