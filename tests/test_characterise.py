import pytest

from bistable import characterise, kit


def entry(slew, value):
    return {"data_slew": slew, "pass_fail": value}


def test_guess_from_no_entry_is_none():
    assert characterise.extrapolate([], "pass_fail", 0.1) is None
    assert characterise.extrapolate([entry(0.01, None)], "pass_fail", 0.1) is None


def test_guess_from_one_entry_is_that_entry():
    assert characterise.extrapolate([entry(0.01, 0.05)], "pass_fail", 0.1) == 0.05


def test_guess_goes_straight_on_from_the_last_two():
    # 0.05 ns at 0.01 and 0.06 ns at 0.05: slope 0.25, so 0.06 + 0.25 * 0.05 = 0.0725 at 0.1
    entries = [entry(0.001, 0.9), entry(0.01, 0.05), entry(0.05, 0.06)]
    assert characterise.extrapolate(entries, "pass_fail", 0.1) == pytest.approx(0.0725)


def test_failed_entries_are_passed_over():
    entries = [entry(0.01, 0.05), entry(0.05, 0.06), entry(0.1, None)]
    assert characterise.extrapolate(entries, "pass_fail", 0.2) == pytest.approx(0.06 + 0.25 * 0.15)


def test_default_grid_adds_one_nanosecond_to_both_axes():
    header = kit.read_header(kit.HEADER_LIBERTY, "sky130_fd_sc_hd__dfxtp_1")
    settings = characterise.default_settings(header)
    assert settings.clock_slews == settings.data_slews
    assert len(settings.clock_slews) == len(header.slew_axis) + 1
    assert 1.0 in settings.clock_slews and list(settings.clock_slews) == sorted(settings.clock_slews)
    assert settings.constraint_load == 0.005


def test_scope_is_complete_only_on_the_planned_grids_and_checks():
    header = kit.read_header(kit.HEADER_LIBERTY, "sky130_fd_sc_hd__dfxtp_1")
    planned = characterise.default_settings(header)
    assert characterise.scope(planned, planned)["complete"]

    reordered = characterise.default_settings(header)
    reordered.checks = ("hold", "setup")
    assert characterise.scope(reordered, planned)["complete"]

    for change in ({"checks": ("setup",)}, {"clock_slews": planned.clock_slews[:-1]},
                   {"data_slews": planned.data_slews[1:]}, {"delay_loads": planned.delay_loads[:3]},
                   {"delay_slews": tuple(slew * 1.001 for slew in planned.delay_slews)}):
        partial = characterise.default_settings(header)
        for name, value in change.items():
            setattr(partial, name, value)
        assert not characterise.scope(partial, planned)["complete"], change


def test_a_kit_cell_is_planned_on_the_kit_points():
    from bistable import cells

    spec = cells.cell("sky130_fd_sc_hd__dfxtp_1")
    header = characterise.header_for(spec)
    settings = characterise.default_settings(header, spec=spec)
    assert settings.clock_slews == settings.data_slews == tuple(kit.CONSTRAINT_SLEWS)


@pytest.mark.parametrize("names, message", [
    (["tt_025C_1v80", "tt_025C_1v80"], "given twice"),
    ([], "no corner"),
    (["tt_025C_1v80", "nokit_corner"], "nokit_corner"),
])
def test_corners_are_checked_before_a_run(names, message):
    with pytest.raises((characterise.ResultsError, kit.UnknownCornerError), match=message):
        characterise.check_corners(names)


def test_corners_of_two_circuits_are_refused(monkeypatch):
    monkeypatch.setitem(kit.CORNERS, "nokit_ss_100C_1v40", kit.Corner("nokit_ss_100C_1v40", "ss", 1.40, 100.0))
    with pytest.raises(characterise.ResultsError, match="separate runs"):
        characterise.check_corners(["tt_025C_1v80", "nokit_ss_100C_1v40"])
    assert len(characterise.check_corners(["tt_025C_1v80", "tt_025C_1v40"])) == 2


def test_found_entry_gives_the_reason_it_has_no_value():
    outcome = {"entries": {0: {0.01: {"pushout": 0.05, "errors": []}, 0.5: {"pushout": None, "errors": ["no bracket"]}},
                           1: {}},
               "failures": {1: "its worker died 2 times"}}
    assert characterise.found_entry(outcome, 0, 0.01) == ({"pushout": 0.05, "errors": []}, "")
    assert characterise.found_entry(outcome, 0, 0.5)[1] == "no bracket"
    assert characterise.found_entry(outcome, 0, 1.5) == (None, "not measured")
    assert characterise.found_entry(outcome, 1, 0.01) == (None, "its worker died 2 times")


# plans keep their results apart
def test_a_sample_run_beside_a_complete_product_result(tmp_path):
    product = characterise.result_path("bistable__dffr_1", "tt_025C_1v80", tmp_path, "product")
    product.parent.mkdir(parents=True)
    product.write_text('{"scope": {"plan": "product", "complete": true}}')
    before = product.read_text()

    with characterise.Claim("bistable__dffr_1", ["tt_025C_1v80"], tmp_path, complete=False, plan_name="sample"):
        sample = characterise.result_path("bistable__dffr_1", "tt_025C_1v80", tmp_path, "sample")
        characterise.save({"cell": "bistable__dffr_1", "corner": "tt_025C_1v80",
                           "scope": {"plan": "sample", "complete": True}}, tmp_path)
    assert sample.exists() and sample != product
    assert product.read_text() == before

    # a partial product run is still refused over the complete one
    with pytest.raises(characterise.ResultsError, match="complete run"):
        characterise.Claim("bistable__dffr_1", ["tt_025C_1v80"], tmp_path, complete=False, plan_name="product")
    with pytest.raises(characterise.ResultsError, match="unknown plan"):
        characterise.result_path("bistable__dffr_1", "tt_025C_1v80", tmp_path, "nightly")


def test_the_sample_plan_of_a_golden_cell_has_no_constraint_checks():
    from bistable import cells

    spec = cells.cell("bistable__dffr_1")
    header = characterise.header_for(spec)
    sample = characterise.default_settings(header, spec=spec, plan_name="sample")
    product = characterise.default_settings(header, spec=spec, plan_name="product")
    assert sample.checks == () and product.checks == ("setup", "hold")
    assert characterise.scope(sample, sample, "sample") == {**characterise.scope(sample, sample), "plan": "sample"}
    assert characterise.scope(sample, sample, "sample")["complete"] is True
    assert characterise.scope(sample, product)["complete"] is False
    tasks = characterise.plan(["tt_025C_1v80"], sample, spec)
    assert [task for task in tasks if task.kind == "constraint"] == []


# the search settings belong to a result's scope
@pytest.mark.parametrize("load, complete", [(0.005, True), (0.05, False), (0.005 * (1 + 1e-9), False),
                                            (0.005 * (1 - 1e-9), False)])
def test_a_run_at_another_load_than_its_plan_is_not_complete(load, complete):
    header = kit.read_header(kit.HEADER_LIBERTY, "sky130_fd_sc_hd__dfxtp_1")
    planned = characterise.default_settings(header)
    scope = characterise.scope(characterise.default_settings(header, load), planned)
    assert scope["complete"] is complete
    assert scope["constraint_load_pf"] == load and scope["degrade_pct"] == planned.degrade_pct == 10.0


@pytest.mark.parametrize("percent", [9.0, 20.0])
def test_a_run_at_another_pushout_percentage_is_not_complete(percent):
    header = kit.read_header(kit.HEADER_LIBERTY, "sky130_fd_sc_hd__dfxtp_1")
    planned = characterise.default_settings(header)
    settings = characterise.default_settings(header)
    settings.degrade_pct = percent
    scope = characterise.scope(settings, planned)
    assert not scope["complete"] and scope["degrade_pct"] == percent


def test_a_run_at_another_load_never_replaces_a_complete_result(tmp_path):
    header = kit.read_header(kit.HEADER_LIBERTY, "sky130_fd_sc_hd__dfxtp_1")
    planned = characterise.default_settings(header)
    product = characterise.result_path("bistable__dff_1", "tt_025C_1v80", tmp_path, "product")
    product.parent.mkdir(parents=True)
    product.write_text('{"scope": {"plan": "product", "complete": true}}')

    complete = characterise.scope(characterise.default_settings(header, 0.05), planned)["complete"]
    with pytest.raises(characterise.ResultsError, match="complete run and this run is partial"):
        characterise.Claim("bistable__dff_1", ["tt_025C_1v80"], tmp_path, complete)
    complete = characterise.scope(characterise.default_settings(header, 0.005), planned)["complete"]
    characterise.Claim("bistable__dff_1", ["tt_025C_1v80"], tmp_path, complete).release()
