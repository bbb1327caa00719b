import argparse
import concurrent.futures
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ragsum import bits as bitfile  # noqa: E402
from ragsum import estimate, fit, model, ngspice, simreport, stimulus, waves  # noqa: E402

# the loop starts in about a cycle and a half from the VDD ramp (startup
# bench), and from its .ic in less, so 16 cycles are skipped with margin
SETTLE = 16
MEASURE = 256
# sine record of make sim, after the skipped cycles
SINE_RECORD = 1024
VIN = 0.25
FULL_SCALE = 1.0
SIGNALS = ["v1p", "v1n", "v2p", "v2n", "d", "chs", "inp", "inn", "p1e", "idd"]
VECTORS = ("v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.d) v(xdut.chs) v(inp_src) v(inn_src) "
           "v(xdut.p1e)")
# a mode change comes at a seeded cycle after the skipped ones, and is followed
# for 128 cycles
TOGGLE_SEED = 7
AFTER_TOGGLE = 128
# The input pins are driven through 1 kohm, and now and then ngspice stops on
# a timestep too small at node vinp as a sampling switch turns on, wherever
# the time points fall. Such a run is made again at the next step limit.
STEP_LIMITS_NS = (0.5, 0.4, 0.3)


def sine_hertz(cycles):
    """A whole number of periods over the recorded cycles, on the bin that make sim reads."""
    recorded = cycles - SETTLE
    return simreport.signal_bin(recorded) / (recorded * stimulus.PERIOD_NS * 1e-9)


def toggle_cycle(seed=TOGGLE_SEED):
    return SETTLE + 16 + int(np.random.default_rng(seed).integers(0, 32))


def body(cycles, sine=False, chop=False, toggle=None, step_ns=STEP_LIMITS_NS[0], level=VIN):
    stop = stimulus.rising_edge_ns(cycles) + 100
    # chop changes in the middle of phase 1, away from the fall of p2e that samples it
    toggle_ns = None if toggle is None else stimulus.rising_edge_ns(toggle) + 50
    if sine:
        sources = stimulus.sources(0.5, sine_hz=sine_hertz(cycles), chop=chop, toggle_ns=toggle_ns)
    else:
        sources = stimulus.sources(level, chop=chop, toggle_ns=toggle_ns)
    return f"""
{sources}
xdut vdd 0 vinp vinn vrefp vrefn vcm ibias clk t0 t1 t2 t3 t4 chop pd dout modulator
cdout dout 0 2p
.ic v(xdut.d)=0 v(xdut.db)={{vdd}}
.ic v(xdut.sum1p)={stimulus.VCM} v(xdut.sum1n)={stimulus.VCM} v(xdut.v1p)={stimulus.VCM} v(xdut.v1n)={stimulus.VCM}
.ic v(xdut.sum2p)={stimulus.VCM} v(xdut.sum2n)={stimulus.VCM} v(xdut.v2p)={stimulus.VCM} v(xdut.v2n)={stimulus.VCM}
{stimulus.chopper_start("xdut.xclock", "xdut.")}
* at a 1 or 2 ns step limit the fast corner stopped on a timestep too small
.control
save {VECTORS} i(vdd)
tran {step_ns}n {stop}n
let idd = -i(vdd)
wrdata waves.txt {VECTORS} idd
.endc
"""


def record(folder, vdd, first, cycles):
    """Inputs, decisions, chopper states and both integrator states of cycles first to first + cycles - 1.

    The input of a cycle is the differential voltage of the input sources,
    before the 1 kohm of each pin, as P1E falls and Cs1 is sampled: the
    input that the model's fit takes its a1 against. On the left plates of
    Cs1 of the extracted network it read 0.39% low, which the replay would
    take for a step error of about 0.4 mV. The states are taken at the end
    of each hold phase, one before the first decision, so they number one
    more than the cycles.
    """
    data = waves.read_wrdata(Path(folder) / "waves.txt", SIGNALS)
    time = data["time"]
    decision_s = [(stimulus.rising_edge_ns(n) + 100) * 1e-9 for n in range(first, first + cycles)]
    state_s = [(stimulus.rising_edge_ns(n) + 95) * 1e-9 for n in range(first, first + cycles + 1)]
    decisions = np.where(waves.sample(time, data["d"], decision_s) > vdd / 2, 1, -1)
    v1 = waves.sample(time, data["v1p"] - data["v1n"], state_s)
    v2 = waves.sample(time, data["v2p"] - data["v2n"], state_s)
    chopper = fit.chopper_states(time, data["chs"], cycles, first)
    falls = waves.edges(time, data["p1e"], vdd / 2, rising=False)
    sampled = []
    for n in range(first, first + cycles):
        start = stimulus.rising_edge_ns(n) * 1e-9
        inside = falls[(falls > start) & (falls < start + stimulus.PERIOD_NS * 1e-9)]
        if inside.size != 1:
            raise waves.WaveError(f"cycle {n}: {inside.size} falls of P1E")
        sampled.append(inside[0])
    vin = waves.sample(time, data["inp"] - data["inn"], sampled)
    return data, vin, decisions, chopper, v1, v2


def measure(folder, data, decisions, v1, level=VIN):
    decisions, v1 = decisions[:MEASURE], v1[:MEASURE + 1]
    a1 = estimate.fit_a1(decisions, v1, stimulus.VREF)
    mean = estimate.state_corrected_mean(decisions, v1, a1, stimulus.VREF)
    start = (stimulus.rising_edge_ns(SETTLE) + 95) * 1e-9
    stop = (stimulus.rising_edge_ns(SETTLE + MEASURE) + 95) * 1e-9
    idd = waves.mean_over(data["time"], data["idd"], start, stop)
    bitfile.write_bits(Path(folder) / "bitstream.txt", decisions)
    return mean, {
        "error_pct": estimate.error_share(mean, level, stimulus.VREF, FULL_SCALE),
        "signed_error_pct": (mean * stimulus.VREF - level) / FULL_SCALE * 100.0,
        "idd_ma": idd * 1e3,
        "a1": a1,
        "v1_peak_v": float(abs(v1).max()),
    }


def model_mean(executable, parameters, folder, chop, level=VIN):
    """State-corrected mean of the model fitted at the corner, over the same cycles."""
    bits, v1, _ = model.run(executable, parameters, folder, "model_dc", SETTLE + MEASURE, level=level, chop=chop)
    bits, v1 = bits[SETTLE:SETTLE + MEASURE], v1[SETTLE:SETTLE + MEASURE + 1]
    a1 = estimate.fit_a1(bits, v1, stimulus.VREF)
    return estimate.state_corrected_mean(bits, v1, a1, stimulus.VREF)


def trajectory(folder, parameters, vin, decisions, chopper, v1, v2, chopping):
    """Rms and peak one-step errors of the model driven along the transistors' own states, in uV."""
    states = np.where(chopping, chopper, 0.0)
    error1, error2 = model.replay(model.build_replay(folder), parameters, folder, "modulator", vin, decisions,
                                  states, v1, v2)
    figures = model.step_errors(error1, error2)
    return {f"step_{name}_uv": value * 1e6 for name, value in figures.items()}


def chopping_by_cycle(first, cycles, chop, toggle):
    """Whether CHOP was high at the end of the phase 2 before each cycle, where the clock generator samples it.

    CHOP changes in the hold phase of cycle toggle, so the change first
    counts for cycle toggle + 1.
    """
    levels = np.full(cycles, bool(chop))
    if toggle is not None:
        levels[np.arange(first, first + cycles) > toggle] = not chop
    return levels


def start_chopped(folder):
    """The same transient with CHOP high, in a folder of its own, as a second process.

    The sign-off command runs benches in the order of the rows that use them,
    and the chopped rows come last, so the chopped run starts with the first
    one to keep it off the end of the run. It only simulates; this process
    reads its waveforms with the parameters fitted here, the same corner's.
    """
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(Path(__file__).resolve()), "--chop", "--transient-only"]
    log, errors = open(folder / "command.log", "w"), open(folder / "command.err", "w")
    process = subprocess.Popen(command, env=dict(os.environ, SIGNOFF_DIR=str(folder)), stdout=log, stderr=errors)
    return process, (log, errors), folder


def finish_chopped(chopped):
    """Waits for the chopped transient and returns its folder and the retries it printed."""
    process, logs, folder = chopped
    status = process.wait()
    for log in logs:
        log.close()
    text = (folder / "command.log").read_text()
    if status != 0:
        raise ngspice.SimulationError(f"chopped run exited with {status} (log in {folder / 'command.err'})",
                                      (folder / "command.err").read_text())
    lines = text.splitlines()
    if len(lines) != 1 or not lines[0].startswith("retries = "):
        raise ngspice.SimulationError(f"chopped run: unread output {text!r}", text)
    return folder, int(lines[0].split(" = ")[1])


def simulate(folder, cycles, sine, chop, toggle, level):
    """The transient at the first step limit that serves; returns the number of retries."""
    env = ngspice.environment()
    for retries, step in enumerate(STEP_LIMITS_NS):
        deck = ngspice.deck(f"* modulator at {env['SIGNOFF_CORNER']}", body(cycles, sine, chop, toggle, step, level),
                            ["int1", "int2", "modulator"])
        try:
            ngspice.run(deck, "modulator", folder)
        except ngspice.SimulationError as error:
            if "timestep too small" not in error.log.lower() or step == STEP_LIMITS_NS[-1]:
                raise
            continue
        return retries


def analyse(folder, vdd, parameters, cycles, sine, chop, toggle, level):
    """Figures of one finished transient, read with the fitted parameters."""
    model.write_parameters(folder / "model_parameters.txt", parameters)
    # the run ends 100 ns after its last rising edge, past the last hold phase
    measured = cycles - SETTLE
    data, vin, decisions, chopper, v1, v2 = record(folder, vdd, SETTLE, measured)
    chopping = chopping_by_cycle(SETTLE, measured, chop, toggle)
    figures = trajectory(folder, parameters, vin, decisions, chopper, v1, v2, chopping)
    if sine:
        bitfile.write_bits(folder / "bitstream.txt", decisions)
        figures["cycles"] = measured
        figures["v1_peak_v"] = float(abs(v1).max())
    elif toggle is not None:
        figures["toggle_cycle"] = toggle
        figures["recovery_cycles"] = estimate.recovery_cycles(decisions, v1, parameters["a1"], stimulus.VREF, VIN,
                                                              toggle - SETTLE, FULL_SCALE)
    else:
        mean, measured_figures = measure(folder, data, decisions, v1, level)
        figures.update(measured_figures)
        predicted = model_mean(model.build(folder), parameters, folder, chop, level)
        figures["model_error_pct"] = estimate.error_share(predicted, mean * stimulus.VREF, stimulus.VREF, FULL_SCALE)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--chop", action="store_true", help="CHOP high from the start")
    parser.add_argument("--toggle", action="store_true", help="CHOP changes at a seeded cycle")
    parser.add_argument("--chopped-corner", help="at this corner, also run with CHOP high, beside the first run")
    parser.add_argument("--level", type=float, default=VIN, help="dc input as a share of full scale")
    parser.add_argument("--transient-only", action="store_true",
                        help="only simulate, and print the retries; the run that started this one reads the waveforms")
    options = parser.parse_args()
    env = ngspice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    sine = os.environ.get("RAGSUM_INPUT", "dc") == "sine"
    toggle = toggle_cycle() if options.toggle else None
    if sine:
        cycles = int(os.environ.get("RAGSUM_CYCLES", SETTLE + SINE_RECORD))
    elif toggle is not None:
        cycles = toggle + AFTER_TOGGLE
    else:
        cycles = SETTLE + MEASURE + 1
    if options.transient_only:
        print(f"retries = {simulate(folder, cycles, sine, options.chop, toggle, options.level)}")
        return

    chopped = None
    if options.chopped_corner == env["SIGNOFF_CORNER"] and not options.chop:
        chopped = start_chopped(folder / "chop")
    # the fit's block runs take their own decks and files in the folder, so
    # they run in a second thread beside the transient
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        fitting = pool.submit(fit.parameters, folder, float(os.environ["SIGNOFF_TEMP"]))
        retries = simulate(folder, cycles, sine, options.chop, toggle, options.level)
        parameters, _ = fitting.result()
    figures = analyse(folder, vdd, parameters, cycles, sine, options.chop, toggle, options.level)
    figures["retries"] = retries
    if chopped is not None:
        chop_folder, chop_retries = finish_chopped(chopped)
        chop_figures = analyse(chop_folder, vdd, parameters, cycles, sine, True, toggle, options.level)
        chop_figures["retries"] = chop_retries
        figures.update({f"chop_{name}": value for name, value in chop_figures.items()})
    target = os.environ.get("RAGSUM_BITSTREAM")
    if target:
        shutil.copyfile(folder / "bitstream.txt", target)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
