"""Running ngspice from a command bench with the sign-off header and cells."""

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
# settling benches keep the configuration's 1e-4.
MEAN_OPTIONS = "* tolerance for benches that judge means over many cycles\n.option reltol=1e-3\n"


class SimulationError(RuntimeError):
    pass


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


def deck(title, body, parents=()):
    env = environment()
    parts = [f"{title}\n", f".include {env['SIGNOFF_HEADER']}\n", f".include {env['SIGNOFF_NETLIST']}\n"]
    parts.append(DC_PATHS)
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
        raise SimulationError(f"{name}: {reason} (log in {log_path})")
    return log
