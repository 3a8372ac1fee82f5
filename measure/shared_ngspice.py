# ============================================================================
# shared_ngspice.py -- ngspice session driven through libngspice
# ============================================================================

import ctypes
import ctypes.util
import os

import numpy


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name",     ctypes.c_char_p),
        ("type",     ctypes.c_int),
        ("flags",    ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.c_void_p),
        ("length",   ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT      = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                              ctypes.c_int, ctypes.c_void_p)
_BG_RUN    = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _library_path():
    found = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    if not found:
        raise SimulationError("libngspice not found")
    return found


class Session:
    """One ngspice circuit, run in steps: stop, measure, alter, resume."""

    def __init__(self, log_path):
        self.log = open(log_path, "w")
        self.errors = []
        self.library = ctypes.CDLL(_library_path())
        self._callbacks = (_SEND_CHAR(self._send_char), _SEND_STAT(lambda *a: 0),
                           _EXIT(self._exit), _BG_RUN(lambda *a: 0))
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                                  None, None, self._callbacks[3], None)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]

    def _send_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        body = line.split(" ", 1)[-1].lower()
        if line.startswith("stderr") and ("error" in body or "fatal" in body):
            self.errors.append(line)
        return 0

    def _exit(self, status, unload, quit_request, ident, user):
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        self.log.write(f"> {text}\n")
        self.library.ngSpice_Command(text.encode())
        self.log.flush()
        if self.errors:
            raise SimulationError(f"'{text}': {self.errors[0]}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.realdata or info.contents.length == 0:
            raise SimulationError(f"no vector {name}")
        length = info.contents.length
        return numpy.ctypeslib.as_array(info.contents.realdata, shape=(length,)).copy()

    def close(self):
        self.log.close()
