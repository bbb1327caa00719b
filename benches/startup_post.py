"""Start-up time from the supply ramp's 90% point, read from the run's waveforms."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from ragsum import waves  # noqa: E402
from ragsum.startup import settle_time  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    data = waves.read_wrdata(folder / "startup_waves.txt", ["vdd", "cm1", "cm2", "d", "v1", "v2"])
    # the clock rises at 50 ns + k 200 ns; each phase ends 5 ns before an edge
    ends = np.arange(45e-9, data["time"][-1], 100e-9)
    seconds = settle_time(data["time"], data["vdd"], data["cm1"], data["cm2"], data["d"], supply, ends)
    print(f"settle_us = {seconds * 1e6:.4g}")


if __name__ == "__main__":
    main()
