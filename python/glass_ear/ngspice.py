import ctypes
import ctypes.util
import os
import re

import numpy as np


class NgspiceError(RuntimeError):
    pass


# Lines that ngspice prints when an analysis or a command has gone wrong. A
# failed meas in particular only says so on stderr and keeps its old value.
ERROR_PATTERNS = [
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"\bfatal\b", re.IGNORECASE),
    re.compile(r"\bfailed\b", re.IGNORECASE),
    re.compile(r"aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"not found", re.IGNORECASE),
    re.compile(r"non-increasing", re.IGNORECASE),
]

VF_REAL = 1
VF_COMPLEX = 2


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.POINTER(ctypes.c_double)),
        ("v_length", ctypes.c_int),
    ]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)
SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
SEND_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def library_path():
    path = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    if not path:
        raise NgspiceError("libngspice not found; set NGSPICE_LIBRARY")
    return path


class Ngspice:
    """One shared-library ngspice: one model load and one mismatch draw a run."""

    def __init__(self, log=None):
        self.log = log
        self.lines = []
        self.exited = None
        self.lib = ctypes.CDLL(library_path())
        self._send_char = SEND_CHAR(self._on_char)
        self._send_stat = SEND_STAT(lambda text, ident, user: 0)
        self._exit = CONTROLLED_EXIT(self._on_exit)
        self._running = BG_RUNNING(lambda running, ident, user: 0)
        self.lib.ngSpice_Init(self._send_char, self._send_stat, self._exit, None, None, self._running, None)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def _check(self, start, what, allow=()):
        if self.exited is not None:
            raise NgspiceError(f"ngspice exited with status {self.exited} during {what}")
        for line in self.lines[start:]:
            if not line.startswith("stderr"):
                continue
            body = line[len("stderr"):].strip()
            if any(pattern.search(body) for pattern in allow):
                continue
            if any(pattern.search(body) for pattern in ERROR_PATTERNS):
                raise NgspiceError(f"{what}: {body}")

    def load(self, lines):
        start = len(self.lines)
        encoded = [line.encode() for line in lines] + [None]
        array = (ctypes.c_char_p * len(encoded))(*encoded)
        if self.lib.ngSpice_Circ(array) != 0:
            raise NgspiceError("the circuit did not load")
        self._check(start, "circuit load")

    def command(self, text, allow=()):
        """Runs one control-language line; any error line raises."""
        start = len(self.lines)
        status = self.lib.ngSpice_Command(text.encode())
        if status != 0:
            raise NgspiceError(f"command failed: {text}")
        self._check(start, text, allow)
        return [line.split(" ", 1)[1] if " " in line else "" for line in self.lines[start:] if line.startswith("stdout")]

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise NgspiceError(f"no vector {name}")
        vector = info.contents
        length = vector.v_length
        if length <= 0:
            raise NgspiceError(f"vector {name} is empty")
        if vector.v_realdata:
            return np.ctypeslib.as_array(vector.v_realdata, shape=(length,)).copy()
        if vector.v_compdata:
            pairs = np.ctypeslib.as_array(vector.v_compdata, shape=(length * 2,)).copy()
            return pairs[0::2] + 1j * pairs[1::2]
        raise NgspiceError(f"vector {name} has no data")

    def current_plot(self):
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        return self.lib.ngSpice_CurPlot().decode()
