"""Production trim on the first integrator alone, in a first-order loop.

Every code of a sample runs in one ngspice session on one deck, with only
the TRIM pin sources changed by alterparam, so every code sees the same
mismatch draw. Prints offset_trimmed_mv, offset_untrimmed_mv, the chosen
code and the change between two runs of the same code. With --chop the
chopper runs and the offset at code 0 is printed as offset_chopped_mv,
with no search, because the trim current is chopped with the OTA's own
offset. With --both-starts the same session runs code 0 again with the
chopper started crossed, and the larger of the two offsets is taken where
they differ by more than 0.05 mV.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from ragsum import estimate, fit, ngspice, stimulus, trim, waves  # noqa: E402

# The summing-node common mode settles from its .ic over the first cycles.
# In the trim search, estimates with 3 cycles skipped moved by under 1 uV
# against 6, with the same codes chosen. The chopped loop needs its 6: with 3
# its estimates moved by up to 75 uV.
SETTLE = 3
CHOPPED_SETTLE = 6
MEASURE = 8
CS1 = CD1 = 2.0e-12
SIGNALS = ["v1p", "v1n", "sump", "sumn", "d", "chs"]
VECTORS = " ".join(f"v({name})" for name in SIGNALS)

# With the inputs shorted, the sampling switch turns on with no voltage
# across it, and now and then ngspice stops there on a timestep too small.
# Such a code is run again at the next step limit, and the chosen code is
# repeated at the limit that served it. The first limit, 2 ns, holds the
# steps between clock edges, where the circuit barely moves: against 0.5 ns
# it takes 45% fewer time points, and codes 0 and -1 of sample 1 at tt moved
# by 0.1 and 0.5 uV.
STEP_LIMITS_NS = (2.0, 0.5, 0.4, 0.3)



def stop_ns(settle):
    return stimulus.rising_edge_ns(settle + MEASURE + 1) + 100


def second_network(chop):
    """The second network with V2 held at VCM, for the resonator's switches on the summing nodes.

    The trim search cancels their charge with CHOP low, so only the chopped
    loop carries them.
    """
    if not chop:
        return ""
    return f"""
vhold2 hold2 0 {stimulus.VCM}
xnet2 vdd 0 v1p v1n vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb dp dpb dn dnb hold2 hold2 hold2 hold2
+ sump sumn int2_network"""


def body(chop=False):
    return f"""
{stimulus.sources(0.0, trim.code_bits(0), short_inputs=True, chop=chop)}
xbias vdd 0 ibias iota1 iota2 itrim 0 bias
xtrimref vdd 0 itrim vrefp vrefn 0 iunit trim_ref
xtrim vdd 0 iunit t0 t1 t2 t3 t4 0 trimp trimn trim_dac
xclock vdd 0 clk chop 0 p1 p1b p1e p1eb p2 p2b p2e p2eb chs chsb chx chxb chso chsob chxo chxob clock_gen
xdac vdd 0 p2 d db dp dpb dn dnb dac_logic
xint1 vdd 0 vinp vinn vrefp vrefn vcm iota1 trimp trimn p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dp dpb dn dnb chs chsb chx chxb chso chsob chxo chxob v1p v1n sump sumn 0 int1
xcomp vdd 0 v1p v1n p1 d db comparator
riota2 vdd iota2 100k{second_network(chop)}
.ic v(d)=0 v(db)={{vdd}} v(sump)={stimulus.VCM} v(sumn)={stimulus.VCM} v(v1p)={stimulus.VCM} v(v1n)={stimulus.VCM}
.param {stimulus.CROSSED_START}=0
{stimulus.chopper_start("xclock", parameter=stimulus.CROSSED_START)}
.save {VECTORS}
"""


def run_code(session, code, step_ns, folder, settle):
    """One transient of the loop at a code, its waveforms written to folder."""
    folder.mkdir(parents=True, exist_ok=True)
    for bit, level in enumerate(trim.code_bits(code)):
        session.command(f"alterparam {stimulus.trim_parameter(bit)}={level}")
    session.command("reset")
    session.command(f"tran {step_ns}n {stop_ns(settle)}n")
    session.command(f"wrdata {folder / 'waves.txt'} {VECTORS}")
    session.command("destroy all")


def offset_estimate(folder, vdd, settle):
    """Offset at VIN in volts: state-corrected mean with the finite-gain term added."""
    data = waves.read_wrdata(Path(folder) / "waves.txt", SIGNALS)
    time = data["time"]
    decision_s = [(stimulus.rising_edge_ns(n) + 100) * 1e-9 for n in range(settle, settle + MEASURE)]
    state_s = [(stimulus.rising_edge_ns(n) + 95) * 1e-9 for n in range(settle, settle + MEASURE + 1)]
    decisions = [1 if level > vdd / 2 else -1 for level in waves.sample(time, data["d"], decision_s)]
    v1 = waves.sample(time, data["v1p"] - data["v1n"], state_s)
    vx = waves.sample(time, data["sump"] - data["sumn"], state_s)
    a1 = estimate.fit_a1(decisions, v1, stimulus.VREF)
    raw = estimate.state_corrected_mean(decisions, v1, a1, stimulus.VREF) * stimulus.VREF
    # a state ends the hold phase that keeps the chopper of the cycle before it
    chopper = fit.chopper_states(time, data["chs"], MEASURE, settle)
    gain = estimate.fit_gain(v1[1:], vx[1:], chopper if np.any(chopper < 0) else None)
    return raw + estimate.gain_correction(v1[1:].mean(), gain, CS1, CD1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--chop", action="store_true", help="chopper running, offset at code 0 only")
    parser.add_argument("--both-starts", action="store_true",
                        help="with --chop, code 0 again with the chopper started crossed")
    options = parser.parse_args()
    env = ngspice.environment()
    vdd = float(env["SIGNOFF_VDD"])
    root = Path(env["SIGNOFF_DIR"]).resolve()
    session = ngspice.Session(ngspice.deck("* trim loop", body(options.chop), ["int1"]), "trim", root)
    settle = CHOPPED_SETTLE if options.chop else SETTLE
    runs = []
    limits = {}
    retries = 0

    def measure(code):
        nonlocal retries
        folder = root / f"code{len(runs)}_{code:+d}"
        steps = (limits[code],) if code in limits else STEP_LIMITS_NS
        for step in steps:
            try:
                run_code(session, code, step, folder, settle)
            except ngspice.SimulationError as error:
                if "timestep too small" not in error.log.lower() or step == steps[-1]:
                    raise
                retries += 1
                continue
            limits[code] = step
            break
        runs.append(code)
        return offset_estimate(folder, vdd, settle)

    if options.chop:
        offset = straight = measure(0)
        if options.both_starts:
            session.command(f"alterparam {stimulus.CROSSED_START}=1")
            crossed = measure(0)
            offset = trim.chopped_offset(straight, crossed)
            print(f"offset_straight_start_mv = {straight * 1e3:.6g}")
            print(f"offset_crossed_start_mv = {crossed * 1e3:.6g}")
            print(f"start_difference_mv = {abs(crossed - straight) * 1e3:.6g}")
        print(f"offset_chopped_mv = {abs(offset) * 1e3:.6g}")
        print(f"offset_chopped_signed_mv = {offset * 1e3:.6g}")
        print(f"retries = {retries}")
        return

    result = trim.search(measure)
    repeat = measure(result.code)
    with open(root / "estimates.txt", "w") as table:
        for code, value in sorted(result.estimates.items()):
            table.write(f"{code:+d} {value * 1e3:.6f}\n")
    print(f"offset_trimmed_mv = {abs(result.residual) * 1e3:.6g}")
    print(f"offset_untrimmed_mv = {result.untrimmed * 1e3:.6g}")
    print(f"trim_code = {result.code}")
    print(f"repeat_uv = {abs(repeat - result.residual) * 1e6:.6g}")
    print(f"runs = {len(runs)}")
    print(f"retries = {retries}")


if __name__ == "__main__":
    main()
