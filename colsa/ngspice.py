import ctypes
import ctypes.util
import math
import re

import numpy


class SimulationError(RuntimeError):
    pass


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.POINTER(_Complex)),
                ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# Lines that make a result worthless. ngspice reports most failures only as text. A failed
# gmin or source stepping is not among them, because ngspice then tries the next method;
# only the transient fallback or an abort means that no method found the operating point.
_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|unknown subckt|could not find|singular matrix|"
                    r"too (few|many) parameters|undefined parameter|no such device|no such parameter|"
                    r"transient op (started|finished)|dc solution failed|iteration limit reached", re.I)


def _start(library):
    path = library or ctypes.util.find_library("ngspice") or "libngspice.so"
    lib = ctypes.CDLL(path)
    lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
    lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
    lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
    lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]

    def printed(text, _ident, _user):
        Session._listener._print(text)
        return 0

    def exited(status, _immediate, _quit, _ident, _user):
        Session._listener._exit()
        return status

    # Keep the callbacks referenced, or ctypes frees them under ngspice.
    callbacks = (_SEND_CHAR(printed), _SEND_STAT(lambda *_: 0), _EXIT(exited))
    lib.ngSpice_Init(callbacks[0], callbacks[1], callbacks[2], None, None, None, None)
    return lib, callbacks


class Session:
    """Loads a deck once and runs commands on it. Every command's output is checked for errors.

    libngspice is started once a process, because a second ngSpice_Init loses every model that
    osdi had loaded. A new Session then takes over the running simulator and its output.
    """

    _library = None
    _listener = None

    def __init__(self, library=None):
        self.output = []
        self.exited = False
        restart = Session._library is None or Session._listener.exited
        Session._listener = self
        if restart:
            Session._library = _start(library)
        self._lib = Session._library[0]

        # One thread and the kit's HSPICE compatibility, as the sign-off tool's start-up file
        # sets them for its decks. libngspice reads no start-up file, so without these the
        # netlist would be parsed in another mode and ngspice would use every core.
        for setting in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"):
            self.command(setting)

    def _print(self, text):
        self.output.append(re.sub(r"^std(out|err) ", "", text.decode(errors="replace")))

    def _exit(self):
        self.exited = True

    def load(self, deck):
        lines = [line.encode() for line in deck.split("\n")] + [b".end"]
        array = (ctypes.c_char_p * (len(lines) + 1))(*lines, None)
        self._run(lambda: self._lib.ngSpice_Circ(array), "loading the deck")

    def command(self, text):
        return self._run(lambda: self._lib.ngSpice_Command(text.encode()), text)

    def _run(self, call, what):
        start = len(self.output)
        status = call()
        said = self.output[start:]
        errors = [line for line in said if _ERROR.search(line)]
        if status or errors or self.exited:
            raise SimulationError(f"ngspice failed at '{what}': " + ("; ".join(errors[:3]) or f"status {status}"))
        return said

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SimulationError(f"ngspice has no real vector {name}")
        values = numpy.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()
        if not numpy.all(numpy.isfinite(values)):
            raise SimulationError(f"vector {name} holds values that are not finite")
        return values

    def value(self, name):
        values = self.vector(name)
        if len(values) != 1:
            raise SimulationError(f"vector {name} has {len(values)} values, not one")
        result = float(values[0])
        if not math.isfinite(result):
            raise SimulationError(f"vector {name} is not finite")
        return result
