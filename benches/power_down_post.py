import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ragsum import rawfile  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / "pd_nodes.raw"
    beyond = rawfile.node_excursions(rawfile.read_raw(path), "v(vdd)")
    worst = sorted(beyond, key=beyond.get, reverse=True)
    print(f"excursion_mv = {beyond[worst[0]] * 1e3:.6g}")
    for node in worst[:12]:
        print(f"excursion of {node}: {beyond[node] * 1e3:.4g} mV")
    # every node of a 12 us run takes about 100 MB, and the figure is all
    # that is kept of it
    path.unlink()


if __name__ == "__main__":
    main()
