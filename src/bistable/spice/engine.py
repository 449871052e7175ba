"""A libngspice session over ctypes that holds exactly one circuit."""

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    def __init__(self, message, reason=None):
        super().__init__(message)
        self.reason = reason or message


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# lines that ngspice prints on stderr without being fatal
_HARMLESS = (
    re.compile(r"^stderr Note:"),
    re.compile(r"^stderr Warning: .*(redefined|ignored)", re.IGNORECASE),
    re.compile(r"^stderr\s*$"),
    re.compile(r"^stderr Using SPARSE"),
    re.compile(r"^stderr Doing analysis"),
    re.compile(r"^stderr\s+(Reference value|No\. of Data Rows)"),
)
_ERROR = re.compile(r"error|fatal|singular|timestep too small|aborted|cannot|can't|not found|unknown",
                    re.IGNORECASE)

LIBRARY_NAMES = ("libngspice.so.0", "libngspice.so")

# Every session runs with these, and the cache key holds them.
OPTIONS = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")

# long numbers in ngspice's echo of a device line
_LONG_NUMBER = re.compile(r"[-+]?\d\.\d{6,}e[-+]\d+")
_REASON_LENGTH = 400


def _load_library():
    # a set variable is the only candidate, so a wrong path never falls back to another library
    override = os.environ.get("BISTABLE_LIBNGSPICE")
    if override is not None:
        if not Path(override).is_file():
            raise SpiceError(f"BISTABLE_LIBNGSPICE is {override!r}, which names no file")
        try:
            return ctypes.CDLL(override)
        except OSError as error:
            raise SpiceError(f"BISTABLE_LIBNGSPICE {override} does not load: {error}") from None
    candidates = []
    found = ctypes.util.find_library("ngspice")
    if found:
        candidates.append(found)
    candidates += list(LIBRARY_NAMES) + ["/usr/local/lib/libngspice.so.0", "/usr/lib/x86_64-linux-gnu/libngspice.so.0"]
    for name in candidates:
        try:
            return ctypes.CDLL(name)
        except OSError:
            continue
    raise SpiceError("libngspice not found (set BISTABLE_LIBNGSPICE)")


def _text(line):
    """A callback line without its stdout or stderr tag."""
    return line.split(None, 1)[1] if len(line.split(None, 1)) == 2 else ""


def is_error(line):
    if not line.startswith("stderr"):
        return False
    if any(pattern.search(line) for pattern in _HARMLESS):
        return False
    return bool(_ERROR.search(line))


def reason(lines):
    """ngspice's own words on a failure, on one line: every complaint on stderr, numbers shortened.

    ngspice names the cause on the lines after its "Error on line" header (the device
    it echoes, then "could not find a valid modelname"), so those lines are kept too.
    """
    complaints = [_text(line) for line in lines
                  if line.startswith("stderr") and not any(pattern.search(line) for pattern in _HARMLESS)]
    complaints = [" ".join(_LONG_NUMBER.sub(lambda match: f"{float(match.group()):.6g}", text).split())
                  for text in complaints if text.strip()]
    text = " | ".join(complaints) or " | ".join(_text(line) for line in lines[-3:]) or "no message"
    return text if len(text) <= _REASON_LENGTH else text[:_REASON_LENGTH] + " ..."


class Session:
    """One libngspice instance in this process, sourcing one circuit for its life.

    libngspice keeps global state, so a process can hold one session only. A
    second `source` in the same process costs several times the first parse of
    the model library, so a new circuit needs a new process.
    """

    _taken = False

    def __init__(self, folder):
        if Session._taken:
            raise SpiceError("this process already holds a ngspice session")
        Session._taken = True
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        os.chdir(self.folder)
        os.environ["OMP_NUM_THREADS"] = "1"
        self.lines = []
        self.dead = False
        self.circuit = None
        self._library = _load_library()
        self._callbacks = (
            _SEND_CHAR(self._on_char), _SEND_STAT(self._on_stat), _CONTROLLED_EXIT(self._on_exit),
            _SEND_DATA(lambda *args: 0), _SEND_INIT(lambda *args: 0), _BG_RUNNING(lambda *args: 0))
        self._library.ngSpice_Init(*self._callbacks, None)
        self._library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.version = None
        banner = self.command("version -s")
        for line in banner:
            match = re.search(r"ngspice-(\d+)", line)
            if match:
                self.version = match.group(1)
        if self.version != "45":
            raise SpiceError(f"libngspice 45 is required, found {self.version}")
        self.version_text = "\n".join(_text(line) for line in banner if _text(line).strip("* "))
        for option in OPTIONS:
            self.command(option)

    def identity(self):
        """What the cache key needs of the simulator: its full version text and our option lines."""
        return {"version": self.version_text, "options": list(OPTIONS)}

    # callbacks
    def _on_char(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.dead = True
        return 0

    # commands
    def command(self, text):
        if self.dead:
            raise SpiceError("ngspice session has exited")
        start = len(self.lines)
        status = self._library.ngSpice_Command(text.encode())
        new = self.lines[start:]
        errors = [line for line in new if is_error(line)]
        if status != 0 or errors or self.dead:
            cause = reason(new)
            raise SpiceError(f"ngspice '{text}' failed: {cause}", cause)
        return new

    def source(self, deck_path):
        if self.circuit is not None:
            raise SpiceError("a session sources one circuit only; start a new worker")
        self.command(f"source {Path(deck_path).resolve()}")
        self.circuit = Path(deck_path)

    def transient(self, analysis, vectors):
        """Run the analysis, read the vectors and destroy the plot so memory stays flat."""
        self.command(analysis)
        plot = self._library.ngSpice_CurPlot().decode()
        try:
            return {name: self.vector(name) for name in vectors}
        finally:
            self.command(f"destroy {plot}")

    def vector(self, name):
        info = self._library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name}")
        length = info.contents.v_length
        if length <= 0 or not info.contents.v_realdata:
            raise SpiceError(f"vector {name} is empty or complex")
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).copy()
