"""One ngspice session in this process, through its shared library."""

import ctypes
import ctypes.util
import os
import re

_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|no such command|could not find a valid modelname|"
                    r"unable to open input file|too (few|many) parameters", re.I)


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """Loads a deck once; alter, run and read vectors after that."""

    def __init__(self, deck_text, log_path=None):
        name = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice") \
            or "libngspice.so.0"
        self._lib = ctypes.CDLL(name)
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lines = []
        self._log = open(log_path, "a") if log_path else None
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *a: 0),
                           _EXIT(self._exit), _RUNNING(lambda *a: 0))
        self._lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                               None, None, self._callbacks[3], None)
        for command in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"):
            self.command(command)
        lines = deck_text.splitlines()
        array = (ctypes.c_char_p * (len(lines) + 2))()
        for index, line in enumerate(lines):
            array[index] = line.encode()
        array[len(lines)] = b".end"
        array[len(lines) + 1] = None
        self._mark()
        if self._lib.ngSpice_Circ(array) != 0:
            raise SimulationError("ngspice refused the circuit")
        self._check("loading the circuit")

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self._log:
            self._log.write(line + "\n")
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.lines.append(f"ngspice exit {status}")
        return 0

    def _mark(self):
        self._start = len(self.lines)

    def _check(self, what):
        bad = [line for line in self.lines[self._start:] if _ERROR.search(line)]
        if bad:
            raise SimulationError(f"{what}: {bad[0].strip()}")

    def command(self, text):
        self._mark()
        self._lib.ngSpice_Command(text.encode())
        self._check(text)

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SimulationError(f"no vector {name}")
        return [info.contents.real[i] for i in range(info.contents.length)]

    def close(self):
        if self._log:
            self._log.close()
