import pytest

from bistable import pending


def test_no_accuracy_gate_stands_on_the_list():
    rows = pending.read()
    assert rows
    assert pending.gate_rows(rows) == []


def test_every_row_has_a_key_and_a_reason():
    for key, reason in pending.read():
        assert key.count(":") >= 1
        assert len(reason.split()) >= 3


@pytest.mark.parametrize("row", [
    "bistable:goals:kit_median_error_tt_025C_1v80_constraints_pct  12% over",
    "reference:reference  median 11%",
    "brief:surrogate:unseen_points  worst error 7% on points the fit never saw",
    "brief:paths:timed_path  14% over the ngspice period",
    "brief:sta:opensta  OpenSTA reports other check values",
])
def test_a_gate_row_is_found(tmp_path, row):
    path = tmp_path / "pending"
    path.write_text(row + "\n")
    assert pending.gate_rows(pending.read(path)) != []


def test_a_row_that_is_no_gate_passes(tmp_path):
    path = tmp_path / "pending"
    path.write_text("brief:cells:bistable__dff_2  the drive 2 flip-flop is not built yet\n")
    assert pending.gate_rows(pending.read(path)) == []


def test_garbled_and_missing_lists_fail(tmp_path):
    path = tmp_path / "pending"
    path.write_text("no key here\n")
    with pytest.raises(pending.PendingError):
        pending.read(path)
    path.write_text("brief:cells:x\n")
    with pytest.raises(pending.PendingError):
        pending.read(path)
    with pytest.raises(pending.PendingError):
        pending.read(tmp_path / "absent")


def test_no_row_calls_a_built_cell_unbuilt():
    from bistable import cells

    rows = pending.read("signoff/pending")
    built = {name.removeprefix("bistable__") for name in cells.CELLS}
    references = {name.removeprefix("sky130_fd_sc_hd__") for name in cells.REFERENCE_CELLS}
    for key, _ in rows:
        part, _, item = key.partition(":")[2].partition(":")
        if part == "cells":
            assert item.removeprefix("bistable__") not in built, key
        if part == "reference":
            assert item not in references, key


def test_every_signed_off_cell_has_its_model_and_every_sample_cell_its_golden_file():
    import tomllib
    from pathlib import Path

    from bistable import golden, plan

    for configuration in ("signoff/bistable.toml", "signoff/library.toml"):
        names = tomllib.loads(Path(configuration).read_text())["library"]["cells"]
        for name in names:
            assert Path(f"verilog/{name}.v").is_file(), f"{configuration} names {name} without a Verilog model"
    for name, entry in plan.sample().items():
        if entry["golden"]:
            found, _ = golden.read(entry["golden"])
            golden.check_coverage(found, name)
