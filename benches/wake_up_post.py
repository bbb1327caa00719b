"""Wake-up time from the fall of PD, read from the run's waveforms."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from ragsum import waves  # noqa: E402
from ragsum.startup import conversion, wake_time  # noqa: E402

# the deck's input and clock
VIN = 0.25
VREF = 1.0
FIRST_EDGE = 150e-9
CYCLES = 32


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    data = waves.read_wrdata(folder / "wake_waves.txt", ["pd", "cm1", "cm2", "d", "v1", "v2"])

    # each phase ends 5 ns before a clock edge
    ends = np.arange(FIRST_EDGE - 5e-9, data["time"][-1], 100e-9)
    seconds = wake_time(data["time"], data["pd"], data["cm1"], data["cm2"], data["d"], supply, ends)
    # the conversion is judged only on cycles after the start-up condition holds
    fall = waves.edges(data["time"], data["pd"], supply / 2, rising=False)[-1]
    error, peak = conversion(data["time"], data["v1"], data["d"], supply, VIN, VREF, FIRST_EDGE, CYCLES,
                             not_before=fall + seconds)
    print(f"mean_error_pct = {error:.4g}")
    print(f"v1_peak_v = {peak:.4g}")
    print(f"wake_us = {seconds * 1e6:.4g}")


if __name__ == "__main__":
    main()
