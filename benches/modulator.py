"""Whole modulator on transistors.

By default the input is a quarter of full scale, and the bench prints
error_pct (state-corrected mean against the input, share of full scale),
idd_ma, and model_error_pct, the model fitted at the corner and run with the
same input for the same cycles, against the transistors. With RAGSUM_INPUT=sine the input is a -6 dBFS sine over
RAGSUM_CYCLES cycles and only the bitstream is written. RAGSUM_BITSTREAM
names a copy of the bitstream outside the run folder.
"""

import os
import shutil
import sys
from pathlib import Path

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
SIGNALS = ["v1p", "v1n", "d", "idd"]


def sine_hertz(cycles):
    """A whole number of periods over the recorded cycles, on the bin that make sim reads."""
    recorded = cycles - SETTLE
    return simreport.signal_bin(recorded) / (recorded * stimulus.PERIOD_NS * 1e-9)


def body(cycles, sine=False):
    stop = stimulus.rising_edge_ns(cycles) + 100
    return f"""
{stimulus.sources(0.5, sine_hz=sine_hertz(cycles)) if sine else stimulus.sources(VIN)}
xdut vdd 0 vinp vinn vrefp vrefn vcm ibias clk t0 t1 t2 t3 t4 dout modulator
cdout dout 0 2p
.ic v(xdut.d)=0 v(xdut.db)={{vdd}}
.ic v(xdut.sum1p)={stimulus.VCM} v(xdut.sum1n)={stimulus.VCM} v(xdut.v1p)={stimulus.VCM} v(xdut.v1n)={stimulus.VCM}
.ic v(xdut.sum2p)={stimulus.VCM} v(xdut.sum2n)={stimulus.VCM} v(xdut.v2p)={stimulus.VCM} v(xdut.v2n)={stimulus.VCM}
* at a 1 or 2 ns step limit the fast corner stopped on a timestep too small
.control
save v(xdut.v1p) v(xdut.v1n) v(xdut.d) i(vdd)
tran 0.5n {stop}n
let idd = -i(vdd)
wrdata waves.txt v(xdut.v1p) v(xdut.v1n) v(xdut.d) idd
.endc
"""


def measure(folder, vdd):
    data = waves.read_wrdata(Path(folder) / "waves.txt", SIGNALS)
    time = data["time"]
    cycles = range(SETTLE, SETTLE + MEASURE)
    decision_ns = [stimulus.rising_edge_ns(n) + 100 for n in cycles]
    state_ns = [stimulus.rising_edge_ns(n) + 95 for n in range(SETTLE, SETTLE + MEASURE + 1)]
    d = waves.sample(time, data["d"], [t * 1e-9 for t in decision_ns])
    decisions = [1 if level > vdd / 2 else -1 for level in d]
    v1 = waves.sample(time, data["v1p"] - data["v1n"], [t * 1e-9 for t in state_ns])
    a1 = estimate.fit_a1(decisions, v1, stimulus.VREF)
    mean = estimate.state_corrected_mean(decisions, v1, a1, stimulus.VREF)
    start, stop = state_ns[0] * 1e-9, state_ns[-1] * 1e-9
    idd = waves.mean_over(time, data["idd"], start, stop)
    bitfile.write_bits(Path(folder) / "bitstream.txt", decisions)
    return mean, {
        "error_pct": estimate.error_share(mean, VIN, stimulus.VREF, FULL_SCALE),
        "idd_ma": idd * 1e3,
        "a1": a1,
        "v1_peak_v": float(abs(v1).max()),
    }


def model_mean(folder, temperature):
    """State-corrected mean of the model fitted at the corner, over the same cycles."""
    parameters, _ = fit.parameters(folder, temperature)
    executable = model.build(folder)
    bits, v1, _ = model.run(executable, parameters, folder, "model_dc", SETTLE + MEASURE, level=VIN)
    bits, v1 = bits[SETTLE:SETTLE + MEASURE], v1[SETTLE:SETTLE + MEASURE + 1]
    a1 = estimate.fit_a1(bits, v1, stimulus.VREF)
    return estimate.state_corrected_mean(bits, v1, a1, stimulus.VREF)


def sine_bits(folder, vdd, cycles):
    data = waves.read_wrdata(Path(folder) / "waves.txt", SIGNALS)
    decision_s = [(stimulus.rising_edge_ns(n) + 100) * 1e-9 for n in range(SETTLE, cycles)]
    decisions = [1 if level > vdd / 2 else -1 for level in waves.sample(data["time"], data["d"], decision_s)]
    bitfile.write_bits(Path(folder) / "bitstream.txt", decisions)
    return {"cycles": len(decisions)}


def main():
    env = ngspice.environment()
    vdd = float(env["SIGNOFF_VDD"])
    sine = os.environ.get("RAGSUM_INPUT", "dc") == "sine"
    cycles = int(os.environ.get("RAGSUM_CYCLES", SETTLE + SINE_RECORD)) if sine else SETTLE + MEASURE + 1
    deck = ngspice.deck(f"* modulator at {env['SIGNOFF_CORNER']}", body(cycles, sine), ["int1", "int2", "modulator"])
    ngspice.run(deck, "modulator")
    if sine:
        figures = sine_bits(env["SIGNOFF_DIR"], vdd, cycles)
    else:
        mean, figures = measure(env["SIGNOFF_DIR"], vdd)
        predicted = model_mean(Path(env["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"]))
        figures["model_error_pct"] = estimate.error_share(predicted, mean * stimulus.VREF, stimulus.VREF, FULL_SCALE)
    target = os.environ.get("RAGSUM_BITSTREAM")
    if target:
        shutil.copyfile(Path(env["SIGNOFF_DIR"]) / "bitstream.txt", target)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
