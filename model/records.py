#!/usr/bin/env python3
# ============================================================================
# records.py              long photon-transfer and linearity records
# ============================================================================

import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import measure  # noqa: E402
from model import bench, ptc  # noqa: E402
from model.transfer import ELECTRON, RANGES, SPAN, ModelError  # noqa: E402

LEVELS = np.linspace(0.0, 0.95, 40)
FRAMES = 4_000_000
POINTS = 200
USAGE  = "usage: records.py RUN [OUT]: RUN is the folder of one run of the model bench, OUT by default build/model_records"


# ---------------------------------------------------------------- photon transfer
def photon_transfer_rows(results, levels=LEVELS, frames=FRAMES):
    rows, gains = [], {}
    for rank in RANGES:
        curve = ptc.photon_transfer(results.channel, rank, results.read_sigma[rank], ptc.SEED + rank, levels=levels, count=frames)
        fit = ptc.fit_gain(curve)
        gains[rank] = (fit, results.channel.ramp_gain(rank))
        for electrons, mean, variance in zip(curve.electrons, curve.means, curve.variances):
            rows.append({"range": rank, "electrons": f"{electrons:.1f}", "mean_v": f"{mean:.9g}", "variance_v2": f"{variance:.9g}",
                         "line_v2": f"{fit.gain * mean + fit.variance:.9g}"})
    return rows, gains


# ---------------------------------------------------------------- linearity
def endpoint_inl(charge, value):
    """Deviation from the line through the first and last points, as % of the swing between them."""
    line = value[0] + (value[-1] - value[0]) * (charge - charge[0]) / (charge[-1] - charge[0])
    return (value - line) / abs(value[-1] - value[0]) * 100


def linearity_rows(folder, results, points=POINTS):
    """VINT of the 1 nA runs and of the model over SPAN below each start level, at the same charge."""
    rows = []
    for rank in RANGES:
        time, vint, _, release = bench.frame(bench.table(Path(folder) / f"integrator_r{rank}.txt"), "v(vint)", "v(rsts)")
        first = release + measure.SETTLE
        last = measure.crossing(time, vint, results.channel.integrator.start[rank] - SPAN, after=first)
        when = np.linspace(first, last, points)
        charge = bench.CURRENT * (when - release)
        transistor = np.interp(when, time, vint)
        model = results.channel.integrator.vint(charge, rank)
        for values in zip(charge, transistor, model, endpoint_inl(charge, transistor), endpoint_inl(charge, model)):
            rows.append({"range": rank, "charge_fc": f"{values[0] * 1e15:.6g}", "electrons": f"{values[0] / ELECTRON:.1f}",
                         "vint_v": f"{values[1]:.9g}", "model_vint_v": f"{values[2]:.9g}",
                         "inl_pct": f"{values[3]:.6g}", "model_inl_pct": f"{values[4]:.6g}"})
    return rows


def write(path, rows):
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main(argv):
    if len(argv) not in (2, 3):
        print(USAGE, file=sys.stderr)
        return 2
    folder = Path(argv[1])
    out = Path(argv[2]) if len(argv) == 3 else ROOT / "build" / "model_records"
    try:
        results = bench.characterize(folder)
        linearity = linearity_rows(folder, results)
        transfer_rows, gains = photon_transfer_rows(results)
    except (ModelError, measure.MeasureError) as error:
        print(f"Error: records: {error}")
        return 1
    out.mkdir(parents=True, exist_ok=True)
    write(out / "ptc.csv", transfer_rows)
    write(out / "linearity.csv", linearity)
    for rank, (fit, ramp) in gains.items():
        print(f"ptc_gain_r{rank}_uv_e  = {fit.gain * 1e6:.6g}   ramp {ramp * 1e6:.6g}   sigma {fit.sigma / fit.gain * 100:.3g} %")
    print(f"wrote {out / 'ptc.csv'} and {out / 'linearity.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
