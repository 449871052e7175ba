import os
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from bistable import cells, kit
from bistable.characterise import Settings
from bistable.measure.bench import Bench
from bistable.stress import check, netlist, rule
from bistable.stress.netlist import StressError

ROOT = Path(__file__).resolve().parents[1]
DRAW = ROOT / "tests" / "cases" / "stress" / "draw.py"
KIT_CELL = "sky130_fd_sc_hd__dfxtp_1"
LENGTH = 0.15


def effective(slices):
    """BSIM4's width-weighted distance, written out apart from the reader."""
    width = sum(share for share, _ in slices)
    return 1.0 / (sum(share / (distance + LENGTH / 2) for share, distance in slices) / width) - LENGTH / 2


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    path = tmp_path_factory.mktemp("stress") / "hand.gds"
    subprocess.run([netlist.interpreter(), str(DRAW), str(path)], check=True)
    return path


def one_device(gds, cell):
    found = netlist.read_layout(cell, gds=gds)["devices"]
    assert len(found) == 1
    return found[0]


# layout reader, hand-drawn cases

def test_rectangle_gives_the_distances_to_its_ends(hand):
    device = one_device(hand, "rect")
    assert (device["w"], device["l"]) == (0.5, 0.15)
    assert device["sa"] == pytest.approx(0.6 - 0.0)
    assert device["sb"] == pytest.approx(2.0 - 0.75)


def test_gate_across_a_horizontal_strip(hand):
    device = one_device(hand, "turned")
    assert (device["sa"], device["sb"]) == (pytest.approx(0.6), pytest.approx(1.25))


def test_stepped_edge_gives_the_width_average(hand):
    device = one_device(hand, "ell")
    assert device["sa"] == pytest.approx(effective([(0.3, 0.8), (0.2, 0.4)]), abs=1e-4)
    assert device["sa"] == pytest.approx(0.5795, abs=1e-4)
    # neither the near nor the far edge alone
    assert 0.4 < device["sa"] < 0.8
    assert device["sb"] == pytest.approx(1.05)


def test_diffusion_that_stops_at_the_gate_counts_as_zero(hand):
    device = one_device(hand, "narrow")
    assert (device["w"], device["l"]) == (0.64, 0.15)
    assert device["sa"] == pytest.approx(effective([(0.42, 0.5), (0.22, 0.0)]), abs=1e-4)
    assert device["sa"] == pytest.approx(0.0997, abs=1e-4)
    assert device["sb"] == pytest.approx(1.35)


def test_shared_strip_gives_each_gate_its_own_distances(hand):
    found = sorted(netlist.read_layout("shared", gds=hand)["devices"], key=lambda device: device["x"])
    assert [(device["sa"], device["sb"]) for device in found] == [
        (pytest.approx(0.5), pytest.approx(2.5 - 0.65)), (pytest.approx(1.5), pytest.approx(2.5 - 1.65))]
    # the two share the node between them
    assert found[0]["side_nets"][1] == found[1]["side_nets"][0]


@pytest.mark.parametrize("cell, message", [
    ("absent", "cell absent is not in"),
    ("bare", r"has no poly \(66/20\) shapes"),
])
def test_missing_cell_or_layer_fails_with_one_line(hand, cell, message):
    with pytest.raises(StressError, match=message) as caught:
        netlist.read_layout(cell, gds=hand)
    assert "\n" not in str(caught.value)


def test_unreadable_file_fails_with_one_line(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(StressError, match="cannot be read") as caught:
        netlist.read_layout("rect", gds=garbled)
    assert "\n" not in str(caught.value)


def test_missing_interpreter_is_named(monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(StressError, match="PYTHON_EXE is not set"):
        netlist.interpreter()
    monkeypatch.setenv("PYTHON_EXE", "/nonexistent/python")
    with pytest.raises(StressError, match="does not exist"):
        netlist.interpreter()


# layout reader on the kit's dfxtp_1

@pytest.fixture(scope="module")
def kit_devices():
    return netlist.read_layout(KIT_CELL)["devices"]


def at(found, kind, x, y):
    matches = [device for device in found if device["type"] == kind
               and abs(device["x"] - x) < 1e-3 and abs(device["y"] - y) < 1e-3]
    assert len(matches) == 1
    return matches[0]


def test_clock_input_nmos_against_its_coordinates(kit_devices):
    # diffusion from x 0.135 to 1.225 um, gate poly from 0.395 to 0.545, over y 0.235 to 0.655
    device = at(kit_devices, "nmos", 0.47, 0.445)
    assert device["w"] == pytest.approx(0.655 - 0.235)
    assert device["sa"] == pytest.approx(0.395 - 0.135)
    assert device["sb"] == pytest.approx(1.225 - 0.545)


def test_stepped_nmos_takes_the_width_weighted_distance(kit_devices):
    # the W = 0.64 NMOS: its left diffusion edge is 0.25 um away over 0.22 um of the
    # width, 0.845 over 0.06 and 2.405 over 0.36
    device = at(kit_devices, "nmos", 3.975, 0.555)
    assert device["w"] == pytest.approx(0.64)
    assert sorted((share, left) for share, left, _ in device["slices"]) == [
        (pytest.approx(0.06), pytest.approx(0.845)), (pytest.approx(0.22), pytest.approx(0.25)),
        (pytest.approx(0.36), pytest.approx(2.405))]
    assert device["sa"] == pytest.approx(effective([(0.22, 0.25), (0.06, 0.845), (0.36, 2.405)]), abs=1e-4)
    assert device["sa"] == pytest.approx(0.65, abs=0.005)


def test_extracted_netlist_devices_are_paired_with_the_layout(tmp_path):
    subprocess.run(["signoff", "extract", "signoff/reference.toml", KIT_CELL, "--to", str(tmp_path / "extracted"),
                    "--out", str(tmp_path / "log")], cwd=ROOT, check=True, capture_output=True)
    extracted = tmp_path / "extracted" / f"{KIT_CELL}.spice"
    found = {device["name"]: device for device in netlist.read_layout(KIT_CELL, extracted)["devices"]}
    lines = {device.name: device for device in netlist.devices(extracted.read_text())}
    assert set(found) == set(lines)
    clock_inverter = [name for name, device in lines.items() if device.gate == "CLK" and device.kind == "nmos"]
    assert len(clock_inverter) == 1
    device = found[clock_inverter[0]]
    assert (device["sa"], device["sb"]) == (pytest.approx(0.26), pytest.approx(0.68))
    assert sorted(device["side_nets"]) == sorted([lines[clock_inverter[0]].drain, lines[clock_inverter[0]].source])


# netlist lines

DEVICE = "Xn out in VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"


@pytest.mark.parametrize("line", [
    DEVICE + " sa=0.26 sb=0.68",
    DEVICE + " nf=2 sa=0.26 sb=0.68 sd=0.27",
])
def test_stress_parameters_that_pass(line):
    netlist.check(line + "\n")


@pytest.mark.parametrize("line, message", [
    (DEVICE + " nf=2 sa=0.26 sb=0.68", "nf=2 but no sd"),
    (DEVICE + " sa=0 sb=0.68", "sa=0, not above zero"),
    (DEVICE + " sa=0.26 sb=-0.01", "sb=-0.01, not above zero"),
    (DEVICE + " sb=0.68", "has no sa"),
    (DEVICE + " sa=0.26 sb=wide", "not a number"),
    ("Xbroken out in VGND sky130_fd_pr__nfet_01v8 w=0.42", "unparsed device line"),
    ("* no devices\n", "no transistors"),
])
def test_stress_parameters_that_fail(line, message):
    with pytest.raises(StressError, match=message):
        netlist.check(line + "\n")


@pytest.mark.parametrize("path", sorted((ROOT / "cells").glob("*.spice")), ids=lambda path: path.stem)
def test_own_netlists_carry_stress(path):
    netlist.check(path.read_text())


def test_annotation_changes_nothing_else():
    text = f"* cell\n.subckt c in out\n{DEVICE} ad=0.1\nXp out in VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15\n.ends\n"
    annotated = netlist.annotate(text, {"Xn": (0.26, 0.68), "Xp": (1.2, 0.5)})
    assert netlist.strip(annotated) == text
    assert f"{DEVICE} ad=0.1 sa=0.26 sb=0.68\n" in annotated
    with pytest.raises(StressError, match="already carries"):
        netlist.annotate(annotated, {"Xn": (0.26, 0.68), "Xp": (1.2, 0.5)})
    with pytest.raises(StressError, match="no sa and sb for device Xp"):
        netlist.annotate(text, {"Xn": (0.26, 0.68)})
    with pytest.raises(StressError, match="not in the netlist: Xq"):
        netlist.annotate(text, {"Xn": (0.26, 0.68), "Xp": (1.2, 0.5), "Xq": (1.0, 1.0)})


def test_netlist_without_stress_misses_the_cache(tmp_path):
    spec = cells.cell("bistable__dff_1")
    header = kit.read_header(kit.HEADER_LIBERTY, spec.counterpart)
    copy = tmp_path / "copy.spice"
    copy.write_text(spec.netlist.read_text())
    copied = replace(spec, netlist=copy)
    engine = {"version": "ngspice-45", "options": []}
    with_stress = Bench(copied, kit.corner("tt_025C_1v80"), header, settings=Settings().key(), engine=engine)
    copy.write_text(netlist.strip(spec.netlist.read_text()))
    without = Bench(copied, kit.corner("tt_025C_1v80"), header, settings=Settings().key(), engine=engine)
    assert without.key_prefix() != with_stress.key_prefix()


# the rule

STACK = """.subckt cell A B Y VGND VNB VPB VPWR
Xin_n a A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtop_n Y B mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xbottom_n mid a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpass_n a B Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xin_p a A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
.ends
"""


def test_node_kinds_follow_the_netlist():
    found = {device.name: device for device in netlist.devices(STACK)}
    kinds = rule.node_kinds(found.values())
    assert kinds[("nmos", "mid")] == "pair"
    assert kinds[("nmos", "VGND")] == "rail"
    assert kinds[("nmos", "a")] == "pair"
    assert kinds[("nmos", "Y")] == "pair"
    assert kinds[("pmos", "a")] == "end"
    assert rule.side_class(found["Xbottom_n"], "VGND", kinds) == ("rail", "pair")
    # a data input's rail is drawn at the cell's edge
    assert rule.side_class(found["Xin_n"], "VGND", kinds, inputs=("A",)) == ("edge", "pair")
    # a rail that one device alone touches ends its strip like any other node
    assert kinds[("pmos", "VPWR")] == "end"
    assert rule.side_class(found["Xin_p"], "VPWR", kinds, inputs=("A",)) == ("end", "end")


def test_derived_distance_is_the_mean_inverse():
    entries = [{"name": name, "sa": sa, "sb": sb, "side_nets": nets} for name, sa, sb, nets in [
        ("Xin_n", 0.3, 1.0, ["VGND", "a"]), ("Xtop_n", 2.0, 0.5, ["Y", "mid"]),
        ("Xbottom_n", 1.0, 0.3, ["mid", "VGND"]), ("Xpass_n", 1.0, 2.0, ["a", "Y"]),
        ("Xin_p", 0.26, 0.68, ["a", "VPWR"])]]
    table = rule.derive([(STACK, (), entries)] * 3)
    # pair sides beside a pair: 2.0 and 0.5 (Xtop_n), 1.0 and 2.0 (Xpass_n), each three times
    expected = 1.0 / ((1 / 2.075 + 1 / 0.575 + 1 / 1.075 + 1 / 2.075) / 4) - 0.075
    assert table["nmos"]["pair.pair"]["distance"] == pytest.approx(expected, abs=1e-4)
    assert table["nmos"]["pair.pair"]["sides"] == 12
    # a class seen fewer than three times takes its own node kind's mean
    assert table["pmos"]["end.end"]["from"] == "class"
    assert table["nmos"]["rail.end"]["from"] == "node kind"


def test_derive_refuses_a_device_without_layout():
    with pytest.raises(StressError, match="no layout values for device Xin_n"):
        rule.derive([(STACK, (), [])])


def test_rule_values_by_class(tmp_path):
    path = tmp_path / "rule.toml"
    classes = {f"{own}.{other}": 0.1 * (index + 1) for index, (own, other) in
               enumerate((own, other) for own in rule.NODE_KINDS for other in rule.NODE_KINDS)}
    lines = ["[nmos]"] + [f'"{name}" = {{ distance = {value:.4f} }}' for name, value in classes.items()]
    lines += ["[pmos]"] + [f'"{name}" = {{ distance = {value:.4f} }}' for name, value in classes.items()]
    path.write_text("\n".join(lines) + "\n")
    table = rule.load(path)
    found = rule.values(STACK, table, ("A",))
    assert found["Xbottom_n"] == (pytest.approx(classes["pair.rail"]), pytest.approx(classes["rail.pair"]))
    assert found["Xin_n"] == (pytest.approx(classes["pair.edge"]), pytest.approx(classes["edge.pair"]))


@pytest.mark.parametrize("text, message", [
    ("[nmos]\n", "has no nmos classes"),
    ('[nmos]\n"end.end" = { distance = 0 }\n[pmos]\n"end.end" = { distance = 0.3 }\n', "a distance of 0.0"),
    ('[nmos]\n"end.end" = { sides = 3 }\n[pmos]\n"end.end" = { distance = 0.3 }\n', "no distance for nmos end.end"),
    ("[nmos\n", "does not parse"),
])
def test_garbled_rule_fails(tmp_path, text, message):
    path = tmp_path / "rule.toml"
    path.write_text(text)
    with pytest.raises(StressError, match=message):
        rule.load(path)


def test_missing_rule_fails(tmp_path):
    with pytest.raises(StressError, match="is missing"):
        rule.load(tmp_path / "absent.toml")


def test_rule_without_a_class_fails(tmp_path):
    path = tmp_path / "rule.toml"
    path.write_text('[nmos]\n"end.end" = { distance = 0.3 }\n[pmos]\n"end.end" = { distance = 0.3 }\n')
    with pytest.raises(StressError, match="has no nmos class"):
        rule.values(STACK, rule.load(path), ())


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_own_netlists_carry_the_rule(name):
    spec = cells.cell(name)
    text = spec.netlist.read_text()
    bare = netlist.strip(text)
    assert netlist.annotate(bare, rule.values(bare, rule.load(), spec.data_inputs())) == text


# the rule's check

def result(delay_ps, setup_ps, cell="kit"):
    return {"cell": cell,
            "delays": [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "index_1": [0.01, 1.5],
                        "index_2": [0.0005, 0.16], "cell_rise": [[value / 1000 for value in row] for row in delay_ps]}],
            "constraints": [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "criterion": "pushout",
                             "index_1": [0.01, 1.5], "index_2": [0.01, 1.5],
                             "rise_constraint": [[value / 1000 for value in row] for row in setup_ps]}]}


DELAYS = [[300.0, 400.0], [500.0, 600.0]]
SETUPS = [[60.0, 200.0], [-40.0, 100.0]]


def test_bounds_by_hand():
    assert check.bound_ps("delay", 300.0) == pytest.approx(15.0)
    assert check.bound_ps("delay", 20.0) == pytest.approx(2.0)
    assert check.bound_ps("constraint", 60.0, 10.0, 10.0) == pytest.approx(6.0)
    assert check.bound_ps("constraint", 10.0, 10.0, 10.0) == pytest.approx(2.2)
    assert check.bound_ps("constraint", 100.0, 10.0, 1500.0) == pytest.approx(17.1)
    assert check.bound_ps("constraint", -40.0, 1500.0, 10.0) == pytest.approx(17.1)
    assert check.bound_ps("constraint", -400.0, 1500.0, 1500.0) == pytest.approx(40.0)


# bounds of the setup entries 6, 20, 17.1 and 32 ps, of the first delay 15 ps
@pytest.mark.parametrize("delay_shift, setup_shift, misses", [
    (14.9, 0.0, 0), (15.1, 0.0, 1),
    (0.0, 5.99, 0), (0.0, 6.01, 1),
    (0.0, -6.01, 1),
])
def test_check_just_inside_and_just_past(delay_shift, setup_shift, misses):
    layout = result(DELAYS, SETUPS)
    delays = [[DELAYS[0][0] + delay_shift, DELAYS[0][1]], DELAYS[1]]
    setups = [[SETUPS[0][0] + setup_shift, SETUPS[0][1]], SETUPS[1]]
    rows = check.compare(layout, result(delays, setups))
    _, failed = check.report({"kit": rows})
    assert len(failed) == misses


def test_slew_terms_at_the_last_entry():
    layout = result(DELAYS, SETUPS)
    # 100 ps at 1.5 ns on both axes: 2 ps + 15 ps + 15 ps
    inside = check.compare(layout, result(DELAYS, [SETUPS[0], [SETUPS[1][0], 131.9]]))
    past = check.compare(layout, result(DELAYS, [SETUPS[0], [SETUPS[1][0], 132.1]]))
    assert check.report({"kit": inside})[1] == []
    assert len(check.report({"kit": past})[1]) == 1


@pytest.mark.parametrize("shifts, column", [((1.0, 10.0), 1), ((3.0, 1.0), 0)])
def test_worst_entry_in_either_order(shifts, column):
    # bounds 6 ps at the first entry and 20 ps at the second, so 1 and 10 ps use 0.17 and 0.5 of them
    layout = result(DELAYS, SETUPS)
    setups = [[SETUPS[0][0] + shifts[0], SETUPS[0][1] + shifts[1]], SETUPS[1]]
    rows = check.compare(layout, result(DELAYS, setups))
    worst = check.worst([row for row in rows if "constraint" in row[0]])
    assert worst[1] == ("0.01", ("0.01", "1.5")[column])


def test_check_refuses_a_missing_or_unequal_table():
    layout = result(DELAYS, SETUPS)
    missing = result(DELAYS, SETUPS)
    del missing["constraints"][0]["rise_constraint"]
    with pytest.raises(check.CheckError, match="rise_constraint is in one run only"):
        check.compare(layout, missing)
    moved = result(DELAYS, SETUPS)
    moved["constraints"][0]["index_2"] = [0.01, 1.0]
    with pytest.raises(check.CheckError, match="index_2 differs"):
        check.compare(layout, moved)
    empty = result(DELAYS, SETUPS)
    empty["constraints"][0]["rise_constraint"][0][0] = None
    with pytest.raises(check.CheckError, match="has no value"):
        check.compare(layout, empty)
    fewer = result(DELAYS, SETUPS)
    fewer["delays"] = []
    with pytest.raises(check.CheckError, match="1 delay groups from the layout, 0 from the rule"):
        check.compare(layout, fewer)
    failed = result(DELAYS, SETUPS)
    failed["constraints"][0]["rise_constraint"] = None
    with pytest.raises(check.CheckError, match="D setup_rising pushout rise_constraint failed in the rule run"):
        check.compare(layout, failed)


def test_a_glitch_rule_table_is_named_by_its_criterion():
    layout, ruled = result(DELAYS, SETUPS), result(DELAYS, SETUPS)
    for found in (layout, ruled):
        found["constraints"][0]["rise_constraint_criterion"] = "glitch"
    labels = {row[0] for row in check.compare(layout, ruled)}
    assert "D setup_rising glitch rise_constraint" in labels


def test_check_refuses_a_cell_without_layout():
    with pytest.raises(check.CheckError, match="has no layout"):
        check.run(["bistable__dff_1"], cache=None, table={})


def test_interpreter_has_klayout():
    run = subprocess.run([netlist.interpreter(), "-c", "import klayout.db"], capture_output=True,
                         env=dict(os.environ))
    assert run.returncode == 0


def test_committed_rule_is_what_the_kit_layouts_give(tmp_path):
    folder = tmp_path / "extracted"
    names = sorted(cells.STRESS_RULE_CELLS)
    subprocess.run(["signoff", "extract", "signoff/reference.toml", *names, "--to", str(folder),
                    "--out", str(tmp_path / "log")], cwd=ROOT, check=True, capture_output=True)
    samples = list(check.layout_samples(folder).values())
    assert rule.render(rule.derive(samples), names) == rule.RULE_FILE.read_text()


# the command

def test_own_netlists_pass_the_command_check(capsys):
    from bistable import cli
    assert cli.main(["stress", "own", "--check"]) == 0


def test_a_netlist_off_the_rule_fails_the_command_check(tmp_path, monkeypatch, capsys):
    from bistable import cli
    spec = cells.cell("bistable__dff_1")
    copy = tmp_path / "bistable__dff_1.spice"
    copy.write_text(spec.netlist.read_text().replace("sa=0.2616", "sa=0.29", 1))
    monkeypatch.setitem(cells.CELLS, "bistable__dff_1", replace(spec, netlist=copy))
    before = copy.read_text()
    assert cli.main(["stress", "own", "--check", "--cell", "bistable__dff_1"]) == 1
    assert capsys.readouterr().err.strip() == ("bistable: sa and sb of bistable__dff_1 differ from the rule's; "
                                               "bistable stress own writes them")
    assert copy.read_text() == before


def test_annotate_refuses_our_own_cell(capsys):
    from bistable import cli
    assert cli.main(["stress", "annotate", "--cell", "bistable__dff_1"]) == 1
    assert capsys.readouterr().err.count("\n") == 1


# misses on the pending list

def test_listed_misses_split_by_the_pending_list():
    layout = result(DELAYS, SETUPS)
    passing = check.compare(layout, result(DELAYS, SETUPS))
    missing = check.compare(layout, result([[DELAYS[0][0] + 15.1, DELAYS[0][1]], DELAYS[1]], SETUPS))
    compared = {"kit_a": missing, "kit_b": passing, "kit_c": missing}
    rows = [(check.pending_key("kit_a", "tt_025C_1v40"), "misses"), (check.pending_key("kit_b", "tt_025C_1v40"), "x")]
    listed, unlisted, stale = check.listed_misses(compared, "tt_025C_1v40", rows)
    assert listed == ["kit_a"]
    assert unlisted == ["kit_c"]
    assert stale == ["stress:check:kit_b/tt_025C_1v40"]
    # a row of the other corner lists nothing
    assert check.listed_misses(compared, "tt_025C_1v80", rows) == ([], ["kit_a", "kit_c"], [])


@pytest.mark.parametrize("rows, code, last", [
    ("stress:check:kit_a/tt_025C_1v40  misses\n", 0, "every entry within its bound, or a listed miss"),
    ("", 1, "bistable: the stress rule misses the layout at 1 entries, first: kit_a Q rising_edge cell_rise"),
    ("stress:check:kit_a/tt_025C_1v40  misses\nstress:check:kit_b/tt_025C_1v40  misses\n", 1,
     "bistable: stress:check:kit_b/tt_025C_1v40 stands on"),
])
def test_the_command_takes_listed_misses_from_the_pending_list(rows, code, last, tmp_path, monkeypatch, capsys):
    from bistable import cli
    layout = result(DELAYS, SETUPS)
    compared = {"kit_a": check.compare(layout, result([[DELAYS[0][0] + 15.1, DELAYS[0][1]], DELAYS[1]], SETUPS)),
                "kit_b": check.compare(layout, result(DELAYS, SETUPS))}
    monkeypatch.setattr(check, "run", lambda *arguments, **options: compared)
    pending_file = tmp_path / "pending"
    pending_file.write_text(rows)
    assert cli.main(["stress", "check", "--corner", "tt_025C_1v40", "--pending", str(pending_file)]) == code
    captured = capsys.readouterr()
    output = (captured.err if code else captured.out).strip().splitlines()
    assert output[-1].startswith(last)


def test_a_held_out_rule_never_sees_its_own_layout(tmp_path):
    folder = tmp_path / "extracted"
    names = sorted(cells.STRESS_RULE_CELLS)
    subprocess.run(["signoff", "extract", "signoff/reference.toml", *names, "--to", str(folder),
                    "--out", str(tmp_path / "log")], cwd=ROOT, check=True, capture_output=True)
    tables = check.held_out_tables(names, folder)
    scan = "sky130_fd_sc_hd__sdfxtp_1"
    others = [(path.read_text(), cells.cell(path.stem).data_inputs(),
               netlist.read_layout(path.stem, path)["devices"]) for path in sorted(folder.glob("*.spice"))
              if path.stem != scan]
    derived = rule.derive(others)
    assert tables[scan] == {kind: {key: entry["distance"] for key, entry in classes.items()}
                            for kind, classes in derived.items()}
    # only the scan cell has NMOS sides between a multi node and a pair node
    assert "multi.pair" not in tables[scan]["nmos"]
    assert "multi.pair" in rule.load()["nmos"]
