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
