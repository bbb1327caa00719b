"""Running ngspice from a command bench with the sign-off header and cells."""

import ctypes
import ctypes.util
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FATAL = re.compile(r"(?im)^.*(error|timestep too small|singular matrix|aborted|"
                   r"no such vector|cannot open|could not find|unknown subckt).*$")

# These come as notes or warnings and void the run all the same. ngspice falls
# back on a transient operating point when gmin and source stepping both fail,
# and such a point leaves latches and floating plates wherever the ramp put
# them. A vector that is not available leaves a written file short.
FATAL_NOTES = re.compile(r"(?im)^.*(transient op|is not available).*$")


# The switched-capacitor nodes have no DC path while their switches are open,
# and the kit's MIM model puts a series resistor on one plate, which leaves
# the operating point without a solution. 100 Gohm from every node gives it
# one; it leaks 17 pA at mid-supply, under 1 uV on a summing node per cycle.
DC_PATHS = "* a dc path on every node for the operating point\n.option rshunt=1e11\n"

# The command benches judge means over many cycles. At reltol 1e-3 a trim-loop
# offset estimate moved by 4 uV from a run at 1e-4, in about half the time;
# settling benches keep the configuration's 1e-4. KLU cuts the time of a
# cycle by about a quarter and can serve these decks, which run only
# transients (it refuses .noise).
MEAN_OPTIONS = "* tolerance and solver for benches that judge means over many cycles\n.option reltol=1e-3 klu\n"


class SimulationError(RuntimeError):
    def __init__(self, message, log=""):
        super().__init__(message)
        self.log = log


def environment():
    """Corner, header and netlist from the sign-off command's environment."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by the sign-off command: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def parent(name):
    """A parent subcircuit with its .include lines dropped; its leaves come with the netlist."""
    path = ROOT / "circuits" / f"{name}.spice"
    lines = [line for line in path.read_text().splitlines() if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\n"


def deck(title, body, parents=(), mean_options=True):
    env = environment()
    parts = [f"{title}\n", f".include {env['SIGNOFF_HEADER']}\n", f".include {env['SIGNOFF_NETLIST']}\n"]
    parts.append(DC_PATHS)
    if mean_options:
        parts.append(MEAN_OPTIONS)
    parts += [parent(name) for name in parents]
    parts.append(body)
    parts.append("\n.end\n")
    return "".join(parts)


def problems(log):
    """Lines of an ngspice log that void the run."""
    lines = [m.group(0).strip() for m in FATAL.finditer(log)]
    lines = [line for line in lines if "warning" not in line.lower()]
    lines += [m.group(0).strip() for m in FATAL_NOTES.finditer(log)]
    return sorted(set(lines), key=log.index)


def run(text, name, folder=None):
    """Run one deck in batch mode in the run folder and return its log text.

    Any error line in the log, or a non-zero exit, raises SimulationError.
    """
    folder = Path(folder or environment()["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    bad = problems(log)
    if result.returncode != 0 or bad:
        reason = bad[0] if bad else f"exit code {result.returncode}"
        raise SimulationError(f"{name}: {reason} (log in {log_path})", log)
    return log


# shared library session
_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _Library:
    """libngspice loaded once a process, its output gathered line by line."""

    def __init__(self):
        name = ctypes.util.find_library("ngspice")
        if not name:
            raise SimulationError("libngspice not found")
        self.lib = ctypes.CDLL(name)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.restype = ctypes.c_int
        self.lines = []
        self.exit_status = None
        self.initialised = False

        def send_char(text, ident, user):
            line = text.decode(errors="replace")
            for prefix in ("stdout ", "stderr "):
                if line.startswith(prefix):
                    line = line[len(prefix):]
            self.lines.append(line)
            return 0

        def controlled_exit(status, unload, quit_, ident, user):
            self.exit_status = status
            return 0

        # ctypes keeps no reference of its own, and ngspice calls these to the end
        self.callbacks = (_SEND_CHAR(send_char), _SEND_STAT(lambda *args: 0), _EXIT(controlled_exit),
                          _SEND_DATA(lambda *args: 0), _SEND_INIT(lambda *args: 0),
                          _BG_RUNNING(lambda *args: 0))
        status = self.lib.ngSpice_Init(*self.callbacks, None)
        bad = problems("\n".join(self.lines))
        if status != 0 or bad:
            raise SimulationError("libngspice did not start" + (f": {bad[0]}" if bad else ""))


_library = None


def user_init():
    """Commands of the .spiceinit in SPICE_USERINIT_DIR, one a line.

    Batch ngspice reads that file, and the shared library does not, so a
    session sends its lines itself (the sign-off command sets the models
    and the thread count there).
    """
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        return []
    path = Path(folder) / ".spiceinit"
    if not path.is_file():
        raise SimulationError(f"{path}: missing")
    lines = [line.strip() for line in path.read_text().splitlines()]
    return [line for line in lines if line and not line.startswith("*")]


class Session:
    """One deck held in ngspice's shared library, driven command by command.

    Each command's output goes to the session log. An error line, a fallback
    operating point, a non-zero return or an exit of the library raises
    SimulationError, and the session can take no more commands after an exit.
    """

    def __init__(self, text, name, folder=None):
        global _library
        if _library is None:
            _library = _Library()
        self.library = _library
        self.folder = Path(folder or environment()["SIGNOFF_DIR"]).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        deck_path = self.folder / f"{name}.sp"
        deck_path.write_text(text)
        self.log_path = self.folder / f"{name}.log"
        self.log_path.write_text("")
        if not self.library.initialised:
            for line in user_init():
                self.command(line)
            self.library.initialised = True
        self.command(f"source {deck_path}")

    def command(self, line):
        """Run one ngspice command and return what it printed."""
        library = self.library
        if library.exit_status is not None:
            raise SimulationError(f"{self.name}: ngspice exited with status {library.exit_status}")
        start = len(library.lines)
        status = library.lib.ngSpice_Command(line.encode())
        output = "\n".join(library.lines[start:])
        with self.log_path.open("a") as log:
            log.write(f"> {line}\n{output}\n")
        bad = problems(output)
        if library.exit_status is not None:
            bad.append(f"ngspice exited with status {library.exit_status}")
        if status != 0:
            bad.append(f"{line.split()[0]} returned {status}")
        if bad:
            raise SimulationError(f"{self.name}: {bad[0]} (log in {self.log_path})", output)
        return output
