# ============================================================================
# test_model.py           known answers for the channel model and its bench
# ============================================================================

import dataclasses
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import measure  # noqa: E402
from model import bench, noise, ptc  # noqa: E402
from model.transfer import (ELECTRON, RANGES, Buffer, Channel, Integrator, ModelError, RampShape,  # noqa: E402
                            finite, fit_buffer, fit_ramp_shape)

CASES = ROOT / "tests" / "cases" / "model"

SHAPE   = RampShape(k2=0.02, k3=-0.01)
FAINT   = RampShape(k2=-5e-4, k3=3e-4)
TRUTH   = Channel(
    Integrator(gain  = {1: 1 / 51e-15, 2: 1 / 152e-15, 3: 1 / 352e-15, 4: 1 / 449e-15},
               reset = {1: 1.097, 2: 1.098, 3: 1.099, 4: 1.099},
               start = {1: 1.080, 2: 1.090, 3: 1.093, 4: 1.094},
               shape = SHAPE),
    Buffer(gain=0.97, offset=0.36),
)
DENSITY = {1: 1.0e-8, 2: 1.5e-8, 3: 2.0e-8, 4: 2.5e-8}
FALL, RELEASE = 10e-6, 10.3005e-6


# ---------------------------------------------------------------- synthetic runs
def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def edges(stop, step):
    """A grid with the power-up, the fall of RST and the opening of the switch on it."""
    return np.unique(np.concatenate([np.arange(0, stop, step), [1e-6, FALL, FALL + 1e-9, RELEASE - 0.5e-9, RELEASE + 0.5e-9, stop]]))


def controls(time):
    rising = np.clip(time / 1e-6, 0, 1) * 1.8
    rst = np.where(time <= FALL, rising, np.clip(1.8 * (1 - (time - FALL) / 1e-9), 0, 1.8))
    rsts = np.where(time <= RELEASE - 0.5e-9, rising, np.clip(1.8 * (1 - (time - RELEASE + 0.5e-9) / 1e-9), 0, 1.8))
    return rst, rsts


def frame_columns(channel, rank, current, stop, step):
    time = edges(stop, step)
    rst, rsts = controls(time)
    integrator = channel.integrator
    charge = current * np.clip(time - RELEASE, 0, None)
    vint = np.maximum(np.where(time < RELEASE, integrator.reset[rank], integrator.vint(charge, rank)), 0.2)
    return time, vint, channel.buffer.out(vint), rst, rsts


def white_spectrum(density):
    frequency = np.logspace(1, 9, 321)
    return frequency, np.full_like(frequency, density)


def synthetic_run(folder, truth=TRUTH, channel_gain=1.0):
    """The tables of one model bench run, from a known channel; the whole channel runs `channel_gain` faster on 450 fF."""
    for rank, (_, _, stop, _) in bench.RUNS.items():
        time, vint, out, rst, rsts = frame_columns(truth, rank, bench.CURRENT, float(stop[:-1]) * 1e-6, 0.05e-6)
        write_table(folder / f"integrator_r{rank}.txt", {"time": time, "v(vint)": vint, "v(out)": out, "v(rst)": rst, "v(rsts)": rsts})
    time, vint, out, rst, rsts = frame_columns(truth, 4, bench.SLOW, 920e-6, 1e-6)
    write_table(folder / "integrator_slow.txt", {"time": time, "v(vint)": vint, "v(out)": out, "v(rst)": rst, "v(rsts)": rsts})

    # buffer: bent below 0.3 V, outside its fit
    time = np.arange(0, 398e-6, 0.2e-6)
    vin = np.interp(time, [0, 1e-6, 10e-6, 10e-6 + bench.BUFFER_FALL], [0, 1.1, 1.1, 0.25])
    out = truth.buffer.out(vin) - 0.5 * np.clip(0.3 - vin, 0, None) ** 2
    write_table(folder / "buffer.txt", {"time": time, "v(src)": vin, "v(vint)": vin, "v(out)": out})

    for rank, density in DENSITY.items():
        frequency, spectrum = white_spectrum(density)
        write_table(folder / f"noise_r{rank}.txt", {"frequency": frequency, "onoise_spectrum": spectrum})

    faster = dataclasses.replace(truth.integrator, gain={**truth.integrator.gain, 4: truth.integrator.gain[4] * channel_gain})
    time, vint, out, rst, rsts = frame_columns(Channel(faster, truth.buffer), 4, bench.CURRENT, 448e-6, 0.05e-6)
    high = np.full_like(time, 1.8)
    write_table(folder / "channel_r4.txt", {"time": time, "v(out)": out, "v(xdut.vint)": vint, "v(rst)": rst,
                                            "v(xdut.rsts)": rsts, "v(g1)": high, "v(g2)": high})


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_run")
    synthetic_run(folder, channel_gain=1.01)
    return folder


@pytest.fixture(scope="module")
def results(run_folder):
    return bench.characterize(run_folder)


# ---------------------------------------------------------------- ramp shape
def test_cubic_fit_recovers_the_shape():
    charge = np.linspace(0, 0.8 * 450e-15, 400)
    for shape in (SHAPE, RampShape(k2=-0.02, k3=0.01)):
        vint = 1.09 - shape.swing(2.2e12 * charge)
        found = fit_ramp_shape(charge, vint)
        assert found.k2 == pytest.approx(shape.k2, rel=1e-6)
        assert found.k3 == pytest.approx(shape.k3, rel=1e-6)


def test_cubic_fit_refuses_a_rising_or_short_ramp():
    charge = np.linspace(0, 1e-13, 400)
    with pytest.raises(ModelError):
        fit_ramp_shape(charge, 0.3 + 2.2e12 * charge)
    with pytest.raises(ModelError):
        fit_ramp_shape(charge[:10], 1.1 - 2.2e12 * charge[:10])
    with pytest.raises(ModelError):
        fit_ramp_shape(charge, np.where(charge > 5e-14, np.nan, 1.1 - 2.2e12 * charge))


def test_shape_inverse_and_inl():
    swing = np.linspace(0, 0.8, 9)
    assert SHAPE.swing(SHAPE.inverse(swing)) == pytest.approx(swing, abs=1e-12)

    # a pure square bows by k2 X^2 / 4 from its chord, X the swing at the end
    square = RampShape(k2=0.01)
    end = float(square.inverse(0.8))
    assert square.inl_pct() == pytest.approx(0.01 * end ** 2 / 4 / 0.8 * 100, rel=1e-4)
    assert RampShape().inl_pct() == pytest.approx(0, abs=1e-12)


# ---------------------------------------------------------------- integrator and buffer
def test_model_ramp_has_the_measured_window_slope():
    for rank in RANGES:
        time, vint, _, rst, rsts = frame_columns(TRUTH, rank, 1e-9, 500e-6, 0.02e-6)
        level = TRUTH.integrator.reset[rank]
        slope = measure.settled_slope(time, vint, level, RELEASE, 0.05, 0.75)
        assert slope / 1e-9 == pytest.approx(TRUTH.integrator.gain[rank], rel=2e-5)


def test_channel_slope_against_its_waveform():
    time = np.linspace(0, 500e-6, 50001)
    out = TRUTH.out(time, 1e-9, 4, RELEASE)
    measured = measure.settled_slope(time, out, TRUTH.reset_level(4), RELEASE, 0.05, 0.75)
    assert TRUTH.slope(1e-9, 4) == pytest.approx(measured, rel=2e-5)

    # without a bend, the slope is the product of the two block gains
    flat = Channel(dataclasses.replace(TRUTH.integrator, shape=RampShape()), TRUTH.buffer)
    assert flat.slope(1e-9, 4) == pytest.approx(0.97 * 1e-9 / 449e-15, rel=1e-12)
    assert flat.ramp_gain(1) == pytest.approx(0.97 * ELECTRON / 51e-15, rel=1e-12)


def test_buffer_fit_within_its_window():
    vin = np.linspace(0.1, 1.2, 500)
    out = 0.36 + 0.97 * vin - 0.5 * np.clip(0.3 - vin, 0, None) ** 2 + 0.4 * np.clip(vin - 1.05, 0, None) ** 2
    found = fit_buffer(vin, out, 0.3, 1.05)
    assert found.gain == pytest.approx(0.97, rel=1e-9)
    assert found.offset == pytest.approx(0.36, rel=1e-9)
    below = fit_buffer(vin, -0.2 + 0.97 * vin, 0.3, 1.05)
    assert below.offset == pytest.approx(-0.2, rel=1e-9)
    with pytest.raises(ModelError):
        fit_buffer(vin, 1.5 - 0.97 * vin, 0.3, 1.05)
    with pytest.raises(ModelError):
        fit_buffer(vin, out, 1.19, 1.3)


# ---------------------------------------------------------------- noise
def test_cds_of_white_noise():
    frequency, density = white_spectrum(1e-8)
    interval = 100e-6
    exact = 2 * 1e-16 * (frequency[-1] - frequency[0]) - 1e-16 * (math.sin(2 * math.pi * interval * frequency[-1]) - math.sin(2 * math.pi * interval * frequency[0])) / (math.pi * interval)
    assert noise.cds_variance(frequency, density, interval) == pytest.approx(exact, rel=1e-9)
    assert noise.read_noise_electrons(frequency, density, interval, 2e-6) == pytest.approx(math.sqrt(exact) / 2e-6, rel=1e-9)


def test_cds_passes_half_the_rate_and_stops_the_rate():
    interval = 100e-6

    def band(centre):
        frequency = np.linspace(centre * 0.999, centre * 1.001, 201)
        return noise.cds_variance(frequency, np.full_like(frequency, 1e-8), interval), 1e-16 * (frequency[-1] - frequency[0])

    peak, power = band(0.5 / interval)
    assert peak == pytest.approx(4 * power, rel=1e-3)
    assert band(1.0 / interval)[0] < 1e-4 * peak
    low, power = band(0.01 / interval)
    assert low == pytest.approx((2 * math.pi * 0.01) ** 2 * power, rel=1e-2)


def test_cds_on_a_log_grid_against_the_sampled_transfer():
    interval, corner = 100e-6, 1e5
    dense = np.linspace(10, 1e7, 2_000_001)
    sampled = np.trapezoid(1e-16 * (1 + corner / dense) * noise.cds_transfer(dense, interval), dense)
    grid = np.logspace(1, 7, 241)
    assert noise.cds_variance(grid, 1e-8 * np.sqrt(1 + corner / grid), interval) == pytest.approx(sampled, rel=5e-3)


@pytest.mark.parametrize("frequency, density", [
    ([10, 20, 30], [1e-8, -1e-8, 1e-8]),
    ([10, 20, 30], [1e-8, math.nan, 1e-8]),
    ([10, 30, 20], [1e-8, 1e-8, 1e-8]),
    ([10], [1e-8]),
    ([10, 20], [1e-8, 1e-8, 1e-8]),
])
def test_cds_refuses_a_bad_spectrum(frequency, density):
    with pytest.raises(ModelError):
        noise.cds_variance(np.array(frequency, float), np.array(density, float), 100e-6)


# ---------------------------------------------------------------- photon transfer
def test_photon_transfer_recovers_gain_and_read_noise():
    channel = Channel(dataclasses.replace(TRUTH.integrator, shape=FAINT), TRUTH.buffer)
    for rank in (1, 4):
        gain = channel.ramp_gain(rank)
        read = 400 * gain
        fit = ptc.fit_gain(ptc.photon_transfer(channel, rank, read, seed=7 + rank, count=200_000))
        assert fit.sigma / gain < 0.01
        assert abs(fit.gain / gain - 1) < 4 * fit.sigma / gain
        assert abs(fit.variance - read ** 2) < 4 * fit.variance_sigma
        assert fit.variance_sigma < 0.1 * read ** 2


def test_photon_transfer_repeats_with_its_seed():
    first = ptc.photon_transfer(TRUTH, 2, 1e-4, seed=3, count=20_000)
    again = ptc.photon_transfer(TRUTH, 2, 1e-4, seed=3, count=20_000)
    other = ptc.photon_transfer(TRUTH, 2, 1e-4, seed=4, count=20_000)
    assert np.array_equal(first.means, again.means) and np.array_equal(first.variances, again.variances)
    assert not np.array_equal(first.variances, other.variances)


def test_moments_of_parts():
    samples = 0.7 + 1e-4 * np.random.default_rng(2).standard_normal(10_001)
    parts = [samples[:3], samples[3:5000], samples[5000:5001], samples[5001:]]
    mean, variance = ptc.moments(parts)
    assert mean == pytest.approx(np.mean(samples), rel=1e-12)
    assert variance == pytest.approx(np.var(samples, ddof=1), rel=1e-9)
    with pytest.raises(ModelError):
        ptc.moments([samples[:1]])


def test_photon_transfer_dark_level_holds_read_noise_only():
    curve = ptc.photon_transfer(TRUTH, 1, 1e-3, seed=5, count=100_000, levels=[0.0, 0.5, 0.9])
    assert curve.means[0] == pytest.approx(0, abs=2e-5)
    assert curve.variances[0] == pytest.approx(1e-6, rel=0.02)


def test_photon_transfer_refuses_a_flat_curve():
    flat = ptc.Curve(np.zeros(3), np.array([0.1, 0.2, 0.3]), np.array([2e-6, 1e-6, 0.5e-6]), 1000)
    with pytest.raises(ModelError):
        ptc.fit_gain(flat)
    with pytest.raises(ModelError):
        ptc.fit_gain(ptc.Curve(np.zeros(3), np.array([0.1, 0.2, 0.3]), np.array([1e-6, math.nan, 3e-6]), 1000))


# ---------------------------------------------------------------- worst
@pytest.mark.parametrize("pairs", [[(1.01, 1.0), (0.98, 1.0)], [(0.98, 1.0), (1.01, 1.0)],
                                   [(1.02, 1.0), (0.99, 1.0)], [(0.99, 1.0), (1.02, 1.0)]])
def test_worst_error_either_order(pairs):
    assert bench.worst_error(pairs) == pytest.approx(2.0, rel=1e-9)


def test_finite_refuses_nan():
    assert finite("x", 1.5) == 1.5
    with pytest.raises(ModelError):
        finite("x", math.nan)
    with pytest.raises(ModelError):
        finite("x", math.inf)


# ---------------------------------------------------------------- run folder
def test_characterize_recovers_the_channel(results):
    integrator, truth = results.channel.integrator, TRUTH.integrator
    for rank in RANGES:
        assert integrator.gain[rank] == pytest.approx(truth.gain[rank], rel=2e-5)
        assert integrator.reset[rank] == pytest.approx(truth.reset[rank], abs=1e-9)
        assert integrator.start[rank] == pytest.approx(truth.start[rank], abs=2e-4)
        assert results.read_sigma[rank] == pytest.approx(math.sqrt(2e9) * DENSITY[rank], rel=1e-3)
    assert integrator.shape.k2 == pytest.approx(SHAPE.k2, rel=1e-3)
    assert integrator.shape.k3 == pytest.approx(SHAPE.k3, rel=1e-3)
    assert results.channel.buffer.gain == pytest.approx(0.97, rel=1e-6)
    assert results.channel.buffer.offset == pytest.approx(0.36, rel=1e-5)
    assert results.slope == pytest.approx(TRUTH.slope(1e-9, 4) * 1.01, rel=2e-5)


def test_figures_of_a_synthetic_run(results):
    values = dict(bench.figures(results, frames=20_000))
    assert values["slope_error_pct"] == pytest.approx((1 - 1 / 1.01) * 100, rel=1e-3)
    assert values["buffer_gain"] == pytest.approx(0.97, rel=1e-6)
    assert values["buffer_shift_mv"] == pytest.approx((0.36 + 0.97 * 1.1 - 1.1) * 1e3, rel=1e-4)
    for rank in RANGES:
        ramp = values[f"ramp_gain_r{rank}_uv_e"]
        assert ramp == pytest.approx(0.97 * ELECTRON * TRUTH.integrator.gain[rank] * 1e6, rel=2e-5)
        assert values[f"cap_r{rank}_ff"] == pytest.approx(1e15 / TRUTH.integrator.gain[rank], rel=2e-5)
        assert values[f"read_noise_r{rank}_e"] == pytest.approx(math.sqrt(2e9) * DENSITY[rank] / (ramp * 1e-6), rel=1e-3)
    errors = [abs(values[f"ptc_gain_r{rank}_uv_e"] / values[f"ramp_gain_r{rank}_uv_e"] - 1) * 100 for rank in RANGES]
    assert values["ptc_error_pct"] == pytest.approx(max(errors), rel=1e-9)


@pytest.mark.parametrize("name", sorted({name for names in bench.OUTPUTS.values() for name in names}))
def test_a_missing_table_raises(run_folder, tmp_path, name):
    for path in run_folder.iterdir():
        if path.name != name:
            shutil.copy(path, tmp_path / path.name)
    with pytest.raises((ModelError, measure.MeasureError)):
        bench.characterize(tmp_path)


@pytest.mark.parametrize("case", ["garbled_table.txt", "nan_table.txt", "ragged_table.txt", "header_only.txt"])
def test_a_garbled_table_raises(case):
    with pytest.raises((ModelError, measure.MeasureError)):
        bench.table(CASES / case)


def test_a_garbled_run_raises(run_folder, tmp_path):
    for path in run_folder.iterdir():
        shutil.copy(path, tmp_path / path.name)
    shutil.copy(CASES / "nan_table.txt", tmp_path / "buffer.txt")
    with pytest.raises((ModelError, measure.MeasureError)):
        bench.characterize(tmp_path)


def test_the_channel_run_must_be_on_450ff(run_folder, tmp_path):
    for path in run_folder.iterdir():
        shutil.copy(path, tmp_path / path.name)
    columns = measure.read_table(run_folder / "channel_r4.txt")
    columns["v(g1)"] = np.zeros_like(columns["time"])
    write_table(tmp_path / "channel_r4.txt", columns)
    with pytest.raises(ModelError):
        bench.characterize(tmp_path)


# ---------------------------------------------------------------- decks
def test_channel_body_of_the_netlist():
    body, inner = bench.channel_body()
    assert {"in", "vint", "rsts", "ibamp", "ibbuf", "iblim"} <= inner
    words = [line.split() for line in body]
    assert ["Xbias", "vdd", "0", "en", "ibamp", "ibbuf", "iblim", "ctia_bias"] in words
    assert ["Cw_cpl", "in", "vint", "0.04f"] in words
    assert ["Cw_iblim", "iblim", "0", "75f"] in words
    assert not any(word == "vss" for line in words for word in line)


def test_decks_include_the_run_files():
    body, inner = bench.channel_body()
    header, netlist = "/run/header.spice", "/run/cells.spice"
    decks = [bench.integrator_deck(header, netlist, body, inner), bench.buffer_deck(header, netlist, body),
             bench.noise_deck(header, netlist, body, inner), bench.channel_deck(header, netlist)]
    for deck in decks:
        assert f'.include "{header}"' in deck and f'.include "{netlist}"' in deck
        assert deck.rstrip().endswith(".end")

    # the integrator drives no ADC load; the buffer run holds only its two blocks
    integrator, buffer, spectra, _ = decks
    assert "Cadc" not in integrator and "Xbuf" in integrator
    assert "Cadc" in buffer and "Xlim" not in buffer and "Cw_cpl" not in buffer and "Cw_in " not in buffer
    assert "Rdc" in spectra and spectra.count("noise v(out)") == 4
    assert integrator.count("tran ") == 5


@pytest.mark.parametrize("case", ["no_channel.spice", "transistor_channel.spice", "absent.spice", "missing_include.spice"])
def test_a_bad_channel_netlist_raises(case):
    with pytest.raises(ModelError):
        bench.channel_body(CASES / case)


@pytest.mark.parametrize("line, failed", [
    ("Error: no such vector onoise_spectrum", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-05", True),
    ("noise simulation(s) aborted", True),
    ("Fatal error: detected during BSIM4v5.5.0 parameter checking", True),
    ("Note: Starting dynamic gmin stepping", False),
    ("slope_error_pct = 0.5", False),
])
def test_log_errors(line, failed):
    assert bool(bench.ERRORS.search(f"Circuit: x\n{line}\nDone\n")) == failed


def test_simulate_needs_its_files(tmp_path):
    with pytest.raises(ModelError):
        bench.simulate(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_main_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1
    assert capsys.readouterr().out.startswith("Error: model:")
