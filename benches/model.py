"""Real-number model fitted at the corner, SNDR from a long record."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ragsum import fit, model, ngspice, spectrum  # noqa: E402

SAMPLE_RATE = 5e6
BAND = 39e3
RECORD = 2 ** 16
# cycles dropped while the loop leaves its reset state
SETTLE = 256
# a bin-centred tone with its second and third harmonics in the band
SIGNAL_HZ = 125 * SAMPLE_RATE / RECORD
AMPLITUDE = 0.5
LEVELS_DBFS = np.arange(-80.0, 1.0, 5.0)
SEED = 1


def sndr_at(executable, parameters, folder, name, amplitude):
    bits, _, _ = model.run(executable, parameters, folder, name, SETTLE + RECORD,
                           amplitude=amplitude, frequency=SIGNAL_HZ, seed=SEED)
    return bits[SETTLE:]


def main():
    env = ngspice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    parameters, details = fit.parameters(folder, float(os.environ["SIGNOFF_TEMP"]))
    executable = model.build(folder)

    bits = sndr_at(executable, parameters, folder, "sine", AMPLITUDE)
    sndr = spectrum.sndr(bits, SAMPLE_RATE, BAND, SIGNAL_HZ)

    power = spectrum.power_spectrum(bits)
    frequency = np.arange(power.size) * SAMPLE_RATE / bits.size
    keep = frequency <= 250e3
    with open(folder / "spectrum.txt", "w") as out:
        out.write("# frequency_hz power_dbfs, model, -6 dBFS sine\n")
        for f, p in zip(frequency[keep], power[keep]):
            out.write(f"{f:.6g} {10 * np.log10(max(p, 1e-30) / 0.5):.3f}\n")

    with open(folder / "sndr_sweep.txt", "w") as out:
        out.write("# level_dbfs sndr_db, model\n")
        for level in LEVELS_DBFS:
            level_bits = sndr_at(executable, parameters, folder, f"level_{int(-level)}", 10 ** (level / 20))
            out.write(f"{level:.1f} {spectrum.sndr(level_bits, SAMPLE_RATE, BAND, SIGNAL_HZ):.3f}\n")

    figures = {
        "sndr_db": sndr,
        "a1": parameters["a1"], "b1": parameters["b1"], "g": parameters["g"],
        "a2": parameters["a2"], "b2": parameters["b2"],
        "gain1_db": 20 * np.log10(parameters["gain1"]), "gain2_db": 20 * np.log10(parameters["gain2"]),
        "tau1_ns": parameters["tau1"] * 1e9, "tau2_ns": parameters["tau2"] * 1e9,
        "slew1_v_per_us": parameters["slew1"] * 1e-6, "slew2_v_per_us": parameters["slew2"] * 1e-6,
        "swing1_v": parameters["swing1"], "swing2_v": parameters["swing2"],
        "step_noise1_uv": parameters["noise1"] * 1e6, "step_noise2_uv": parameters["noise2"] * 1e6,
        "comparator_offset_mv": parameters["comparator_offset"] * 1e3,
        "integration_ns": parameters["integration_time"] * 1e9,
        **details,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
