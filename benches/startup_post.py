"""Start-up time from the supply ramp's 90% point, read from the run's waveforms."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from ragsum import waves  # noqa: E402
from ragsum.startup import conversion, settle_time  # noqa: E402

# the deck's input and clock
VIN = 0.25
VREF = 1.0
FIRST_EDGE = 50e-9
# the last 32 cycles of the 10 us run, from 3.6 us, well after the start-up
# condition holds. Cut to their first 10 us, 16 us runs at the four corners
# read the same start-up time, and a conversion error of 0.019 to 0.034%
# over 32 cycles against 0.020 to 0.027% over 64
CYCLES = 32


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    data = waves.read_wrdata(folder / "startup_waves.txt", ["vdd", "cm1", "cm2", "d", "v1", "v2"])

    # each phase ends 5 ns before a clock edge
    ends = np.arange(FIRST_EDGE - 5e-9, data["time"][-1], 100e-9)
    seconds = settle_time(data["time"], data["vdd"], data["cm1"], data["cm2"], data["d"], supply, ends)
    error, peak = conversion(data["time"], data["v1"], data["d"], supply, VIN, VREF, FIRST_EDGE, CYCLES)
    print(f"mean_error_pct = {error:.4g}")
    print(f"v1_peak_v = {peak:.4g}")
    print(f"settle_us = {seconds * 1e6:.4g}")


if __name__ == "__main__":
    main()
