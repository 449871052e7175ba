import fcntl
import json
import os
import re
import shutil
import signal
import sqlite3
import subprocess
import sys
import time
from pathlib import Path

import pytest

from bistable import cells, characterise, cli, kit
from bistable.liberty import read_library
from test_writer import three_by_three_result

CELL = "bistable__dff_1"
CORNER = "tt_025C_1v80"
ROOT = Path(__file__).resolve().parents[1]

# setup on two slews of each axis and one delay point, each axis ending where the full one does,
# so the written file has the usual max_transition: 18 entries, eight of them capacitance runs
SMALL = ["--check", "setup", "--grid", "2", "8", "--delay-grid", "6"]


def bistable(*arguments, cwd=None, source=None, check=False):
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    if source is not None:
        environment["PYTHONPATH"] = str(source)
    return subprocess.run([sys.executable, "-m", "bistable.cli", *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=900, check=check)


def one_line(completed):
    lines = completed.stderr.strip().splitlines()
    assert "Traceback" not in completed.stderr, completed.stderr
    assert len(lines) == 1, completed.stderr
    return lines[0]


def rows(path):
    with sqlite3.connect(path) as connection:
        return connection.execute("select count(*) from runs").fetchone()[0]


# refused before any simulation

@pytest.mark.parametrize("arguments, named", [
    (["--corner", CORNER, "--corner", "tt_025C_1v4"], "'tt_025C_1v4'"),
    (["--corner", "nokit_tt"], "'nokit_tt'"),
    (["--corner", CORNER, "--corner", CORNER], "given twice"),
    (["--corner", CORNER, "--grid", "99"], "--grid 99"),
    (["--corner", CORNER, "--grid", "-1"], "--grid -1"),
    (["--corner", CORNER, "--grid", "9"], "--grid 9"),
    (["--corner", CORNER, "--delay-grid", "7"], "--delay-grid 7"),
    (["--corner", CORNER, "--grid", "2", "2"], "one point twice"),
    (["--corner", CORNER, "--kit-points", "--grid", "99"], "--kit-points and --grid 99"),
    (["--corner", CORNER, "--workers", "0"], "--workers 0"),
    (["--corner", CORNER, "--constraint-load", "-0.005"], "--constraint-load"),
])
def test_bad_settings_are_refused_before_any_run(tmp_path, arguments, named):
    cache = tmp_path / "cache.sqlite"
    completed = bistable("--results", str(tmp_path / "results"), "characterise", "--cell", CELL, *arguments,
                         "--cache", str(cache), "--run-folder", str(tmp_path / "run"), cwd=tmp_path)
    assert completed.returncode == 1
    assert named in one_line(completed)
    assert not cache.exists() and not (tmp_path / "run").exists()


def test_an_unknown_cell_is_named():
    completed = bistable("characterise", "--cell", "nokit__dff_1", "--corner", CORNER)
    assert completed.returncode == 1
    line = one_line(completed)
    assert "'nokit__dff_1'" in line and CELL in line


def test_a_file_that_is_no_cache_is_named(tmp_path):
    cache = tmp_path / "notes.sqlite"
    cache.write_text("not a database\n" * 100)
    completed = bistable("--results", str(tmp_path), "characterise", "--cell", CELL, "--corner", CORNER,
                         "--cache", str(cache), "--run-folder", str(tmp_path / "run"))
    assert completed.returncode == 1
    assert str(cache) in one_line(completed)
    assert not (tmp_path / "run").exists()


def test_the_model_library_is_named_with_pdk_root(tmp_path):
    environment = {**os.environ, "PDK_ROOT": str(tmp_path / "nokit")}
    completed = subprocess.run([sys.executable, "-m", "bistable.cli", "characterise", "--cell", CELL, "--corner",
                                CORNER, "--cache", str(tmp_path / "cache.sqlite")], env=environment,
                               capture_output=True, text=True, timeout=120)
    assert completed.returncode == 1
    line = one_line(completed)
    assert "PDK_ROOT" in line and "nokit" in line


def test_a_partial_run_never_replaces_a_complete_result(tmp_path):
    results = tmp_path / "results"
    results.mkdir()
    target = characterise.result_path(CELL, CORNER, results)
    target.parent.mkdir(parents=True)
    target.write_text(json.dumps({"cell": CELL, "corner": CORNER, "scope": {"complete": True}}))
    before = target.read_text()
    completed = bistable("--results", str(results), "characterise", "--cell", CELL, "--corner", CORNER, *SMALL,
                         "--cache", str(tmp_path / "cache.sqlite"), "--run-folder", str(tmp_path / "run"))
    assert completed.returncode == 1
    assert "complete run" in one_line(completed)
    assert target.read_text() == before
    assert not (tmp_path / "run").exists()


def test_a_second_run_on_the_same_results_stops(tmp_path):
    results = tmp_path / "results"
    results.mkdir()
    target = characterise.result_path(CELL, CORNER, results)
    target.parent.mkdir(parents=True)
    with open(target.with_name(target.name + ".lock"), "w") as held:
        fcntl.flock(held, fcntl.LOCK_EX | fcntl.LOCK_NB)
        completed = bistable("--results", str(results), "characterise", "--cell", CELL, "--corner", CORNER, *SMALL,
                             "--cache", str(tmp_path / "cache.sqlite"), "--run-folder", str(tmp_path / "run"))
    assert completed.returncode == 1
    assert "another run is writing" in one_line(completed)
    assert not target.exists()


def test_the_lock_is_released_after_a_refusal(tmp_path):
    with characterise.Claim(CELL, [CORNER], tmp_path, complete=True):
        with pytest.raises(characterise.ResultsError):
            characterise.Claim(CELL, [CORNER], tmp_path, complete=True)
    with characterise.Claim(CELL, [CORNER], tmp_path, complete=False):
        pass


def test_debug_prints_the_traceback():
    completed = bistable("--debug", "characterise", "--cell", "nokit__dff_1", "--corner", CORNER)
    assert completed.returncode == 1
    assert "Traceback" in completed.stderr and "CellError" in completed.stderr


def test_every_option_has_help():
    parser = cli.parser()
    commands = next(action for action in parser._actions if action.dest == "command")
    for name, command in [("bistable", parser), *commands.choices.items()]:
        for action in command._actions:
            if action.dest not in ("help", "command"):
                assert action.help, f"{name} {action.option_strings or action.dest} has no help"


# ngspice's reason, through a copy of the project with a device below the smallest model bin

def test_a_netlist_ngspice_cannot_load_is_named_with_its_reason(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    shutil.copytree(ROOT / "cells", copy / "cells")
    netlist = copy / "cells" / f"{CELL}.spice"
    text = netlist.read_text()
    netlist.write_text(text.replace("Xclock_inv_n clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42",
                                    "Xclock_inv_n clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.36", 1))
    assert netlist.read_text() != text

    completed = bistable("--results", str(tmp_path / "results"), "characterise", "--cell", CELL, "--corner", CORNER,
                         *SMALL, "--workers", "1", "--quiet", "--cache", str(tmp_path / "cache.sqlite"),
                         "--run-folder", str(tmp_path / "run"), source=copy / "src")
    assert completed.returncode == 1
    line = one_line(completed)
    assert "could not find a valid modelname" in line
    assert "xclock_inv_n" in line and "w= 0.36" in line
    assert str(netlist) in line


# Ctrl-C, a rerun and the library of a partial run

def interrupt_after(command, entries, environment):
    """Start the command in its own process group and send the group SIGINT once `entries` are done."""
    # A runner started in the background hands its children SIGINT ignored, so the child
    # takes the default action back before it starts Python.
    process = subprocess.Popen(command, stderr=subprocess.PIPE, stdout=subprocess.PIPE, env=environment,
                               start_new_session=True,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    seen = b""
    while True:
        chunk = os.read(process.stderr.fileno(), 4096)
        if not chunk:
            break
        seen += chunk
        done = [int(count) for count in re.findall(rb"\| *(\d+)/\d+ \[", seen)]
        if done and max(done) >= entries:
            os.killpg(process.pid, signal.SIGINT)
            break
    output, error = process.communicate(timeout=300)
    return process, (seen + error).decode(errors="replace")


# The parent's multiprocessing resource tracker shares the group and holds the output
# pipes the test waits on. It closes them as it exits, a moment before it is gone from
# /proc, so the group is looked at again a number of times before anything counts as left.
MEMBER_POLLS = 20
POLL_PAUSE = 0.05


def running_members(group):
    """Processes of the group that still run, with their command lines; an exited one that nobody has reaped yet
    does not count."""
    found = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
            command = (stat.parent / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace")
        except OSError:
            continue
        state, process_group = fields[0], int(fields[2])
        if process_group == group and state not in ("Z", "X"):
            found.append(f"{stat.parent.name} {command.strip()[:200]}")
    return found


def members_after_exit(group):
    """Members still running after the group has had MEMBER_POLLS looks to finish exiting."""
    for _ in range(MEMBER_POLLS):
        found = running_members(group)
        if not found:
            return found
        time.sleep(POLL_PAUSE)
    return found


@pytest.fixture(scope="module")
def small_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cli")
    cache = folder / "cache.sqlite"
    command = [sys.executable, "-m", "bistable.cli", "--results", str(folder / "results"), "characterise",
               "--cell", CELL, "--corner", CORNER, *SMALL, "--workers", "2", "--cache", str(cache),
               "--run-folder", str(folder / "run")]
    process, stderr = interrupt_after(command, 3, {**os.environ, "OMP_NUM_THREADS": "1"})
    left = members_after_exit(process.pid)
    kept = rows(cache)
    rerun = subprocess.run([*command, "--quiet"], capture_output=True, text=True, timeout=900,
                           env={**os.environ, "OMP_NUM_THREADS": "1"})
    return {"folder": folder, "interrupted": process, "stderr": stderr, "left": left,
            "kept": kept, "rerun": rerun, "cache": cache}


def test_ctrl_c_stops_with_one_line(small_run):
    assert small_run["interrupted"].returncode == 130
    assert "Traceback" not in small_run["stderr"]
    last = small_run["stderr"].replace("\r", "\n").strip().splitlines()[-1]
    assert re.match(r"bistable: interrupted after \d+ of 18 entries; their runs are in ", last), last


def test_ctrl_c_leaves_no_worker(small_run):
    assert small_run["left"] == []


def test_ctrl_c_keeps_finished_entries_and_a_rerun_uses_them(small_run):
    assert small_run["kept"] > 0
    rerun = small_run["rerun"]
    assert rerun.returncode == 0, rerun.stderr
    match = re.search(r"(\d+) runs simulated, (\d+) cached", rerun.stdout)
    assert match, rerun.stdout
    assert int(match.group(2)) >= small_run["kept"]
    assert "(partial)" in rerun.stdout


def test_the_library_refuses_a_partial_result(small_run, tmp_path):
    results = str(small_run["folder"] / "results")
    output = tmp_path / "small.lib"
    completed = bistable("--results", results, "liberty", "--cell", CELL, "--corner", CORNER, "--output", str(output),
                         "--staging")
    assert completed.returncode == 1
    assert CELL in one_line(completed) and "partial" in one_line(completed)
    assert not output.exists()

    completed = bistable("--results", results, "liberty", "--cell", CELL, "--corner", CORNER, "--output",
                         str(output), "--partial", "--staging")
    assert completed.returncode == 0, completed.stderr
    assert "partial" in output.read_text()


def test_a_library_without_its_direct_searches_is_refused(small_run, tmp_path):
    output = tmp_path / "gated.lib"
    completed = bistable("--results", str(small_run["folder"] / "results"), "liberty", "--cell", CELL, "--corner",
                         CORNER, "--output", str(output), "--partial")
    assert completed.returncode == 1
    assert "offgrid" in one_line(completed)
    assert not output.exists()


def test_a_failed_report_leaves_the_old_file(tmp_path):
    output = tmp_path / "results.rst"
    output.write_text("the last good report\n")
    completed = bistable("--results", str(tmp_path / "empty"), "report", "--cell", CELL, "--corner", CORNER,
                         "--format", "rst", "--output", str(output))
    assert completed.returncode == 1
    assert "is missing" in one_line(completed)
    assert output.read_text() == "the last good report\n"


def test_report_accepts_what_characterise_wrote(small_run, tmp_path):
    output = tmp_path / "small.txt"
    completed = bistable("--results", str(small_run["folder"] / "results"), "report", "--cell", CELL, "--corner",
                         CORNER, "--output", str(output))
    assert completed.returncode == 0, completed.stderr
    assert "setup_rising D rise data, pushout" in output.read_text()
    assert cells.cell(CELL).name in output.read_text()


# a liberty write that fails leaves the old library: a 3 by 3 partial result without direct
# searches, so --leave-out takes all four constraint tables out

LEFT_OUT = [f"brief:library:{CELL}/{CORNER}/D/{timing_type}/{kind}"
            for timing_type in ("setup_rising", "hold_rising") for kind in ("rise_constraint", "fall_constraint")]


@pytest.fixture(params=["--output", "default path"])
def old_library(request, tmp_path, monkeypatch):
    header = kit.read_header(kit.HEADER_LIBERTY, cells.cell(CELL).counterpart)
    characterise.save(three_by_three_result(header, CORNER), tmp_path / "results")
    monkeypatch.chdir(tmp_path)
    if request.param == "--output":
        library = named = tmp_path / "X.lib"
        options = ["--output", str(library)]
    else:
        named = Path("build") / "lib" / f"bistable__{CORNER}.lib"
        library = tmp_path / named
        library.parent.mkdir(parents=True)
        options = []
    shutil.copyfile(ROOT / "liberty" / f"bistable__{CORNER}.lib", library)
    command = ["--results", str(tmp_path / "results"), "liberty", "--cell", CELL, "--corner", CORNER, "--partial",
               "--leave-out", *options]
    return library, named, command


def test_a_failed_liberty_write_leaves_the_old_library(old_library, capsys):
    library, named, command = old_library
    before = library.read_bytes()
    code = cli.main(command)
    captured = capsys.readouterr()
    assert code == 1
    assert library.read_bytes() == before
    assert not library.with_name(library.name + ".partial").exists()
    assert "wrote" not in captured.out
    assert [line for line in captured.out.splitlines() if line.startswith("not on")] == [
        f"not on the pending list: {key}" for key in LEFT_OUT]
    assert captured.err == (f"bistable: {named} not written: 4 of the 4 items left out are not on a pending list, "
                            "and none was given with --pending\n")


def test_a_pending_list_one_row_short_leaves_the_old_library(old_library, tmp_path, capsys):
    library, named, command = old_library
    before = library.read_bytes()
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{key}  no direct searches yet\n" for key in LEFT_OUT[:3]))
    code = cli.main([*command, "--pending", str(pending)])
    captured = capsys.readouterr()
    assert code == 1
    assert library.read_bytes() == before
    assert captured.out.splitlines()[-1] == f"not on {pending}: {LEFT_OUT[3]}"
    assert captured.err == f"bistable: {named} not written: 1 of the 4 items left out are not on {pending}\n"


def test_a_liberty_write_that_passes_replaces_the_library(old_library, tmp_path, capsys):
    library, named, command = old_library
    before = library.read_bytes()
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{key}  no direct searches yet\n" for key in LEFT_OUT))
    code = cli.main([*command, "--pending", str(pending)])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    assert library.read_bytes() != before
    assert captured.out.splitlines()[-1] == f"wrote {named}"
    assert not library.with_name(library.name + ".partial").exists()

    text = library.read_text()
    assert [cell.arguments[0] for cell in read_library(library).all("cell")] == [CELL]
    assert "every table of every cell" not in text and "no table left out" not in text
    assert "/* product library written with --partial and --leave-out, which may leave tables or cells out: " in text
    assert "/* left out: 4 tables of 1 written cell, named in the cell comments */" in text
