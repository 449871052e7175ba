import os
import signal

import pytest

from bistable import cells, characterise, kit
from bistable.spice import pool
from bistable.spice.cache import Cache

CELL = "bistable__dff_1"
CORNER = "tt_025C_1v80"


def small_settings():
    """Setup on two slews of each axis and one delay point: seven tasks, 14 entries."""
    spec = cells.cell(CELL)
    header = characterise.header_for(spec)
    settings = characterise.default_settings(header, spec=spec)
    settings.clock_slews = settings.data_slews = settings.clock_slews[2:4]
    settings.delay_slews, settings.delay_loads = header.delay_index_1[:1], header.delay_index_2[:1]
    settings.checks = ("setup",)
    return settings


class Killer:
    """Kills the worker of one task after its first entry, and the worker of another each time it starts."""

    def __init__(self, tasks, cache):
        self.tasks = tasks
        self.cache = cache
        self.once = next(number for number, task in enumerate(tasks) if task.kind == "constraint")
        self.always = next(number for number, task in enumerate(tasks) if task.kind == "delay")
        self.kills = []
        self.rows_at_kill = None
        self.events = []

    def __call__(self, event):
        self.events.append(event)
        first_entry = event.kind == "entry" and event.task == self.once and event.new and not self.kills
        if first_entry:
            self.rows_at_kill = len(self.cache)
        if first_entry or (event.kind == "started" and event.task == self.always):
            self.kills.append(event.pid)
            os.kill(event.pid, signal.SIGKILL)


@pytest.fixture(scope="module")
def killed_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pool")
    cache = Cache(folder / "cache.sqlite")
    settings = small_settings()
    tasks = characterise.plan([CORNER], settings, cells.cell(CELL))
    killer = Killer(tasks, cache)
    results = characterise.characterise(CELL, [CORNER], cache, 2, killer, settings, folder=str(folder / "run"))
    rerun_events = []
    rerun = characterise.characterise(CELL, [CORNER], cache, 2, rerun_events.append, settings,
                                      folder=str(folder / "rerun"))
    return {"killer": killer, "tasks": tasks, "result": results[CORNER], "rerun": rerun[CORNER],
            "rerun_events": rerun_events, "cache": cache}


def test_finished_entries_reach_the_cache_before_the_kill(killed_run):
    assert killed_run["killer"].rows_at_kill > 0


def test_a_killed_task_is_handed_out_again_and_completes(killed_run):
    killer = killed_run["killer"]
    lost = [event for event in killer.events if event.kind == "lost"]
    assert {event.task for event in lost} == {killer.once, killer.always}

    # the replayed first entry of the killed task came from the rows it had made
    replayed = [event for event in killer.events
                if event.kind == "entry" and event.task == killer.once and not event.new]
    assert len(replayed) == 1
    assert replayed[0].simulated == 0 and replayed[0].cached > 0

    result = killed_run["result"]
    assert result["bracket_errors"] == []
    (setup,) = result["constraints"]
    assert all(value is not None for row in setup["rise_constraint"] + setup["fall_constraint"] for value in row)


def test_a_task_whose_worker_dies_twice_fails_and_the_rest_stay(killed_run):
    killer = killed_run["killer"]
    failed = [event for event in killer.events if event.kind == "failed"]
    assert [event.task for event in failed] == [killer.always]
    assert len(killer.kills) == 3

    result = killed_run["result"]
    assert result["delays"][0]["cell_rise"] is None and result["delays"][0]["cell_fall"] is None
    reasons = {error["reason"] for error in result["errors"]}
    assert len(reasons) == 1 and "died 2 times" in reasons.pop()
    assert {pin: set(values) for pin, values in
            ((pin, result["pins"][pin]["capacitance"]) for pin in ("CLK", "D"))} == {
        "CLK": {"rise", "fall"}, "D": {"rise", "fall"}}


def test_a_rerun_simulates_only_what_failed(killed_run):
    rerun = killed_run["rerun"]
    tasks = killed_run["tasks"]
    killer = killed_run["killer"]
    entries = [event for event in killed_run["rerun_events"] if event.kind == "entry"]
    simulated = {tasks[event.task].kind for event in entries if event.simulated}
    assert simulated == {"delay"}
    assert all(event.simulated == 0 for event in entries if event.task != killer.always)
    assert rerun["constraints"] == killed_run["result"]["constraints"]
    assert rerun["delays"][0]["cell_rise"] is not None


def test_a_worker_that_cannot_load_stops_the_run():
    with pytest.raises(pool.WorkerError, match="no models here"):
        pool.run([characterise.Task("capacitance", CORNER, pin="D")], Refuser, (), 1)


class Refuser:
    def __init__(self):
        raise kit.KitError("no models here")


@pytest.mark.parametrize("workers, tasks, expected", [(2, 7, 2), (7, 2, 2), (3, 3, 3), (4, 0, 1)])
def test_worker_count_is_the_fewer_of_workers_and_tasks(workers, tasks, expected):
    assert pool.worker_count(workers, tasks) == expected


@pytest.mark.parametrize("workers", [0, -2])
def test_worker_count_needs_a_worker(workers):
    with pytest.raises(ValueError):
        pool.worker_count(workers, 5)


class DeadConnection:
    def send(self, message):
        raise BrokenPipeError("the worker has gone")


class ExitedProcess:
    pid = 1


def test_a_worker_that_died_idle_is_not_given_the_task():
    run = pool._Run([characterise.Task("capacitance", CORNER, pin="D")], Refuser, (), 1, None, None, 1)
    handle = pool._Handle(ExitedProcess(), DeadConnection(), ready=True)
    run.handles.append(handle)
    run.dispatch()
    assert handle.stopping and handle.task is None
    assert list(run.pending) == [0] and run.attempts == {}
