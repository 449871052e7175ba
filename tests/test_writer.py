import copy
import shutil
import subprocess

import numpy as np
import pytest

from bistable import kit
from bistable.liberty import (
    constraint_template_name,
    delay_template_name,
    read_library,
    write_library,
)

COUNTERPART = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture(scope="module")
def header():
    return kit.read_header(kit.HEADER_LIBERTY, COUNTERPART)


def plane(index_1, index_2, base, slope_1, slope_2):
    return [[base + slope_1 * x + slope_2 * y for y in index_2] for x in index_1]


def made_up_result(header, corner_name):
    # smooth planes with made-up coefficients; only their shapes matter here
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
        "clock_to_q": [{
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
        "bracket_errors": [],
    }


def timing_groups(pin, timing_type):
    return [group for group in pin.all("timing") if group.attributes["timing_type"] == timing_type]


# corners

@pytest.mark.parametrize("corner_name", ["tt_025C_1v80", "tt_025C_1v40"])
def test_corner_voltages(tmp_path, header, corner_name):
    corner = kit.corner(corner_name)
    path = write_library(tmp_path / f"{corner_name}.lib", header, corner, [made_up_result(header, corner_name)])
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
                         [made_up_result(header, "tt_025C_1v40")])
    text = path.read_text()
    assert "1v80" not in text
    voltages = [line for line in text.splitlines() if "voltage" in line]
    assert voltages
    assert all("1.8" not in line for line in voltages)


def test_library_name_and_header(tmp_path, header):
    path = write_library(tmp_path / "reference.lib", header, "tt_025C_1v80",
                         [made_up_result(header, "tt_025C_1v80")], library_name="reference__tt_025C_1v80")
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
    path = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [made_up_result(header, "tt_025C_1v80")])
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
    result = made_up_result(header, "tt_025C_1v80")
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
    assert float(output.attributes["max_capacitance"]) == pytest.approx(header.delay_index_2[-1], rel=1e-12)
    (arc,) = timing_groups(output, "rising_edge")
    assert arc.attributes["related_pin"] == "CLK"
    assert arc.attributes["timing_sense"] == "non_unate"
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = arc.group(kind, "delay_7x7").table()
        assert np.allclose(table.index_1, header.delay_index_1, rtol=1e-12)
        assert np.allclose(table.index_2, header.delay_index_2, rtol=1e-12)
        assert np.allclose(table.values, result["clock_to_q"][0][kind], rtol=1e-9)


def test_rise_and_fall_constraints_stay_apart(tmp_path, header):
    result = made_up_result(header, "tt_025C_1v80")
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
    path = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [made_up_result(header, "tt_025C_1v80")])
    data = read_library(path).group("cell", "bistable__dff_1").group("pin", "D")

    assert len(timing_groups(data, "setup_rising")) == 1
    setup = timing_groups(data, "setup_rising")[0].group("rise_constraint").table()
    assert not np.allclose(setup.values, 0.5)


def test_null_table_is_left_out(tmp_path, header):
    path = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [made_up_result(header, "tt_025C_1v80")])
    data = read_library(path).group("cell", "bistable__dff_1").group("pin", "D")

    (hold,) = timing_groups(data, "hold_rising")
    assert len(hold.all("rise_constraint")) == 1
    assert hold.all("fall_constraint") == []


def test_group_with_both_tables_null_is_left_out(tmp_path, header):
    result = made_up_result(header, "tt_025C_1v80")
    result["constraints"][1]["rise_constraint"] = None
    path = write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [result])
    data = read_library(path).group("cell", "bistable__dff_1").group("pin", "D")

    assert timing_groups(data, "hold_rising") == []
    assert len(timing_groups(data, "setup_rising")) == 1


# rejected results

def test_result_of_another_corner_is_rejected(tmp_path, header):
    with pytest.raises(ValueError, match="tt_025C_1v40"):
        write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [made_up_result(header, "tt_025C_1v40")])


def test_table_of_wrong_size_is_rejected(tmp_path, header):
    result = made_up_result(header, "tt_025C_1v80")
    arc = result["clock_to_q"][0]
    arc["index_1"] = arc["index_1"][:6]
    arc["cell_rise"] = arc["cell_rise"][:6]
    with pytest.raises(ValueError):
        write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [result])


def test_value_that_is_not_finite_is_rejected(tmp_path, header):
    result = made_up_result(header, "tt_025C_1v80")
    result["constraints"][0]["fall_constraint"][2][3] = float("nan")
    with pytest.raises(ValueError, match="fall_constraint"):
        write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [result])


def test_result_is_not_modified(tmp_path, header):
    result = made_up_result(header, "tt_025C_1v80")
    before = copy.deepcopy(result)
    write_library(tmp_path / "lib.lib", header, "tt_025C_1v80", [result])
    assert result == before


# OpenSTA

@pytest.mark.parametrize("corner_name", ["tt_025C_1v80", "tt_025C_1v40"])
def test_opensta_reads_the_library_cleanly(tmp_path, header, corner_name):
    sta = shutil.which("sta")
    assert sta is not None, "OpenSTA (sta) is not on PATH"

    path = write_library(tmp_path / f"{corner_name}.lib", header, corner_name,
                         [made_up_result(header, corner_name)])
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
