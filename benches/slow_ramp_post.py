"""Start-up after a slow supply ramp, counted from the end of the ramp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from ragsum import waves  # noqa: E402
from ragsum.startup import conversion, settled_after  # noqa: E402

# the deck's input, clock and ramp
VIN = 0.25
VREF = 1.0
FIRST_EDGE = 50e-9
RAMP = 100e-6
CYCLES = 32


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    data = waves.read_wrdata(folder / "ramp_waves.txt", ["vdd", "cm1", "cm2", "d", "v1", "v2"])
    if data["time"][-1] <= RAMP:
        raise waves.WaveError("the run ends before the ramp does")

    # each phase ends 5 ns before a clock edge
    ends = np.arange(FIRST_EDGE - 5e-9, data["time"][-1], 100e-9)
    seconds = settled_after(RAMP, data["time"], data["cm1"], data["cm2"], data["d"], supply, ends)
    error, peak = conversion(data["time"], data["v1"], data["d"], supply, VIN, VREF, FIRST_EDGE, CYCLES)
    print(f"mean_error_pct = {error:.4g}")
    print(f"v1_peak_v = {peak:.4g}")
    print(f"settle_after_ramp_us = {seconds * 1e6:.4g}")


if __name__ == "__main__":
    main()
