import ctypes
import os
import re

import numpy as np

LIBRARY = "/usr/local/lib/libngspice.so"

ERROR_LINE = re.compile(r"^\s*error\b|no such command|interrupted due to error", re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


# CALLBACK TYPES
_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
_SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SendInitData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Ngspice:
    """ngspice as a shared library, driven by blocking commands.

    The library holds one simulator per process, so only one instance should
    be alive at a time. A transient is steered by pausing it at a time,
    altering sources and resuming it.
    """

    def __init__(self, library=LIBRARY, threads=1):
        if not os.path.exists(library):
            raise NgspiceError(f"ngspice library not found: {library}")
        self.output = []
        self.exited = None
        self.background = False
        self._paused = False
        self._checked = 0

        self._lib = ctypes.CDLL(library)
        self._lib.ngSpice_Init.restype = ctypes.c_int
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Command.restype = ctypes.c_int
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self._lib.ngSpice_Circ.restype = ctypes.c_int
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p

        # Keep the callbacks referenced: ngspice calls them for the life of the library.
        self._callbacks = (
            _SendChar(self._on_output),
            _SendStat(self._on_status),
            _ControlledExit(self._on_exit),
            _SendData(0),
            _SendInitData(0),
            _BGThreadRunning(self._on_background),
        )
        self._lib.ngSpice_Init(*self._callbacks, None)
        self._check("ngSpice_Init")
        self.command(f"set num_threads={threads}")

    # CALLBACKS
    def _on_output(self, text, ident, user):
        line = text.decode(errors="replace")
        self.output.append(line)
        return 0

    def _on_status(self, text, ident, user):
        return 0

    def _on_exit(self, status, immediate, on_quit, ident, user):
        self.exited = status
        return 0

    def _on_background(self, running, ident, user):
        # ngspice reports true when no background thread is running
        self.background = not running
        return 0

    # COMMANDS
    def _check(self, what):
        new_lines = self.output[self._checked:]
        self._checked = len(self.output)
        if self.exited is not None:
            raise NgspiceError(f"ngspice exited with status {self.exited} during {what}")
        lines = [_strip_stream(line) for line in new_lines]
        first = next((index for index, line in enumerate(lines) if ERROR_LINE.search(line)), None)
        if first is not None:
            raise NgspiceError(f"{what}: " + " | ".join(lines[first:first + 4]))
        return lines

    def command(self, text):
        """Run one command to completion and return its output lines."""
        if text.split()[0] in ("bg_run", "bg_resume"):
            raise NgspiceError("background commands are not used: steer with run and resume")
        status = self._lib.ngSpice_Command(text.encode())
        lines = self._check(text)
        if status != 0:
            raise NgspiceError(f"{text}: ngspice returned {status}")
        return lines

    def load(self, path):
        if not os.path.isfile(path):
            raise NgspiceError(f"deck not found: {path}")
        return self._load_checked(f"source {path}")

    def load_lines(self, lines):
        lines = list(lines)
        if not lines or not lines[-1].strip().lower().startswith(".end"):
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        status = self._lib.ngSpice_Circ(array)
        output = self._check("ngSpice_Circ")
        if status != 0:
            raise NgspiceError(f"ngSpice_Circ returned {status}")
        return output

    def _load_checked(self, text):
        output = self.command(text)
        # A deck that fails to parse leaves no circuit behind without an error status.
        if any("circuit not parsed" in line.lower() for line in output):
            raise NgspiceError(f"{text}: circuit not parsed")
        return output

    # TRANSIENT
    def transient(self, step, stop, pause=None, max_step=None):
        """Start a transient, pausing once time passes pause (if given)."""
        self.command("delete all")
        if pause is not None:
            self.command(f"stop when time > {pause:.12g}")
        card = f"tran {step:.12g} {stop:.12g}"
        if max_step is not None:
            card += f" 0 {max_step:.12g}"
        self.command(card)
        self._paused = pause is not None

    def run(self, pause=None):
        """Run the analysis cards of the deck, pausing once time passes pause."""
        self.command("delete all")
        if pause is not None:
            self.command(f"stop when time > {pause:.12g}")
        self.command("run")
        self._paused = pause is not None

    def resume(self, pause=None):
        """Go on from the last pause, up to the next one or to the end."""
        if not self._paused:
            raise NgspiceError("resume without a paused transient")

        # A stop condition stays true after it fires, so it is replaced before resuming.
        self.command("delete all")
        if pause is not None:
            self.command(f"stop when time > {pause:.12g}")
        self.command("resume")
        self._paused = pause is not None

    # SOURCES AND PARAMETERS
    def alter(self, device, value, parameter=None):
        if parameter is None:
            return self.command(f"alter {device} = {value:.12g}")
        return self.command(f"alter {device} {parameter} = {value:.12g}")

    def alterparam(self, name, value):
        """Change a .param value; it takes effect at the next reset or analysis."""
        return self.command(f"alterparam {name} = {value:.12g}")

    # VECTORS
    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        self._check(f"vector {name}")
        if not info:
            raise NgspiceError(f"no vector {name} in plot {self.plot()}")
        info = info.contents
        if not info.real:
            raise NgspiceError(f"vector {name} is complex or empty")
        return np.ctypeslib.as_array(info.real, shape=(info.length,)).copy()

    def waveform(self, name):
        """Return (time, values) of a vector of the current transient plot."""
        time = self.vector("time")
        values = self.vector(name)
        if len(time) != len(values):
            raise NgspiceError(f"vector {name} has {len(values)} points against {len(time)} of time")
        return time, values

    def plot(self):
        return self._lib.ngSpice_CurPlot().decode()

    def close(self):
        self.command("destroy all")
        self.command("remcirc")

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        if self.exited is None:
            self.close()


def _strip_stream(line):
    for prefix in ("stdout ", "stderr "):
        if line.startswith(prefix):
            return line[len(prefix):]
    return line
