from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context

import pytest

import spice_worker
from bistable import kit
from bistable.measure import bench, clock_to_q
from bistable.measure.bench import MAX_STEP_NS, PACER, Stimulus, StimulusError, apply, pacer_pulse
from bistable.measure.layout import Capture, capture_stimulus, clear_stimulus

JOB_SECONDS = 600
LIMIT_PS = 0.1

# The whole-window steps of the clock-to-Q runs before they were paced: 1 ps below
# 10 fF and 3 ps above.
SMALLEST_LOAD = 0.0005
LARGEST_LOAD = 0.162058
CASES = {
    "fast clock, smallest load, 1.80 V": ("bistable__dff_1", 0.01, SMALLEST_LOAD, 1.8, 0.001),
    "slow clock, largest load, 1.80 V": ("bistable__dff_1", 1.5, LARGEST_LOAD, 1.8, 0.003),
    "middle clock, 9 fF, 1.40 V": ("bistable__dff_1", 0.1224745, 0.00900162, 1.4, 0.001),
    "slowest cell, fast clock, smallest load, 1.40 V": ("bistable__dffr_2", 0.01, SMALLEST_LOAD, 1.4, 0.001),
}
EDGES = ("rise", "fall")


@pytest.fixture(scope="module")
def header():
    return kit.read_header(kit.HEADER_LIBERTY, "sky130_fd_sc_hd__dfxtp_1")


def step_misses(pair, limit_ps=LIMIT_PS):
    """Every quantity of a paced run further than the limit from the whole-window run."""
    misses = []
    for name, paced, whole in zip(("delay", "transition"), pair["paced"], pair["whole"]):
        if not abs(paced - whole) * 1e3 <= limit_ps:
            misses.append(f"{name} {paced * 1e3:.3f} ps paced, {whole * 1e3:.3f} ps over the whole window")
    return misses


# paced against whole-window runs

@pytest.fixture(scope="module")
def pairs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("delay_step")
    jobs = {}
    with ProcessPoolExecutor(max_workers=2, mp_context=get_context("spawn"), max_tasks_per_child=1) as pool:
        for cell in sorted({case[0] for case in CASES.values()}):
            names = [name for name, case in CASES.items() if case[0] == cell]
            cases = [(*CASES[name][1:4], edge, CASES[name][4]) for name in names for edge in EDGES]
            jobs[cell] = (names, pool.submit(spice_worker.delay_pairs, str(folder / cell), cases, cell))
        found = {}
        for names, job in jobs.values():
            found.update(zip([(name, edge) for name in names for edge in EDGES], job.result(timeout=JOB_SECONDS)))
    return found


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("name", CASES)
def test_paced_run_matches_the_whole_window_step(pairs, name, edge):
    pair = pairs[name, edge]
    print(f"{name}, {edge} Q: delay {(pair['paced'][0] - pair['whole'][0]) * 1e3:+.3f} ps, transition "
          f"{(pair['paced'][1] - pair['whole'][1]) * 1e3:+.3f} ps; {pair['paced_seconds']:.3f} s a paced run, "
          f"{pair['whole_seconds']:.3f} s a whole-window run")
    assert step_misses(pair) == []

    # An RC edge passes 80% 0.66 of its 20% to 80% time after 50%, so this bounds Q's 80% crossing.
    assert pair["paced"][0] + 0.7 * pair["paced"][1] < pair["window_after_clock"]


@pytest.mark.parametrize("offset_ps", [0.2, -0.2, 0.11, -0.11])
@pytest.mark.parametrize("quantity", [0, 1])
def test_a_run_past_the_limit_fails(offset_ps, quantity):
    whole = (0.25, 0.08)
    paced = list(whole)
    paced[quantity] += offset_ps * 1e-3
    assert len(step_misses({"paced": tuple(paced), "whole": whole})) == 1


@pytest.mark.parametrize("offset_ps", [0.09, -0.09, 0.0])
def test_a_run_within_the_limit_passes(offset_ps):
    assert step_misses({"paced": (0.25 + offset_ps * 1e-3, 0.08), "whole": (0.25, 0.08)}) == []


def test_a_missing_value_fails():
    assert step_misses({"paced": (float("nan"), 0.08), "whole": (0.25, 0.08)})


# fine window

def test_window_covers_the_clock_edge_and_follows_load_and_supply():
    start, stop, spacing = clock_to_q.fine_window(2.0, 0.2, 0.005, 1.8)
    assert start < 2.0 + 0.1 < stop and spacing == clock_to_q.LIGHT_SPACING
    heavy = clock_to_q.fine_window(2.0, 0.2, 0.05, 1.8)
    low = clock_to_q.fine_window(2.0, 0.2, 0.005, 1.4)
    assert heavy[1] > stop and heavy[2] == clock_to_q.HEAVY_SPACING
    assert low[1] > stop and low[2] == spacing


def test_light_and_heavy_spacing_part_at_10_fF():
    assert clock_to_q.fine_window(2.0, 0.2, 0.0099, 1.8)[2] == clock_to_q.LIGHT_SPACING
    assert clock_to_q.fine_window(2.0, 0.2, 0.0101, 1.8)[2] == clock_to_q.HEAVY_SPACING


def test_clock_and_clear_runs_are_paced_over_their_own_edge(header):
    capture = Capture("setup", "rise", 0.5, clock_to_q.DATA_SLEW, 0.005, 1.8)
    stimulus = clock_to_q.paced(capture_stimulus(capture, capture.relaxed_offset(header), header, 0.6), "CLK")
    (clock_start, _), (clock_end, _) = dict(stimulus.waves)["CLK"][-2:]
    assert stimulus.step == MAX_STEP_NS
    assert clock_start < stimulus.fine[0] < (clock_start + clock_end) / 2 < stimulus.fine[1]

    clear = clock_to_q.paced(clear_stimulus("RESET_B", 0.5, 0.005, 1.8, header, 0.6), "RESET_B")
    (reset_start, _), (reset_end, _) = dict(clear.waves)["RESET_B"][-2:]
    assert reset_start < clear.fine[0] < (reset_start + reset_end) / 2 < clear.fine[1]


# pacer

def stimulus(**fields):
    values = {"vdd": 1.8, "load": 0.005, "waves": (("D", ((0.0, 0.0), (1.0, 1.8))),), "stop": 3.0,
              "measure": (("kind", "capture"),)}
    return Stimulus(**{**values, **fields})


def test_a_paced_run_puts_a_corner_at_every_spacing():
    values = pacer_pulse(stimulus(fine=(1.0, 1.5, 0.005)))
    level_1, level_2, delay, rise, fall, width, period, count = values
    assert (level_1, level_2) == (0.0, 0.0)
    assert delay == pytest.approx(1.0e-9) and rise == fall == width == pytest.approx(0.005e-9)
    assert period == pytest.approx(3 * 0.005e-9)
    assert count * period >= 0.5e-9 - 1e-21 and (count - 1) * period < 0.5e-9


def test_an_unpaced_run_sets_its_only_corner_after_the_stop():
    values = pacer_pulse(stimulus())
    assert values[:2] == [0.0, 0.0] and values[2] > 3.0e-9 and values[-1] == 1


@pytest.mark.parametrize("fine", [(1.0, 1.5), (1.5, 1.0, 0.005), (1.0, 1.5, 0.0), (1.0, float("nan"), 0.005),
                                  (-0.1, 1.0, 0.005), ("one", 1.5, 0.005)])
def test_a_garbled_window_is_refused(fine):
    with pytest.raises((StimulusError, ValueError)):
        stimulus(fine=fine)


def test_the_window_is_part_of_the_run_parameters():
    assert stimulus().parameters()["fine"] == []
    assert stimulus(fine=(1.0, 1.5, 0.005)).parameters()["fine"] == [1.0, 1.5, 0.005]


class Recorder:
    def __init__(self):
        self.commands = []

    def command(self, text):
        self.commands.append(text)


class Spec:
    ports = staticmethod(lambda: ["D", "VGND", "VPWR", "Q"])
    output = "Q"


def test_every_run_sets_the_pacer_last():
    for found in (stimulus(), stimulus(fine=(1.0, 1.5, 0.005))):
        session = Recorder()
        apply(session, Spec, found)
        assert session.commands[-1].startswith(f"alter @{PACER}[pulse] = [ ")
        numbers = session.commands[-1].split("[ ")[1].rstrip(" ]").split()
        assert [float(number) for number in numbers] == pytest.approx(pacer_pulse(found))


def test_the_pacer_is_the_ground_source_of_the_deck():
    assert f"\n{PACER.capitalize()} vgnd 0 0\n" in (bench.DECKS / "sequential.sp").read_text()


def test_an_unpaced_run_is_the_run_of_the_plain_ground_source(tmp_path):
    with ProcessPoolExecutor(max_workers=1, mp_context=get_context("spawn")) as pool:
        found = pool.submit(spice_worker.unpaced_vectors, str(tmp_path / "worker")).result(timeout=JOB_SECONDS)
    for name in ("unpaced", "after_paced"):
        for vector in ("time", "v(q)"):
            assert found[name][vector].tolist() == found["plain"][vector].tolist(), (name, vector)
