import shutil
from dataclasses import replace

import pytest

from bistable import cells, kit
from bistable.characterise import Settings
from bistable.measure import bench
from bistable.measure.bench import Bench, StimulusError
from bistable.measure.layout import Capture, capture_stimulus
from bistable.spice import engine
from bistable.spice.cache import Cache, CacheError

CELL = "bistable__dff_1"
CORNER = "tt_025C_1v80"

# what Session.identity gives, written out for benches without a session
ENGINE = {"version": "** ngspice-45 shared library\n** Creation Date: Thu Jan  1 00:00:01 UTC 1970",
          "options": list(engine.OPTIONS)}


@pytest.fixture(scope="module")
def spec():
    return cells.cell(CELL)


@pytest.fixture(scope="module")
def header(spec):
    return kit.read_header(kit.HEADER_LIBERTY, spec.counterpart)


def make_bench(spec, header, settings=None, identity=ENGINE):
    return Bench(spec, kit.corner(CORNER), header, settings=(settings or Settings()).key(), engine=identity)


def make_stimulus(header, offset=0.1):
    capture = Capture("setup", "rise", 0.1224745, 0.1224745, 0.05, 1.8)
    return capture_stimulus(capture, offset, header, 1.5)


# cache file

def test_cache_rows_by_circuit(tmp_path):
    path = tmp_path / "cache" / "runs.sqlite"
    cache = Cache(path)
    cache.store("circuit_a", {"key1": {"clock_to_q": 0.25}, "key2": {"clock_to_q": None}})
    cache.store("circuit_b", {"key3": {"charge": 1e-15}})

    assert cache.rows("circuit_a") == {"key1": {"clock_to_q": 0.25}, "key2": {"clock_to_q": None}}
    assert cache.rows("circuit_b") == {"key3": {"charge": 1e-15}}
    assert cache.rows("circuit_c") == {}
    assert len(cache) == 3

    # a stored key is replaced, not doubled
    cache.store("circuit_a", {"key1": {"clock_to_q": 0.26}})
    assert cache.rows("circuit_a")["key1"] == {"clock_to_q": 0.26}
    assert len(cache) == 3
    cache.close()

    reopened = Cache(path)
    assert reopened.rows("circuit_b") == {"key3": {"charge": 1e-15}}
    assert len(reopened) == 3
    reopened.close()


def test_a_file_that_is_no_cache_is_named(tmp_path):
    path = tmp_path / "notes.sqlite"
    path.write_text("these are notes, not a database\n" * 200)
    with pytest.raises(CacheError, match="notes.sqlite"):
        Cache(path)


# netlist and simulator

def test_key_follows_netlist_bytes(spec, header, tmp_path):
    # The deck names the netlist by its path, so the copy stays at one path and only its bytes change.
    stimulus = make_stimulus(header)
    copy = tmp_path / "copy.spice"
    copy.write_bytes(spec.netlist.read_bytes())
    copied = replace(spec, netlist=copy)
    nominal = Bench(copied, kit.corner(CORNER), header, settings=Settings().key(), engine=ENGINE)

    # one byte changed inside a device line, as an edited width would be
    text = bytearray(copy.read_bytes())
    position = text.index(b"w=0.42")
    text[position + 5] = ord("3")
    copy.write_bytes(bytes(text))
    edited = Bench(copied, kit.corner(CORNER), header, settings=Settings().key(), engine=ENGINE)
    assert edited.circuit == nominal.circuit
    assert edited.key(stimulus) != nominal.key(stimulus)
    assert edited.key_prefix() != nominal.key_prefix()


def test_missing_netlist_is_named(spec, header, tmp_path):
    with pytest.raises(cells.CellError, match="absent.spice"):
        Bench(replace(spec, netlist=tmp_path / "absent.spice"), kit.corner(CORNER), header, engine=ENGINE)


@pytest.mark.parametrize("field, value", [
    ("options", [*engine.OPTIONS[:-1], "set ngbehavior=ps"]),
    ("options", list(engine.OPTIONS[:-1])),
    ("version", ENGINE["version"].replace("ngspice-45", "ngspice-45+")),
])
def test_key_follows_simulator(spec, header, field, value):
    stimulus = make_stimulus(header)
    changed = make_bench(spec, header, identity={**ENGINE, field: value})
    assert changed.key(stimulus) != make_bench(spec, header).key(stimulus)


def test_bench_without_simulator_refuses_to_key(spec, header):
    with pytest.raises(StimulusError):
        make_bench(spec, header, identity=None).key(make_stimulus(header))


# measurement settings and source

def test_key_follows_measure_settings(spec, header):
    stimulus = make_stimulus(header)
    nominal = make_bench(spec, header).key(stimulus)

    assert make_bench(spec, header).key(stimulus) == nominal
    assert make_bench(spec, header, Settings(constraint_load=0.06)).key(stimulus) != nominal
    assert make_bench(spec, header, Settings(degrade_pct=11.0)).key(stimulus) != nominal

    # only the settings that the key holds count
    assert make_bench(spec, header, Settings(clock_slews=(0.01, 0.5))).key(stimulus) == nominal


def test_measure_hash_follows_settings():
    nominal = Settings().key()
    assert bench.measure_hash(nominal) == bench.measure_hash(dict(nominal))
    assert bench.measure_hash(nominal) != bench.measure_hash({**nominal, "constraint_load": 0.06})
    assert bench.measure_hash(nominal) != bench.measure_hash({**nominal, "degrade_pct": 11.0})


def test_key_follows_header_thresholds(spec, header):
    stimulus = make_stimulus(header)
    nominal = make_bench(spec, header).key(stimulus)
    # an output slew read between 10% and 90% would give other transitions from the same run
    other = replace(header, slew_lower_threshold_pct_rise=10.0, slew_lower_threshold_pct_fall=10.0,
                    slew_upper_threshold_pct_rise=90.0, slew_upper_threshold_pct_fall=90.0)
    assert make_bench(spec, other).key(stimulus) != nominal
    assert make_bench(spec, replace(header, slew_derate=0.5)).key(stimulus) != nominal


def test_key_follows_engine_source(spec, header, tmp_path, monkeypatch):
    stimulus = make_stimulus(header)
    copy = tmp_path / "engine.py"
    text = bytearray(bench.ENGINE_SOURCE.read_bytes())
    copy.write_bytes(bytes(text))
    monkeypatch.setattr(bench, "ENGINE_SOURCE", copy)
    nominal = make_bench(spec, header).key(stimulus)
    assert make_bench(spec, header).key(stimulus) == nominal

    text[len(text) // 2] ^= 1
    copy.write_bytes(bytes(text))
    assert make_bench(spec, header).key(stimulus) != nominal


def copy_measure_source(folder):
    return shutil.copytree(bench.MEASURE_SOURCE, folder, ignore=shutil.ignore_patterns("__pycache__"))


def test_key_follows_measure_source(spec, header, tmp_path, monkeypatch):
    stimulus = make_stimulus(header)
    nominal = make_bench(spec, header).key(stimulus)

    # an unchanged copy hashes the same
    copy = copy_measure_source(tmp_path / "measure")
    monkeypatch.setattr(bench, "MEASURE_SOURCE", copy)
    assert make_bench(spec, header).key(stimulus) == nominal

    # one byte changed in one file
    source = copy / "waveform.py"
    text = bytearray(source.read_bytes())
    text[len(text) // 2] ^= 1
    source.write_bytes(bytes(text))
    assert make_bench(spec, header).key(stimulus) != nominal


# stimulus

def test_same_stimulus_same_key(spec, header):
    assert make_bench(spec, header).key(make_stimulus(header)) == make_bench(spec, header).key(make_stimulus(header))


def changed_points(stimulus):
    """Copies of the stimulus, each with the time or level of one source point moved by 1e-6."""
    for wave_index, (name, points) in enumerate(stimulus.waves):
        for point_index in range(len(points)):
            for axis in (0, 1):
                point = list(points[point_index])
                point[axis] += 1e-6
                new_points = points[:point_index] + (tuple(point),) + points[point_index + 1:]
                waves = stimulus.waves[:wave_index] + ((name, new_points),) + stimulus.waves[wave_index + 1:]
                yield f"{name}[{point_index}][{axis}]", replace(stimulus, waves=waves)


def test_every_source_point_is_in_the_key(spec, header):
    stimulus = make_stimulus(header)
    cell_bench = make_bench(spec, header)
    nominal = cell_bench.key(stimulus)

    changes = dict(changed_points(stimulus))
    assert len(changes) == 2 * sum(len(points) for _, points in stimulus.waves)
    same = [label for label, changed in changes.items() if cell_bench.key(changed) == nominal]
    assert same == []


@pytest.mark.parametrize("field, shift", [("vdd", 1e-6), ("load", 1e-9), ("stop", 1e-6), ("step", 1e-6)])
def test_supply_load_and_window_are_in_the_key(spec, header, field, shift):
    stimulus = make_stimulus(header)
    cell_bench = make_bench(spec, header)
    changed = replace(stimulus, **{field: getattr(stimulus, field) + shift})
    assert cell_bench.key(changed) != cell_bench.key(stimulus)


def test_offset_is_in_the_key(spec, header):
    cell_bench = make_bench(spec, header)
    assert cell_bench.key(make_stimulus(header, 0.1)) != cell_bench.key(make_stimulus(header, 0.1 + 1e-6))
