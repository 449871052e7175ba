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
