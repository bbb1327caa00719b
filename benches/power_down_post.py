import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ragsum import rawfile  # noqa: E402

# the deck's fall of PD, after which the wake-up is searched on its own
PD_FALLS = 13.7e-6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / "pd_nodes.raw"
    vectors = rawfile.read_raw(path)
    for name, start, stop in (("excursion", 0.0, PD_FALLS), ("wake_excursion", PD_FALLS, 1.0)):
        beyond = rawfile.node_excursions(rawfile.between(vectors, start, stop), "v(vdd)")
        worst = sorted(beyond, key=beyond.get, reverse=True)
        print(f"{name}_mv = {beyond[worst[0]] * 1e3:.6g}")
        for node in worst[:12]:
            print(f"{name} of {node}: {beyond[node] * 1e3:.4g} mV")
    # every node of a 12 us run takes about 100 MB, and the figure is all
    # that is kept of it
    path.unlink()


if __name__ == "__main__":
    main()
