"""Worker processes that each source one circuit and measure table entries against it.

The parent hands a task to an idle worker, and the worker sends back every table
entry as it finishes, with the cache rows it simulated for it. A worker that dies
is replaced, and its task is handed out once more with the rows its entries had
already made, so the finished entries of the task come back from those rows.
"""

import os
import signal
import traceback
from collections import deque
from dataclasses import dataclass
from multiprocessing import get_context
from multiprocessing.connection import wait

RETRIES = 1


class WorkerError(RuntimeError):
    """A worker could not load its circuit, or a task raised an error that is no failed measurement."""

    def __init__(self, message, detail=""):
        super().__init__(message)
        self.detail = detail


class SessionLost(RuntimeError):
    """Raised inside a worker whose ngspice session has exited, so that the worker is replaced."""


@dataclass
class Event:
    kind: str
    task: int
    pid: int
    label: object = None
    failed: bool = False
    new: bool = True
    simulated: int = 0
    cached: int = 0
    seconds: float = 0.0
    reason: str = ""


# worker side

def _worker(connection, opener, arguments):
    # Ctrl-C reaches every process of the terminal's group; the parent stops the workers.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        worker = opener(*arguments)
    except Exception as error:
        _send(connection, ("error", None, str(error), traceback.format_exc()))
        return
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    _send(connection, ("ready",))

    while True:
        try:
            message = connection.recv()
        except (EOFError, OSError):
            return
        if message is None:
            return
        _, number, task, rows = message
        worker.add_rows(rows)

        def report(label, entry, failed):
            connection.send(("entry", number, label, entry, failed, worker.take_rows(), worker.take_counts()))

        try:
            worker.perform(task, report)
        except SessionLost:
            os._exit(3)
        except (BrokenPipeError, EOFError):
            return
        except Exception as error:
            _send(connection, ("error", number, str(error), traceback.format_exc()))
            return
        _send(connection, ("done", number))


def _send(connection, message):
    try:
        connection.send(message)
    except OSError:
        pass


# parent side

def worker_count(workers, tasks):
    """No more workers than tasks, and at least one."""
    if workers < 1:
        raise ValueError(f"{workers} workers: at least one is needed")
    return max(1, min(workers, tasks))


@dataclass
class _Handle:
    process: object
    connection: object
    ready: bool = False
    task: int | None = None
    stopping: bool = False


class _Run:
    def __init__(self, tasks, opener, arguments, workers, progress, store, retries):
        self.tasks = tasks
        self.opener = opener
        self.arguments = arguments
        self.workers = worker_count(workers, len(tasks))
        self.progress = progress or (lambda event: None)
        self.store = store or (lambda rows: None)
        self.retries = retries
        self.context = get_context("spawn")
        self.pending = deque(range(len(tasks)))
        self.attempts = {}
        self.produced = {number: {} for number in range(len(tasks))}
        self.entries = {number: {} for number in range(len(tasks))}
        self.failures = {}
        self.handles = []

    def start(self):
        parent_end, child_end = self.context.Pipe()
        process = self.context.Process(target=_worker, args=(child_end, self.opener, self.arguments), daemon=True)
        process.start()
        child_end.close()
        self.handles.append(_Handle(process, parent_end))

    def busy(self):
        return any(handle.task is not None for handle in self.handles)

    def dispatch(self):
        for handle in self.handles:
            if not handle.ready or handle.task is not None or handle.stopping:
                continue
            if self.pending:
                number = self.pending[0]
                try:
                    handle.connection.send(("task", number, self.tasks[number], self.produced[number]))
                except OSError:
                    # it died while idle; its sentinel brings it to lost(), which replaces it
                    handle.stopping = True
                    continue
                self.pending.popleft()
                handle.task = number
                self.attempts[number] = self.attempts.get(number, 0) + 1
                self.progress(Event("started", number, handle.process.pid))
            else:
                handle.stopping = True
                _send(handle.connection, None)

    def receive(self, handle, message):
        kind = message[0]
        if kind == "ready":
            handle.ready = True
        elif kind == "entry":
            _, number, label, entry, failed, rows, (simulated, cached, seconds) = message
            self.store(rows)
            self.produced[number].update(rows)
            new = label not in self.entries[number]
            self.entries[number][label] = entry
            self.progress(Event("entry", number, handle.process.pid, label, failed, new, simulated, cached, seconds))
        elif kind == "done":
            handle.task = None
        elif kind == "error":
            _, number, text, detail = message
            where = "while loading its circuit" if number is None else f"in task {self.tasks[number]}"
            raise WorkerError(text, f"worker {handle.process.pid} failed {where}:\n{detail}")

    def drain(self, handle):
        """Read what the worker sent; False once it has gone."""
        while True:
            try:
                if not handle.connection.poll():
                    break
                message = handle.connection.recv()
            except (EOFError, OSError):
                return False
            self.receive(handle, message)
        return handle.process.is_alive()

    def lost(self, handle):
        self.handles.remove(handle)
        handle.process.join()
        handle.connection.close()
        code = handle.process.exitcode
        if not handle.ready:
            raise WorkerError(f"a worker exited with code {code} while loading its circuit")
        number = handle.task
        if number is not None:
            if self.attempts[number] <= self.retries:
                self.pending.appendleft(number)
                self.progress(Event("lost", number, handle.process.pid, reason=f"exit code {code}"))
            else:
                reason = f"its worker died {self.attempts[number]} times (last exit code {code})"
                self.failures[number] = reason
                self.progress(Event("failed", number, handle.process.pid, failed=True, reason=reason))
        if self.pending and len([other for other in self.handles if not other.stopping]) < self.workers:
            self.start()

    def run(self):
        for _ in range(self.workers):
            self.start()
        while self.pending or self.busy():
            self.dispatch()
            watched = [handle.connection for handle in self.handles] + [handle.process.sentinel for handle in self.handles]
            ready = set(wait(watched))
            for handle in list(self.handles):
                if handle.connection in ready or handle.process.sentinel in ready:
                    if not self.drain(handle):
                        self.lost(handle)
        return self.entries, self.failures

    def close(self, graceful):
        for handle in self.handles:
            if graceful:
                _send(handle.connection, None)
            else:
                handle.process.kill()
        for handle in self.handles:
            handle.process.join()
            handle.connection.close()
        self.handles = []


def run(tasks, opener, arguments, workers, progress=None, store=None, retries=RETRIES):
    """Measure every task on up to `workers` processes, each made by `opener(*arguments)`.

    The opener's object must offer add_rows, take_rows, take_counts and
    perform(task, report), where report(label, entry, failed) is called once an entry.
    Returns the entries of each task by label, and the tasks that failed with the reason.
    Rows reach `store` as each entry finishes.
    """
    if not tasks:
        return {}, {}
    job = _Run(tasks, opener, arguments, workers, progress, store, retries)
    graceful = False
    try:
        result = job.run()
        graceful = True
        return result
    finally:
        job.close(graceful)
