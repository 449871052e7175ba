import json

import pytest

from bistable import characterise, cli, kit, offgrid
from bistable.liberty import Table, read_library
from test_writer import complete_result, reset_result

CORNER = "tt_025C_1v80"


@pytest.fixture()
def results(tmp_path):
    """A whole dff_1 with its direct searches, and a dffr_1 whose clear arc failed."""
    header = kit.read_header(kit.HEADER_LIBERTY, "sky130_fd_sc_hd__dfxtp_1")
    good = complete_result(header, CORNER)
    failed = reset_result(header, CORNER)
    failed["delays"][1]["cell_fall"] = None
    for result in (good, failed):
        characterise.save(result, tmp_path)

    rows = []
    for group in good["constraints"]:
        if group["criterion"] != "pushout":
            continue
        for edge in ("rise", "fall"):
            table = Table(group["index_1"], group["index_2"], group[f"{edge}_constraint"])
            for where, clock, data in offgrid.points(table.index_1, table.index_2):
                direct = {"corner": CORNER, "pin": "D", "timing_type": group["timing_type"], "edge": edge,
                          "where": where, "clock_slew": clock, "data_slew": data, "error": "",
                          "value": table.lookup(clock, data) + (0.004 if edge == "fall" and where == "between"
                                                                and group["timing_type"] == "hold_rising" else 0)}
                rows += offgrid.judge([direct], {("D", group["timing_type"], edge): table})
    offgrid.save(rows, offgrid.result_path("bistable__dff_1", tmp_path, "product"), "lib.lib")
    return tmp_path


def liberty(results, tmp_path, *options):
    output = tmp_path / "out.lib"
    code = cli.main(["--results", str(results), "liberty", "--cell", "bistable__dff_1", "--cell", "bistable__dffr_1",
                     "--corner", CORNER, "--output", str(output), "--leave-out", *options])
    return code, output


def test_left_out_items_must_stand_on_the_pending_list(results, tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("library:liberty:bistable__dffr_1/tt_025C_1v80/present  clear arc failed\n")
    code, output = liberty(results, tmp_path, "--pending", str(pending))
    captured = capsys.readouterr()
    printed = captured.out
    assert code == 1, captured.err
    assert "not on" in printed, captured.err
    assert "brief:library:bistable__dff_1/tt_025C_1v80/D/hold_rising/fall_constraint" in printed
    assert "bistable__dffr_1/tt_025C_1v80/present" not in printed.split("not on", 1)[1]
    assert not output.exists()

    pending.write_text(pending.read_text()
                       + "brief:library:bistable__dff_1/tt_025C_1v80/D/hold_rising/fall_constraint  4 ps off\n")
    code, _ = liberty(results, tmp_path, "--pending", str(pending))
    assert code == 0
    library = read_library(output)
    assert [cell.arguments[0] for cell in library.all("cell")] == ["bistable__dff_1"]
    (hold,) = [timing for timing in library.group("cell", "bistable__dff_1").group("pin", "D").all("timing")
               if timing.attributes["timing_type"] == "hold_rising"]
    assert [group.kind for group in hold.groups] == ["rise_constraint"]


def test_without_leave_out_a_failed_cell_stops_the_library(results, tmp_path, capsys):
    output = tmp_path / "out.lib"
    code = cli.main(["--results", str(results), "liberty", "--cell", "bistable__dffr_1", "--corner", CORNER,
                     "--output", str(output)])
    assert code == 1
    assert "bistable__dffr_1" in capsys.readouterr().err
    assert not output.exists()


def test_pending_keys_of_cells_and_tables():
    assert cli.pending_key({"cell": "bistable__dffr_2", "corner": CORNER, "table": None}) == \
        "library:liberty:bistable__dffr_2/tt_025C_1v80/present"
    assert cli.pending_key({"cell": "bistable__dffr_2", "corner": CORNER, "table": "D setup_rising rise_constraint"}) \
        == "brief:library:bistable__dffr_2/tt_025C_1v80/D/setup_rising/rise_constraint"


def test_a_staging_copy_reports_what_it_leaves_out_and_goes_on(results, tmp_path, capsys):
    code, output = liberty(results, tmp_path, "--staging")
    assert code == 0
    assert "left out of out.lib: bistable__dffr_1 (the whole cell)" in capsys.readouterr().out
    assert [cell.arguments[0] for cell in read_library(output).all("cell")] == ["bistable__dff_1"]


def test_a_failed_constraint_table_leaves_out_the_table_only(results, tmp_path, capsys):
    path = characterise.result_path("bistable__dff_1", CORNER, results)
    result = json.loads(path.read_text())
    result["constraints"][0]["rise_constraint"] = None
    result["bracket_errors"] = [{"pin": "D", "timing_type": "setup_rising", "edge": "rise", "criterion": "pushout"}]
    path.write_text(json.dumps(result))
    pending = tmp_path / "pending"
    pending.write_text("library:liberty:bistable__dffr_1/tt_025C_1v80/present  clear arc failed\n"
                       "brief:library:bistable__dff_1/tt_025C_1v80/D/hold_rising/fall_constraint  4 ps off\n")
    code, output = liberty(results, tmp_path, "--pending", str(pending))
    printed = capsys.readouterr().out
    assert code == 1
    assert "bistable__dff_1 D setup_rising rise_constraint: its characterisation failed, with 1 bracket errors" in printed
    assert "not on" in printed and printed.count("brief:library:") == 1
    assert not output.exists()

    pending.write_text(pending.read_text()
                       + "brief:library:bistable__dff_1/tt_025C_1v80/D/setup_rising/rise_constraint  bracket error\n")
    code, output = liberty(results, tmp_path, "--pending", str(pending))
    assert code == 0
    data = read_library(output).group("cell", "bistable__dff_1").group("pin", "D")
    kinds = {timing.attributes["timing_type"]: [group.kind for group in timing.groups] for timing in data.all("timing")}
    assert kinds == {"setup_rising": ["fall_constraint"], "hold_rising": ["rise_constraint"]}


def test_a_table_that_stands_on_the_pending_list_is_withheld(results, tmp_path, capsys):
    # the rising-data setup table passed its direct searches, but its row on the list keeps it out
    pending = tmp_path / "pending"
    pending.write_text("library:liberty:bistable__dffr_1/tt_025C_1v80/present  clear arc failed\n"
                       "brief:library:bistable__dff_1/tt_025C_1v80/D/hold_rising/fall_constraint  4 ps off\n"
                       "brief:library:bistable__dff_1/tt_025C_1v80/D/setup_rising/rise_constraint  7.5 ps short\n")
    code, output = liberty(results, tmp_path, "--pending", str(pending))
    printed = capsys.readouterr().out
    assert code == 0
    assert "bistable__dff_1 D setup_rising rise_constraint: it stands on" in printed and "7.5 ps short" in printed
    setup = [group for group in read_library(output).group("cell", "bistable__dff_1").group("pin", "D").all("timing")
             if group.attributes["timing_type"] == "setup_rising"]
    assert [kind for kind in ("rise_constraint", "fall_constraint") if setup[0].all(kind)] == ["fall_constraint"]


def test_a_table_withheld_by_a_row_of_another_corner_is_written(results, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("library:liberty:bistable__dffr_1/tt_025C_1v80/present  clear arc failed\n"
                       "brief:library:bistable__dff_1/tt_025C_1v80/D/hold_rising/fall_constraint  4 ps off\n"
                       "brief:library:bistable__dff_1/tt_025C_1v40/D/setup_rising/rise_constraint  7.5 ps short\n")
    code, output = liberty(results, tmp_path, "--pending", str(pending))
    assert code == 0
    setup = [group for group in read_library(output).group("cell", "bistable__dff_1").group("pin", "D").all("timing")
             if group.attributes["timing_type"] == "setup_rising"]
    assert setup[0].all("rise_constraint")
