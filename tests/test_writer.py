import copy
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bistable import cells, kit, plan
from bistable.liberty import (
    CONSTRAINT_TABLES,
    DELAY_TABLES,
    LibertyError,
    Table,
    constraint_template_name,
    delay_template_name,
    load_limit,
    read_library,
    transition_limit,
    write_library,
)
from bistable.liberty.writer import replace_file

COUNTERPART = "sky130_fd_sc_hd__dfxtp_1"
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def header():
    return kit.read_header(kit.HEADER_LIBERTY, COUNTERPART)


def plane(index_1, index_2, base, slope_1, slope_2):
    return [[base + slope_1 * x + slope_2 * y for y in index_2] for x in index_1]


def made_up_result(header, corner_name):
    # Smooth planes with made-up coefficients. The falling-data hold table is lost to
    # two bracket errors, so this result is refused unless written with partial=True.
    clock, load = list(header.delay_index_1), list(header.delay_index_2)
    slews = list(header.slew_axis)
    return {
        "cell": "bistable__dff_1",
        "corner": corner_name,
        "run_id": "test",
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
            "cell_rise": plane(clock, load, 0.30, 0.11, 4.1),
            "cell_fall": plane(clock, load, 0.28, 0.09, 3.3),
            "rise_transition": plane(clock, load, 0.03, 0.01, 9.2),
            "fall_transition": plane(clock, load, 0.02, 0.01, 4.6),
        }],
        "constraints": [
            {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "criterion": "pushout",
             "index_1": slews, "index_2": slews,
             "rise_constraint": plane(slews, slews, 0.05, -0.02, 0.15),
             "fall_constraint": plane(slews, slews, 0.11, -0.04, 0.35)},
            {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising", "criterion": "pushout",
             "index_1": slews, "index_2": slews,
             "rise_constraint": plane(slews, slews, -0.03, 0.06, -0.1),
             "fall_constraint": None},
            {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "criterion": "capture",
             "index_1": slews, "index_2": slews,
             "rise_constraint": plane(slews, slews, 0.5, 0.0, 0.0),
             "fall_constraint": plane(slews, slews, 0.6, 0.0, 0.0)},
        ],
        "bracket_errors": [
            {"pin": "D", "timing_type": "hold_rising", "edge": "fall", "criterion": "pushout"},
            {"pin": "D", "timing_type": "hold_rising", "edge": "fall", "criterion": "pushout"},
            {"pin": "D", "timing_type": "hold_rising", "edge": "fall", "criterion": "pass_fail"},
        ],
        "scope": {"plan": "product", "complete": True, "checks": ["setup", "hold"], "constraint_slews": slews,
                  "delay_slews": clock, "delay_loads": load, "constraint_load_pf": 0.005, "degrade_pct": 10.0},
    }


def complete_result(header, corner_name):
    result = made_up_result(header, corner_name)
    slews = list(header.slew_axis)
    result["constraints"][1]["fall_constraint"] = plane(slews, slews, -0.05, 0.08, -0.12)
    result["bracket_errors"] = []
    return result


def narrow_result(header, corner_name):
    # setup alone on the kit's 3 by 3 points, as the fault builds measure it
    result = complete_result(header, corner_name)
    slews = list(kit.CONSTRAINT_SLEWS)
    setup = result["constraints"][0]
    setup.update(index_1=slews, index_2=slews,
                 rise_constraint=plane(slews, slews, 0.05, -0.02, 0.15),
                 fall_constraint=plane(slews, slews, 0.11, -0.04, 0.35))
    result["constraints"] = [setup]
    result["scope"].update(complete=False, checks=["setup"], constraint_slews=slews)
    return result


def three_by_three_result(header, corner_name):
    # setup and hold on the kit's 3 by 3 points, a partial run with every table present
    result = complete_result(header, corner_name)
    slews = list(kit.CONSTRAINT_SLEWS)
    for constraint in result["constraints"]:
        constraint.update(index_1=slews, index_2=slews,
                          rise_constraint=plane(slews, slews, 0.05, -0.02, 0.15),
                          fall_constraint=plane(slews, slews, 0.11, -0.04, 0.35))
    result["scope"].update(complete=False, constraint_slews=slews)
    return result


def refusal(tmp_path, header, result, corner_name="tt_025C_1v80", **options):
    with pytest.raises(LibertyError) as caught:
        write_library(tmp_path / "lib.lib", header, corner_name, [result], **options)
    message = str(caught.value)
    assert "\n" not in message
    assert "bistable__dff_1" in message and corner_name in message, message
    return message


def timing_groups(pin, timing_type):
    return [group for group in pin.all("timing") if group.attributes["timing_type"] == timing_type]


# corners

@pytest.mark.parametrize("corner_name", ["tt_025C_1v80", "tt_025C_1v40"])
def test_corner_voltages(tmp_path, header, corner_name):
    corner = kit.corner(corner_name)
    path = write_library(tmp_path / f"{corner_name}.lib", header, corner, [complete_result(header, corner_name)])
    library = read_library(path)

    assert library.arguments == (f"bistable__{corner_name}",)
    assert library.attributes["delay_model"] == "table_lookup"
    assert float(library.attributes["nom_voltage"]) == corner.vdd
    assert float(library.attributes["nom_temperature"]) == 25.0
    assert float(library.attributes["nom_process"]) == 1.0
    voltage_map = {name: float(value) for name, value in library.complex("voltage_map")}
    assert voltage_map == {"VPWR": corner.vdd, "VPB": corner.vdd, "VGND": 0.0, "VNB": 0.0}

    conditions = library.group("operating_conditions", corner_name)
    assert float(conditions.attributes["voltage"]) == corner.vdd
    assert float(conditions.attributes["temperature"]) == 25.0
    assert library.attributes["default_operating_conditions"] == corner_name
    assert len(library.all("operating_conditions")) == 1


def test_reduced_supply_file_never_says_nominal(tmp_path, header):
    path = write_library(tmp_path / "reduced.lib", header, kit.corner("tt_025C_1v40"),
                         [complete_result(header, "tt_025C_1v40")])
    text = path.read_text()
    assert "1v80" not in text
    voltages = [line for line in text.splitlines() if "voltage" in line]
    assert voltages
    assert all("1.8" not in line for line in voltages)


def test_library_name_and_header(tmp_path, header):
    path = write_library(tmp_path / "reference.lib", header, "tt_025C_1v80",
                         [complete_result(header, "tt_025C_1v80")], library_name="reference__tt_025C_1v80")
    library = read_library(path)

    assert library.arguments == ("reference__tt_025C_1v80",)
    assert library.attributes["time_unit"] == "1ns"
    assert library.attributes["voltage_unit"] == "1V"
    assert library.attributes["leakage_power_unit"] == "1nW"
    assert library.complex("capacitive_load_unit") == [("1", "pf")]
    for direction in ("rise", "fall"):
        assert float(library.attributes[f"input_threshold_pct_{direction}"]) == 50.0
        assert float(library.attributes[f"output_threshold_pct_{direction}"]) == 50.0
        assert float(library.attributes[f"slew_lower_threshold_pct_{direction}"]) == 20.0
        assert float(library.attributes[f"slew_upper_threshold_pct_{direction}"]) == 80.0
    assert float(library.attributes["slew_derate_from_library"]) == 1.0
    assert "normalized_driver_waveform" not in path.read_text()


def test_templates(tmp_path, header):
    path = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [complete_result(header, "tt_025C_1v80")])
    library = read_library(path)

    assert delay_template_name((7, 7)) == "delay_7x7"
    assert constraint_template_name((8, 8)) == "constraint_8x8"
    delay = library.group("lu_table_template", "delay_7x7")
    assert delay.attributes["variable_1"] == "input_net_transition"
    assert delay.attributes["variable_2"] == "total_output_net_capacitance"
    constraint = library.group("lu_table_template", "constraint_8x8")
    assert constraint.attributes["variable_1"] == "related_pin_transition"
    assert constraint.attributes["variable_2"] == "constrained_pin_transition"


# cell contents

def test_cell_pins_and_delays(tmp_path, header):
    result = complete_result(header, "tt_025C_1v80")
    path = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [result])
    cell = read_library(path).group("cell", "bistable__dff_1")

    assert float(cell.attributes["area"]) == 20.0192
    assert {group.arguments[0]: group.attributes["pg_type"] for group in cell.all("pg_pin")} == {
        "VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    ff = cell.group("ff")
    assert ff.arguments == ("IQ", "IQN")
    assert (ff.attributes["clocked_on"], ff.attributes["next_state"]) == ("CLK", "D")

    clock = cell.group("pin", "CLK")
    assert clock.attributes["clock"] == "true"
    assert float(clock.attributes["rise_capacitance"]) == 0.0018
    assert float(clock.attributes["fall_capacitance"]) == 0.0017
    data = cell.group("pin", "D")
    # capacitance is the mean of rise and fall: (0.0016 + 0.0015) / 2
    assert float(data.attributes["capacitance"]) == pytest.approx(0.00155, rel=1e-9)
    assert data.attributes["related_power_pin"] == "VPWR"
    assert data.attributes["related_ground_pin"] == "VGND"

    output = cell.group("pin", "Q")
    assert output.attributes["function"] == "IQ"
    # rise_transition at the 1.5 ns clock slew reaches 1.5 ns in the last load interval,
    # and the plane is linear in load: (1.5 - 0.03 - 0.01 * 1.5) / 9.2 = 0.158152174 pF
    assert float(output.attributes["max_capacitance"]) == pytest.approx(0.158152174, rel=1e-8)
    for pin in ("CLK", "D", "Q"):
        assert float(cell.group("pin", pin).attributes["max_transition"]) == 1.5
    (arc,) = timing_groups(output, "rising_edge")
    assert arc.attributes["related_pin"] == "CLK"
    assert arc.attributes["timing_sense"] == "non_unate"
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = arc.group(kind, "delay_7x7").table()
        assert np.allclose(table.index_1, header.delay_index_1, rtol=1e-12)
        assert np.allclose(table.index_2, header.delay_index_2, rtol=1e-12)
        assert np.allclose(table.values, result["delays"][0][kind], rtol=1e-9)


def test_rise_and_fall_constraints_stay_apart(tmp_path, header):
    result = complete_result(header, "tt_025C_1v80")
    path = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [result])
    data = read_library(path).group("cell", "bistable__dff_1").group("pin", "D")

    (setup,) = timing_groups(data, "setup_rising")
    rise = setup.group("rise_constraint", "constraint_8x8").table()
    fall = setup.group("fall_constraint", "constraint_8x8").table()
    given = result["constraints"][0]
    assert not np.allclose(given["rise_constraint"], given["fall_constraint"])
    assert np.allclose(rise.values, given["rise_constraint"], rtol=1e-9)
    assert np.allclose(fall.values, given["fall_constraint"], rtol=1e-9)
    assert np.allclose(rise.index_1, header.slew_axis, rtol=1e-12)
    assert np.allclose(fall.index_2, header.slew_axis, rtol=1e-12)


def test_only_pushout_constraints_are_written(tmp_path, header):
    path = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [complete_result(header, "tt_025C_1v80")])
    data = read_library(path).group("cell", "bistable__dff_1").group("pin", "D")

    assert len(timing_groups(data, "setup_rising")) == 1
    setup = timing_groups(data, "setup_rising")[0].group("rise_constraint").table()
    assert not np.allclose(setup.values, 0.5)


# tables left out

def test_null_table_is_refused_with_its_bracket_errors(tmp_path, header):
    message = refusal(tmp_path, header, made_up_result(header, "tt_025C_1v80"))
    assert "D hold_rising fall_constraint" in message
    assert "2 bracket errors" in message


def test_null_table_is_left_out_and_named_when_partial(tmp_path, header):
    path = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80",
                         [made_up_result(header, "tt_025C_1v80")], partial=True)
    data = read_library(path).group("cell", "bistable__dff_1").group("pin", "D")

    (hold,) = timing_groups(data, "hold_rising")
    assert len(hold.all("rise_constraint")) == 1
    assert hold.all("fall_constraint") == []
    (note,) = [line for line in path.read_text().splitlines() if line.strip().startswith("/* partial")]
    assert "left out: D hold_rising fall_constraint */" in note
    assert "(8 by 8)" in note


def test_group_with_both_tables_null_is_left_out_when_partial(tmp_path, header):
    result = made_up_result(header, "tt_025C_1v80")
    result["constraints"][1]["rise_constraint"] = None
    path = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [result], partial=True)
    data = read_library(path).group("cell", "bistable__dff_1").group("pin", "D")

    assert timing_groups(data, "hold_rising") == []
    assert len(timing_groups(data, "setup_rising")) == 1
    assert "left out: D hold_rising rise_constraint, D hold_rising fall_constraint */" in path.read_text()


def test_narrow_build_is_written_only_when_partial(tmp_path, header):
    message = refusal(tmp_path, header, narrow_result(header, "tt_025C_1v80"))
    assert "complete is false, no hold check" in message

    path = write_library(tmp_path / "narrow.lib", header, "tt_025C_1v80",
                         [narrow_result(header, "tt_025C_1v80")], partial=True)
    library = read_library(path)
    data = library.group("cell", "bistable__dff_1").group("pin", "D")
    assert timing_groups(data, "hold_rising") == []
    (setup,) = timing_groups(data, "setup_rising")
    assert setup.group("rise_constraint", "constraint_3x3").table().index_1.tolist() == [0.01, 0.5, 1.5]
    assert [group.arguments for group in library.all("lu_table_template")] == [("delay_7x7",), ("constraint_3x3",)]
    text = path.read_text()
    assert "checks setup on constraint slews 0.01, 0.5, 1.5 ns (3 by 3)" in text
    assert "left out: D hold_rising rise_constraint, D hold_rising fall_constraint */" in text


def test_result_marked_incomplete_is_refused(tmp_path, header):
    result = complete_result(header, "tt_025C_1v80")
    result["scope"]["complete"] = False
    assert "complete is false, 8 by 8 constraint slews" in refusal(tmp_path, header, result)

    path = write_library(tmp_path / "partial.lib", header, "tt_025C_1v80", [result], partial=True)
    assert "no table left out */" in path.read_text()


def test_whole_result_written_as_partial_has_no_note(tmp_path, header):
    path = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80",
                         [complete_result(header, "tt_025C_1v80")], partial=True)
    assert "partial" not in path.read_text()


def test_file_says_it_is_generated(tmp_path, header):
    path = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [complete_result(header, "tt_025C_1v80")])
    first = path.read_text().splitlines()[0]
    assert first.startswith("/* Generated by bistable liberty") and "bistable__dff_1" in first


def test_missing_check_group_is_refused(tmp_path, header):
    result = complete_result(header, "tt_025C_1v80")
    del result["constraints"][1]
    assert "no pushout hold_rising group on D" in refusal(tmp_path, header, result)


@pytest.mark.parametrize("partial", [False, True])
def test_missing_delay_table_is_refused_even_when_partial(tmp_path, header, partial):
    result = complete_result(header, "tt_025C_1v80")
    result["delays"][0]["fall_transition"] = None
    assert "no fall_transition table" in refusal(tmp_path, header, result, partial=partial)


@pytest.mark.parametrize("partial", [False, True])
def test_missing_delay_arc_is_refused_even_when_partial(tmp_path, header, partial):
    result = complete_result(header, "tt_025C_1v80")
    result["delays"] = []
    assert "no rising_edge arc from CLK to Q" in refusal(tmp_path, header, result, partial=partial)


def test_garbled_bracket_error_is_refused(tmp_path, header):
    result = made_up_result(header, "tt_025C_1v80")
    del result["bracket_errors"][0]["edge"]
    assert "has no edge" in refusal(tmp_path, header, result)


def test_writer_errors_are_value_errors():
    assert issubclass(LibertyError, ValueError)


# scope

@pytest.mark.parametrize("partial", [False, True])
def test_missing_scope_is_refused(tmp_path, header, partial):
    result = complete_result(header, "tt_025C_1v80")
    del result["scope"]
    assert "no scope" in refusal(tmp_path, header, result, partial=partial)


GARBLED_SCOPES = {
    "not a mapping": lambda scope, slews: "complete",
    "complete as text": lambda scope, slews: dict(scope, complete="true"),
    "complete absent": lambda scope, slews: {key: value for key, value in scope.items() if key != "complete"},
    "checks as text": lambda scope, slews: dict(scope, checks="setup"),
    "unknown check": lambda scope, slews: dict(scope, checks=["setup", "hold", "recovery"]),
    "hold not listed": lambda scope, slews: dict(scope, checks=["setup"]),
    "empty loads": lambda scope, slews: dict(scope, delay_loads=[]),
    "slews as text": lambda scope, slews: dict(scope, delay_slews=["fast", "slow"]),
    "decreasing slews": lambda scope, slews: dict(scope, constraint_slews=slews[::-1]),
    "slews of another grid": lambda scope, slews: dict(scope, constraint_slews=list(kit.CONSTRAINT_SLEWS)),
    "loads of another grid": lambda scope, slews: dict(scope, delay_loads=scope["delay_loads"][:-1]),
    "load absent": lambda scope, slews: {key: value for key, value in scope.items() if key != "constraint_load_pf"},
    "load as text": lambda scope, slews: dict(scope, constraint_load_pf="0.005"),
    "load negative": lambda scope, slews: dict(scope, constraint_load_pf=-0.005),
    "load not finite": lambda scope, slews: dict(scope, constraint_load_pf=float("nan")),
    "percentage absent": lambda scope, slews: {key: value for key, value in scope.items() if key != "degrade_pct"},
    "percentage zero": lambda scope, slews: dict(scope, degrade_pct=0),
    "percentage true": lambda scope, slews: dict(scope, degrade_pct=True),
}


@pytest.mark.parametrize("partial", [False, True])
@pytest.mark.parametrize("case", sorted(GARBLED_SCOPES))
def test_garbled_scope_is_refused(tmp_path, header, case, partial):
    result = complete_result(header, "tt_025C_1v80")
    result["scope"] = GARBLED_SCOPES[case](result["scope"], list(header.slew_axis))
    assert "scope" in refusal(tmp_path, header, result, partial=partial)


@pytest.mark.parametrize("setting, value, shown", [
    ("constraint_load_pf", 0.05, "at a constraint load of 0.05 pF"),
    ("constraint_load_pf", 0.005000001, "at a constraint load of 0.005000001 pF"),
    ("constraint_load_pf", 0.004999999, "at a constraint load of 0.004999999 pF"),
    ("degrade_pct", 20.0, "and a 20% pushout"),
])
def test_a_result_searched_at_other_settings_is_written_only_when_partial(tmp_path, header, setting, value, shown):
    result = complete_result(header, "tt_025C_1v80")
    result["scope"][setting] = value

    # refused even under a scope that calls itself complete
    message = refusal(tmp_path, header, result)
    assert shown in message and "its plan at 0.005 pF and 10%" in message
    result["scope"]["complete"] = False
    assert shown in refusal(tmp_path, header, result)

    path = write_library(tmp_path / "other.lib", header, "tt_025C_1v80", [result], partial=True)
    assert read_library(path).group("cell", "bistable__dff_1").group("pin", "D").all("timing")


def test_a_result_at_the_plans_settings_is_written(tmp_path, header):
    result = complete_result(header, "tt_025C_1v80")
    assert (result["scope"]["constraint_load_pf"], result["scope"]["degrade_pct"]) == (0.005, 10.0)
    write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [result])


# limits

def test_transition_limit_is_the_least_axis_end():
    assert transition_limit([1.5], [1.2, 1.2]) == 1.2
    assert transition_limit([1.2], [1.5, 1.5]) == 1.2
    assert transition_limit([1.5, 0.9], [1.5]) == 0.9
    assert transition_limit([1.5], []) == 1.5


@pytest.mark.parametrize("delay_ends, constraint_ends", [([], [1.5]), ([1.5], [float("nan")]), ([0.0], [1.5])])
def test_transition_limit_refuses_missing_or_garbled_ends(delay_ends, constraint_ends):
    with pytest.raises(LibertyError):
        transition_limit(delay_ends, constraint_ends)


def written_limits(path):
    library = read_library(path)
    pins = library.group("cell", "bistable__dff_1").all("pin")
    return float(library.attributes["default_max_transition"]), {
        pin.arguments[0]: float(pin.attributes["max_transition"]) for pin in pins}


def test_constraint_axes_set_max_transition(tmp_path, header):
    result = complete_result(header, "tt_025C_1v80")
    slews = list(header.slew_axis)[:-1]
    for constraint in result["constraints"]:
        constraint.update(index_1=slews, index_2=slews,
                          rise_constraint=plane(slews, slews, 0.05, -0.02, 0.15),
                          fall_constraint=plane(slews, slews, 0.11, -0.04, 0.35))
    result["scope"]["constraint_slews"] = slews
    path = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [result])

    assert written_limits(path) == (0.6507428, {"CLK": 0.6507428, "D": 0.6507428, "Q": 0.6507428})


def test_clock_to_q_axis_sets_max_transition(tmp_path, header):
    result = complete_result(header, "tt_025C_1v80")
    arc = result["delays"][0]
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        arc[kind] = arc[kind][:-1]
    arc["index_1"] = arc["index_1"][:-1]
    result["scope"]["delay_slews"] = arc["index_1"]
    path = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [result])

    assert written_limits(path) == (0.650743, {"CLK": 0.650743, "D": 0.650743, "Q": 0.650743})


SLEWS = [0.1, 0.5, 1.5]
LOADS = [0.01, 0.02, 0.04, 0.08]
# Rise at the 1.5 ns clock slew crosses 1.0 ns first, between 0.76 ns at 0.02 pF and
# 1.30 ns at 0.04 pF: 0.02 + (1.0 - 0.76) / (1.30 - 0.76) * 0.02 = 0.0288889 pF.
# The other rows cross later, the nearest being fall at 1.5 ns:
# 0.04 + (1.0 - 0.95) / (1.60 - 0.95) * 0.04 = 0.0430769 pF.
SLOW = [[0.20, 0.50, 0.90, 1.70],
        [0.25, 0.55, 0.98, 1.90],
        [0.30, 0.76, 1.30, 2.40]]
FAST = [[0.15, 0.35, 0.70, 1.30],
        [0.18, 0.40, 0.80, 1.40],
        [0.22, 0.45, 0.95, 1.60]]
LOW = [[0.12, 0.20, 0.33, 0.61],
       [0.13, 0.22, 0.36, 0.64],
       [0.14, 0.25, 0.40, 0.70]]


def transitions(rise, fall, slews=SLEWS, loads=LOADS):
    return {"rise_transition": Table(slews, loads, rise), "fall_transition": Table(slews, loads, fall)}


def test_load_limit_inside_an_interval():
    assert load_limit(transitions(SLOW, FAST), 1.0, "here") == pytest.approx(0.0288889, abs=1e-7)


def test_load_limit_from_rise_or_fall():
    assert load_limit(transitions(SLOW, FAST), 1.0, "here") == pytest.approx(0.0288889, abs=1e-7)
    assert load_limit(transitions(FAST, SLOW), 1.0, "here") == pytest.approx(0.0288889, abs=1e-7)


def test_load_limit_from_a_slow_or_a_fast_clock():
    assert load_limit(transitions(SLOW, FAST), 1.0, "here") == pytest.approx(0.0288889, abs=1e-7)
    assert load_limit(transitions(SLOW[::-1], FAST[::-1]), 1.0, "here") == pytest.approx(0.0288889, abs=1e-7)


def test_load_limit_in_the_last_interval():
    # Rise at 1.5 ns crosses 1.2 ns first, between 1.10 ns at 0.04 pF and 2.40 ns at 0.08 pF:
    # 0.04 + (1.2 - 1.10) / (2.40 - 1.10) * 0.04 = 0.0430769 pF. Next comes rise at 0.5 ns:
    # 0.04 + (1.2 - 0.98) / (1.90 - 0.98) * 0.04 = 0.0495652 pF.
    rise = [[0.20, 0.50, 0.90, 1.70],
            [0.25, 0.55, 0.98, 1.90],
            [0.30, 0.66, 1.10, 2.40]]
    assert load_limit(transitions(rise, FAST), 1.2, "here") == pytest.approx(0.0430769, abs=1e-7)


def test_load_limit_just_past_and_exactly_at_the_limit():
    rows = [row[:3] + [1.0] for row in FAST]
    assert load_limit(transitions(rows, LOW), 1.0, "here") == 0.08

    rows[1][3] = 1.0 + 1e-9
    # 0.04 + (1.0 - 0.80) / (1.0 + 1e-9 - 0.80) * 0.04 = 0.08 - 2e-10 pF
    limit = load_limit(transitions(rows, LOW), 1.0, "here")
    assert limit < 0.08
    assert limit == pytest.approx(0.08 - 2e-10, abs=1e-13)


def test_load_limit_at_the_first_load_exactly():
    # the 1.5 ns rows start exactly at 0.14 ns at 0.01 pF and reach 0.25 ns at the next load
    assert load_limit(transitions(LOW, LOW), 0.14, "here") == 0.01


def test_load_limit_is_the_last_load_when_every_load_meets():
    assert load_limit(transitions(SLOW, FAST), 2.5, "here") == 0.08


def test_load_limit_refuses_a_first_load_over_the_limit():
    with pytest.raises(LibertyError, match="here fall_transition at clock slew 1.5 ns is 0.22 ns at the first load"):
        load_limit(transitions(LOW, FAST), 0.21, "here")


@pytest.mark.parametrize("limit", [float("nan"), 0.0, -1.0])
def test_load_limit_refuses_a_garbled_limit(limit):
    with pytest.raises(LibertyError):
        load_limit(transitions(SLOW, FAST), limit, "here")


def test_load_limit_refuses_missing_or_garbled_tables():
    with pytest.raises(LibertyError):
        load_limit({}, 1.0, "here")
    garbled = [row[:] for row in SLOW]
    garbled[1][2] = float("nan")
    with pytest.raises(LibertyError, match="not finite"):
        load_limit(transitions(garbled, FAST), 1.0, "here")


def test_output_over_the_limit_at_the_first_load_is_refused(tmp_path, header):
    result = complete_result(header, "tt_025C_1v40")
    clock, load = result["delays"][0]["index_1"], result["delays"][0]["index_2"]
    result["delays"][0]["rise_transition"] = plane(clock, load, 1.49, 0.01, 9.2)
    message = refusal(tmp_path, header, result, corner_name="tt_025C_1v40")
    assert "rise_transition at clock slew" in message and "first load" in message


# rejected results

def test_result_of_another_corner_is_rejected(tmp_path, header):
    with pytest.raises(ValueError, match="tt_025C_1v40"):
        write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [complete_result(header, "tt_025C_1v40")])


def test_table_of_wrong_size_is_rejected(tmp_path, header):
    result = complete_result(header, "tt_025C_1v80")
    arc = result["delays"][0]
    arc["index_1"] = arc["index_1"][:6]
    arc["cell_rise"] = arc["cell_rise"][:6]
    with pytest.raises(ValueError):
        write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [result])


def test_value_that_is_not_finite_is_rejected(tmp_path, header):
    result = complete_result(header, "tt_025C_1v80")
    result["constraints"][0]["fall_constraint"][2][3] = float("nan")
    with pytest.raises(ValueError, match="fall_constraint"):
        write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [result])


def test_result_is_not_modified(tmp_path, header):
    result = complete_result(header, "tt_025C_1v80")
    before = copy.deepcopy(result)
    write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [result])
    assert result == before


# OpenSTA

@pytest.mark.parametrize("build", ["whole", "narrow"])
@pytest.mark.parametrize("corner_name", ["tt_025C_1v80", "tt_025C_1v40"])
def test_opensta_reads_the_library_cleanly(tmp_path, header, corner_name, build):
    sta = shutil.which("sta")
    assert sta is not None, "OpenSTA (sta) is not on PATH"

    result = complete_result(header, corner_name) if build == "whole" else narrow_result(header, corner_name)
    path = write_library(tmp_path / f"{corner_name}.lib", header, corner_name, [result], partial=build == "narrow")
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_liberty {path}\n"
        f"puts \"cells [llength [get_lib_cells bistable__{corner_name}/*]]\"\n")
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr

    assert run.returncode == 0, output
    assert "warning" not in output.lower(), output
    assert "error" not in output.lower(), output
    assert "cells 1" in output, output


# reset flip-flop and the plans of each kind
def reset_result(header, corner_name, checks=("setup", "hold")):
    result = complete_result(header, corner_name)
    clock, load = result["delays"][0]["index_1"], result["delays"][0]["index_2"]
    result["cell"] = "bistable__dffr_1"
    result["pins"]["RESET_B"] = {"direction": "input", "capacitance": {"rise": 0.0029, "fall": 0.0028}}
    result["ff"]["clear"] = "!RESET_B"
    result["required"] = plan.required(cells.cell("bistable__dffr_1"), checks)
    result["delays"].append({"pin": "Q", "related_pin": "RESET_B", "timing_type": "clear",
                             "timing_sense": "positive_unate", "index_1": clock, "index_2": load,
                             "cell_rise": None, "rise_transition": None,
                             "cell_fall": plane(clock, load, 0.08, 0.2, 3.9),
                             "fall_transition": plane(clock, load, 0.02, 0.01, 4.4)})
    if not checks:
        result["constraints"] = []
        result["scope"]["checks"] = []
        result["scope"]["plan"] = "sample"
    return result


def test_reset_flip_flop_writes_its_clear(tmp_path, header):
    path = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [reset_result(header, "tt_025C_1v80")])
    cell = read_library(path).group("cell", "bistable__dffr_1")
    assert cell.group("ff").attributes["clear"] == "!RESET_B"
    assert cell.group("pin", "RESET_B").attributes["direction"] == "input"
    (clear,) = timing_groups(cell.group("pin", "Q"), "clear")
    assert clear.attributes["related_pin"] == "RESET_B"
    assert clear.attributes["timing_sense"] == "positive_unate"
    assert [group.kind for group in clear.groups] == ["cell_fall", "fall_transition"]
    (rising,) = timing_groups(cell.group("pin", "Q"), "rising_edge")
    assert rising.attributes["timing_sense"] == "non_unate"


def test_reset_flip_flop_without_its_clear_is_refused(tmp_path, header):
    result = reset_result(header, "tt_025C_1v80")
    result["delays"].pop()
    with pytest.raises(LibertyError, match="bistable__dffr_1 .* no clear arc from RESET_B to Q"):
        write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [result])
    result = reset_result(header, "tt_025C_1v80")
    result["delays"][1]["fall_transition"] = None
    with pytest.raises(LibertyError, match="clear arc from RESET_B has no fall_transition"):
        write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [result])


def test_a_sample_without_constraints_is_whole(tmp_path, header):
    path = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [reset_result(header, "tt_025C_1v80", ())])
    text = path.read_text()
    assert "partial" not in text and "left out" not in text
    data = read_library(path).group("cell", "bistable__dffr_1").group("pin", "D")
    assert data.all("timing") == []


def test_an_arc_outside_the_plan_is_refused(tmp_path, header):
    result = reset_result(header, "tt_025C_1v80", ())
    result["constraints"] = complete_result(header, "tt_025C_1v80")["constraints"]
    with pytest.raises(LibertyError, match="scope lists checks none"):
        write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [result])


def test_a_failed_cell_is_left_out_and_the_others_written(tmp_path, header):
    failed = reset_result(header, "tt_025C_1v80")
    failed["delays"][1]["cell_fall"] = None
    left = []
    path = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80",
                         [failed, complete_result(header, "tt_025C_1v80")], left=left)
    library = read_library(path)
    assert [cell.arguments[0] for cell in library.all("cell")] == ["bistable__dff_1"]
    assert len(left) == 1 and left[0]["cell"] == "bistable__dffr_1" and left[0]["table"] is None
    assert "no cell_fall" in left[0]["reason"]
    with pytest.raises(LibertyError, match="no cell of tt_025C_1v80 is left"):
        write_library(tmp_path / "none.lib", header, "tt_025C_1v80", [failed], left=[])


def test_the_gate_leaves_out_a_table_and_names_it(tmp_path, header):
    def gate(cell, pin, timing_type, kind, table):
        return "off by 3 ps" if (timing_type, kind) == ("hold_rising", "fall_constraint") else None

    left = []
    path = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [complete_result(header, "tt_025C_1v80")],
                         gate=gate, left=left)
    data = read_library(path).group("cell", "bistable__dff_1").group("pin", "D")
    (hold,) = timing_groups(data, "hold_rising")
    assert [group.kind for group in hold.groups] == ["rise_constraint"]
    assert left == [{"cell": "bistable__dff_1", "corner": "tt_025C_1v80", "table": "D hold_rising fall_constraint",
                     "reason": "off by 3 ps"}]
    assert "D hold_rising fall_constraint left out: off by 3 ps" in path.read_text()


def test_a_clock_axis_longer_than_the_data_axis(tmp_path, header):
    # the scan cells' clock axis has one slew more than their data axis
    result = longer_clock_result(header, "tt_025C_1v80")
    data, clock = result["scope"]["data_slews"], result["scope"]["constraint_slews"]
    path = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [result])
    setup = read_library(path).group("cell", "bistable__dff_1").group("pin", "D").all("timing")[0]
    table = setup.all("rise_constraint")[0].table()
    assert (len(table.index_1), len(table.index_2)) == (len(data) + 1, len(data))

    # a data axis other than the scope's is refused
    result["scope"]["data_slews"] = clock
    with pytest.raises(LibertyError, match="index_2 .* but the scope gives data_slews"):
        write_library(tmp_path / "other.lib", header, "tt_025C_1v80", [result])


# a refused write, and what a file says it holds

def header_comments(text):
    return [line[3:-3] for line in text.split("\nlibrary (", 1)[0].splitlines()]


def comments(text):
    return [line.strip()[3:-3] for line in text.splitlines() if line.strip().startswith("/*")]


def gate_out(*tables):
    def gate(cell, pin, timing_type, kind, table):
        return "no direct searches between grid points" if (timing_type, kind) in tables else None
    return gate


def test_a_refused_result_leaves_the_old_file(tmp_path, header):
    path = tmp_path / "lib.lib"
    path.write_text("the last good library\n")
    with pytest.raises(LibertyError):
        write_library(path, header, "tt_025C_1v80", [made_up_result(header, "tt_025C_1v80")])
    assert path.read_text() == "the last good library\n"
    assert [item.name for item in tmp_path.iterdir()] == ["lib.lib"]


def test_replace_file_replaces_a_file_whole(tmp_path):
    path = tmp_path / "lib" / "lib.lib"
    path.parent.mkdir()
    path.write_text("the last good library\n")
    assert replace_file(path, "library (\"new\") {\n}\n") == path
    assert path.read_text() == "library (\"new\") {\n}\n"
    assert [item.name for item in path.parent.iterdir()] == ["lib.lib"]


def test_a_complete_library_says_it_holds_every_table(tmp_path, header):
    text = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [complete_result(header, "tt_025C_1v80")],
                         note="product library", left=[]).read_text()
    assert header_comments(text)[1:] == ["product library", "every planned table of every cell is written"]


def test_tables_the_gate_leaves_out_are_counted_and_named(tmp_path, header):
    left = []
    gate = gate_out(("hold_rising", "fall_constraint"), ("setup_rising", "rise_constraint"))
    text = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [complete_result(header, "tt_025C_1v80")],
                         gate=gate, left=left).read_text()
    assert header_comments(text)[1:] == ["left out: 2 tables of 1 written cell, named in the cell comments"]
    assert "D setup_rising rise_constraint left out: no direct searches between grid points" in comments(text)
    assert "D hold_rising fall_constraint left out: no direct searches between grid points" in comments(text)
    assert "every planned table" not in text and "no table left out" not in text
    assert len(left) == 2


def test_a_partial_library_whose_tables_the_gate_took_never_says_none_left_out(tmp_path, header):
    def gate(cell, pin, timing_type, kind, table):
        return "no direct searches between grid points"

    text = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [three_by_three_result(header, "tt_025C_1v80")],
                         partial=True, gate=gate, left=[]).read_text()
    assert "no table left out" not in text
    assert header_comments(text)[1:] == [
        "partial characterisation of bistable__dff_1, on the grids and checks given in the cell comments",
        "left out: 4 tables of 1 written cell, named in the cell comments"]
    (note,) = [line for line in comments(text) if line.startswith("partial characterisation:")]
    assert note.endswith("; left out: D setup_rising rise_constraint, D setup_rising fall_constraint, "
                         "D hold_rising rise_constraint, D hold_rising fall_constraint")
    assert read_library(tmp_path / "lib.lib").group("cell", "bistable__dff_1").group("pin", "D").all("timing") == []


def test_a_partial_cell_names_what_it_lacks_and_what_the_gate_took(tmp_path, header):
    text = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [narrow_result(header, "tt_025C_1v80")],
                         partial=True, gate=gate_out(("setup_rising", "rise_constraint")), left=[]).read_text()
    assert ("; left out: D hold_rising rise_constraint, D hold_rising fall_constraint, "
            "D setup_rising rise_constraint */") in text
    assert header_comments(text)[-1] == "left out: 3 tables of 1 written cell, named in the cell comments"


def test_a_cell_left_out_whole_is_counted_and_named_in_the_header(tmp_path, header):
    failed = reset_result(header, "tt_025C_1v80")
    failed["delays"][1]["cell_fall"] = None
    text = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80",
                         [failed, complete_result(header, "tt_025C_1v80")],
                         gate=gate_out(("hold_rising", "fall_constraint")), left=[]).read_text()
    lines = header_comments(text)
    assert lines[1] == "left out: 1 table of 1 written cell, named in the cell comments, and 1 whole cell"
    assert lines[2].startswith("bistable__dffr_1 left out whole: ") and "no cell_fall" in lines[2]
    assert len(lines) == 3


def test_a_gated_table_without_leave_out_is_refused(tmp_path, header):
    message = refusal(tmp_path, header, complete_result(header, "tt_025C_1v80"),
                      gate=gate_out(("setup_rising", "fall_constraint")))
    assert "D setup_rising fall_constraint did not pass its direct searches" in message
    assert not (tmp_path / "lib.lib").exists()


# templates against their names and their tables

TEMPLATE_NAME = re.compile(r"(?:delay|constraint)_(\d+)x(\d+)")


def template_mismatches(library):
    """Templates whose index lengths differ from their names, and tables their template does not fit."""
    shapes, mismatches = {}, []
    for template in library.all("lu_table_template"):
        name = template.arguments[0]
        match = TEMPLATE_NAME.fullmatch(name)
        if match is None:
            mismatches.append(f"{name} has no shape in its name")
            continue
        shapes[name] = (int(match[1]), int(match[2]))
        lengths = (len(index(template, "index_1")), len(index(template, "index_2")))
        if lengths != shapes[name]:
            mismatches.append(f"{name} has index lengths {lengths}")

    tables = [group for group in every_group(library) if group.kind in (*DELAY_TABLES, *CONSTRAINT_TABLES)]
    if not tables:
        mismatches.append("no table to check the templates against")
    for table in tables:
        name = table.arguments[0]
        if name not in shapes:
            mismatches.append(f"{table.kind} names {name}, which is not a template of the file")
            continue
        (rows,) = table.complex("values")
        lengths = (len(index(table, "index_1")), len(index(table, "index_2")))
        columns = sorted({len(row.split(",")) for row in rows})
        if lengths != shapes[name] or len(rows) != shapes[name][0] or columns != [shapes[name][1]]:
            mismatches.append(f"{table.kind} on {name} has indices of {lengths} and {len(rows)} rows of {columns}")
    return mismatches


def index(group, name):
    (arguments,) = group.complex(name)
    return [part for argument in arguments for part in argument.split(",") if part.strip()]


def every_group(group):
    for child in group.groups:
        yield child
        yield from every_group(child)


def longer_clock_result(header, corner_name):
    result = complete_result(header, corner_name)
    data = list(header.slew_axis)
    clock = sorted(data + [0.825])
    for constraint in result["constraints"]:
        constraint.update(index_1=clock, index_2=data, rise_constraint=plane(clock, data, 0.05, -0.02, 0.15),
                          fall_constraint=plane(clock, data, 0.11, -0.04, 0.35))
    result["scope"].update(constraint_slews=clock, data_slews=data)
    return result


@pytest.mark.parametrize("build", ["whole", "narrow beside whole", "clock axis longer"])
def test_template_lengths_match_their_names_and_tables(tmp_path, header, build):
    results = {"whole": [complete_result(header, "tt_025C_1v80")],
               "narrow beside whole": [narrow_result(header, "tt_025C_1v80"), reset_result(header, "tt_025C_1v80")],
               "clock axis longer": [longer_clock_result(header, "tt_025C_1v80")]}[build]
    library = read_library(write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", results, partial=True))
    templates = {"whole": 2, "narrow beside whole": 3, "clock axis longer": 2}[build]
    assert len(library.all("lu_table_template")) == templates
    assert template_mismatches(library) == []


@pytest.mark.parametrize("name", ["bistable__tt_025C_1v80.lib", "bistable__tt_025C_1v40.lib"])
def test_committed_template_lengths_match_their_names_and_tables(name):
    assert template_mismatches(read_library(ROOT / "liberty" / name)) == []


# Each case edits one line of a written file. The first two give a template the index_1
# of range(1, shape[0]) and range(1, shape[0] + 2), one entry either side of its name.
GARBLED_TEMPLATES = {
    "index_1 one short": ('index_1 ("1, 2, 3, 4, 5, 6, 7, 8");', 'index_1 ("1, 2, 3, 4, 5, 6, 7");',
                          ["constraint_8x8 has index lengths (7, 8)"]),
    "index_1 one long": ('index_1 ("1, 2, 3, 4, 5, 6, 7, 8");', 'index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");',
                         ["constraint_8x8 has index lengths (9, 8)"]),
    "index_2 one short": ('index_2 ("1, 2, 3, 4, 5, 6, 7");', 'index_2 ("1, 2, 3, 4, 5, 6");',
                          ["delay_7x7 has index lengths (7, 6)"]),
    "table on another template": ('rise_constraint ("constraint_8x8")', 'rise_constraint ("delay_7x7")',
                                  ["rise_constraint on delay_7x7 has indices of (8, 8) and 8 rows of [8]"]),
    "table on no template": ('rise_constraint ("constraint_8x8")', 'rise_constraint ("constraint_9x9")',
                             ["rise_constraint names constraint_9x9, which is not a template of the file"]),
}


@pytest.mark.parametrize("case", sorted(GARBLED_TEMPLATES))
def test_template_check_finds_a_garbled_template(tmp_path, header, case):
    old, new, expected = GARBLED_TEMPLATES[case]
    path = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [complete_result(header, "tt_025C_1v80")])
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    assert template_mismatches(read_library(path)) == expected


def test_template_check_fails_without_tables_or_with_a_name_it_cannot_read(tmp_path):
    path = tmp_path / "lib.lib"
    path.write_text('library ("x") {\n    lu_table_template ("delay_7x7") {\n'
                    '        index_1 ("1, 2, 3, 4, 5, 6, 7");\n        index_2 ("1, 2, 3, 4, 5, 6, 7");\n    }\n}\n')
    assert template_mismatches(read_library(path)) == ["no table to check the templates against"]
    path.write_text(path.read_text().replace("delay_7x7", "delay_seven"))
    assert template_mismatches(read_library(path)) == ["delay_seven has no shape in its name",
                                                       "no table to check the templates against"]


# tables filled by the glitch rule
def enable_result(header, corner_name):
    """A complete bistable__edff_1 result: DE's setup with falling DE and hold with rising DE keep Q."""
    result = complete_result(header, corner_name)
    spec = cells.cell("bistable__edff_1")
    result.update(cell=spec.name, ff={"clocked_on": "CLK", "next_state": spec.next_state},
                  required=plan.required(spec, ("setup", "hold")))
    result["pins"] = {"CLK": result["pins"]["CLK"], "D": result["pins"]["D"],
                      "DE": {"direction": "input", "capacitance": {"rise": 0.0033, "fall": 0.0032}},
                      "Q": result["pins"]["Q"]}
    setup, hold = result["constraints"][:2]
    groups = []
    for pin in ("D", "DE"):
        states = [plan.state_label(side) for side in plan.side_states(spec, pin)]
        for template in (setup, hold):
            group = {**copy.deepcopy(template), "pin": pin, "side_states": states}
            check = "setup" if template is setup else "hold"
            for edge in ("rise", "fall"):
                glitch = plan.keeps_q(spec, pin, plan.side_states(spec, pin)[0], check, edge)
                group[f"{edge}_constraint_criterion"] = "glitch" if glitch else "pushout"
            groups.append(group)
    result["constraints"] = groups
    return result


def enable_group(result, pin, timing_type):
    return next(group for group in result["constraints"] if (group["pin"], group["timing_type"]) == (pin, timing_type))


def test_a_glitch_rule_table_is_written_with_its_criterion(tmp_path, header):
    path = tmp_path / "lib.lib"
    write_library(path, header, "tt_025C_1v80", [enable_result(header, "tt_025C_1v80")])
    text = path.read_text()
    assert "tables are filled by pass-fail with the glitch rule (Q within 10% of VDD of its old value" in text
    # the two notes sit in pin DE, before its setup fall and its hold rise table
    de = text[text.index('pin ("DE")'):text.index('pin ("Q")')]
    assert re.findall(r"/\* (\w+_constraint): pass-fail with the glitch rule", de) == ["fall_constraint",
                                                                                    "rise_constraint"]
    assert text.count("pass-fail with the glitch rule (Q within") == 3


@pytest.mark.parametrize("pin, timing_type, kind, written, message", [
    ("DE", "setup_rising", "fall_constraint", "pushout", "was filled by pushout, and the plan fills it by glitch"),
    ("DE", "hold_rising", "fall_constraint", "glitch", "was filled by glitch, and the plan fills it by pushout"),
    ("D", "hold_rising", "rise_constraint", "glitch", "was filled by glitch, and the plan fills it by pushout"),
    ("DE", "setup_rising", "fall_constraint", "glitchy", "names criterion 'glitchy'"),
])
def test_a_table_filled_by_another_criterion_than_the_plans_is_refused(tmp_path, header, pin, timing_type, kind,
                                                                       written, message):
    result = enable_result(header, "tt_025C_1v80")
    enable_group(result, pin, timing_type)[f"{kind}_criterion"] = written
    with pytest.raises(LibertyError, match=re.escape(message)):
        write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [result])


def test_a_result_that_names_no_criterion_is_refused_for_a_table_that_keeps_q(tmp_path, header):
    # the expected criterion comes from the plan, not from what the result says of itself
    result = enable_result(header, "tt_025C_1v80")
    for record in result["required"]:
        record.pop("criteria", None)
    for group in result["constraints"]:
        for kind in CONSTRAINT_TABLES:
            group.pop(f"{kind}_criterion")
    with pytest.raises(LibertyError, match="was filled by pushout, and the plan fills it by glitch"):
        write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [result])


def test_bracket_errors_are_counted_under_the_tables_own_criterion(tmp_path, header):
    result = enable_result(header, "tt_025C_1v80")
    enable_group(result, "DE", "setup_rising")["fall_constraint"] = None
    result["bracket_errors"] = [
        {"pin": "DE", "timing_type": "setup_rising", "edge": "fall", "criterion": "glitch"},
        {"pin": "DE", "timing_type": "setup_rising", "edge": "fall", "criterion": "pushout"},
    ]
    with pytest.raises(LibertyError, match=re.escape("fall_constraint (glitch) is missing, with 1 bracket errors")):
        write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [result])
