import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ragsum import fit  # noqa: E402


def main():
    frequency, density = fit.read_noise(Path(os.environ["SIGNOFF_DIR"]) / "noise_wide.txt")
    chopped = fit.chopped_noise(frequency, density)
    print(f"noise_chopped_uv = {chopped['in_band'] * 1e6:.6g}")
    print(f"density_chopped_nv = {chopped['density'] * 1e9:.6g}")


if __name__ == "__main__":
    main()
