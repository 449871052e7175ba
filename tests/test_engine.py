import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor, wait
from multiprocessing import get_context
from pathlib import Path

import pytest

import spice_worker
from bistable import cells, kit, pending
from bistable.characterise import Settings
from bistable.measure.bench import MAX_STEP_NS, StimulusError
from bistable.spice.engine import SpiceError

ROOT = Path(__file__).resolve().parents[1]
FINE_STEP = 0.001
JOB_SECONDS = 240
NGSPICE_SECONDS = 120
SLEW = spice_worker.SLEW
LOAD = spice_worker.LOAD
SEARCH_LOAD = Settings().constraint_load
HEAVIEST_LOAD = 0.162058
VDD = 1.8

# Every worker spends 10 to 14 s sourcing the models, so each one carries several
# tasks. The first run of "nominal" and "reduced" is the fresh-session reference
# for the history worker, and must stay first.
PLANS = {
    "nominal": {
        "coarse": ("relaxed", 1.8, MAX_STEP_NS), "fine": ("relaxed", 1.8, FINE_STEP),
        "coarse_search_load": ("relaxed", 1.8, MAX_STEP_NS, SEARCH_LOAD),
        "fine_search_load": ("relaxed", 1.8, FINE_STEP, SEARCH_LOAD),
        "setup_rise": ("setup", "rise", SLEW, SLEW, VDD),
        "unknown_source": ("unknown_source",), "missing_source": ("missing_source",),
        "hold_rise": ("hold", "rise", SLEW, SLEW, VDD),
    },
    "history": {
        "first": ("relaxed", 1.4, MAX_STEP_NS), "second": ("relaxed", 1.8, MAX_STEP_NS),
        "third": ("relaxed", 1.4, MAX_STEP_NS),
        "setup_fall": ("setup", "fall", SLEW, SLEW, VDD), "hold_fall": ("hold", "fall", SLEW, SLEW, VDD),
    },
    "reduced": {
        "coarse": ("relaxed", 1.4, MAX_STEP_NS), "fine": ("relaxed", 1.4, FINE_STEP),
        "coarse_search_load": ("relaxed", 1.4, MAX_STEP_NS, SEARCH_LOAD),
        "fine_search_load": ("relaxed", 1.4, FINE_STEP, SEARCH_LOAD),
        "ready_rise": ("ready_margin", "rise", 1.4, HEAVIEST_LOAD, 0.01),
        "ready_fall": ("ready_margin", "fall", 1.4, HEAVIEST_LOAD, 0.01),
    },
}


@pytest.fixture(scope="module")
def jobs(tmp_path_factory):
    """Three workers, two at a time: one run history and two fresh sessions."""
    folder = tmp_path_factory.mktemp("engine")
    with ProcessPoolExecutor(max_workers=2, mp_context=get_context("spawn"), max_tasks_per_child=1) as pool:
        yield {name: pool.submit(spice_worker.session_job, str(folder / name), list(plan.values()))
               for name, plan in PLANS.items()}


def results(jobs, name):
    return dict(zip(PLANS[name], jobs[name].result(timeout=JOB_SECONDS)))


def search(jobs, check, edge):
    label = f"{check}_{edge}"
    name = next(name for name, plan in PLANS.items() if label in plan)
    return results(jobs, name)[label]


# run history

def test_runs_do_not_depend_on_history(jobs):
    history = results(jobs, "history")
    fresh = {1.4: results(jobs, "reduced")["coarse"], 1.8: results(jobs, "nominal")["coarse"]}
    differences = [abs(history[label]["clock_to_q"] - fresh[vdd]["clock_to_q"])
                   for label, vdd in (("first", 1.4), ("second", 1.8), ("third", 1.4))]
    print("history differences, ps:", [f"{difference * 1e3:.2e}" for difference in differences])

    assert all(history[label]["clock_to_q"] is not None for label in ("first", "second", "third"))
    assert max(differences) < 1e-5


# time step

# A listed miss stays in: it passes as an expected failure while its row stands on
# signoff/pending, and fails once it is met with the row still there.
STEP_BOUND = 0.0005
LISTED_MISSES = {("nominal", "_search_load"): "method:search_step:bistable__dff_1/tt_025C_1v80/5fF"}


@pytest.mark.parametrize("name, vdd", [("nominal", 1.8), ("reduced", 1.4)])
@pytest.mark.parametrize("load, suffix", [(LOAD, ""), (SEARCH_LOAD, "_search_load")], ids=["50fF", "5fF"])
def test_step_error(jobs, name, vdd, load, suffix):
    runs = results(jobs, name)
    coarse, fine = runs["coarse" + suffix], runs["fine" + suffix]
    error = abs(coarse["clock_to_q"] - fine["clock_to_q"])
    print(f"{vdd:.2f} V, {load * 1e3:.0f} fF: clock-to-Q {coarse['clock_to_q']:.5f} ns at 10 ps,"
          f" {fine['clock_to_q']:.5f} ns at 1 ps, error {error * 1e3:.3f} ps")
    listed = LISTED_MISSES.get((name, suffix))
    if listed is not None:
        rows = dict(pending.read(ROOT / "signoff" / "pending"))
        if error >= STEP_BOUND:
            assert listed in rows, f"{error * 1e3:.3f} ps misses and {listed} is not on signoff/pending"
            pytest.xfail(f"listed miss {listed}: {error * 1e3:.3f} ps against {STEP_BOUND * 1e3:.1f} ps")
        assert listed not in rows, f"{listed} is met ({error * 1e3:.3f} ps), so its row must go"
    assert error < STEP_BOUND


# settling before the measured edges

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_ready_time_settles_the_heaviest_load(jobs, edge):
    # 1.40 V, the largest load and a fast clock are the slowest case for the primed Q edge
    pair = results(jobs, "reduced")[f"ready_{edge}"]
    (normal, normal_transition), (late, late_transition) = pair["normal"], pair["late"]
    print(f"{edge}: clock-to-Q {normal * 1e3:.2f} ps, {late * 1e3:.2f} ps with 30 ns more to settle")
    assert abs(normal - late) <= 0.005 * late
    assert abs(normal_transition - late_transition) <= 0.005 * late_transition


# errors

def test_ngspice_error_raises(jobs):
    error = results(jobs, "nominal")["unknown_source"]
    assert isinstance(error, SpiceError)
    assert "vnothere" in str(error)


def test_missing_source_raises(jobs):
    error = results(jobs, "nominal")["missing_source"]
    assert isinstance(error, StimulusError)


# second simulation

# A straight ramp's 20% to 80% time is 60% of its full swing time.
RAMP = SLEW / 0.6
CAPTURE_EDGE = 4.0
HOLD_RETURN = 2.0
END = 8.0
ASIDE = 0.001
RELAXED_OFFSET = RAMP / 2 + 1.0 + RAMP / 2
PUSHOUT_FACTOR = 1.1
CAPTURE_BAND = 0.1
CASES = [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")]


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


def plain_levels(check, edge, vdd):
    """Q before the capture edge and the Q that must be stored."""
    final = vdd if edge == "rise" else 0.0
    earlier = vdd - final
    return (earlier, final) if check == "setup" else (final, earlier)


def plain_deck(vdd, check, edge, offsets):
    """Flip-flops on one clock, each with its own data edge `offset` ns from the capture edge."""
    final = vdd if edge == "rise" else 0.0
    earlier = vdd - final
    expected = plain_levels(check, edge, vdd)[1]
    direction = "rise" if expected > vdd / 2 else "fall"
    lines = deck_head(f"{check} check without the bench, {edge} data", vdd)
    for name, offset in offsets.items():
        middle = CAPTURE_EDGE - offset if check == "setup" else CAPTURE_EDGE + offset
        start = middle - RAMP / 2

        # Hold primes Q to the final level, then D goes back to the earlier level
        # while the master is open and the slave holds Q.
        if check == "setup":
            data = [(0.0, earlier), (start, earlier), (start + RAMP, final)]
        else:
            data = [(0.0, final), (HOLD_RETURN, final), (HOLD_RETURN + RAMP, earlier),
                    (start, earlier), (start + RAMP, final)]
        lines += [
            f"Vd_{name} d_{name} 0 PWL(" + " ".join(f"{time:.6f}n {level}" for time, level in data) + ")",
            f"X{name} clk d_{name} 0 0 vpwr vpwr q_{name} bistable__dff_1",
            f"C{name} q_{name} 0 {LOAD}p",
            f".meas tran primed_{name} find v(q_{name}) at={CAPTURE_EDGE - 0.1}n",
            f".meas tran final_{name} find v(q_{name}) at={END}n",
            f".meas tran delay_{name} trig v(clk) val={vdd / 2} rise=2 "
            f"targ v(q_{name}) val={vdd / 2} {direction}=last",
        ]
    lines += [f".tran 1p {END}n 0 1p", ".end"]
    return "\n".join(lines) + "\n"


def run_plain_deck(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "plain.sp").write_text(text)

    # the kit's initialisation for ngspice, which the binary reads from its folder
    kit_init = (kit.MODEL_LIBRARY.parent / "spinit").read_text()
    (folder / ".spiceinit").write_text(kit_init + "set num_threads=1\n")
    completed = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, capture_output=True, text=True,
                               timeout=NGSPICE_SECONDS, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert completed.returncode == 0, completed.stdout[-2000:] + completed.stderr[-2000:]
    return {name: float(value) for name, value in
            re.findall(r"^(\w+)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)", completed.stdout, re.MULTILINE)}


def plain_case(folder, jobs, check, edge):
    """A relaxed flip-flop, and two each 1 ps either side of the pass-fail and pushout values."""
    found = search(jobs, check, edge)
    offsets = {"relaxed": RELAXED_OFFSET,
               "pass_fail_beyond": found[check] + ASIDE, "pass_fail_short": found[check] - ASIDE,
               "pushout_beyond": found["pushout"] + ASIDE, "pushout_short": found["pushout"] - ASIDE}
    return run_plain_deck(folder, plain_deck(VDD, check, edge, offsets))


@pytest.fixture(scope="module")
def plain(jobs, tmp_path_factory):
    folder = tmp_path_factory.mktemp("plain")

    # A plain deck beside a running worker would make three ngspice processes.
    if wait(list(jobs.values()), timeout=JOB_SECONDS).not_done:
        raise TimeoutError(f"workers still running after {JOB_SECONDS} s")

    with ThreadPoolExecutor(max_workers=2) as pool:
        yield {(check, edge): pool.submit(plain_case, folder / f"{check}_{edge}", jobs, check, edge)
               for check, edge in CASES}


def captured(levels, name, expected):
    return abs(levels[f"final_{name}"] - expected) <= CAPTURE_BAND * VDD


@pytest.mark.parametrize("check, edge", CASES)
def test_pass_fail_against_a_plain_deck(jobs, plain, check, edge):
    found = search(jobs, check, edge)
    levels = plain[check, edge].result()
    primed, expected = plain_levels(check, edge, VDD)
    print(f"{check} {edge}: pass-fail {found[check] * 1e3:.3f} ps in {found['runs']} runs; Q at the end:"
          f" +1 ps {levels.get('final_pass_fail_beyond')} V, -1 ps {levels.get('final_pass_fail_short')} V,"
          f" {expected} V to capture")

    for name in ("pass_fail_beyond", "pass_fail_short"):
        assert abs(levels[f"primed_{name}"] - primed) < CAPTURE_BAND * VDD
    assert captured(levels, "pass_fail_beyond", expected)
    assert not captured(levels, "pass_fail_short", expected)


@pytest.mark.parametrize("check, edge", CASES)
def test_pushout_against_a_plain_deck(jobs, plain, check, edge):
    # 1 ps short of the pushout point the flip-flop may also miss the data, which fails pushout too
    found = search(jobs, check, edge)
    levels = plain[check, edge].result()
    primed, expected = plain_levels(check, edge, VDD)
    limit = PUSHOUT_FACTOR * levels["delay_relaxed"]
    short = levels.get("delay_pushout_short") if captured(levels, "pushout_short", expected) else None
    print(f"{check} {edge}: pushout {found['pushout'] * 1e3:.3f} ps in {found['pushout_runs']} more runs;"
          f" relaxed clock-to-Q {levels['delay_relaxed'] * 1e12:.2f} ps here,"
          f" {found['relaxed_clock_to_q'] * 1e3:.2f} ps in the bench;"
          f" at +1 ps {levels.get('delay_pushout_beyond', float('nan')) * 1e12:.2f} ps,"
          f" at -1 ps {'no capture' if short is None else f'{short * 1e12:.2f} ps'}, limit {limit * 1e12:.2f} ps")

    for name in ("relaxed", "pushout_beyond", "pushout_short"):
        assert abs(levels[f"primed_{name}"] - primed) < CAPTURE_BAND * VDD
    assert captured(levels, "relaxed", expected)
    assert abs(levels["delay_relaxed"] * 1e9 - found["relaxed_clock_to_q"]) < 0.001
    assert captured(levels, "pushout_beyond", expected)
    assert levels["delay_pushout_beyond"] < limit
    assert short is None or short > limit
