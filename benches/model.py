"""Real-number model fitted at the corner, SNDR from long records."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ragsum import estimate, fit, model, ngspice, spectrum  # noqa: E402

SAMPLE_RATE = 5e6
BAND = 39e3
RECORD = 2 ** 16
# cycles dropped while the loop leaves its reset state
SETTLE = 256
# a bin-centred tone with its second and third harmonics in the band
SIGNAL_HZ = 125 * SAMPLE_RATE / RECORD
AMPLITUDE = 0.5
LEVELS_DBFS = np.arange(-80.0, 1.0, 5.0)
SEEDS = range(1, 9)
# the comparator_offset row's limit, which bounds every sample that passes it
COMPARATOR_OFFSET = 0.040
# the trim code that puts the largest offset inside the chopper
CHOP_CODE = 15
# the mode change: CHOP toggles at a seeded cycle with a quarter-scale input
TOGGLE_SEED = 7
QUARTER = 0.25


def sndr_at(executable, parameters, folder, name, amplitude, seed=1, **options):
    bits, _, _ = model.run(executable, parameters, folder, name, SETTLE + RECORD,
                           amplitude=amplitude, frequency=SIGNAL_HZ, seed=seed, **options)
    return spectrum.sndr(bits[SETTLE:], SAMPLE_RATE, BAND, SIGNAL_HZ)


def over_seeds(executable, parameters, folder, name, **options):
    """Power mean and worst of the SNDR over the noise seeds."""
    values = [sndr_at(executable, parameters, folder, f"{name}_{seed}", AMPLITUDE, seed, **options) for seed in SEEDS]
    return spectrum.power_mean_db(values), min(values)


def mode_change(executable, parameters, folder, chop):
    """Cycles after CHOP toggles until the state-corrected mean is back within 1% of a quarter-scale input."""
    toggle = SETTLE + int(np.random.default_rng(TOGGLE_SEED).integers(0, 64))
    bits, v1, _ = model.run(executable, parameters, folder, f"toggle_{int(chop)}", toggle + 512, level=QUARTER,
                            chop=chop, toggle=toggle)
    return estimate.recovery_cycles(bits, v1, parameters["a1"], parameters["vref"], QUARTER, toggle, 1.0)


def main():
    env = ngspice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    parameters, details = fit.parameters(folder, float(os.environ["SIGNOFF_TEMP"]))
    executable = model.build(folder)

    sndr, worst = over_seeds(executable, parameters, folder, "sine")
    chopped, chopped_worst = over_seeds(executable, parameters, folder, "chop", chop=True, code=CHOP_CODE)
    offset = min(over_seeds(executable, dict(parameters, comparator_offset=sign * COMPARATOR_OFFSET), folder,
                            f"offset{sign:+d}")[0] for sign in (1, -1))

    bits, _, _ = model.run(executable, parameters, folder, "sine", SETTLE + RECORD, amplitude=AMPLITUDE,
                           frequency=SIGNAL_HZ)
    power = spectrum.power_spectrum(bits[SETTLE:])
    frequency = np.arange(power.size) * SAMPLE_RATE / (bits.size - SETTLE)
    keep = frequency <= 250e3
    with open(folder / "spectrum.txt", "w") as out:
        out.write("# frequency_hz power_dbfs, model, -6 dBFS sine, seed 1\n")
        for f, p in zip(frequency[keep], power[keep]):
            out.write(f"{f:.6g} {10 * np.log10(max(p, 1e-30) / 0.5):.3f}\n")

    with open(folder / "sndr_sweep.txt", "w") as out:
        out.write("# level_dbfs sndr_db, model, seed 1\n")
        for level in LEVELS_DBFS:
            value = sndr_at(executable, parameters, folder, f"level_{int(-level)}", 10 ** (level / 20))
            out.write(f"{level:.1f} {value:.3f}\n")

    figures = {
        "sndr_db": sndr, "sndr_worst_db": worst,
        "sndr_chop_db": chopped, "sndr_chop_worst_db": chopped_worst,
        "sndr_comparator_offset_db": offset,
        "mode_change_cycles": max(mode_change(executable, parameters, folder, chop) for chop in (False, True)),
        "a1": parameters["a1"], "b1": parameters["b1"], "g": parameters["g"],
        "a2": parameters["a2"], "b2": parameters["b2"],
        "gain1_db": 20 * np.log10(parameters["gain1"]), "gain2_db": 20 * np.log10(parameters["gain2"]),
        "tau1_ns": parameters["tau1"] * 1e9, "tau2_ns": parameters["tau2"] * 1e9,
        "slew1_v_per_us": parameters["slew1"] * 1e-6, "slew2_v_per_us": parameters["slew2"] * 1e-6,
        "swing1_v": parameters["swing1"], "swing2_v": parameters["swing2"],
        "step_noise1_uv": parameters["noise1"] * 1e6, "step_noise1_chop_uv": parameters["noise1_chop"] * 1e6,
        "step_noise2_uv": parameters["noise2"] * 1e6,
        "chop_offset1_uv": parameters["chop_offset1"] * 1e6, "chop_ripple1_uv": parameters["chop_ripple1"] * 1e6,
        "reversal1_ns": parameters["reversal1"] * 1e9,
        "comparator_offset_mv": parameters["comparator_offset"] * 1e3,
        "integration_ns": parameters["integration_time"] * 1e9,
        **details,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
