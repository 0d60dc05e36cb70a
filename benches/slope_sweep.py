#!/usr/bin/env python3
# ============================================================================
# slope_sweep.py          slope error against current, 450 fF
# ============================================================================
"""Usage: slope_sweep.py [RUN_FOLDER]  (default: SIGNOFF_DIR, as the post script of the slope_sweep bench)."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, ramp_after_reset, ramp_slope, read_table, release_time  # noqa: E402

REFERENCE = "1n"
CURRENTS  = {"100p": 100e-12, "300p": 300e-12, "1n": 1e-9, "3n": 3e-9, "10n": 10e-9, "30n": 30e-9,
             "100n": 100e-9, "300n": 300e-9, "1u": 1e-6, "3u": 3e-6, "6u": 6e-6}

# volts below the reset level at OUT
CENTRAL = (0.15, 0.65)
SHORT   = (0.05, 0.25)
WINDOWS = {name: SHORT if current < 1e-9 else CENTRAL for name, current in CURRENTS.items()}


# ---------------------------------------------------------------- figures
def out_slope(folder, name, window):
    """OUT's falling slope (V/s) over the window, taken after the reset switch opens."""
    table = read_table(Path(folder) / f"sweep_{name}.txt")
    time, out, level = ramp_after_reset(table)
    return ramp_slope(time, out, level, *window, after=release_time(table))


def sweep(folder):
    """(name, current, window, error in %) of each current; each against 1 nA over the same window."""
    references = {window: out_slope(folder, REFERENCE, window) / CURRENTS[REFERENCE] for window in set(WINDOWS.values())}
    rows = []
    for name, current in CURRENTS.items():
        window = WINDOWS[name]
        error = (out_slope(folder, name, window) / current / references[window] - 1) * 100
        rows.append((name, current, window, error))
    return rows


def reset_level(folder):
    return ramp_after_reset(read_table(Path(folder) / f"sweep_{REFERENCE}.txt"))[2]


def main(argv):
    if len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        rows = sweep(folder)
        level = reset_level(folder)
    except MeasureError as error:
        print(f"Error: slope_sweep: {error}")
        return 1
    print(f"reset_v = {level:.4f}")
    for name, _, _, error in rows:
        print(f"error_{name}_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
