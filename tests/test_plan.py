import pytest

from bistable import cells, plan
from bistable.cells import CellError
from bistable.plan import PlanError

SAMPLE = """
[bistable__dff_1]
constraints = true

[bistable__dffr_1]
constraints = false
golden = "tests/cases/golden_dffr_1.json"
"""


def write(tmp_path, text):
    path = tmp_path / "sample.toml"
    path.write_text(text)
    return path


def test_the_committed_sample_reads():
    entries = plan.sample()
    assert entries["bistable__dff_1"]["constraints"] is True
    assert entries["bistable__dffr_1"]["constraints"] is False
    assert entries["bistable__dffr_1"]["golden"] == "tests/cases/golden_dffr_1.json"


def test_checks_follow_the_plan(tmp_path):
    path = write(tmp_path, SAMPLE)
    dff, dffr = cells.cell("bistable__dff_1"), cells.cell("bistable__dffr_1")
    assert plan.planned_checks(dffr, "product", path) == ("setup", "hold")
    assert plan.planned_checks(dffr, "sample", path) == ()
    assert plan.planned_checks(dff, "sample", path) == ("setup", "hold")
    with pytest.raises(PlanError, match="not in the CI sample"):
        plan.planned_checks(cells.cell("bistable__dffr_2"), "sample", path)
    with pytest.raises(PlanError, match="unknown plan"):
        plan.planned_checks(dff, "nightly", path)


@pytest.mark.parametrize("text, message", [
    ("[bistable__dffr_1]\nconstraints = false\n", "needs a golden file"),
    ("[bistable__dff_1]\nconstraints = \"yes\"\n", "constraints = true or false"),
    ("[bistable__dff_1]\nconstraints = true\ncorners = [\"tt_025C_1v80\"]\n", "takes constraints and golden"),
    ("", "lists no cell"),
    ("[bistable__dff_1\n", "is not TOML"),
])
def test_a_garbled_sample_fails(tmp_path, text, message):
    with pytest.raises(PlanError, match=message):
        plan.sample(write(tmp_path, text))


def test_a_missing_sample_or_unknown_cell_fails(tmp_path):
    with pytest.raises(PlanError, match="cannot read"):
        plan.sample(tmp_path / "absent.toml")
    with pytest.raises(CellError, match="unknown cell"):
        plan.sample(write(tmp_path, "[nokit__dff_1]\nconstraints = true\n"))


def test_table_plans_by_kind():
    dff, dffr = cells.cell("bistable__dff_1"), cells.cell("bistable__dffr_1")
    assert [arc.timing_type for arc in plan.delay_arcs(dff)] == ["rising_edge"]
    rising, clear = plan.delay_arcs(dffr)
    assert (clear.related_pin, clear.timing_type, clear.timing_sense) == ("RESET_B", "clear", "positive_unate")
    assert clear.tables() == ["cell_fall", "fall_transition"]
    assert rising.tables() == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    assert [table.side for table in plan.constraint_tables(dffr)] == [(("RESET_B", 1),)] * 2
    assert [table.side for table in plan.constraint_tables(dff)] == [()] * 2
    assert [record["timing_type"] for record in plan.required(dffr, ())] == ["rising_edge", "clear"]
    assert len(plan.required(dffr, ("setup", "hold"))) == 4
