# ============================================================================
# test_measure.py         known answers for the bench measurements
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def frame(start=1.1, slope=2.2e3, release=2e-6, stop=400e-6, points=4000):
    time = np.linspace(0, stop, points)
    out = np.where(time < release, start, start - slope * (time - release))
    reset = np.where(time < release, 1.8, 0.0)
    return time, out, reset


def released_frame(slope, step=0.0, start=1.1, falls=(10e-6,), delay=0.3e-6, stop=400e-6, points=40001):
    """A frame whose reset switch opens `delay` after the last fall of RST, with a start-level step."""
    time = np.linspace(0, stop, points)
    reset = np.full_like(time, 1.8)
    for index, fall in enumerate(falls):
        rise = falls[index + 1] - 2.5e-6 if index + 1 < len(falls) else stop + 1
        reset[(time >= fall) & (time < rise)] = 0.0
    opens = falls[-1] + delay
    value = np.where(time < opens, start, start + step - slope * (time - opens))
    drive = np.where(time < opens, 1.8, 0.0)
    return {"time": time, "v(out)": value, "v(xdut.vint)": value, "v(rst)": reset, "v(xdut.rsts)": drive}


# ---------------------------------------------------------------- waveforms
def test_crossing_interpolates_and_keeps_the_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossing(time, value, 0.25, falling=False) == pytest.approx(0.25)
    assert measure.crossing(time, value, 0.25, falling=True) == pytest.approx(1.75)
    assert measure.crossing(time, value, 0.25, after=1.0, falling=False) == pytest.approx(2.25)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, value, 2.0)


def test_stays_above_ignores_a_kick_before_the_rise():
    # a kick at 1 s above the level, then the real rise through 0.9 at 3.5 s
    time = np.array([0.0, 1.0, 1.1, 2.0, 3.0, 4.0, 5.0])
    value = np.array([0.0, 2.0, -1.0, 0.0, 0.5, 1.3, 1.0])
    assert measure.stays_above(time, value, 0.9, after=0.5) == pytest.approx(3.5)
    assert measure.stays_above(time, value, -2.0, after=0.5) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.stays_above(time, value, 1.2)
    with pytest.raises(measure.MeasureError):
        measure.stays_above(time, value, 0.5, after=6.0)


def test_ramp_slope_of_a_known_ramp():
    time, out, _ = frame(slope=2.2222e3)
    assert measure.ramp_slope(time, out, 1.1, 0.05, 0.75) == pytest.approx(2.2222e3, rel=1e-6)
    assert measure.ramp_slope(time, out * 2, 2.2, 0.1, 1.5) == pytest.approx(4.4444e3, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.ramp_slope(time, -out, -1.1, 0.05, 0.75)


def test_endpoint_inl_of_a_bowed_ramp():
    time = np.linspace(-0.05, 1.05, 22001)
    bow = 0.004
    inside = (time > 0) & (time < 1)
    value = 1.1 - 0.8 * time + np.where(inside, 4 * bow * time * (1 - time), 0)
    assert measure.endpoint_inl(time, value, 1.1, 0.8) == pytest.approx(bow / 0.8 * 100, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.endpoint_inl(time, value, 1.1, 0.9)
    assert measure.endpoint_inl(time, 1.1 - 0.8 * time, 1.1, 0.8) == pytest.approx(0, abs=1e-9)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 20e-6, 200001)
    tau, step = 0.3e-6, 0.8
    value = np.where(time < 1e-6, 0.3, 1.1 - step * np.exp(-(time - 1e-6) / tau))
    expected = tau * math.log(step / 2e-3)
    assert measure.settle_time(time, value, 1e-6, 1.1, 2e-3) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 1e-6, 1.2, 2e-3)


def test_quench_time_takes_the_last_exit():
    time = np.linspace(0, 10e-6, 10001)
    current = np.where((time > 2e-6) & (time < 3e-6), 5e-6, 1e-12)
    current[(time > 4e-6) & (time < 4.5e-6)] = 20e-9
    assert measure.quench_time(time, current, 2e-6, 10e-9) == pytest.approx(2.5e-6, abs=2e-9)
    with pytest.raises(measure.MeasureError):
        measure.quench_time(time, np.full_like(time, 1e-12), 2e-6, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.quench_time(time, np.full_like(time, 1e-6), 2e-6, 10e-9)


def test_worst_in_both_orders():
    assert measure.worst([1.5, -3.0, 2.0]) == -3.0
    assert measure.worst([2.0, -3.0, 1.5]) == -3.0
    assert measure.worst([0.2, 0.7]) == measure.worst([0.7, 0.2]) == 0.7
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, math.nan])
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# ---------------------------------------------------------------- loops
def probe_runs(frequency, gain, output, load):
    """Probe voltages and currents of a loop: gain -A(s) from y, output resistance, load admittance at y."""
    runs = []
    for voltage, current in ((1.0, 0.0), (0.0, 1.0)):
        # x = -A y - R i ; x - y = voltage ; i leaves x towards y ; i + current = Y y
        y = (voltage * (-1) + 0j + current * output * 0) * 0
        # solve the 2x2 system for y and i
        matrix = np.array([[[1 + gain_value, output], [-load_value, 1]] for gain_value, load_value in zip(gain, load)])
        right = np.array([[-voltage, -current]] * len(frequency), dtype=complex)
        solution = np.linalg.solve(matrix, right[..., None])[..., 0]
        y, i = solution[:, 0], solution[:, 1]
        runs += [y + voltage, y, i]
    return runs


def test_loop_gain_matches_a_loaded_loop():
    frequency = np.logspace(3, 8, 201)
    gain = 1000 / (1 + 1j * frequency / 100e3)
    output, load = 1e3, 1 / 10e3 + 1j * 2 * np.pi * frequency * 10e-12
    expected = gain / (1 + output * load)
    found = measure.loop_gain(*probe_runs(frequency, gain, output, load))
    assert np.allclose(found, expected, rtol=1e-9)


def test_phase_margin_of_two_poles():
    frequency = np.logspace(2, 9, 4001)
    first, second, dc = 1e3, 10e6, 1e4
    gain = dc / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    margin, crossover = measure.phase_margin(frequency, gain)
    exact = frequency[np.argmin(np.abs(np.abs(gain) - 1))]
    assert crossover == pytest.approx(exact, rel=0.01)
    expected = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    assert margin == pytest.approx(expected, abs=0.2)
    assert 45 < margin < 60
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, gain / 1e6)


def test_margin_from_overshoot():
    zeta = 0.5
    overshoot = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert measure.margin_from_overshoot(overshoot) == pytest.approx(51.8, abs=0.1)
    assert measure.margin_from_overshoot(0.0) == pytest.approx(76.3, abs=0.1)
    assert measure.margin_from_overshoot(0.3) < measure.margin_from_overshoot(0.1)


def test_step_overshoot_both_directions():
    time = np.linspace(0, 10e-6, 10001)
    rise = np.where(time < 1e-6, 0.70, 0.71 + 0.002 * np.exp(-(time - 1e-6) / 1e-6) * np.sin(3e6 * (time - 1e-6)))
    expected = (rise.max() - rise[-1]) / (rise[-1] - 0.70)
    assert 0.1 < expected < 0.2
    assert measure.step_overshoot(time, rise, 1e-6, True) == pytest.approx(expected)
    fall = 1.41 - rise
    assert measure.step_overshoot(time, fall, 1e-6, False) == pytest.approx(expected)
    with pytest.raises(measure.MeasureError):
        measure.step_overshoot(time, fall, 1e-6, True)


def test_cds_noise_of_white_noise():
    frequency = np.linspace(0, 10e6, 2000001)
    density = np.full_like(frequency, 1e-6)
    assert measure.cds_noise(frequency, density, 100e-6) == pytest.approx(math.sqrt(2 * 1e-12 * 10e6), rel=1e-3)
    # a log grid of 40 points a decade, as the noise bench writes it
    frequency = np.logspace(1, 9, 321)
    density = np.full_like(frequency, 1e-6)
    assert measure.cds_noise(frequency, density, 100e-6) == pytest.approx(math.sqrt(2 * 1e-12 * (1e9 - 10)), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.cds_noise(frequency, -density, 100e-6)


# ---------------------------------------------------------------- tables and benches
def test_read_table_fails_on_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(out)\n0 1\n1e-6 x\n2e-6 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(out) v(rst)\n0 1\n1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(short)


def test_read_table_names_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(x) v(x)\n 1e3 1.0 2.0\n 2e3 3.0 4.0\n 3e3 5.0 6.0\n")
    table = measure.read_table(path)
    assert list(table["v(x)_imag"]) == [2.0, 4.0, 6.0]


def test_ratio_bench_on_known_ramps(tmp_path, capsys):
    # a start-level step must not move the ratios
    for rank, units, step in ((1, 1, 0.025), (2, 3, -0.004), (3, 7, 0.001), (4, 9, 0.0)):
        write_table(tmp_path / f"ratio_r{rank}.txt", released_frame(200e3 / units, step, stop=50e-6))
    measure.bench_ratio(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["c2_c1"]) == pytest.approx(3, rel=1e-4)
    assert float(printed["c3_c1"]) == pytest.approx(7, rel=1e-4)
    assert float(printed["c4_c1"]) == pytest.approx(9, rel=1e-4)


@pytest.mark.parametrize("steps, expected", [((-0.025, 0.012, 0.001, 0.0), 25.0), ((0.012, -0.003, 0.025, 0.0), 25.0),
                                             ((0.004, -0.009, 0.0, 0.001), 9.0)])
def test_pedestal_bench_takes_the_largest_step_either_sign(tmp_path, capsys, steps, expected):
    for rank, (units, step) in enumerate(zip((1, 3, 7, 9), steps), 1):
        write_table(tmp_path / f"pedestal_r{rank}.txt", released_frame(20e3 / units, step, stop=13e-6, points=13001))
    measure.bench_pedestal(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pedestal_mv"]) == pytest.approx(expected, abs=0.05)
    assert float(printed["pedestal_r1_mv"]) == pytest.approx(steps[0] * 1e3, abs=0.05)


def test_pedestal_needs_the_switch_drive(tmp_path):
    table = released_frame(20e3, 0.01, stop=13e-6, points=13001)
    del table["v(xdut.rsts)"]
    for rank in (1, 2, 3, 4):
        write_table(tmp_path / f"pedestal_r{rank}.txt", table)
    with pytest.raises(measure.MeasureError):
        measure.bench_pedestal(tmp_path)


def test_window_inside_the_release_settling_fails():
    table = released_frame(2e6, stop=12e-6, points=120001)
    time, value = table["time"], table["v(out)"]
    release = measure.release_time(table)
    assert release == pytest.approx(10.3e-6, abs=2e-9)
    with pytest.raises(measure.MeasureError):
        measure.settled_slope(time, value, 1.1, release, 0.05, 0.25)


@pytest.mark.parametrize("first, steady", [(1.03, 1.0), (1.0, 1.03)])
def test_enable_bench_compares_the_last_frame(tmp_path, capsys, first, steady):
    write_table(tmp_path / "enable_steady.txt", released_frame(2.2e3 * steady, stop=140e-6, points=14001))
    write_table(tmp_path / "enable_first.txt",
                released_frame(2.2e3 * first, 0.01, falls=(22.5e-6, 25.5e-6, 28.5e-6, 31.5e-6), stop=162e-6, points=16201))
    measure.bench_enable(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["first_frame_error_pct"]) == pytest.approx(abs(first / steady - 1) * 100, abs=1e-3)


def test_saturation_bench_on_known_frames(tmp_path, capsys):
    write_table(tmp_path / "saturation_steady.txt", released_frame(2.2e3, stop=140e-6, points=14001))
    table = released_frame(2.2e3 * 0.96, -0.02, falls=(10e-6, 72e-6), stop=202e-6, points=20201)
    table["v(xdut.in)"] = np.where(table["time"] < 70e-6, 1.25, 1.1)
    write_table(tmp_path / "saturation_next.txt", table)
    measure.bench_saturation(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["next_frame_error_pct"]) == pytest.approx(4.0, abs=1e-3)
    assert float(printed["vin_peak_v"]) == pytest.approx(1.25)


def test_inl_bench_at_vint_and_out(tmp_path, capsys):
    table = released_frame(2.2e3, stop=480e-6, points=48001)
    vint = table["v(xdut.vint)"]
    # a parabolic bow of 2 mV at OUT, none at VINT
    span = np.clip((1.1 - vint) / 0.8, 0, 1)
    table["v(out)"] = 0.3 + 0.98 * vint - 0.008 * span * (1 - span)
    write_table(tmp_path / "inl.txt", table)
    measure.bench_inl(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["inl_pct"]) < 0.01
    assert float(printed["inl_out_pct"]) == pytest.approx(0.002 / (0.98 * 0.8) * 100, rel=0.05)
    assert float(printed["out_reset_v"]) == pytest.approx(0.3 + 0.98 * 1.1, abs=1e-6)
    assert float(printed["buffer_gain"]) == pytest.approx(0.98, abs=1e-3)


def test_function_bench_on_known_ramps(tmp_path, capsys):
    unit, device = 52e-15, 50.5e-15
    for rank, units in ((1, 1), (2, 3), (3, 7), (4, 9)):
        table = released_frame(1e-9 / (unit * units) * 0.98, 0.02, stop=520e-6, points=52001)
        table["v(cunit)"] = np.full_like(table["time"], unit)
        table["v(cdev)"] = np.full_like(table["time"], device)
        write_table(tmp_path / f"function_r{rank}.txt", table)
    table = released_frame(1e-10 / unit * 0.98 * 1.01, -0.01, stop=520e-6, points=52001)
    table["v(cunit)"] = np.full_like(table["time"], unit)
    table["v(cdev)"] = np.full_like(table["time"], device)
    write_table(tmp_path / "function_low.txt", table)
    measure.bench_function(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["circuit_error_pct"]) == pytest.approx(2.0, abs=1e-3)
    assert float(printed["device_error_pct"]) == pytest.approx(abs(50.5 / 52 * 0.98 - 1) * 100, abs=1e-3)
    assert float(printed["gain_error_pct"]) == pytest.approx(abs(50 / 52 * 0.98 - 1) * 100, abs=1e-3)
    assert float(printed["error_100pa_pct"]) == pytest.approx(1.0, abs=1e-3)


def test_main_fails_on_a_missing_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "slope"]) == 1
    assert capsys.readouterr().out.startswith("Error:")
    assert measure.main(["measure.py", "nobench"]) == 2


RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
	0	frequency	frequency
	1	onoise_spectrum	voltage
	2	onoise.m.xlim.xm1.msky130	voltage
	3	onoise.m.xlim.xm1.msky130.id	voltage
	4	onoise.m.xamp.xm2.msky130	voltage
	5	onoise.m.xamp.xm2.msky130.1overf	voltage
Values:
 0	1.0e3
	2.0e-6
	1.0e-6
	0.5e-6
	1.2e-6
	0.8e-6

 1	2.0e3
	3.0e-6
	1.5e-6
	0.7e-6
	1.8e-6
	1.2e-6
"""


def test_read_raw_of_a_known_file(tmp_path):
    path = tmp_path / "noise1.raw"
    path.write_text(RAW)
    vectors = measure.read_raw(path)
    assert list(vectors["frequency"]) == [1e3, 2e3]
    assert list(vectors["onoise.m.xlim.xm1.msky130"]) == [1e-6, 1.5e-6]
    path.write_text(RAW.replace("\t1.5e-6\n", ""))
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "absent.raw")


def test_noise_bench_fails_on_a_nan_limiter(tmp_path, capsys):
    (tmp_path / "noise1.raw").write_text(RAW.replace("1.5e-6", "nan"))
    (tmp_path / "noise_unit.txt").write_text(" v(cunit)\n 5.0e-14\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_noise(tmp_path)


def test_noise_bench_converts_with_the_corner_unit(tmp_path, capsys):
    (tmp_path / "noise1.raw").write_text(RAW)
    (tmp_path / "noise_unit.txt").write_text(" v(cunit)\n 5.0e-14\n")
    measure.bench_noise(tmp_path)
    first = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    (tmp_path / "noise_unit.txt").write_text(" v(cunit)\n 1.0e-13\n")
    measure.bench_noise(tmp_path)
    second = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(second["read_noise_e"]) == pytest.approx(2 * float(first["read_noise_e"]), rel=1e-6)
    (tmp_path / "noise_unit.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_noise(tmp_path)


def test_noise_bench_shares_of_known_spectra(tmp_path, capsys):
    # limiter, amplifier and flicker densities at 0.5, 0.6 and 0.4 of the total
    (tmp_path / "noise1.raw").write_text(RAW)
    (tmp_path / "noise_unit.txt").write_text(" v(cunit)\n 5.0e-14\n")
    measure.bench_noise(tmp_path)
    figures = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert figures["limiter_noise_e"] == pytest.approx(0.5 * figures["read_noise_e"], rel=1e-6)
    assert figures["amplifier_noise_e"] == pytest.approx(0.6 * figures["read_noise_e"], rel=1e-6)
    assert figures["flicker_noise_e"] == pytest.approx(0.4 * figures["read_noise_e"], rel=1e-6)


def test_noise_bench_fails_without_an_amplifier_or_flicker(tmp_path):
    (tmp_path / "noise_unit.txt").write_text(" v(cunit)\n 5.0e-14\n")
    (tmp_path / "noise1.raw").write_text(RAW.replace("xamp.xm2", "xbuf.xm2"))
    with pytest.raises(measure.MeasureError):
        measure.bench_noise(tmp_path)
    (tmp_path / "noise1.raw").write_text(RAW.replace(".1overf", ".id"))
    with pytest.raises(measure.MeasureError):
        measure.bench_noise(tmp_path)


def test_slope_bench_on_known_ramps(tmp_path, capsys):
    base = 1e-9 / 450e-15
    for name, current, error in (("1n", 1, 1.0), ("3u", 3000, 1.04), ("6u", 6000, 0.9)):
        stop = 1.2 / (base * current * error) + 3e-6
        time, out, reset = frame(slope=base * current * error, stop=stop, points=200001)
        write_table(tmp_path / f"slope_{name}.txt", {"time": time, "v(out)": out, "v(xdut.vint)": out - 0.37, "v(rst)": reset})
    measure.bench_slope(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_3u_pct"]) == pytest.approx(4.0, abs=0.01)
    assert float(printed["error_6u_pct"]) == pytest.approx(10.0, abs=0.01)
    assert float(printed["error_3u_vint_pct"]) == pytest.approx(4.0, abs=0.01)
    assert float(printed["buffer_3u_pct"]) == pytest.approx(0.0, abs=0.01)
    assert float(printed["shift_change_3u_mv"]) == pytest.approx(0.0, abs=0.01)


def test_slope_bench_buffer_share_in_both_senses(tmp_path, capsys):
    # OUT 2% fast against a VINT 1% slow on 3 uA, and 3% slow against 1% fast on 6 uA
    base = 1e-9 / 450e-15
    for name, current, out_error, vint_error in (("1n", 1, 1.0, 1.0), ("3u", 3000, 1.02, 0.99), ("6u", 6000, 0.97, 1.01)):
        stop = 1.2 / (base * current * min(out_error, vint_error)) + 3e-6
        time, out, reset = frame(slope=base * current * out_error, stop=stop, points=200001)
        _, vint, _ = frame(start=0.73, slope=base * current * vint_error, stop=stop, points=200001)
        write_table(tmp_path / f"slope_{name}.txt", {"time": time, "v(out)": out, "v(xdut.vint)": vint, "v(rst)": reset})
    measure.bench_slope(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["buffer_3u_pct"]) == pytest.approx(3.0, abs=0.01)
    assert float(printed["buffer_6u_pct"]) == pytest.approx(4.0, abs=0.01)
    # OUT outruns VINT on 3 uA, so OUT - VINT falls across the window
    assert float(printed["shift_change_3u_mv"]) < -5
    assert float(printed["shift_change_6u_mv"]) > 5


def test_slope_bench_skips_the_power_up(tmp_path, capsys):
    # a power-up that overshoots and falls back through the window before RST falls
    base = 1e-9 / 450e-15
    for name, current, error in (("1n", 1, 1.0), ("3u", 3000, 1.04), ("6u", 6000, 0.9)):
        stop = 1.2 / (base * current * error) + 12e-6
        time, out, reset = frame(slope=base * current * error, release=10e-6, stop=stop, points=400001)
        rising = time < 1e-6
        out = np.where(rising, 1.6 * time / 1e-6, out)
        out = np.where((time >= 1e-6) & (time < 3e-6), 1.6 - 0.9 * (time - 1e-6) / 2e-6, out)
        reset = np.where(rising, 1.8 * time / 1e-6, reset)
        write_table(tmp_path / f"slope_{name}.txt", {"time": time, "v(out)": out, "v(xdut.vint)": out - 0.37, "v(rst)": reset})
    measure.bench_slope(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_3u_pct"]) == pytest.approx(4.0, abs=0.01)
    assert float(printed["error_6u_pct"]) == pytest.approx(10.0, abs=0.01)



def test_channel_slope_bench_takes_the_worse_frame(tmp_path, capsys):
    # 1 nA reference; 3 uA frames 4% fast after power-up and 2% slow after the next reset
    base = 1e-9 / 450e-15
    time, out, reset = frame(slope=base, stop=1.2 / base + 3e-6, points=200001)
    write_table(tmp_path / "channel_slope_1n.txt", {"time": time, "v(out)": out, "v(xdut.vint)": out - 0.37, "v(rst)": reset})
    time = np.linspace(0, 16e-6, 160001)
    first, second = 10e-6, 14.5e-6
    reset = np.where((time < first) | ((time >= 11.5e-6) & (time < second)), 1.8, 0.0)
    out = np.full_like(time, 1.1)
    after = (time >= first) & (time < 11.5e-6)
    out[after] = 1.1 - base * 3000 * 1.04 * (time[after] - first)
    after = time >= second
    out[after] = 1.1 - base * 3000 * 0.98 * (time[after] - second)
    write_table(tmp_path / "channel_slope_3u.txt", {"time": time, "v(out)": out, "v(xdut.vint)": out - 0.37, "v(rst)": reset})
    measure.bench_channel_slope(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_3u_first_pct"]) == pytest.approx(4.0, abs=0.01)
    assert float(printed["error_3u_next_pct"]) == pytest.approx(2.0, abs=0.01)
    assert float(printed["error_3u_pct"]) == pytest.approx(4.0, abs=0.01)
    assert float(printed["error_3u_vint_pct"]) == pytest.approx(4.0, abs=0.01)


def test_channel_slope_bench_needs_a_second_frame(tmp_path):
    base = 1e-9 / 450e-15
    time, out, reset = frame(slope=base * 3000, stop=12e-6, points=20001)
    for name in ("1n", "3u"):
        write_table(tmp_path / f"channel_slope_{name}.txt", {"time": time, "v(out)": out, "v(xdut.vint)": out, "v(rst)": reset})
    with pytest.raises(measure.MeasureError):
        measure.bench_channel_slope(tmp_path)

def step_on_ramp(tmp_path, overshoot_up, overshoot_down, start=3.05e-6):
    """Ramp runs with 5 mV steps either way whose responses overshoot by the given fractions."""
    time = np.linspace(2.9e-6, 3.1e-6, 4001)
    ramp = 1.1 - 6.7e6 * (time - 2.9e-6)
    write_table(tmp_path / "ramp_base.txt", {"time": time, "v(rin)": ramp, "v(rout)": ramp + 0.15})
    for name, sign, overshoot in (("ramp_up", 1, overshoot_up), ("ramp_down", -1, overshoot_down)):
        zeta = -math.log(overshoot) / math.sqrt(math.pi ** 2 + math.log(overshoot) ** 2)
        omega = 2 * math.pi * 40e6
        after = np.clip(time - start, 0, None)
        damped = omega * math.sqrt(1 - zeta ** 2)
        response = 1 - np.exp(-zeta * omega * after) * (np.cos(damped * after) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * after))
        step = sign * 5e-3 * (time >= start)
        # the step run is on a grid of its own
        other = np.linspace(2.9e-6, 3.1e-6, 3001)
        write_table(tmp_path / f"{name}.txt", {"time": other, "v(rin)": np.interp(other, time, ramp + step),
                                              "v(rout)": np.interp(other, time, ramp + 0.15 + sign * 5e-3 * response)})


def test_buffer_block_ramp_margin_takes_the_lower_sense(tmp_path, capsys):
    for up, down in ((0.05, 0.20), (0.20, 0.05)):
        step_on_ramp(tmp_path, up, down)
        measure.bench_buffer_block(tmp_path)
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["pm_ramp_up_deg"]) == pytest.approx(measure.margin_from_overshoot(up), abs=1.0)
        assert float(printed["pm_ramp_down_deg"]) == pytest.approx(measure.margin_from_overshoot(down), abs=1.0)
        # 20% overshoot is about 48 deg, 5% about 65 deg
        assert float(printed["pm_ramp_deg"]) == pytest.approx(48, abs=2)


def test_buffer_block_ramp_margin_needs_both_runs(tmp_path):
    step_on_ramp(tmp_path, 0.05, 0.05)
    (tmp_path / "ramp_down.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_buffer_block(tmp_path)
    step_on_ramp(tmp_path, 0.05, 0.05)
    (tmp_path / "ramp_up.txt").write_text("time v(rin) v(rout)\n3.0e-6 1.0 1.1\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_buffer_block(tmp_path)

def standby_run(stop=200e-6, points=4001, enable=0.0):
    """A standby run: a power-up surge in the first 20 us, then 40 nA from VDD and 2 nA from VHV."""
    time = np.linspace(0, stop, points)
    surge = np.where(time < 20e-6, 30e-6, 0.0)
    return {"time": time, "idd": 40e-9 + surge + 5e-9 * np.sin(2 * np.pi * time / 10e-6), "ihv": np.full_like(time, 2e-9) + surge,
            "v(en)": np.full_like(time, enable), "v(rst)": np.where(time < 10e-6, 1.8, 0.0)}


def test_standby_bench_averages_the_end_of_the_run(tmp_path, capsys):
    write_table(tmp_path / "standby.txt", standby_run())
    measure.bench_standby(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["idd_na"]) == pytest.approx(40.0, abs=0.05)
    assert float(printed["ihv_na"]) == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("run", [dict(stop=150e-6), dict(enable=1.8)])
def test_standby_bench_fails_on_a_short_or_enabled_run(tmp_path, run):
    write_table(tmp_path / "standby.txt", standby_run(**run))
    with pytest.raises(measure.MeasureError):
        measure.bench_standby(tmp_path)


def test_standby_bench_fails_on_missing_or_garbled_tables(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.bench_standby(tmp_path)
    table = standby_run()
    del table["ihv"]
    write_table(tmp_path / "standby.txt", table)
    with pytest.raises(measure.MeasureError):
        measure.bench_standby(tmp_path)


def test_standby_blocks_add_up_to_the_channel(tmp_path, capsys):
    table = standby_run()
    shares = {"ibias": 0.05, "ilim": 0.1, "iamp": 0.25, "ibank": 0.5, "ibuf": 0.1}
    for name, share in shares.items():
        table[name] = table["idd"] * share
    write_table(tmp_path / "standby_blocks.txt", table)
    measure.bench_standby_blocks(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["bank_na"]) == pytest.approx(20.0, abs=0.05)
    assert float(printed["amp_na"]) == pytest.approx(10.0, abs=0.05)
    table["ibank"] = table["ibank"] * 2
    write_table(tmp_path / "standby_blocks.txt", table)
    with pytest.raises(measure.MeasureError):
        measure.bench_standby_blocks(tmp_path)


# ---------------------------------------------------------------- supply rejection and servo
def psrr_runs(vint_ripple, out_ripple, phase=0.3, stop=50e-6, points=20001):
    """A 50 fF ramp released at 10.3 us, with and without the 100 kHz ripple of 10 mV on VDD."""
    runs = {}
    for name, scale in (("rip", 1.0), ("flat", 0.0)):
        table = released_frame(20e3, stop=stop, points=points)
        time = table["time"]
        sine = np.sin(2 * math.pi * 100e3 * time)
        shifted = np.sin(2 * math.pi * 100e3 * time + phase)
        table["v(vdd)"] = 1.8 + scale * 10e-3 * sine
        table["v(xdut.vint)"] = table["v(xdut.vint)"] + scale * vint_ripple * shifted
        table["v(out)"] = table["v(out)"] + 0.3 + scale * out_ripple * shifted
        table["v(xdut.in)"] = 1.1 + scale * 1e-6 * shifted
        table["v(xdut.xlim.vgl)"] = 2.3 + scale * 50e-6 * sine
        runs[name] = table
    return runs


def test_ripple_amplitude_of_a_sine_on_a_cubic():
    time = np.linspace(0, 40e-6, 4001)
    value = 1.0 - 2e4 * time + 3e8 * time**2 + 2e-4 * np.sin(2 * math.pi * 100e3 * time + 1.0)
    amplitude, residual = measure.ripple_amplitude(time, value, 5e-6, 35e-6)
    assert amplitude == pytest.approx(2e-4, rel=1e-3)
    assert residual < 1e-7


@pytest.mark.parametrize("vint, out", [(1e-4, 2e-4), (1e-3, 5e-4)])
def test_psrr_bench_on_known_ripple(tmp_path, capsys, vint, out):
    runs = psrr_runs(vint, out)
    write_table(tmp_path / "psrr_rip.txt", runs["rip"])
    write_table(tmp_path / "psrr_flat.txt", runs["flat"])
    measure.bench_psrr(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["psrr_vint_db"]) == pytest.approx(20 * math.log10(10e-3 / vint), abs=0.01)
    assert float(printed["psrr_out_db"]) == pytest.approx(20 * math.log10(10e-3 / out), abs=0.01)
    assert float(printed["vgl_share_pct"]) == pytest.approx(0.5, abs=0.001)


def test_psrr_bench_fails_without_ripple_or_a_run(tmp_path):
    runs = psrr_runs(1e-4, 1e-4)
    write_table(tmp_path / "psrr_rip.txt", runs["rip"])
    with pytest.raises(measure.MeasureError):
        measure.bench_psrr(tmp_path)
    write_table(tmp_path / "psrr_flat.txt", runs["flat"])
    write_table(tmp_path / "psrr_rip.txt", runs["flat"])
    with pytest.raises(measure.MeasureError):
        measure.bench_psrr(tmp_path)


def servo_step(overshoot, rising, stop=80e-6, points=16001):
    """VGL's base run and its response to a target step at 40 us, a second-order step with this overshoot."""
    time = np.linspace(0, stop, points)
    base = 2.3 + 1e-3 * np.exp(-time / 20e-6)
    if overshoot > 0:
        zeta = -math.log(overshoot) / math.sqrt(math.pi**2 + math.log(overshoot) ** 2)
    else:
        zeta = 1.0
    omega = 2 * math.pi * 1e6
    t = np.clip(time - 40e-6, 0, None)
    if zeta < 1:
        wd = omega * math.sqrt(1 - zeta**2)
        unit = 1 - np.exp(-zeta * omega * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta**2) * np.sin(wd * t))
    else:
        unit = 1 - np.exp(-omega * t) * (1 + omega * t)
    sign = 1 if rising else -1
    return {"time": time, "v(xlim.vgl)": base, "v(vref)": base * 0, "v(rst)": base * 0}, \
        {"time": time, "v(xlim.vgl)": base + sign * 2.5e-3 * unit, "v(vref)": base * 0, "v(rst)": base * 0}


def write_servo(folder, overshoots):
    for high in ("3.3", "9"):
        for state in ("0", "1"):
            for step, rising in (("2m", True), ("-2m", False)):
                base, moved = servo_step(overshoots.get((high, state, step), 0.0), rising)
                write_table(folder / f"servo_{high}_{state}_0.txt", base)
                write_table(folder / f"servo_{high}_{state}_{step}.txt", moved)


def test_servo_bench_takes_the_least_margin(tmp_path, capsys):
    write_servo(tmp_path, {("9", "1", "-2m"): 0.2})
    measure.bench_servo(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_servo_deg"]) == pytest.approx(measure.margin_from_overshoot(0.2), abs=0.5)
    assert float(printed["pm_integrate_vhv3p3_up_deg"]) > 75


def test_servo_bench_fails_on_a_missing_run(tmp_path):
    write_servo(tmp_path, {})
    (tmp_path / "servo_3.3_1_2m.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_servo(tmp_path)


def test_power_bench_reads_the_reset_and_the_integration(tmp_path, capsys):
    # reset until 10 us: 15 uW from VDD and 2.2 uA from VHV at 9 V; then 11 uW and 33 nA
    time = np.linspace(0, 38e-6, 3801)
    resetting = time < 10e-6
    write_table(tmp_path / "power.txt", {
        "time": time,
        "pvdd": np.where(resetting, 15e-6, 11e-6),
        "phv": np.where(resetting, 9 * 2.2e-6, 9 * 33e-9),
        "i(vhvpin)": np.where(resetting, 2.2e-6, 33e-9),
        "v(rst)": np.where(resetting, 1.8, 0.0)})
    measure.bench_power(tmp_path)
    printed = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["power_uw"] == pytest.approx(11 + 9 * 0.033, rel=1e-3)
    assert printed["ihv_na"] == pytest.approx(33, rel=1e-3)
    assert printed["ihv_reset_na"] == pytest.approx(2200, rel=1e-3)
    assert printed["power_reset_uw"] == pytest.approx(15 + 9 * 2.2, rel=1e-3)


def test_power_bench_needs_a_reset_long_enough(tmp_path):
    time = np.linspace(0, 38e-6, 3801)
    write_table(tmp_path / "power.txt", {"time": time, "pvdd": np.full_like(time, 11e-6), "phv": np.zeros_like(time),
                                         "i(vhvpin)": np.zeros_like(time), "v(rst)": np.where(time < 1e-6, 1.8, 0.0)})
    with pytest.raises(measure.MeasureError):
        measure.bench_power(tmp_path)
