import re
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context
from pathlib import Path

import numpy as np
import pytest

import spice_worker
from bistable import kit

JOB_SECONDS = 240
VDD = 1.8
GATE_STEP = 0.05
DEVICE = re.compile(r"^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__[np]fet_\w+)\s+(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")
NETLISTS = sorted((Path(__file__).resolve().parents[1] / "cells").glob("*.spice"))

# netlist limits
NETLIST_BYTES = 50_000
MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
LENGTH = 0.15
CONTACTED_DIFFUSION = 0.29

# A node between two stacked devices of the scan mux is an uncontacted 0.21 um strip,
# half of it to each device, with the gate edge left out of its perimeter.
SERIES_DIFFUSION = 0.105

# peak substrate current over the sweep, and its rise over the current with the gate off
SUBSTRATE_FLOOR = 1e-12
SWITCHING_GAIN = 100.0


def devices(netlist):
    """(line, model, parameters) of each device in a netlist; a device line that does not parse fails."""
    found = []
    for line in netlist.read_text().splitlines():
        if not line.upper().startswith("X"):
            continue
        match = DEVICE.match(line)
        assert match, f"unparsed device line in {netlist.name}: {line}"
        found.append((line, match.group(1).lower(), dict(PARAMETER.findall(match.group(2)))))
    return found


def device_sizes(netlist):
    """Distinct (model, w, l) of the devices in a netlist."""
    return sorted({(model, float(parameters["w"]), float(parameters["l"]))
                   for _, model, parameters in devices(netlist)})


def vector_name(index, model):
    return f"@m.xdevice{index}.m{model}[isub]"


def device_deck(sizes):
    """One device of each size, drain-source at 1.8 V, gate-source swept by vgate."""
    lines = [
        "* substrate current of each device size",
        f'.lib "{kit.MODEL_LIBRARY}" tt',
        ".temp 25",
        f"Vsupply supply 0 {VDD}",
        "Vgate gate 0 0",
        "Egate_p gate_p 0 supply gate 1",
    ]
    for index, (model, width, length) in enumerate(sizes):
        if "nfet" in model:
            nodes = "supply gate 0 0"
        else:
            nodes = "0 gate_p supply supply"
        lines.append(f"Xdevice{index} {nodes} {model} w={width} l={length}")
    lines.append(".save " + " ".join(vector_name(index, model) for index, (model, _, _) in enumerate(sizes)))
    lines.append(".end")
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def sizes():
    assert NETLISTS, "no netlists in cells/"
    return sorted(set().union(*(device_sizes(netlist) for netlist in NETLISTS)))


@pytest.fixture(scope="module")
def jobs(tmp_path_factory, sizes):
    folder = tmp_path_factory.mktemp("cell")
    vectors = ["v-sweep"] + [vector_name(index, model) for index, (model, _, _) in enumerate(sizes)]
    setups = [("setup", edge, 0.01, 0.5, VDD) for edge in ("rise", "fall")]
    with ProcessPoolExecutor(max_workers=2, mp_context=get_context("spawn"), max_tasks_per_child=1) as pool:
        yield {
            "setup": pool.submit(spice_worker.session_job, str(folder / "setup"), setups),
            "devices": pool.submit(spice_worker.device_job, str(folder / "devices"), device_deck(sizes),
                                   f"dc vgate 0 {VDD} {GATE_STEP}", vectors),
        }


# device sizes

def test_netlist_device_sizes(sizes):
    assert sizes == [
        ("sky130_fd_pr__nfet_01v8", 0.42, 0.15), ("sky130_fd_pr__nfet_01v8", 0.65, 0.15),
        ("sky130_fd_pr__nfet_01v8", 0.84, 0.15),
        ("sky130_fd_pr__pfet_01v8", 0.42, 0.15), ("sky130_fd_pr__pfet_01v8", 0.65, 0.15),
        ("sky130_fd_pr__pfet_01v8", 1.0, 0.15), ("sky130_fd_pr__pfet_01v8", 1.4, 0.15)]


def series_nodes(netlist):
    """Nodes that join the diffusions of exactly two devices and drive no gate or port."""
    ports = set()
    uses, gates = {}, set()
    for line in netlist.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            ports.update(line.split()[2:])
        elif line.upper().startswith("X"):
            drain, gate, source = line.split()[1:4]
            gates.add(gate)
            for node in (drain, source):
                uses[node] = uses.get(node, 0) + 1
    return {node for node, count in uses.items() if count == 2 and node not in gates and node not in ports}


def diffusion_estimates(width, series):
    """The estimates a terminal may carry: contacted, or on a series node also the shared strip."""
    contacted = (width * CONTACTED_DIFFUSION, 2 * (width + CONTACTED_DIFFUSION))
    return [contacted, (width * SERIES_DIFFUSION, width + 2 * SERIES_DIFFUSION)] if series else [contacted]


def test_netlist_limits_and_diffusion_estimates():
    assert NETLISTS, "no netlists in cells/"
    problems = []
    for netlist in NETLISTS:
        size = netlist.stat().st_size
        if size >= NETLIST_BYTES:
            problems.append(f"{netlist.name}: {size} bytes")
        found = devices(netlist)
        if not found:
            problems.append(f"{netlist.name}: no devices")
        for line, model, parameters in found:
            name = line.split()[0]
            if model not in MODELS:
                problems.append(f"{netlist.name} {name}: model {model}")
            if float(parameters.get("l", "nan")) != LENGTH:
                problems.append(f"{netlist.name} {name}: l={parameters.get('l')}")
            width = float(parameters["w"])
            drain, _, source = line.split()[1:4]
            for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                found = (float(parameters.get(area, "nan")), float(parameters.get(perimeter, "nan")))
                allowed = diffusion_estimates(width, node in series_nodes(netlist))
                if not any(found == pytest.approx(estimate, rel=1e-6) for estimate in allowed):
                    problems.append(f"{netlist.name} {name}: {area}, {perimeter} = {found}, estimates {allowed}")
    assert problems == []


def test_a_wrong_diffusion_estimate_is_found(tmp_path):
    # a contacted terminal given the series strip's estimate
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A Y VGND VNB\n"
                       "Xbottom mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.0882 "
                       "pd=1.05 ps=1.05\n"
                       "Xtop Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=2.26 ps=1.05\n"
                       ".ends\n")
    assert series_nodes(netlist) == {"mid"}
    assert diffusion_estimates(0.84, True)[1] == pytest.approx((0.0882, 1.05))
    bottom_source = diffusion_estimates(0.84, "VGND" in series_nodes(netlist))
    assert not any((0.0882, 1.05) == pytest.approx(estimate) for estimate in bottom_source)


def test_substrate_current_of_every_size(jobs, sizes):
    vectors = jobs["devices"].result(timeout=JOB_SECONDS)
    sweep = vectors["v-sweep"]
    assert len(sweep) == round(VDD / GATE_STEP) + 1

    quiet = []
    for index, size in enumerate(sizes):
        current = np.abs(vectors[vector_name(index, size[0])])
        peak = current.max()
        print(f"{size}: isub {current[0]:.3e} A off, peak {peak:.3e} A at Vgs {sweep[current.argmax()]:.2f} V")
        if not (peak > SUBSTRATE_FLOOR and peak > SWITCHING_GAIN * current[0]):
            quiet.append(size)
    assert quiet == []


# rising and falling data

def test_rise_and_fall_setup_differ(jobs):
    rise, fall = jobs["setup"].result(timeout=JOB_SECONDS)
    print(f"setup at 0.01 ns clock, 0.5 ns data: rise {rise['setup'] * 1e3:.2f} ps in {rise['runs']} runs, "
          f"fall {fall['setup'] * 1e3:.2f} ps in {fall['runs']} runs")

    # The data inverter's nfet is the stronger device, so its switching point lies
    # below VDD/2: a slow falling D reaches it after its 50% point and a rising D
    # before, which makes the falling setup the longer one.
    assert fall["setup"] - rise["setup"] > 0.02
