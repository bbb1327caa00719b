import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ragsum import rawfile  # noqa: E402

RUNS = (1, 2)
FIGURE = re.compile(r"^(idd|vdd|ibias|dout)_(\d)_(ua|v) = (\S+)$")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = folder / "run.log"
    if not log.is_file():
        raise SystemExit(f"power_down_post: {log} missing")
    figures = {}
    for line in log.read_text().splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures[(found.group(1), int(found.group(2)))] = float(found.group(4))
    for name in ("idd", "vdd", "ibias", "dout"):
        for run in RUNS:
            if (name, run) not in figures:
                raise SystemExit(f"power_down_post: no {name} of run {run} in {log}")

    worst, where = None, None
    for run in RUNS:
        vectors = rawfile.read_raw(folder / f"pd_nodes_{run}.raw")
        volts, node = rawfile.excursion(vectors, "v(vdd)")
        if worst is None or volts > worst:
            worst, where = volts, f"{node} at {figures[('vdd', run)]:.2f} V"
    print(f"idd_ua = {max(figures[('idd', run)] for run in RUNS):.6g}")
    print(f"ibias_v = {max(figures[('ibias', run)] for run in RUNS):.6g}")
    print(f"dout_v = {max(figures[('dout', run)] for run in RUNS):.6g}")
    print(f"excursion_mv = {worst * 1e3:.6g}")
    print(f"excursion node: {where}")


if __name__ == "__main__":
    main()
