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
