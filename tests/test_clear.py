import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context

import pytest

import spice_worker
from bistable import cells, characterise, kit, plan
from bistable.plan import SideStateError

CELL = "bistable__dffr_1"
VDD = 1.8
SLEW = 0.1224745
LOAD = 0.0093508
JOB_SECONDS = 240

# plain deck timing, ns: a priming clock pulse with D = 1, then RESET_B falls
RAMP = SLEW / 0.6
RESET_MIDDLE = 3.0
END = 6.0


@pytest.fixture(scope="module")
def bench_clear(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clear")
    with ProcessPoolExecutor(max_workers=1, mp_context=get_context("spawn")) as pool:
        job = pool.submit(spice_worker.session_job, str(folder / "bench"), [("clear", SLEW, LOAD, VDD)], CELL)
        (found,) = job.result(timeout=JOB_SECONDS)
    return found


def plain_deck():
    clock = [(0.0, 0.0), (0.3, 0.0), (0.31, VDD), (1.0, VDD), (1.01, 0.0)]
    reset = [(0.0, VDD), (RESET_MIDDLE - RAMP / 2, VDD), (RESET_MIDDLE + RAMP / 2, 0.0)]

    def pwl(points):
        return "PWL(" + " ".join(f"{time:.6f}n {level}" for time, level in points) + ")"

    return "\n".join([
        "* clear arc without the bench",
        f'.lib "{kit.MODEL_LIBRARY}" tt',
        f'.include "{cells.cell(CELL).netlist}"',
        ".temp 25",
        f"Vpwr vpwr 0 {VDD}",
        f"Vclk clk 0 {pwl(clock)}",
        f"Vd d 0 {VDD}",
        f"Vreset reset_b 0 {pwl(reset)}",
        "Xdut clk d reset_b 0 0 vpwr vpwr q bistable__dffr_1",
        f"Cload q 0 {LOAD}p",
        f".meas tran primed find v(q) at={RESET_MIDDLE - RAMP}n",
        f".meas tran delay trig v(reset_b) val={VDD / 2} fall=1 targ v(q) val={VDD / 2} fall=1",
        f".meas tran transition trig v(q) val={0.8 * VDD} fall=1 targ v(q) val={0.2 * VDD} fall=1",
        f".tran 1p {END}n 0 1p",
        ".end",
    ]) + "\n"


def test_clear_delay_against_a_plain_deck(bench_clear, tmp_path):
    (tmp_path / "plain.sp").write_text(plain_deck())
    kit_init = (kit.MODEL_LIBRARY.parent / "spinit").read_text()
    (tmp_path / ".spiceinit").write_text(kit_init + "set num_threads=1\n")
    completed = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=tmp_path, capture_output=True, text=True,
                               timeout=JOB_SECONDS, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert completed.returncode == 0, completed.stdout[-2000:] + completed.stderr[-2000:]
    found = {name: float(value) for name, value in
             re.findall(r"^(\w+)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)", completed.stdout, re.MULTILINE)}

    delay, transition = bench_clear
    print(f"clear at {SLEW} ns, {LOAD} pF: bench {delay * 1e3:.2f} ps delay, {transition * 1e3:.2f} ps fall; "
          f"plain deck {found['delay'] * 1e12:.2f} ps, {found['transition'] * 1e12:.2f} ps")
    assert found["primed"] > 0.9 * VDD
    assert delay * 1e3 == pytest.approx(found["delay"] * 1e12, abs=1.0)
    assert transition * 1e3 == pytest.approx(found["transition"] * 1e12, abs=1.0)


# side states
def test_a_reset_side_state_is_refused():
    spec = cells.cell(CELL)
    with pytest.raises(SideStateError, match="RESET_B = 0 .* D decides nothing"):
        plan.check_side_state(spec, "D", {"RESET_B": 0})
    assert plan.check_side_state(spec, "D", {"RESET_B": 1}) == (("RESET_B", 1),)


@pytest.mark.parametrize("side, message", [
    ({}, "must set RESET_B"),
    ({"RESET_B": 1, "SCE": 0}, "no side pin SCE"),
    ({"RESET_B": 0.5}, "not a logic level"),
])
def test_an_incomplete_or_unknown_side_state_is_refused(side, message):
    with pytest.raises(SideStateError, match=message):
        plan.check_side_state(cells.cell(CELL), "D", side)


def test_a_worker_refuses_a_reset_search_before_any_run():
    class Bench:
        spec = cells.cell(CELL)
        session = None

    worker = characterise.Worker.__new__(characterise.Worker)
    worker.bench = Bench()
    worker.counted = (0, 0, 0.0)
    worker.bench.simulated = worker.bench.cached = 0
    task = characterise.Task("constraint", "tt_025C_1v80", "setup", "rise", SLEW, (SLEW,), pin="D",
                             side=(("RESET_B", 0),))
    reports = []
    with pytest.raises(SideStateError):
        worker.perform(task, lambda *entry: reports.append(entry))
    assert reports == []


def test_every_planned_search_of_the_reset_cell_holds_reset_off():
    spec = cells.cell(CELL)
    settings = characterise.default_settings(characterise.header_for(spec), spec=spec)
    tasks = characterise.plan(["tt_025C_1v80"], settings, spec)
    constraints = [task for task in tasks if task.kind == "constraint"]
    assert len(constraints) == 2 * 2 * len(settings.clock_slews)
    assert {task.side for task in constraints} == {(("RESET_B", 1),)}
    clears = [task for task in tasks if task.arc == "clear"]
    assert len(clears) == len(settings.delay_slews) and {task.edges for task in clears} == {("fall",)}
    assert {task.pin for task in tasks if task.kind == "capacitance"} == {"CLK", "D", "RESET_B"}

    # 36 constraint rows, 14 delay rows (clock-to-Q and clear) and 3 pins, none twice
    assert len(tasks) == 36 + 14 + 3
    assert len({repr(task) for task in tasks}) == len(tasks)


def side_state_deck(slew, load):
    """Clear with CLK held low and with CLK held high, each from a stored 1."""
    ramp = slew / 0.6
    reset = [(0.0, VDD), (RESET_MIDDLE - ramp / 2, VDD), (RESET_MIDDLE + ramp / 2, 0.0)]
    clocks = {"low": [(0.0, 0.0), (0.3, 0.0), (0.31, VDD), (1.0, VDD), (1.01, 0.0)],
              "high": [(0.0, 0.0), (0.3, 0.0), (0.31, VDD)]}

    def pwl(points):
        return "PWL(" + " ".join(f"{time:.6f}n {level}" for time, level in points) + ")"

    lines = ["* clear with either clock level", f'.lib "{kit.MODEL_LIBRARY}" tt',
             f'.include "{cells.cell(CELL).netlist}"', ".temp 25", f"Vpwr vpwr 0 {VDD}", f"Vd d 0 {VDD}",
             f"Vreset reset_b 0 {pwl(reset)}"]
    for level, clock in clocks.items():
        lines += [f"Vclk_{level} clk_{level} 0 {pwl(clock)}",
                  f"X{level} clk_{level} d reset_b 0 0 vpwr vpwr q_{level} bistable__dffr_1",
                  f"C{level} q_{level} 0 {load}p",
                  f".meas tran delay_{level} trig v(reset_b) val={VDD / 2} fall=1 targ v(q_{level}) val={VDD / 2} fall=1"]
    lines += [f".tran 1p {RESET_MIDDLE + ramp + 3}n 0 1p", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("slew, load", [(1.5, 0.0658824), (0.1224745, 0.0035228)])
def test_clock_low_is_the_slowest_clear_within_the_bound(tmp_path, slew, load):
    # the clear arc is measured with CLK low; with CLK high it must not be slower by more than 2 ps
    (tmp_path / "sides.sp").write_text(side_state_deck(slew, load))
    kit_init = (kit.MODEL_LIBRARY.parent / "spinit").read_text()
    (tmp_path / ".spiceinit").write_text(kit_init + "set num_threads=1\n")
    completed = subprocess.run(["ngspice", "-b", "sides.sp"], cwd=tmp_path, capture_output=True, text=True,
                               timeout=JOB_SECONDS, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert completed.returncode == 0, completed.stdout[-2000:] + completed.stderr[-2000:]
    found = {name: float(value) * 1e12 for name, value in
             re.findall(r"^delay_(\w+)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)", completed.stdout, re.MULTILINE)}
    print(f"clear at {slew} ns, {load} pF: CLK low {found['low']:.2f} ps, CLK high {found['high']:.2f} ps")
    assert found["high"] - found["low"] <= 2.0
