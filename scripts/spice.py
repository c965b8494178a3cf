"""One ngspice process driven from Python through the shared library."""

import atexit
import ctypes
import ctypes.util
import os
import re

import numpy as np

from corner import MeasurementError


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.POINTER(_Complex)),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# ngspice reports these on stderr without failing the command
_FATAL = re.compile(r"error|singular matrix|timestep too small|no convergence|could not find|unknown", re.IGNORECASE)
_HARMLESS = re.compile(r"warning|note:|using sparse|trying gmin|gmin stepping|source stepping", re.IGNORECASE)


class SpiceError(MeasurementError):
    pass


class Session:
    """A circuit loaded once; analyses, alters and resets run in the same process."""

    def __init__(self, deck_path, log_path, settings=()):
        name = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
        if not name:
            raise SpiceError("libngspice is not installed")
        self._library = ctypes.CDLL(name)
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._library.ngSpice_CurPlot.restype = ctypes.c_char_p
        # line buffered and closed at exit, so that a bench stopped by an error leaves its whole log
        self._log = open(log_path, "w", buffering=1)
        atexit.register(self.close)
        self._errors = []
        self._exited = False
        self._callbacks = (
            _SEND_CHAR(self._on_text),
            _SEND_STAT(lambda text, ident, user: 0),
            _EXIT(self._on_exit),
            None,
            None,
            _BG_RUNNING(lambda running, ident, user: 0),
        )
        self._library.ngSpice_Init(*self._callbacks, None)
        for setting in ("num_threads=1", "ng_nomodcheck", "ngbehavior=hsa", "norefvalue", *settings):
            self.command(f"set {setting}")
        self.command(f"source {deck_path}")
        self.check("loading the deck")

    def _on_text(self, text, ident, user):
        line = text.decode(errors="replace")
        if not self._log.closed:
            self._log.write(line + "\n")
        stream, _, message = line.partition(" ")
        if stream == "stderr" and _FATAL.search(message) and not _HARMLESS.search(message):
            self._errors.append(message.strip())
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self._exited = True
        return 0

    def command(self, text):
        self._log.write(f"> {text}\n")
        if self._library.ngSpice_Command(text.encode()) != 0:
            self._errors.append(f"command failed: {text}")
        if self._exited:
            self._errors.append(f"ngspice exited during: {text}")

    def check(self, step):
        if self._errors:
            found, self._errors = self._errors, []
            self._log.write(f"failed: {step}\n")
            self._log.flush()
            raise SpiceError(f"{step}: " + "; ".join(found[:5]))

    def run(self, analysis):
        self.command(analysis)
        self.check(analysis)
        return self._library.ngSpice_CurPlot().decode()

    def vector(self, name):
        info = self._library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length <= 0:
            raise SpiceError(f"no vector {name} in the current plot")
        entry = info.contents
        if entry.real:
            return np.ctypeslib.as_array(entry.real, shape=(entry.length,)).copy()
        values = np.ctypeslib.as_array(entry.complex, shape=(entry.length,)).copy()
        return values["real"] + 1j * values["imag"] if values.dtype.names else values

    def scalar(self, name):
        values = self.vector(name)
        if values.size != 1 or not np.isfinite(values[0]):
            raise SpiceError(f"{name} is not one finite value")
        return float(np.real(values[0]))

    def close(self):
        if not self._log.closed:
            self._log.close()
