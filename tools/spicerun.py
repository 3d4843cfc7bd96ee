"""ngspice runs for the command benches, on the netlist and corner that signoff hands over."""

import ctypes
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
# An operating point that ngspice could not solve falls back to a transient one, which leaves picoamp nodes such
# as the amplifier inputs wherever the ramp left them, so it counts as a failed run.
FAULTS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|could not find|undefined parameter|measure .* failed|transient op started",
                    re.I | re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)", re.M)


class SimulationFailed(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationFailed(f"{name} is not set; this script runs as a signoff command bench")
    return value


def folder():
    return pathlib.Path(environment("SIGNOFF_DIR"))


def parameter(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}", default)
    if value is None:
        raise SimulationFailed(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def preamble(header=None):
    """Models, corner and cells, then the hand-written levels above the leaf cells."""
    lines = [f'.include "{header or environment("SIGNOFF_HEADER")}"', f'.include "{environment("SIGNOFF_NETLIST")}"']
    lines += [f'.include "{ROOT / path}"' for path in ("spice/lw_afe.spice", "benches/rf_link.sp")]
    return "\n".join(lines)


def write(name, body, header=None):
    """NAME.sp in the run folder: the preamble, then the body."""
    deck = folder() / f"{name}.sp"
    deck.write_text(f"* {name}\n{preamble(header)}\n{body}\n.end\n")
    return deck


def run(name, body, header=None):
    """Write NAME.sp in the run folder, run it in batch mode, and return its figures as a dict."""
    deck = write(name, body, header)
    place = deck.parent
    log = place / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=place, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or (fault := FAULTS.search(text)):
        where = fault.group(0).strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise SimulationFailed(f"{deck}: {where}; see {log}")
    return {key.lower(): float(value) for key, value in FIGURE.findall(text)}


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationFailed(f"the run printed no {', '.join(missing)}")
    return [figures[name] for name in names]


# Breakpoints after a rising clock edge: 0.1 ns for 8 ns, then 0.2 ns up to 20 ns.
GUIDE_STEPS = [k * 0.1e-9 for k in range(81)] + [8e-9 + k * 0.2e-9 for k in range(1, 61)]


def guide(first_edge, period):
    """A source whose breakpoints hold the time step under the comparator's regeneration time after each rising edge.

    Longer steps damp the latch's unstable mode or let trapezoidal integration ring it into the wrong decision.
    """
    times = GUIDE_STEPS + [period]
    points = " ".join(f"{time:.4g} 0" for time in times)
    return f"Vguide guide 0 pwl({points}) td={first_edge:.9g} r=0\n"


class Session:
    """ngspice as a library in this process, so that one circuit is read and expanded once for many analyses.

    Reading and expanding the receiver's netlist takes several seconds, more than a short probe's transient.
    Only one session can be open in a process, because the library keeps one global state.
    """

    _library = None

    def __init__(self, name, body):
        deck = write(name, body)
        self.log = deck.parent / f"{name}.log"
        self.text = []
        self.ended = None
        if Session._library is None:
            Session._library = ctypes.CDLL("libngspice.so.0")
            Session._library.ngSpice_Command.argtypes = [ctypes.c_char_p]
            Session._library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
            Session._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        else:
            raise SimulationFailed("an ngspice session is already open in this process")
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit))
        Session._library.ngSpice_Init(*self._callbacks, None, None, None, None)

        # The library reads no start-up file of its own, so the sign-off's is given line by line.
        start = pathlib.Path(environment("SPICE_USERINIT_DIR")) / ".spiceinit"
        for line in start.read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line.strip())
        self.command(f"source {deck}")

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for stream in ("stdout ", "stderr "):
            if line.startswith(stream):
                line = line[len(stream):]
        self.text.append(line + "\n")
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.ended = status
        return 0

    def command(self, line):
        """Run one command and return what it printed; an ngspice fault raises."""
        start = len(self.text)
        if self.ended is not None:
            raise SimulationFailed(f"ngspice ended with status {self.ended}; see {self.log}")
        failed = Session._library.ngSpice_Command(line.encode())
        printed = "".join(self.text[start:])
        with open(self.log, "a") as stream:
            stream.write(f"> {line}\n{printed}")
        if failed or self.ended is not None or (fault := FAULTS.search(printed)):
            where = "it failed" if failed or self.ended is not None else fault.group(0).strip()
            raise SimulationFailed(f"{line}: {where}; see {self.log}")
        return printed

    def vector(self, name):
        """The real values of a vector of the current plot."""
        info = Session._library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length < 1:
            raise SimulationFailed(f"no vector {name}; see {self.log}")
        return info.contents.v_realdata[:info.contents.v_length]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def mismatch_header(sample):
    """A copy of the corner's header in the run folder that draws mismatch sample `sample`, as signoff's samples do.

    signoff runs sample k with the kit's mismatch switch on and the simulator's seed at k, so the copy gives the
    same draw as that sample of a mismatch row.
    """
    text = pathlib.Path(environment("SIGNOFF_HEADER")).read_text()
    switch = re.compile(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)0\s*$", re.M | re.I)
    seed = re.compile(r"^(\.option\s+seed\s*=\s*)\d+", re.M | re.I)
    if len(switch.findall(text)) != 1 or len(seed.findall(text)) != 1:
        raise SimulationFailed("the header does not set the mismatch switch off and the seed exactly once")
    copy = folder() / f"header_sample_{sample}.spice"
    copy.write_text(seed.sub(rf"\g<1>{sample}", switch.sub(r"\g<1>1", text)))
    return copy
