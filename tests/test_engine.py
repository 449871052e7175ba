import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context

import pytest

import spice_worker
from bistable import cells, kit
from bistable.measure.bench import MAX_STEP_NS, StimulusError
from bistable.spice.engine import SpiceError

FINE_STEP = 0.001
JOB_SECONDS = 240
NGSPICE_SECONDS = 120
SLEW = spice_worker.SLEW
LOAD = spice_worker.LOAD
HEAVIEST_LOAD = 0.162058


@pytest.fixture(scope="module")
def jobs(tmp_path_factory):
    """Three workers, two at a time: one run history and two fresh sessions."""
    folder = tmp_path_factory.mktemp("engine")
    plans = {
        "nominal": [("relaxed", 1.8, MAX_STEP_NS), ("relaxed", 1.8, FINE_STEP),
                    ("setup", "rise", SLEW, SLEW, 1.8), ("unknown_source",), ("missing_source",),
                    ("hold", "rise", SLEW, SLEW, 1.8)],
        "history": [("relaxed", 1.4, MAX_STEP_NS), ("relaxed", 1.8, MAX_STEP_NS), ("relaxed", 1.4, MAX_STEP_NS)],
        "reduced": [("relaxed", 1.4, MAX_STEP_NS), ("relaxed", 1.4, FINE_STEP),
                    ("ready_margin", "rise", 1.4, HEAVIEST_LOAD, 0.01), ("ready_margin", "fall", 1.4, HEAVIEST_LOAD, 0.01)],
    }
    with ProcessPoolExecutor(max_workers=2, mp_context=get_context("spawn"), max_tasks_per_child=1) as pool:
        yield {name: pool.submit(spice_worker.session_job, str(folder / name), tasks)
               for name, tasks in plans.items()}


def results(jobs, name):
    return jobs[name].result(timeout=JOB_SECONDS)


# run history

def test_runs_do_not_depend_on_history(jobs):
    history = results(jobs, "history")
    fresh = {1.4: results(jobs, "reduced")[0], 1.8: results(jobs, "nominal")[0]}
    differences = [abs(run["clock_to_q"] - fresh[vdd]["clock_to_q"])
                   for run, vdd in zip(history, (1.4, 1.8, 1.4))]
    print("history differences, ps:", [f"{difference * 1e3:.2e}" for difference in differences])

    assert all(run["clock_to_q"] is not None for run in history)
    assert max(differences) < 1e-5


# time step

@pytest.mark.parametrize("name", ["nominal", "reduced"])
def test_step_error(jobs, name):
    coarse, fine = results(jobs, name)[:2]
    error = abs(coarse["clock_to_q"] - fine["clock_to_q"])
    print(f"{name}: clock-to-Q {coarse['clock_to_q']:.5f} ns at 10 ps, {fine['clock_to_q']:.5f} ns at 1 ps,"
          f" error {error * 1e3:.3f} ps")
    assert error < 0.0005


# settling before the measured edges

@pytest.mark.parametrize("position, edge", [(2, "rise"), (3, "fall")])
def test_ready_time_settles_the_heaviest_load(jobs, position, edge):
    # 1.40 V, the largest load and a fast clock are the slowest case for the primed Q edge
    pair = results(jobs, "reduced")[position]
    (normal, normal_transition), (late, late_transition) = pair["normal"], pair["late"]
    print(f"{edge}: clock-to-Q {normal * 1e3:.2f} ps, {late * 1e3:.2f} ps with 30 ns more to settle")
    assert abs(normal - late) <= 0.005 * late
    assert abs(normal_transition - late_transition) <= 0.005 * late_transition


# errors

def test_ngspice_error_raises(jobs):
    error = results(jobs, "nominal")[3]
    assert isinstance(error, SpiceError)
    assert "vnothere" in str(error)


def test_missing_source_raises(jobs):
    error = results(jobs, "nominal")[4]
    assert isinstance(error, StimulusError)


# second simulation

# A straight ramp's 20% to 80% time is 60% of its full swing time.
RAMP = SLEW / 0.6
CAPTURE_EDGE = 4.0
END = 8.0


def deck_head(title, vdd):
    """Title, models, cell, supply and a clock with a priming pulse and the capture edge."""
    clock = [(0.0, 0.0), (0.3, 0.0), (0.3 + RAMP, vdd), (1.0, vdd), (1.0 + RAMP, 0.0),
             (CAPTURE_EDGE - RAMP / 2, 0.0), (CAPTURE_EDGE + RAMP / 2, vdd)]
    return [
        f"* {title}",
        f'.lib "{kit.MODEL_LIBRARY}" tt',
        f'.include "{cells.cell(spice_worker.CELL).netlist}"',
        ".temp 25",
        f"Vpwr vpwr 0 {vdd}",
        "Vclk clk 0 PWL(" + " ".join(f"{time:.6f}n {level}" for time, level in clock) + ")",
    ]


def plain_deck(vdd, leads):
    """Two flip-flops on one clock, each with its own data edge `lead` ns before the clock."""
    lines = deck_head("setup check without the bench", vdd)
    for name, lead in leads.items():
        start = CAPTURE_EDGE - lead - RAMP / 2
        lines += [
            f"Vd_{name} d_{name} 0 PULSE(0 {vdd} {start:.6f}n {RAMP:.6f}n {RAMP:.6f}n 20n 40n)",
            f"X{name} clk d_{name} 0 0 vpwr vpwr q_{name} bistable__dff_1",
            f"C{name} q_{name} 0 {LOAD}p",
            f".meas tran primed_{name} find v(q_{name}) at={CAPTURE_EDGE - 0.1}n",
            f".meas tran final_{name} find v(q_{name}) at={END}n",
            f".meas tran delay_{name} trig v(clk) val={vdd / 2} rise=2 targ v(q_{name}) val={vdd / 2} rise=1",
        ]
    lines += [f".tran 1p {END}n 0 1p", ".end"]
    return "\n".join(lines) + "\n"


def run_plain_deck(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "setup.sp").write_text(text)

    # the kit's initialisation for ngspice, which the binary reads from its folder
    kit_init = (kit.MODEL_LIBRARY.parent / "spinit").read_text()
    (folder / ".spiceinit").write_text(kit_init + "set num_threads=1\n")
    completed = subprocess.run(["ngspice", "-b", "setup.sp"], cwd=folder, capture_output=True, text=True,
                               timeout=NGSPICE_SECONDS, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert completed.returncode == 0, completed.stdout[-2000:] + completed.stderr[-2000:]
    return {name: float(value) for name, value in
            re.findall(r"^(\w+)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)", completed.stdout, re.MULTILINE)}


def test_setup_against_a_plain_deck(jobs, tmp_path):
    vdd = 1.8
    search = results(jobs, "nominal")[2]
    setup = search["setup"]
    leads = {"longer": setup + 0.001, "shorter": setup - 0.001}
    levels = run_plain_deck(tmp_path / "plain", plain_deck(vdd, leads))
    print(f"setup {setup * 1e3:.3f} ps in {search['runs']} runs; Q at the end: longer {levels.get('final_longer')} V,"
          f" shorter {levels.get('final_shorter')} V")

    for name in leads:
        assert levels[f"primed_{name}"] < 0.1 * vdd
    assert levels["final_longer"] > 0.9 * vdd
    assert levels["final_shorter"] < 0.1 * vdd


def test_pushout_against_a_plain_deck(jobs, tmp_path):
    # 1 ps either side of the pushout point, and a relaxed flip-flop 2 ns ahead; 1 ps
    # short of it the flip-flop may also miss the data, which fails pushout too
    vdd = 1.8
    search = results(jobs, "nominal")[2]
    pushout = search["pushout"]
    leads = {"relaxed": 2.0, "longer": pushout + 0.001, "shorter": pushout - 0.001}
    levels = run_plain_deck(tmp_path / "pushout", plain_deck(vdd, leads))
    limit = 1.1 * levels["delay_relaxed"]
    shorter = levels.get("delay_shorter") if levels["final_shorter"] > 0.9 * vdd else None
    print(f"pushout {pushout * 1e3:.3f} ps; relaxed clock-to-Q {levels['delay_relaxed'] * 1e12:.2f} ps here, "
          f"{search['relaxed_clock_to_q'] * 1e3:.2f} ps in the bench; at +1 ps {levels['delay_longer'] * 1e12:.2f} ps, "
          f"at -1 ps {'no capture' if shorter is None else f'{shorter * 1e12:.2f} ps'}, limit {limit * 1e12:.2f} ps")

    assert abs(levels["delay_relaxed"] * 1e9 - search["relaxed_clock_to_q"]) < 0.001
    assert levels["final_longer"] > 0.9 * vdd
    assert levels["delay_longer"] < limit
    assert shorter is None or shorter > limit


def plain_hold_deck(vdd, lags):
    """Flip-flops primed high, D low before the capture edge and rising `lag` ns after it."""
    lines = deck_head("hold check without the bench", vdd)
    for name, lag in lags.items():
        start = CAPTURE_EDGE + lag - RAMP / 2
        data = [(0.0, vdd), (2.0, vdd), (2.0 + RAMP, 0.0), (start, 0.0), (start + RAMP, vdd)]
        lines += [
            f"Vd_{name} d_{name} 0 PWL(" + " ".join(f"{time:.6f}n {level}" for time, level in data) + ")",
            f"X{name} clk d_{name} 0 0 vpwr vpwr q_{name} bistable__dff_1",
            f"C{name} q_{name} 0 {LOAD}p",
            f".meas tran primed_{name} find v(q_{name}) at={CAPTURE_EDGE - 0.1}n",
            f".meas tran final_{name} find v(q_{name}) at={END}n",
        ]
    lines += [f".tran 1p {END}n 0 1p", ".end"]
    return "\n".join(lines) + "\n"


def test_hold_against_a_plain_deck(jobs, tmp_path):
    # rising data 1 ps later than the hold time must leave the old low value captured
    vdd = 1.8
    search = results(jobs, "nominal")[5]
    hold = search["hold"]
    lags = {"later": hold + 0.001, "earlier": hold - 0.001}
    levels = run_plain_deck(tmp_path / "hold", plain_hold_deck(vdd, lags))
    print(f"hold {hold * 1e3:.3f} ps in {search['runs']} runs; Q at the end: later {levels.get('final_later')} V,"
          f" earlier {levels.get('final_earlier')} V")

    for name in lags:
        assert levels[f"primed_{name}"] > 0.9 * vdd
    assert levels["final_later"] < 0.1 * vdd
    assert levels["final_earlier"] > 0.1 * vdd
