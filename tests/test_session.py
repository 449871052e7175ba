import ctypes
import os
import subprocess
import sys

import pytest

from bistable.spice import engine

DEVICE_LINE = ("m.xdut.xclock_inv_n.msky130_fd_pr__nfet_01v8 xdut.clkb clk vgnd vgnd nshort_model "
               "l=    1.500000000000000e-01     w=    3.600000000000000e-01   ")

# what ngspice printed on sourcing a netlist with a 0.36 um device, as the callback receives it
NO_MODEL_BIN = [
    "stdout Circuit: * bistable sequential testbench: bistable__dff_1 at process tt, 25.0 c",
    "stdout option SCALE: Scale is set to 1e-06 for instance and model parameters",
    "stderr Error on line 770 or its substitute:",
    "stderr " + DEVICE_LINE,
    "stderr could not find a valid modelname",
    "stderr Simulation interrupted due to error!",
]


# vectors

class FakeLibrary:
    def __init__(self, length, data):
        self.info = engine._VectorInfo()
        self.buffer = (ctypes.c_double * max(1, len(data)))(*data)
        self.info.v_length = length
        self.info.v_realdata = ctypes.cast(self.buffer, ctypes.POINTER(ctypes.c_double)) if data else None

    def ngGet_Vec_Info(self, name):
        return ctypes.pointer(self.info)


def session_with(library):
    session = engine.Session.__new__(engine.Session)
    session._library = library
    return session


def test_vector_is_read():
    session = session_with(FakeLibrary(3, [0.0, 0.9, 1.8]))
    assert session.vector("v(q)").tolist() == [0.0, 0.9, 1.8]


@pytest.mark.parametrize("length, data", [(0, [1.0]), (-1, [1.0]), (2, [])])
def test_empty_vector_raises(length, data):
    with pytest.raises(engine.SpiceError, match="v\\(q\\)"):
        session_with(FakeLibrary(length, data)).vector("v(q)")


def test_missing_vector_raises():
    class Missing:
        def ngGet_Vec_Info(self, name):
            return ctypes.POINTER(engine._VectorInfo)()

    with pytest.raises(engine.SpiceError, match="no vector"):
        session_with(Missing()).vector("v(nowhere)")


# ngspice's reason

def test_reason_keeps_the_device_and_the_cause():
    text = engine.reason(NO_MODEL_BIN)
    assert "\n" not in text
    assert "could not find a valid modelname" in text
    assert "xdut.xclock_inv_n" in text
    assert "w= 0.36" in text
    assert "option SCALE" not in text


def test_reason_of_lines_without_complaints_is_their_tail():
    lines = ["stdout one", "stdout two", "stdout three", "stdout four"]
    assert engine.reason(lines) == "two | three | four"
    assert engine.reason([]) == "no message"


def test_long_reason_is_cut():
    text = engine.reason(["stderr " + "x" * 2000])
    assert len(text) < 500 and text.endswith("...")


SOURCE_NARROW = """
import sys
from pathlib import Path
from bistable import kit
from bistable.spice.engine import Session, SpiceError
folder = Path(sys.argv[1])
netlist = folder / "narrow.spice"
netlist.write_text(".subckt narrow_inverter a y vdd vss\\n"
                   "Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.36 l=0.15\\n"
                   "Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15\\n.ends\\n")
deck = folder / "deck.sp"
deck.write_text(f"* narrow device\\n.lib \\"{kit.MODEL_LIBRARY}\\" tt\\n.include \\"{netlist}\\"\\n"
                "V1 vdd 0 1.8\\nV2 a 0 0\\nX1 a y vdd 0 narrow_inverter\\n.end\\n")
session = Session(folder / "run")
try:
    session.source(deck)
except SpiceError as error:
    print(error)
"""


def test_ngspice_reason_reaches_the_error(tmp_path):
    completed = subprocess.run([sys.executable, "-c", SOURCE_NARROW, str(tmp_path)], capture_output=True, text=True,
                               timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    lines = completed.stdout.strip().splitlines()
    assert completed.returncode == 0, completed.stderr[-2000:]
    assert len(lines) == 1, completed.stdout
    assert "could not find a valid modelname" in lines[0]
    assert "x1.xn" in lines[0].lower() and "w= 0.36" in lines[0]


# library override

def test_a_library_override_that_names_no_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("BISTABLE_LIBNGSPICE", str(tmp_path / "nonexistent.so"))
    with pytest.raises(engine.SpiceError, match="names no file"):
        engine._load_library()


def test_an_empty_library_override_fails(monkeypatch):
    monkeypatch.setenv("BISTABLE_LIBNGSPICE", "")
    with pytest.raises(engine.SpiceError, match="names no file"):
        engine._load_library()


def test_a_library_override_that_is_no_library_fails(monkeypatch, tmp_path):
    garbled = tmp_path / "libngspice.so"
    garbled.write_text("not a shared library\n")
    monkeypatch.setenv("BISTABLE_LIBNGSPICE", str(garbled))
    with pytest.raises(engine.SpiceError, match="does not load"):
        engine._load_library()


def test_without_an_override_the_system_library_loads(monkeypatch):
    monkeypatch.delenv("BISTABLE_LIBNGSPICE", raising=False)
    assert engine._load_library() is not None
