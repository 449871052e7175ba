"""Scan mux of the sdff cells, and drive 2 against drive 1."""

import os
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context

import numpy as np
import pytest

import spice_worker
from bistable import cells, kit
from test_reset import (CLOCK_SLEW, DRIVE_CLOCK, DRIVE_CORNER, DRIVE_DATA, DRIVE_STOP, HEAVY_LOAD, JOB_SECONDS,
                        MARGIN, RESET_EDGE, RESET_LOAD, SLEW_SHARE, clock_to_q, deck_head, instance, output_net, pwl,
                        short, transient)

SCAN_CELLS = ["bistable__sdff_1", "bistable__sdff_2"]
CORNER = "tt_025C_1v80"

# Each case follows one whose Q is the opposite, so every edge moves Q. The
# first window only loads Q with 1.
PRELOAD = (1, 1, 0)
SCAN_CASES = [(0, 0, 0), (1, 0, 0), (0, 0, 1), (0, 1, 1), (1, 0, 1), (1, 1, 0), (0, 1, 0), (1, 1, 1)]
WINDOW = 4.0
SCAN_STOP = (len(SCAN_CASES) + 1) * WINDOW


def next_state(d, scd, sce):
    return int((d and not sce) or (scd and sce))


def scan_schedule(index):
    """Start of the window that clocks in case `index` (the preload is -1), and its probe times, in ns."""
    start = (index + 1) * WINDOW
    return start, {"before": start + 1.9, "after": start + 3.9}


def case_sources(pins, cases, vdd):
    """Clock and input sources of one case a window, the first a preload, inputs settling 1.5 ns before each
    rising edge."""
    clock, inputs = [], {pin: [] for pin in pins}
    for index, case in enumerate(cases, start=-1):
        start, _ = scan_schedule(index)
        clock += [(start + 2.0, 1), (start + 3.0, 0)]
        for pin, level in zip(pins, case):
            inputs[pin].append((start + 0.5, level))
    return ([f"Vclk clk 0 {pwl(clock, vdd, RESET_EDGE)}"]
            + [f"V{pin.lower()} {pin.lower()} 0 {pwl(changes, vdd, RESET_EDGE)}" for pin, changes in inputs.items()])


def scan_deck():
    """Every case in one transient on both cells."""
    corner = kit.corner(CORNER)
    inputs = ("D", "SCD", "SCE")
    specs = [cells.cell(name) for name in SCAN_CELLS]
    lines = deck_head(f"scan mux at {corner.vdd:.2f} V", corner, specs)
    lines += case_sources(inputs, [PRELOAD] + SCAN_CASES, corner.vdd)
    for spec in specs:
        nets = {pin: pin.lower() for pin in inputs} | {"CLK": "clk", "Q": output_net(spec.name)}
        lines += [instance(f"X{short(spec.name)}", spec, nets),
                  f"Cload_{short(spec.name)} {output_net(spec.name)} 0 {RESET_LOAD}p"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def drive_deck():
    corner = kit.corner(DRIVE_CORNER)
    specs = [cells.cell(name) for name in SCAN_CELLS]
    ramp = CLOCK_SLEW / SLEW_SHARE
    lines = deck_head(f"sdff clock-to-Q at {HEAVY_LOAD} pF", corner, specs)
    lines += [f"Vclk clk 0 {pwl(DRIVE_CLOCK, corner.vdd, ramp)}", f"Vd d 0 {pwl(DRIVE_DATA, corner.vdd, ramp)}"]

    # scan input and scan enable held low
    for spec in specs:
        output = output_net(spec.name)
        nets = {"CLK": "clk", "D": "d", "SCD": "0", "SCE": "0", "Q": output}
        lines += [instance(f"X{short(spec.name)}", spec, nets),
                  f"Cload_{short(spec.name)} {output} 0 {HEAVY_LOAD}p"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def jobs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("scan")
    outputs = [f"v({output_net(name)})" for name in SCAN_CELLS]
    decks = {"scan": (scan_deck(), transient(SCAN_STOP), ["time"] + outputs),
             "drive": (drive_deck(), transient(DRIVE_STOP), ["time", "v(clk)"] + outputs)}
    workers = min(len(decks), os.cpu_count() or 1)
    with ProcessPoolExecutor(max_workers=workers, mp_context=get_context("spawn"), max_tasks_per_child=1) as pool:
        yield {key: pool.submit(spice_worker.device_job, str(folder / key), *deck) for key, deck in decks.items()}


# scan mux selects D or SCD

@pytest.mark.parametrize("case", SCAN_CASES, ids=[f"d{d}_scd{scd}_sce{sce}" for d, scd, sce in SCAN_CASES])
@pytest.mark.parametrize("cell", SCAN_CELLS, ids=[short(cell) for cell in SCAN_CELLS])
def test_scan_mux_selects_next_state(jobs, cell, case):
    vectors = jobs["scan"].result(timeout=JOB_SECONDS)
    vdd = kit.corner(CORNER).vdd
    time = vectors["time"] * 1e9
    _, probes = scan_schedule(SCAN_CASES.index(case))
    assert time[-1] >= max(probes.values()), f"run stopped at {time[-1]:.3f} ns"

    expected = next_state(*case)
    levels = {"before": 1 - expected, "after": expected}
    output = vectors[f"v({output_net(cell)})"]
    measured = {probe: float(np.interp(when, time, output)) for probe, when in probes.items()}
    print(f"{cell} D {case[0]} SCD {case[1]} SCE {case[2]}: "
          + ", ".join(f"Q {probe} the edge {value:.3f} V" for probe, value in measured.items()))
    wrong = {probe: round(value, 3) for probe, value in measured.items()
             if abs(value - levels[probe] * vdd) > MARGIN * vdd}
    assert wrong == {}


# drive 2 against drive 1

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sdff_2_is_faster_at_heavy_load(jobs, edge):
    vectors = jobs["drive"].result(timeout=JOB_SECONDS)
    single, double = SCAN_CELLS
    delays = {name: clock_to_q(vectors, name, edge) for name in SCAN_CELLS}
    print(f"clock-to-Q, Q {edge}, {CLOCK_SLEW} ns clock, {HEAVY_LOAD} pF: "
          f"{short(single)} {delays[single] * 1e3:.1f} ps, {short(double)} {delays[double] * 1e3:.1f} ps")
    assert delays[double] < delays[single]
