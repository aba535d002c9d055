import ctypes
import ctypes.util

import numpy as np


FATAL = ("timestep too small", "simulation(s) aborted", "no such command", "singular matrix")


class SpiceError(Exception):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Ngspice:
    """libngspice in the foreground: each command returns when it is done,
    and a transient halted by a 'stop' can be altered and resumed."""

    def __init__(self, log):
        name = ctypes.util.find_library("ngspice") or "libngspice.so"
        try:
            self._lib = ctypes.CDLL(name)
        except OSError as error:
            raise SpiceError(f"libngspice not found: {error}")
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._log = log
        self._errors = []
        self._exited = False
        self._print = _PRINT(self._on_print)
        self._exit = _EXIT(self._on_exit)
        self._lib.ngSpice_Init(self._print, self._print, self._exit, None, None, None, None)
        self.command("set num_threads=1")

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        self._log.write(line + "\n")
        body = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
        lowered = body.strip().lower()
        if lowered.startswith("error") or any(word in lowered for word in FATAL):
            self._errors.append(body.strip())
        return 0

    def _on_exit(self, status, unload, quit, ident, user):
        self._exited = True
        self._errors.append(f"ngspice exited with {status}")
        return 0

    def check(self, what):
        if self._errors or self._exited:
            errors, self._errors = self._errors, []
            raise SpiceError(f"{what}: " + "; ".join(errors[:3]))

    def circuit(self, lines):
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        self._lib.ngSpice_Circ(array)
        self.check("loading the circuit")

    def command(self, text):
        status = self._lib.ngSpice_Command(text.encode())
        self.check(text)
        if status != 0:
            raise SpiceError(f"{text}: returned {status}")

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name}")
        data = info.contents
        if not data.realdata or data.length == 0:
            raise SpiceError(f"vector {name} holds no real data")
        return np.ctypeslib.as_array(data.realdata, shape=(data.length,)).copy()
