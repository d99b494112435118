# ngspice sessions through libngspice

import ctypes
import ctypes.util
import os
import re
import socket
import subprocess
import sys
from multiprocessing.connection import Connection
from pathlib import Path

import numpy as np

LIBRARY_VARIABLE = "NGSPICE_LIBRARY"
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
ANALYSES = frozenset({"ac", "dc", "tran", "noise", "op", "pz", "tf", "sens", "disto", "sp", "pss", "run"})

ERROR_WORDS = re.compile(
    r"error|abort|fatal|too small|no convergence|unknown|not found|cannot|can't|failed", re.IGNORECASE)
TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


class SpiceError(RuntimeError):
    pass


def ngspice_library():
    """Path or loader name of libngspice: $NGSPICE_LIBRARY where set, else the loader's search."""
    chosen = os.environ.get(LIBRARY_VARIABLE)
    if chosen:
        if not Path(chosen).is_file():
            raise SpiceError(f"{LIBRARY_VARIABLE}={chosen} is not a file")
        return chosen
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise SpiceError(f"libngspice not found: {LIBRARY_VARIABLE} is not set and the loader's "
                         "search (ldconfig, LD_LIBRARY_PATH) has no libngspice")
    return found


def osdi_paths(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the OSDI models cannot be found")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    paths = [folder / name for name in OSDI_MODELS]
    for path in paths:
        if not path.is_file():
            raise SpiceError(f"missing OSDI model {path}")
    return paths


def error_lines(lines):
    """Lines in which ngspice reports an error. Warnings and notes are not errors."""
    found = []
    for line in lines:
        stream, _, message = line.partition(" ")
        message = message.strip()
        if stream not in ("stdout", "stderr"):
            message = line.strip()
        if message.lower().startswith(("warning", "note")):
            continue
        if message.startswith("Error") or (stream == "stderr" and ERROR_WORDS.search(message)):
            found.append(line)
    return found


def analysis_temperatures(lines):
    return [float(match.group(1)) for line in lines if (match := TEMPERATURE_LINE.search(line))]


# child process side

class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p),
                ("v_type", ctypes.c_int),
                ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)),
                ("v_compdata", ctypes.POINTER(ctypes.c_double)),
                ("v_length", ctypes.c_int)]


def _strings(pointer):
    names = []
    if pointer:
        index = 0
        while pointer[index]:
            names.append(pointer[index].decode(errors="replace"))
            index += 1
    return names


def _serve(handle, library, workdir):
    connection = Connection(handle)
    os.chdir(workdir)

    lib = ctypes.CDLL(library)
    output = []
    exits = []

    send_char = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    send_stat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    controlled_exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                       ctypes.c_int, ctypes.c_void_p)
    thread_running = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

    def on_char(text, ident, user):
        output.append(text.decode(errors="replace").rstrip("\r\n"))
        return 0

    def on_stat(text, ident, user):
        return 0

    def on_exit(status, immediate, quit_requested, ident, user):
        exits.append(status)
        output.append(f"ngspice exited with status {status}")
        return 0

    def on_thread(running, ident, user):
        return 0

    callbacks = (send_char(on_char), send_stat(on_stat), controlled_exit(on_exit),
                 thread_running(on_thread))

    lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
    lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
    lib.ngSpice_CurPlot.restype = ctypes.c_char_p
    lib.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
    lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
    lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
    lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
    lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)

    lib.ngSpice_Init(callbacks[0], callbacks[1], callbacks[2], None, None, callbacks[3], None)

    def plots():
        return _strings(lib.ngSpice_AllPlots())

    def vector(name):
        info = lib.ngGet_Vec_Info(name.encode())
        if not info:
            return None
        info = info.contents
        length = info.v_length
        if info.v_compdata:
            data = np.ctypeslib.as_array(info.v_compdata, shape=(2 * length,)).copy()
            return data.view(np.complex128)
        if info.v_realdata:
            return np.ctypeslib.as_array(info.v_realdata, shape=(length,)).copy()
        return np.empty(0)

    while True:
        request = connection.recv()
        kind, argument = request
        status, value = 0, None
        if kind == "command":
            before = plots()
            status = lib.ngSpice_Command(argument.encode())
            value = (lib.ngSpice_CurPlot().decode(), [p for p in plots() if p not in before])
        elif kind == "circuit":
            lines = [line.encode() for line in argument] + [None]
            status = lib.ngSpice_Circ((ctypes.c_char_p * len(lines))(*lines))
        elif kind == "vector":
            value = vector(argument)
        elif kind == "vectors":
            value = _strings(lib.ngSpice_AllVecs(argument.encode()))
        elif kind == "plot":
            value = lib.ngSpice_CurPlot().decode()
        elif kind == "close":
            connection.send((0, None, list(output), bool(exits)))
            break
        connection.send((status, value, list(output), bool(exits)))
        output.clear()
        if exits:
            break
    connection.close()
    os._exit(0)


# parent side

class NgspiceSession:
    """One circuit in its own ngspice, which runs in a child process.

    libngspice keeps global state and can be initialised once per process, and an ngspice
    controlled exit leaves it unusable. Each session therefore gets a child process of its
    own, so a second deck gets a fresh simulator and the caller survives a crash.
    """

    def __init__(self, deck_text, workdir, log_path, library=None, osdi=None):
        self.workdir = Path(workdir)
        self.log_path = Path(log_path)
        self._log = []
        self._process = None
        self._connection = None
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.log_path.parent.mkdir(parents=True, exist_ok=True)
        self.log_path.write_text("")
        library = library or ngspice_library()
        models = osdi_paths() if osdi is None else [Path(path) for path in osdi]

        # A plain child interpreter rather than multiprocessing, which would import the
        # caller's main script again. Its stdout goes to our stderr, so stray simulator
        # prints never land among a command bench's figures.
        ours, theirs = socket.socketpair()
        package = str(Path(__file__).resolve().parent.parent)
        environment = dict(os.environ)
        environment["PYTHONPATH"] = os.pathsep.join(
            [package] + [p for p in environment.get("PYTHONPATH", "").split(os.pathsep) if p])
        starter = ("import sys; from simulator.ngspice import _serve; "
                   "_serve(int(sys.argv[1]), sys.argv[2], sys.argv[3])")
        self._process = subprocess.Popen(
            [sys.executable, "-X", "faulthandler", "-c", starter,
             str(theirs.fileno()), str(library), str(self.workdir)],
            pass_fds=[theirs.fileno()], stdin=subprocess.DEVNULL, stdout=2, env=environment)
        theirs.close()
        self._connection = Connection(ours.detach())

        try:
            for model in models:
                self.command(f"osdi {model}")
            self.command("set num_threads=1")

            self._record(["> load deck"])
            _, _, lines = self._request("circuit", deck_text.splitlines())
            self._check(lines, "loading the deck")
        except BaseException:
            self.close()
            raise

    def _record(self, lines):
        self._log.extend(lines)
        with self.log_path.open("a") as stream:
            stream.writelines(line + "\n" for line in lines)

    def _request(self, kind, argument):
        if self._process is None:
            raise SpiceError("the ngspice session is closed")
        try:
            self._connection.send((kind, argument))
            while not self._connection.poll(1.0):
                if self._process.poll() is not None:
                    raise EOFError
            status, value, lines, exited = self._connection.recv()
        except (EOFError, OSError):
            code = self._process.poll()
            self._stop()
            raise SpiceError(f"ngspice process ended (exit code {code})") from None
        self._record(lines)
        what = "loading the deck" if kind == "circuit" else f"{kind} {argument!r}"
        if exited:
            self._stop()
            raise SpiceError(f"ngspice exited during {what}")
        if status != 0:
            raise SpiceError(f"ngspice returned {status} for {what}")
        return status, value, lines

    def _check(self, lines, what):
        errors = error_lines(lines)
        if errors:
            raise SpiceError(f"ngspice error in {what}: " + " | ".join(errors[:5]))

    def command(self, line):
        """Run one control line and return its output. An analysis must make a new plot."""
        self._record([f"> {line}"])
        _, (plot, new_plots), lines = self._request("command", line)
        self._check(lines, line)
        words = line.split()
        if words and words[0].lower() in ANALYSES and plot not in new_plots:
            raise SpiceError(f"analysis did not run: {line}")
        return lines

    def vector(self, name):
        _, value, lines = self._request("vector", name)
        if value is None:
            raise SpiceError(f"no vector {name} in plot {self.plot()}")
        if value.size == 0:
            raise SpiceError(f"vector {name} is empty")
        return value

    def vectors(self, plot=None):
        _, names, _ = self._request("vectors", plot or self.plot())
        return names

    def plot(self):
        return self._request("plot", None)[1]

    @property
    def log(self):
        return "\n".join(self._log)

    def _stop(self):
        if self._process is not None:
            try:
                self._process.wait(timeout=10)
            except subprocess.TimeoutExpired:
                self._process.kill()
                self._process.wait()
            self._connection.close()
            self._process = None

    def close(self):
        if self._process is None:
            return
        try:
            self._connection.send(("close", None))
            self._record(self._connection.recv()[2])
        except (EOFError, OSError):
            pass
        self._stop()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def __del__(self):
        try:
            self.close()
        except Exception:
            pass
