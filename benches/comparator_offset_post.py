"""Comparator input offset from the decisions that benches/comparator_offset.sp echoes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ragsum.threshold import read_decisions, threshold  # noqa: E402


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    levels, outputs = read_decisions(log.read_text())
    offset = threshold(levels, outputs)
    print(f"offset_mv = {offset * 1e3:.4g}")
    print(f"offset_abs_mv = {abs(offset) * 1e3:.4g}")
    print(f"decisions = {levels.size}")


if __name__ == "__main__":
    main()
