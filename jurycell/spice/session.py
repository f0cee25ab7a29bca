import ctypes
import ctypes.util
import math
import os
import tempfile
from pathlib import Path

from .library import (EDGE_TOLERANCE, SPICEINIT, ModelRangeError, check_corner,
                      width_range)

KINDS = {"nfet": "nfet_01v8", "pfet": "pfet_01v8"}
SIZES = ("w", "l")
TERMINALS = ("vd", "vg", "vs", "vb")
QUANTITIES = ("id", "vth", "gm", "gds", "gmbs", "vdsat", "cgg", "cgs", "cgd", "w", "l")
START = {
    "nfet": dict(w=1.0, l=0.15, vd=0.9, vg=0.9, vs=0.0, vb=0.0),
    "pfet": dict(w=1.0, l=0.15, vd=0.9, vg=0.9, vs=1.8, vb=1.8),
}


class SimulatorError(RuntimeError):
    """ngspice reported an error, a vector is missing or an analysis failed."""


class SessionReplacedError(SimulatorError):
    """A later Session has replaced this one's circuit in the process's libngspice."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)


class _Engine:
    """The process's single libngspice instance and the session that owns its circuit."""

    def __init__(self):
        path = ctypes.util.find_library("ngspice")
        if path is None:
            raise SimulatorError("libngspice is not installed (no libngspice.so in the loader path)")
        self.lib = ctypes.CDLL(path)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.output = []
        self.exit_status = None
        self.owner = None
        self.used = False
        # ctypes frees a callback whose Python object is collected, so keep them here
        self._callbacks = (_SendChar(self._print), _SendStat(self._status),
                           _ControlledExit(self._exit))
        self._start()

    def _start(self):
        # Shared ngspice fixes its compatibility mode while it starts, from a .spiceinit in
        # the working folder (it ignores SPICE_USERINIT_DIR, and a later 'set ngbehavior'
        # comes too late), so it starts inside a folder that holds the project's one.
        with tempfile.TemporaryDirectory(prefix="jurycell-spiceinit-") as folder:
            Path(folder, ".spiceinit").write_text(SPICEINIT)
            previous = os.getcwd()
            os.chdir(folder)
            try:
                self.lib.ngSpice_Init(*self._callbacks, None, None, None, None)
            finally:
                os.chdir(previous)
        # the BSIM4 parameter check writes bsim4v5.out into the working directory for
        # some ss bins, so it is switched off, and the kit's models are used as they are
        self.command("set ng_nomodcheck")

    def _print(self, text, ident, user):
        self.output.append(text.decode(errors="replace"))
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exit_status = status
        return 0

    def _collect(self, what, status):
        lines, self.output = self.output, []
        errors = []
        for line in lines:
            stream, _, text = line.partition(" ")
            text = text.strip()
            if stream == "stderr" and text and not text.lower().startswith(("note", "warning")):
                errors.append(text)
        if self.exit_status is not None:
            errors.append(f"ngspice exited with status {self.exit_status}")
        if status != 0 or errors:
            raise SimulatorError(f"ngspice {what} failed: " + (" | ".join(errors) or f"status {status}"))
        return lines

    def command(self, text):
        if self.exit_status is not None:
            raise SimulatorError(f"ngspice has exited (status {self.exit_status}); "
                                 "start a new process")
        self.output = []
        return self._collect(repr(text), self.lib.ngSpice_Command(text.encode()))

    def load(self, lines, owner):
        # a second circuit loads two to three times slower each time unless the
        # library is reset and initialised again first
        if self.used:
            self.output = []
            self._collect("reset of the library", self.lib.ngSpice_Reset())
            self._start()
        self.owner = owner
        self.used = True
        encoded = [line.encode() for line in lines] + [None]
        array = (ctypes.c_char_p * len(encoded))(*encoded)
        self.output = []
        self._collect("circuit load", self.lib.ngSpice_Circ(array))

    def value(self, name):
        self.output = []
        info = self.lib.ngGet_Vec_Info(name.encode())
        self.output = []
        if not info or info.contents.v_length < 1 or not info.contents.v_realdata:
            raise SimulatorError(f"ngspice has no vector {name}")
        value = info.contents.v_realdata[0]
        if not math.isfinite(value):
            raise SimulatorError(f"ngspice vector {name} is {value}")
        return value


_engine = None


def _shared_engine():
    global _engine
    if _engine is None:
        _engine = _Engine()
    return _engine


def number(key, value):
    """A finite float, or a ValueError naming the key."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{key} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{key} = {value!r} is not a finite number")
    return number


class Session:
    """A two-transistor circuit in libngspice for sizing by repeated operating points.

    libngspice holds one circuit per process. Creating a Session removes the circuit of
    the previous one and loads its own, which takes a few seconds, and the previous
    Session then raises SessionReplacedError on every call.

    Sizes are per finger in um (nf = 1) and voltages are node voltages in V. `get`
    returns the values BSIM4 reports, which are normalised to the device type and to
    the direction of conduction. The drain current `id`, `vth`, `gm` and `gds` are
    therefore positive for a conducting pfet as for an nfet, and `id` stays positive
    when source and drain swap roles, so it is the magnitude of the channel current.
    `vth` of a pfet is the magnitude of its gate-source threshold voltage.
    """

    def __init__(self, corner="tt", temperature=27.0, library=None):
        self.library = check_corner(corner, library)
        self.corner = corner
        self.temperature = number("temperature", temperature)
        self.calls = 0
        self.resets = 0
        self._state = {device: dict(values) for device, values in START.items()}
        self._pending = set()
        self._reset = False
        self._fresh = False
        self._broken = None
        self._engine = _shared_engine()
        self._engine.load(self._netlist(), self)

    def _netlist(self):
        lines = [f"* jurycell sizing pair, {self.corner} at {self.temperature:g} C",
                 f".lib {self.library} {self.corner}",
                 f".temp {self.temperature:.12g}",
                 ".param " + " ".join(f"{device}_{key}={state[key]:.12g}"
                                      for device, state in self._state.items() for key in SIZES)]
        for device, state in self._state.items():
            lines.append(f"X{device[0]} {device}_d {device}_g {device}_s {device}_b "
                         f"sky130_fd_pr__{KINDS[device]} w={{{device}_w}} l={{{device}_l}} nf=1")
            for key in TERMINALS:
                lines.append(f"V{device}_{key[1]} {device}_{key[1]} 0 {state[key]:.12g}")
        lines.append(".end")
        return lines

    @property
    def active(self):
        return self._engine.owner is self and self._broken is None

    def _check_active(self):
        if self._engine.owner is not self:
            raise SessionReplacedError(f"this session ({self.corner}, {self.temperature:g} C) "
                                       "was replaced by a later Session in this process")
        if self._broken is not None:
            raise SimulatorError(f"this session lost its circuit ({self._broken}); "
                                 "create a new Session")

    def _device(self, device):
        if device not in KINDS:
            raise ValueError(f"unknown device {device!r} (known: {', '.join(KINDS)})")
        return self._state[device]

    def width_range(self, device, length):
        """Width range in um of the device's model bins at this length."""
        self._device(device)
        return width_range(KINDS[device], length, self.corner, self.library)

    def set(self, device, **values):
        """Set w, l (um per finger) and vd, vg, vs, vb (V) of one device."""
        self._check_active()
        state = self._device(device)
        unknown = set(values) - set(SIZES + TERMINALS)
        if unknown:
            raise ValueError(f"unknown {device} setting {', '.join(sorted(unknown))} "
                             f"(known: {', '.join(SIZES + TERMINALS)})")
        new = dict(state)
        new.update({key: number(key, value) for key, value in values.items()})
        sizes = [key for key in SIZES if new[key] != state[key]]
        if sizes:
            self._check_size(device, new["w"], new["l"])
        # alterparam followed by reset re-expands the subcircuit, so ngspice selects the
        # bin for the new width, where a plain alter of the width would keep the old bin
        for key in sizes:
            self._engine.command(f"alterparam {device}_{key}={new[key]:.12g}")
            self._reset = True
        self._pending.update((device, key) for key in TERMINALS if new[key] != state[key])
        state.update(new)
        self._fresh = False

    def _check_size(self, device, w, l):
        kind = KINDS[device]
        low, high = width_range(kind, l, self.corner, self.library)
        if w < low - EDGE_TOLERANCE:
            raise ModelRangeError(f"{device}: w = {w:g} um is below the lower bound {low:g} um "
                                  f"of the {kind} model bins at L = {l:g} um")
        if w > high + EDGE_TOLERANCE:
            raise ModelRangeError(f"{device}: w = {w:g} um is above the upper bound {high:g} um "
                                  f"of the {kind} model bins at L = {l:g} um")

    def run(self):
        """Solve the operating point of both devices."""
        self._check_active()
        if self._reset:
            try:
                self._engine.command("reset")
            except SimulatorError as error:
                self._broken = str(error)
                raise
            self.resets += 1
            self._reset = False
            # reset re-reads the deck, which drops every earlier alter of a source
            self._pending = {(device, key) for device in KINDS for key in TERMINALS}
        for device, key in sorted(self._pending):
            self._engine.command(f"alter v{device}_{key[1]} dc={self._state[device][key]:.12g}")
        self._pending = set()
        # each op adds a plot, so earlier plots are dropped to keep memory flat
        self._engine.command("destroy all")
        self._engine.command("op")
        self.calls += 1
        self._fresh = True

    def get(self, device, name):
        """One operating-point value of a device from its last run; w and l in um."""
        self._check_active()
        self._device(device)
        if name not in QUANTITIES:
            raise ValueError(f"unknown quantity {name!r} (known: {', '.join(QUANTITIES)})")
        if not self._fresh:
            raise SimulatorError(f"no operating point for the present {device} settings; "
                                 "call run() after set()")
        value = self._engine.value(f"@m.x{device[0]}.msky130_fd_pr__{KINDS[device]}[{name}]")
        return value * 1e6 if name in SIZES else value

    def state(self, device):
        """The present settings of a device."""
        return dict(self._device(device))
