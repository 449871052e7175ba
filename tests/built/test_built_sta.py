import os
from pathlib import Path

import pytest

from bistable import pending, sta, verilog
from bistable.liberty import read_library

ROOT = Path(__file__).resolve().parents[2]
BUILD_FOLDER = ROOT / "build" / "lib"
PENDING = ROOT / "signoff" / "pending"
CASES = Path(__file__).resolve().parents[1] / "cases"
LIBRARY_FOLDER = Path(os.environ.get("BISTABLE_LIBRARY_FOLDER") or BUILD_FOLDER)
CORNERS = ["tt_025C_1v80", "tt_025C_1v40"]
TIMING_TYPES = ("setup_rising", "hold_rising")
KINDS = ("rise_constraint", "fall_constraint")
TOLERANCE = 1e-4

# plain, reset and enable cells of our library and of the kit
REGISTER_CELLS = ("bistable__dff_1", "bistable__dffr_1", "bistable__edff_1")
REFERENCE_REGISTER_CELLS = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__edfxtp_1")


def built_library(corner):
    path = LIBRARY_FOLDER / f"bistable__{corner}.lib"
    assert path.is_file(), f"{path} is missing; the characterisation writes it"
    return path


def constraint_tables(path, pending_keys=None):
    """{cell: {pin: {(timing type, kind): Table}}} of every bistable cell with setup or hold tables.

    A cell with tables on one input of its next state must have every table on every input,
    unless the pending list (signoff/pending, or `pending_keys`) names the missing table.
    """
    if pending_keys is None:
        pending_keys = {key for key, _ in pending.read(PENDING)}
    library = read_library(path)
    conditions = library.all("operating_conditions")
    if len(conditions) != 1 or not conditions[0].arguments:
        pytest.fail(f"{path.name} holds {len(conditions)} operating_conditions groups, not one named corner")
    corner = conditions[0].arguments[0]
    found = {}
    for cell in library.all("cell"):
        name = cell.arguments[0]
        if not name.startswith("bistable__"):
            continue
        pins = {}
        for pin in cell.all("pin"):
            tables = pin_tables(path, name, pin)
            if tables:
                pins[pin.arguments[0]] = tables
        if not pins:
            continue

        # every input of the next state, and nothing else
        ff = cell.all("ff")
        if len(ff) != 1:
            pytest.fail(f"{path.name} {name} holds {len(ff)} ff groups, not one")
        state_name = ff[0].arguments[0] if ff[0].arguments else None
        inputs = verilog.read_next_state(ff[0].attributes.get("next_state"), f"{path.name} {name}",
                                         state_name).inputs
        outside = [pin for pin in pins if pin not in inputs]
        if outside:
            pytest.fail(f"{path.name} {name} has setup or hold tables on {', '.join(outside)}, "
                        f"outside its next state")
        unlisted = sta.unlisted_tables(name, corner, inputs, {pin: set(tables) for pin, tables in pins.items()},
                                       pending_keys)
        missing = [pin for pin in inputs if pin not in pins and pin in unlisted]
        if missing:
            pytest.fail(f"{path.name} {name} has setup or hold tables on {', '.join(pins)} "
                        f"but none on {', '.join(missing)}, and the pending list does not name "
                        f"{sum(len(unlisted[pin]) for pin in missing)} of them")
        if unlisted:
            keys = [key for pin in inputs for key in unlisted.get(pin, [])]
            pytest.fail(f"{path.name} {name} lacks {len(keys)} setup or hold tables that the pending list "
                        f"does not name: {', '.join(keys)}")
        found[name] = pins
    if not found:
        pytest.fail(f"{path.name} holds no bistable cell with setup_rising or hold_rising tables")
    return found


def pin_tables(path, cell, pin):
    tables = {}
    name = pin.arguments[0]
    for timing in pin.all("timing"):
        timing_type = timing.attributes.get("timing_type")
        if timing_type not in TIMING_TYPES:
            continue
        if timing.attributes.get("related_pin") != "CLK":
            pytest.fail(f"{path.name} {cell} has a {timing_type} group on {name} related to "
                        f"{timing.attributes.get('related_pin')!r}, not CLK")
        for kind in KINDS:
            for group in timing.all(kind):
                if (timing_type, kind) in tables:
                    pytest.fail(f"{path.name} {cell} holds two {timing_type} {kind} tables on {name}")
                tables[timing_type, kind] = group.table()
    return tables


def points(index_1, index_2):
    def between(axis, interval, fraction):
        return axis[interval] + fraction * (axis[interval + 1] - axis[interval])

    middle_1, middle_2 = len(index_1) // 2, len(index_2) // 2
    return {
        "grid point": (index_1[middle_1], index_2[middle_2 - 1]),
        "off grid": (between(index_1, middle_1 - 1, 0.37), between(index_2, middle_2 - 2, 0.61)),
        "last interval": (between(index_1, len(index_1) - 2, 0.58), between(index_2, len(index_2) - 2, 0.29)),
    }


# OpenSTA

def opensta_misses(path, point, pending_keys=None):
    """The (cell, pin) pairs checked at `point` and every check value where OpenSTA and our lookup differ."""
    checked, misses = [], []
    for cell, pins in constraint_tables(path, pending_keys).items():
        for pin, tables in pins.items():
            checked.append((cell, pin))
            reported = {}
            for (timing_type, kind), table in tables.items():
                clock_slew, data_slew = points(table.index_1, table.index_2)[point]
                if (clock_slew, data_slew) not in reported:
                    reported[clock_slew, data_slew] = sta.check_values(path, clock_slew, data_slew, cell=cell,
                                                                       pin=pin, tables=tables)
                value = reported[clock_slew, data_slew][timing_type][kind]
                expected = table.lookup(clock_slew, data_slew)
                if value != pytest.approx(expected, abs=TOLERANCE):
                    misses.append(f"{path.name} {cell} {pin} {timing_type} {kind} at clock {clock_slew} ns, "
                                  f"data {data_slew} ns: OpenSTA {value}, our lookup {expected}")
    return checked, misses


@pytest.mark.parametrize("point", ["grid point", "off grid", "last interval"])
@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_applies_the_built_checks(corner, point):
    _, misses = opensta_misses(built_library(corner), point)
    assert not misses, "\n".join(misses)


@pytest.mark.parametrize("point", ["grid point", "off grid", "last interval"])
def test_opensta_applies_the_enable_cell_checks(point):
    checked, misses = opensta_misses(CASES / "enable_flop.lib", point, set())
    assert checked == [("bistable__edff_1", "D"), ("bistable__edff_1", "DE")]
    assert not misses, "\n".join(misses)


def test_enable_cell_has_d_and_de_checked():
    # drive 2 has no tables, so it is not among the cells found
    cells = constraint_tables(CASES / "enable_flop.lib", set())
    every = {(timing_type, kind) for timing_type in TIMING_TYPES for kind in KINDS}
    assert list(cells) == ["bistable__edff_1"]
    assert {pin: set(tables) for pin, tables in cells["bistable__edff_1"].items()} == {"D": every, "DE": every}


def without_de_tables(tmp_path):
    text = (CASES / "enable_flop.lib").read_text()
    start, end = text.index('pin ("DE")'), text.index('pin ("Q")')
    block = text[start:end].replace("setup_rising;", "removal_rising;").replace("hold_rising;", "recovery_rising;")
    path = tmp_path / "enable_without_de_tables.lib"
    path.write_text(text[:start] + block + text[end:])
    return path


def test_enable_cell_without_de_tables_fails_unless_pending(tmp_path):
    path = without_de_tables(tmp_path)
    with pytest.raises(pytest.fail.Exception, match="edff_1 has setup or hold tables on D but none on DE, "
                                                    "and the pending list does not name 4 of them"):
        constraint_tables(path, set())
    keys = left_out("bistable__edff_1", ["DE"])
    assert sorted(constraint_tables(path, keys)["bistable__edff_1"]) == ["D"]


def test_scan_cell_has_every_input_checked():
    pins = constraint_tables(CASES / "scan_flop.lib")["bistable__sdff_1"]
    every = {(timing_type, kind) for timing_type in TIMING_TYPES for kind in KINDS}
    assert {pin: set(tables) for pin, tables in pins.items()} == {pin: every for pin in ("D", "SCD", "SCE")}


def test_scan_cell_without_tables_on_an_input_fails():
    with pytest.raises(pytest.fail.Exception, match="sdff_2 has setup or hold tables on D but none on SCD, SCE"):
        constraint_tables(CASES / "scan_flop_checks_on_d_only.lib")


def left_out(cell, pins):
    return {sta.pending_table_key(cell, "tt_025C_1v80", pin, timing_type, kind)
            for pin in pins for timing_type in TIMING_TYPES for kind in KINDS}


def test_scan_inputs_gated_out_and_pending_pass():
    keys = left_out("bistable__sdff_2", ["SCD", "SCE"])
    pins = constraint_tables(CASES / "scan_flop_checks_on_d_only.lib", keys)["bistable__sdff_2"]
    assert sorted(pins) == ["D"]


def test_a_gated_table_off_the_pending_list_fails():
    keys = left_out("bistable__sdff_2", ["SCD", "SCE"])
    dropped = "brief:library:bistable__sdff_2/tt_025C_1v80/SCE/hold_rising/fall_constraint"
    with pytest.raises(pytest.fail.Exception, match="none on SCE, and the pending list does not name 1 of them"):
        constraint_tables(CASES / "scan_flop_checks_on_d_only.lib", keys - {dropped})

    # the same rows at the other corner name no table of this library
    other = {key.replace("tt_025C_1v80", "tt_025C_1v40") for key in keys}
    with pytest.raises(pytest.fail.Exception, match="none on SCD, SCE, and the pending list does not name 8 of them"):
        constraint_tables(CASES / "scan_flop_checks_on_d_only.lib", other)


# Yosys

def mapped_registers(path, plain, reset, enable):
    """Registers of small.v: four plain, one with an asynchronous reset and one with an enable.

    A library without the enable cell gets a plain register and a mux for the last.
    """
    held = {cell.arguments[0] for cell in read_library(path).all("cell") if cell.arguments}
    if enable in held:
        return {plain: 4, reset: 1, enable: 1}
    return {plain: 5, reset: 1}


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_maps_with_the_built_library(corner):
    path = built_library(corner)
    counts = sta.map_design(path)
    registers = {name: count for name, count in counts.items() if name.startswith("bistable__")}
    assert registers == mapped_registers(path, *REGISTER_CELLS), counts


def test_yosys_maps_with_the_reference_library():
    path = BUILD_FOLDER / "reference__tt_025C_1v80.lib"
    assert path.exists(), f"{path} is missing: make reference writes it"
    counts = sta.map_design(path)
    expected = mapped_registers(path, *REFERENCE_REGISTER_CELLS)
    assert {name: counts.get(name) for name in expected} == expected, counts


def test_enable_cell_is_required_wherever_the_library_holds_it():
    assert mapped_registers(CASES / "enable_flop.lib", *REGISTER_CELLS)["bistable__edff_1"] == 1
    assert mapped_registers(CASES / "scan_flop.lib", *REGISTER_CELLS) == {"bistable__dff_1": 5, "bistable__dffr_1": 1}
