#!/usr/bin/env python3
# ============================================================================
# plot_ramp.py            ramps of the function bench, one per range
# ============================================================================
"""Usage: plot_ramp.py RUN_FOLDER PNG  (RUN_FOLDER holds function_r1.txt to _r4.txt)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import column, read_table  # noqa: E402

LABELS = {1: "50 fF", 2: "150 fF", 3: "350 fF", 4: "450 fF"}


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    folder, target = Path(argv[1]), Path(argv[2])
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for rank, label in LABELS.items():
        table = read_table(folder / f"function_r{rank}.txt")
        axes.plot(column(table, "time") * 1e6, column(table, "v(out)"), label=label)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("OUT (V)")
    axes.set_title(f"1 nA ramps at OUT, {folder.name}")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
