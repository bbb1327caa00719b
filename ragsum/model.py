"""Building and running the real-number model in Verilator."""

import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LOOP = ROOT / "model" / "ragsum_integrators.sv"
SOURCES = [LOOP, ROOT / "model" / "ragsum_model.sv", ROOT / "model" / "model_tb.sv"]
REPLAY_SOURCES = [LOOP, ROOT / "model" / "replay_tb.sv"]
PARAMETERS = ("a1", "b1", "g", "a2", "b2", "offset1", "offset2", "vref", "trim1", "gain1", "curve1", "tau1",
              "slew1", "swing1", "range1", "gain2", "curve2", "tau2", "slew2", "swing2", "range2", "chop_offset1",
              "chop_ripple1", "chop_trim1", "reversal1", "noise1", "noise1_chop", "noise2", "comparator_offset",
              "integration_time")


class ModelError(RuntimeError):
    pass


def build(folder, top="model_tb", sources=SOURCES, name="model"):
    """Compile a model testbench into folder/NAME/ and return the executable."""
    folder = Path(folder)
    target = folder / name
    command = ["verilator", "--binary", "-j", "1", "--top-module", top, "-Wall", "-Wno-DECLFILENAME",
               "-Wno-UNUSEDSIGNAL", "--Mdir", str(target), "-o", f"ragsum_{name}"] + [str(s) for s in sources]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}_build.log").write_text(result.stdout + result.stderr)
    executable = target / f"ragsum_{name}"
    if result.returncode != 0 or not executable.is_file():
        raise ModelError(f"verilator failed (log in {folder / f'{name}_build.log'})")
    return executable


def build_replay(folder):
    return build(folder, "replay_tb", REPLAY_SOURCES, "replay")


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


def _arguments(parameters):
    missing = [p for p in PARAMETERS if p not in parameters]
    if missing:
        raise ModelError("parameters missing: " + ", ".join(missing))
    return [f"+{key}={parameters[key]:.9g}" for key in PARAMETERS]


def run(executable, parameters, folder, name, cycles, level=0.0, amplitude=0.0, frequency=0.0, seed=1,
        code=0, chop=False, toggle=None, power_down=None):
    """Run the model and return its record.

    toggle is the cycle at which CHOP changes from its starting level, and
    power_down the first cycle and the count of cycles with PD high.
    """
    record = Path(folder) / f"{name}.txt"
    arguments = _arguments(parameters)
    arguments += [f"+cycles={cycles}", f"+level={level:.9g}", f"+amplitude={amplitude:.9g}",
                  f"+frequency={frequency:.9g}", f"+seed={seed}", f"+code={code}", f"+chop={int(chop)}",
                  f"+toggle={-1 if toggle is None else toggle}", f"+record={record}"]
    if power_down is not None:
        arguments += [f"+pd_start={power_down[0]}", f"+pd_cycles={power_down[1]}"]
    result = subprocess.run([str(executable)] + arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"model run {name} failed: {result.stderr.strip()[-300:]}")
    return read_record(record)


def write_trajectory(path, vin, decisions, chop, v1, v2):
    """A transistor run for replay: each cycle's input, decision and chopper
    state (0 not chopping, +1 straight, -1 crossed) with the states before it.

    The states have one entry more than the cycles; the last is reached by
    the last cycle and is not written.
    """
    vin, decisions, chop = (np.asarray(x, dtype=float) for x in (vin, decisions, chop))
    v1, v2 = np.asarray(v1, dtype=float), np.asarray(v2, dtype=float)
    cycles = decisions.size
    if cycles < 1 or vin.shape != (cycles,) or chop.shape != (cycles,):
        raise ModelError("need one input, decision and chopper state a cycle")
    if v1.shape != (cycles + 1,) or v2.shape != (cycles + 1,):
        raise ModelError(f"need {cycles + 1} states of each integrator for {cycles} cycles")
    if not np.all(np.isin(decisions, (-1.0, 1.0))) or not np.all(np.isin(chop, (-1.0, 0.0, 1.0))):
        raise ModelError("decisions must be +1 or -1 and chopper states -1, 0 or +1")
    with open(path, "w") as out:
        out.write("# vin decision chop v1 v2\n")
        for n in range(cycles):
            out.write(f"{vin[n]:.9e} {decisions[n]:+.0f} {chop[n]:+.0f} {v1[n]:.9e} {v2[n]:.9e}\n")


def replay(executable, parameters, folder, name, vin, decisions, chop, v1, v2, code=0):
    """The model's next states from each transistor state, noise off.

    Returns the one-step errors of V1 and V2, transistors less model, one a cycle.
    """
    folder = Path(folder)
    trajectory = folder / f"{name}_trajectory.txt"
    record = folder / f"{name}_replay.txt"
    write_trajectory(trajectory, vin, decisions, chop, v1, v2)
    arguments = _arguments(parameters) + [f"+trajectory={trajectory}", f"+record={record}", f"+code={code}"]
    result = subprocess.run([str(executable)] + arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"replay {name} failed: {result.stderr.strip()[-300:]}")
    rows = []
    for number, line in enumerate(record.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 3 or int(fields[0]) != len(rows):
                raise ValueError
            rows.append((float(fields[1]), float(fields[2])))
        except ValueError:
            raise ModelError(f"{record}:{number}: not a replayed cycle") from None
    cycles = np.asarray(decisions).size
    if len(rows) != cycles:
        raise ModelError(f"{record}: {len(rows)} cycles replayed of {cycles}")
    predicted = np.array(rows)
    return np.asarray(v1, dtype=float)[1:] - predicted[:, 0], np.asarray(v2, dtype=float)[1:] - predicted[:, 1]


def step_errors(error1, error2):
    """Rms and peak of the one-step errors of both integrators, in volts."""
    figures = {}
    for name, error in (("v1", error1), ("v2", error2)):
        error = np.asarray(error, dtype=float)
        if error.ndim != 1 or error.size < 2 or not np.all(np.isfinite(error)):
            raise ModelError(f"{name}: need at least two finite one-step errors")
        figures[f"{name}_rms"] = float(np.sqrt(np.mean(error ** 2)))
        figures[f"{name}_peak"] = float(np.max(np.abs(error)))
    return figures


def write_parameters(path, parameters):
    """Model parameters as name value lines, in the order the model reads them."""
    missing = [p for p in PARAMETERS if p not in parameters]
    if missing:
        raise ModelError("parameters missing: " + ", ".join(missing))
    Path(path).write_text("".join(f"{name} {parameters[name]:.12g}\n" for name in PARAMETERS))


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if len(fields) != 2 or fields[0] not in PARAMETERS:
                raise ValueError
            parameters[fields[0]] = float(fields[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: not a model parameter") from None
    missing = [p for p in PARAMETERS if p not in parameters]
    if missing:
        raise ModelError(f"{path}: parameters missing: " + ", ".join(missing))
    return parameters
