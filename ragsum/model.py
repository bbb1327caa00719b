"""Building and running the real-number model in Verilator."""

import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "ragsum_model.sv", ROOT / "model" / "model_tb.sv"]
PARAMETERS = ("a1", "b1", "g", "a2", "b2", "offset1", "offset2", "vref", "gain1", "curve1", "tau1", "slew1",
              "swing1", "gain2", "curve2", "tau2", "slew2", "swing2", "noise1", "noise2", "comparator_offset",
              "integration_time")


class ModelError(RuntimeError):
    pass


def build(folder):
    """Compile the model and its driver into folder/model/ and return the executable."""
    folder = Path(folder)
    target = folder / "model"
    command = ["verilator", "--binary", "-j", "1", "--top-module", "model_tb", "-Wall", "-Wno-DECLFILENAME",
               "-Wno-UNUSEDSIGNAL", "--Mdir", str(target), "-o", "ragsum_model"] + [str(s) for s in SOURCES]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "model_build.log").write_text(result.stdout + result.stderr)
    executable = target / "ragsum_model"
    if result.returncode != 0 or not executable.is_file():
        raise ModelError(f"verilator failed (log in {folder / 'model_build.log'})")
    return executable


def read_record(path):
    """Decisions (+1, -1) and the integrator states of a model record.

    The first row holds the states before the first decision, so the states
    have one entry more than the decisions.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    decisions, v1, v2 = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ModelError(f"{path}:{number}: expected three fields")
        try:
            x1, x2 = float(fields[1]), float(fields[2])
        except ValueError:
            raise ModelError(f"{path}:{number}: states are not numbers") from None
        if fields[0] == "start":
            if v1:
                raise ModelError(f"{path}:{number}: start row after the first decision")
        elif fields[0] in ("0", "1"):
            if not v1:
                raise ModelError(f"{path}:{number}: decision before the start row")
            decisions.append(1 if fields[0] == "1" else -1)
        else:
            raise ModelError(f"{path}:{number}: {fields[0]!r} is not a decision")
        v1.append(x1)
        v2.append(x2)
    if not decisions:
        raise ModelError(f"{path}: no decisions")
    return np.array(decisions), np.array(v1), np.array(v2)


def run(executable, parameters, folder, name, cycles, level=0.0, amplitude=0.0, frequency=0.0, seed=1):
    """Run the model and return its record."""
    missing = [p for p in PARAMETERS if p not in parameters]
    if missing:
        raise ModelError("parameters missing: " + ", ".join(missing))
    record = Path(folder) / f"{name}.txt"
    arguments = [f"+{key}={parameters[key]:.9g}" for key in PARAMETERS]
    arguments += [f"+cycles={cycles}", f"+level={level:.9g}", f"+amplitude={amplitude:.9g}",
                  f"+frequency={frequency:.9g}", f"+seed={seed}", f"+record={record}"]
    result = subprocess.run([str(executable)] + arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"model run {name} failed: {result.stderr.strip()[-300:]}")
    return read_record(record)
