#!/usr/bin/env python3
# ============================================================================
# measure.py              figures of the channel benches from their waveforms
# ============================================================================
"""Reads the tables that a bench wrote with wrdata and prints its figures.

Run as the post script of a bench, `python3 benches/measure.py BENCH`, with
SIGNOFF_DIR naming the run folder. Every figure is printed as `name = value`.
A missing file, a missing column or a waveform that never crosses a level
raises MeasureError, so the run fails rather than printing a wrong figure.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.noise import cds_variance  # noqa: E402
from model.transfer import ELECTRON, RANGES, ModelError  # noqa: E402

# the reset release has settled this long after the switch opens
SETTLE = 0.3e-6


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- tables
def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames; complex ones as NAME and NAME_imag."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = []
    for name in (word.lower() for word in lines[0]):
        # a complex vector takes two columns under one name
        names.append(name + "_imag" if names and names[-1] == name else name)
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_value(path, name):
    """One value of an operating-point table written with wrdata."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names = [word.lower() for word in lines[0]] if lines else []
    if name not in names or len(lines) != 2 or len(lines[1]) != len(names):
        raise MeasureError(f"{path} holds no single value of {name}")
    try:
        value = float(lines[1][names.index(name)])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {name} is not a number")
    return value


def read_raw(path):
    """Real vectors of an ASCII ngspice rawfile, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1].lower() for index in range(count)]
        words = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path} is not an ASCII rawfile ({error})") from None
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path} holds {len(words)} words for {points} points of {count} vectors")
    try:
        data = np.array([float(word.split(",")[0]) for word in words]).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name.lower() not in table:
        raise MeasureError(f"no column {name}; there are {', '.join(table)}")
    return table[name.lower()]


# ---------------------------------------------------------------- waveforms
def crossing(time, value, level, after=-math.inf, falling=True):
    """First time after `after` at which value crosses level in the given sense, interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        first, second = value[index - 1], value[index]
        crossed = first > level >= second if falling else first < level <= second
        if crossed:
            return time[index - 1] + (level - first) * (time[index] - time[index - 1]) / (second - first)
    raise MeasureError(f"the waveform never {'falls' if falling else 'rises'} through {level:.4g} after {after:.4g} s")


def stays_above(time, value, level, after=-math.inf):
    """Time after `after` from which value stays at or above level, interpolated at its last rise."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = np.nonzero(time > after)[0]
    if not len(inside):
        raise MeasureError(f"the waveform ends before {after:.4g} s")
    below = inside[value[inside] < level]
    if not len(below):
        return float(time[inside[0]])
    last = below[-1]
    if last == len(time) - 1:
        raise MeasureError(f"the waveform ends below {level:.4g}")
    first, second = value[last], value[last + 1]
    return float(time[last] + (level - first) * (time[last + 1] - time[last]) / (second - first))


def sample(time, value, at):
    """Value at a time, interpolated; the time must lie inside the waveform."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:.4g} s is outside the waveform")
    return float(np.interp(at, time, value))


def ramp_slope(time, value, start, top, bottom, after=-math.inf):
    """Magnitude of the slope of a falling ramp between start - top and start - bottom (volts below start)."""
    if not 0 <= top < bottom:
        raise MeasureError("the window must lie below the start level, top above bottom")
    first = crossing(time, value, start - top, after=after)
    second = crossing(time, value, start - bottom, after=first)
    return (bottom - top) / (second - first)


def endpoint_inl(time, value, start, span, margin=0.0, after=-math.inf):
    """Largest deviation from the endpoint line of a falling ramp over `span` volts, as % of span."""
    first = crossing(time, value, start - margin, after=after)
    last = crossing(time, value, start - margin - span, after=first)
    inside = (time >= first) & (time <= last)
    if inside.sum() < 20:
        raise MeasureError("fewer than 20 points inside the INL window")
    line = (start - margin) - span * (time[inside] - first) / (last - first)
    return float(np.max(np.abs(value[inside] - line)) / span * 100)


def settle_time(time, value, start, final, tolerance):
    """Time from `start` until value stays within tolerance of final."""
    outside = (time >= start) & (np.abs(value - final) > tolerance)
    if not np.any(time >= start):
        raise MeasureError("the waveform ends before the settling window")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(time) - 1:
        raise MeasureError("the waveform never settles within the tolerance")
    return float(time[last + 1] - start)


def quench_time(time, current, onset, limit):
    """Time from onset until |current| stays below limit; the current must first have exceeded it."""
    after = time >= onset
    above = after & (np.abs(current) >= limit)
    if not np.any(above):
        raise MeasureError("the detector current never reached the limit after onset, so no avalanche was seen")
    last = np.nonzero(above)[0][-1]
    if last == len(time) - 1:
        raise MeasureError("the detector current is still above the limit at the end of the run")
    return float(time[last + 1] - onset)


def worst(values):
    """The value of largest magnitude, whatever the order given."""
    values = list(values)
    if not values or any(not math.isfinite(value) for value in values):
        raise MeasureError("no finite value to take the worst of")
    return max(values, key=abs)


# ---------------------------------------------------------------- loops
def loop_gain(vx1, vy1, ix1, vx2, vy2, ix2):
    """Loop gain from a two-run probe (Middlebrook's double injection, as Tian's method).

    The probe is a voltage source from x (driving side) to y (driven side) and a
    current source into y. Run 1 injects the voltage, run 2 the current; ix is
    the probe current from x to y. T is positive at low frequency for negative
    feedback.
    """
    voltage = -np.asarray(vx1) / np.asarray(vy1)
    current = -np.asarray(ix2) / (1 + np.asarray(ix2))
    return (voltage * current - 1) / (voltage + current + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees and the crossover frequency, at the first fall of |T| through 1."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    for index in range(1, len(frequency)):
        if magnitude[index] < 1:
            share = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
            crossover = math.exp(math.log(frequency[index - 1]) + share * (math.log(frequency[index]) - math.log(frequency[index - 1])))
            phase = np.unwrap(np.angle(gain[: index + 1]))
            angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return float(180 + math.degrees(angle)), float(crossover)
    raise MeasureError("the loop gain never falls below 1")


def margin_from_overshoot(overshoot):
    """Phase margin of the second-order loop that gives this fractional step overshoot."""
    if overshoot < 0:
        raise MeasureError("negative overshoot")
    if overshoot == 0:
        zeta = 1.0
    else:
        logarithm = math.log(overshoot)
        zeta = -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def step_overshoot(time, value, start, rising=True):
    """Fractional overshoot of a step applied at `start`, against the last value."""
    before = value[time < start]
    if len(before) == 0:
        raise MeasureError("no sample before the step")
    initial, final = before[-1], value[-1]
    swing = final - initial
    if (swing > 0) != rising or swing == 0:
        raise MeasureError("the step went the wrong way or not at all")
    after = value[time >= start]
    peak = after.max() if rising else after.min()
    return max(0.0, float((peak - final) / swing))


def cds_noise(frequency, density, interval):
    """RMS of the difference of two samples `interval` apart of a noise with this output density (V/rtHz)."""
    try:
        return math.sqrt(cds_variance(frequency, density, interval))
    except ModelError as error:
        raise MeasureError(str(error)) from None


# ---------------------------------------------------------------- benches
def reset_fall(table):
    """Time of the first fall of v(rst); the power-up before it holds no ramp."""
    time, reset = column(table, "time"), column(table, "v(rst)")
    return crossing(time, reset, reset.max() / 2)


def ramp_after_reset(table, node="v(out)"):
    """(time, value, reset level) of a frame; the reset level is taken just before v(rst) falls."""
    time, value = column(table, "time"), column(table, node)
    return time, value, sample(time, value, reset_fall(table) - 20e-9)


def release_time(table, fall=None):
    """Time at which the reset switch opens: v(xdut.rsts) falling after `fall`, by default the first fall of v(rst)."""
    time, drive = column(table, "time"), column(table, "v(xdut.rsts)")
    return crossing(time, drive, drive.max() / 2, after=reset_fall(table) if fall is None else fall)


def last_frame(table, node="v(out)", top=0.05, bottom=0.2):
    """Slope of the frame that follows the last fall of v(rst), over top to bottom below its reset level."""
    time, reset = column(table, "time"), column(table, "v(rst)")
    level = reset.max() / 2
    falls = [time[index] for index in range(1, len(time)) if reset[index - 1] > level >= reset[index]]
    if not falls:
        raise MeasureError("v(rst) never falls")
    release = release_time(table, falls[-1])
    value = column(table, node)
    return settled_slope(time, value, sample(time, value, falls[-1] - 20e-9), release, top, bottom)


def ramp_start(time, value, release, settle=SETTLE, length=1e-6):
    """Start level of a ramp: the line fitted from release + settle over `length`, taken back to the release."""
    inside = (time >= release + settle) & (time <= release + settle + length)
    if inside.sum() < 5:
        raise MeasureError("fewer than 5 points in the start-level fit")
    slope, offset = np.polyfit(time[inside] - release, value[inside], 1)
    if slope >= 0:
        raise MeasureError("the ramp does not fall after the release")
    return float(offset)


def settled_slope(time, value, start, release, top, bottom):
    """Falling slope between start - top and start - bottom, taken once the release has settled.

    The ramp must not have reached the window when the release has settled,
    or the window would hold the release itself.
    """
    settled = release + SETTLE
    if sample(time, value, settled) <= start - top:
        raise MeasureError(f"the ramp is inside the window {SETTLE * 1e9:.0f} ns after the release, before it has settled")
    return ramp_slope(time, value, start, top, bottom, after=settled)


def bench_function(folder):
    current = 1e-9
    first = read_table(folder / "function_r1.txt")
    unit = float(column(first, "v(cunit)")[0])
    device = float(column(first, "v(cdev)")[0])
    nominal, circuit, devices, vint, slopes = [], [], [], [], {}
    for rank in (1, 2, 3, 4):
        table = read_table(folder / f"function_r{rank}.txt")
        release = release_time(table)
        time, out, level = ramp_after_reset(table)
        slopes[rank] = settled_slope(time, out, level, release, 0.05, 0.75)
        ideal = current / RANGES[rank]
        corner = current / (unit * RANGES[rank] / RANGES[1])
        nominal.append((slopes[rank] / ideal - 1) * 100)
        circuit.append((slopes[rank] / corner - 1) * 100)
        devices.append((slopes[rank] / (current / (device * RANGES[rank] / RANGES[1])) - 1) * 100)
        time, inner, level = ramp_after_reset(table, "v(xdut.vint)")
        vint.append((settled_slope(time, inner, level, release, 0.05, 0.75) / corner - 1) * 100)
        print(f"range{rank}_error_pct = {nominal[-1]:.4f}")
    table = read_table(folder / "function_low.txt")
    time, out, level = ramp_after_reset(table)
    low = (settled_slope(time, out, level, release_time(table), 0.05, 0.75) / slopes[1] * 10 - 1) * 100
    print(f"unit_ff = {unit * 1e15:.4f}")
    print(f"device_ff = {device * 1e15:.4f}")
    print(f"device_error_pct = {abs(worst(devices)):.4f}")
    print(f"vint_error_pct = {abs(worst(vint)):.4f}")
    print(f"error_100pa_pct = {abs(low):.4f}")
    print(f"gain_error_pct = {abs(worst(nominal)):.4f}")
    print(f"circuit_error_pct = {abs(worst(circuit)):.4f}")


def bench_ratio(folder):
    slopes = {}
    for rank in (1, 2, 3, 4):
        table = read_table(folder / f"ratio_r{rank}.txt")
        time, out, level = ramp_after_reset(table)
        slopes[rank] = settled_slope(time, out, level, release_time(table), 0.15, 0.65)
    for rank in (2, 3, 4):
        print(f"c{rank}_c1 = {slopes[1] / slopes[rank]:.5f}")


def bench_pedestal(folder):
    steps = []
    for rank in (1, 2, 3, 4):
        table = read_table(folder / f"pedestal_r{rank}.txt")
        time, inner, reset = ramp_after_reset(table, "v(xdut.vint)")
        steps.append((ramp_start(time, inner, release_time(table), length=2e-6) - reset) * 1e3)
        print(f"pedestal_r{rank}_mv = {steps[-1]:.3f}")
    print(f"pedestal_mv = {abs(worst(steps)):.3f}")


def bench_enable(folder):
    steady = last_frame(read_table(folder / "enable_steady.txt"))
    first = last_frame(read_table(folder / "enable_first.txt"))
    print(f"first_frame_error_pct = {abs(first / steady - 1) * 100:.4f}")


def bench_saturation(folder):
    table = read_table(folder / "saturation_next.txt")
    steady = last_frame(read_table(folder / "saturation_steady.txt"))
    after = last_frame(table)
    print(f"vin_peak_v = {float(column(table, 'v(xdut.in)')[column(table, 'time') > reset_fall(table)].max()):.4f}")
    print(f"next_frame_error_pct = {abs(after / steady - 1) * 100:.4f}")


def bench_inl(folder):
    table = read_table(folder / "inl.txt")
    time, vint, start = ramp_after_reset(table, "v(xdut.vint)")
    out = column(table, "v(out)")
    settled = release_time(table) + SETTLE
    print(f"inl_pct = {endpoint_inl(time, vint, start, 0.8, margin=0.01, after=settled):.4f}")

    # OUT over the same stretch of time as VINT's 0.8 V
    first = crossing(time, vint, start - 0.01, after=settled)
    last = crossing(time, vint, start - 0.81, after=first)
    inside = (time >= first) & (time <= last)
    level, bottom = sample(time, out, first), sample(time, out, last)
    line = level + (bottom - level) * (time[inside] - first) / (last - first)
    print(f"out_reset_v = {sample(time, out, reset_fall(table) - 20e-9):.4f}")
    print(f"out_low_v = {bottom:.4f}")
    print(f"buffer_gain = {(level - bottom) / 0.8:.4f}")
    print(f"inl_out_pct = {float(np.max(np.abs(out[inside] - line)) / abs(level - bottom) * 100):.4f}")


def bench_slope(folder):
    slopes, shifts = {"out": {}, "vint": {}}, {}
    for name in ("1n", "3u", "6u"):
        table = read_table(folder / f"slope_{name}.txt")
        fall = reset_fall(table)
        for node, column_name in (("out", "v(out)"), ("vint", "v(xdut.vint)")):
            time, value, level = ramp_after_reset(table, column_name)
            slopes[node][name] = ramp_slope(time, value, level, 0.15, 0.65, after=fall)
            if node == "out":
                print(f"reset_{name}_v = {level:.4f}")
                first = crossing(time, value, level - 0.15, after=fall)
                last = crossing(time, value, level - 0.65, after=first)
        shift = column(table, "v(out)") - column(table, "v(xdut.vint)")
        shifts[name] = (sample(time, shift, last) - sample(time, shift, first)) * 1e3
    errors = {}
    for node, suffix in (("vint", "_vint"), ("out", "")):
        for name, ratio in (("3u", 3000), ("6u", 6000)):
            errors[node, name] = (slopes[node][name] / slopes[node]["1n"] / ratio - 1) * 100
            print(f"error_{name}{suffix}_pct = {abs(errors[node, name]):.4f}")

    # the buffer's share: OUT's error less VINT's, each over its own window
    for name in ("3u", "6u"):
        print(f"buffer_{name}_pct = {abs(errors['out', name] - errors['vint', name]):.4f}")
        print(f"shift_change_{name}_mv = {shifts[name]:.3f}")


def reset_falls(table):
    """Times at which v(rst) falls, in order."""
    time, reset = column(table, "time"), column(table, "v(rst)")
    level = reset.max() / 2
    falls = [crossing(time, reset, level, after=time[index - 1])
             for index in range(1, len(time)) if reset[index - 1] > level >= reset[index]]
    if not falls:
        raise MeasureError("v(rst) never falls")
    return falls


def bench_channel_slope(folder):
    """The slope row on the drawn channel: the 3 uA frame after the power-up reset and after a 3 us reset."""
    reference = read_table(folder / "channel_slope_1n.txt")
    table = read_table(folder / "channel_slope_3u.txt")
    falls = reset_falls(table)
    if len(falls) < 2:
        raise MeasureError("the 3 uA run holds no frame after a second reset")
    for node, column_name, suffix in (("vint", "v(xdut.vint)", "_vint"), ("out", "v(out)", "")):
        time, value, level = ramp_after_reset(reference, column_name)
        slow = ramp_slope(time, value, level, 0.15, 0.65, after=reset_fall(reference))
        time, value = column(table, "time"), column(table, column_name)
        errors = []
        for frame, fall in (("first", falls[0]), ("next", falls[1])):
            level = sample(time, value, fall - 20e-9)
            fast = ramp_slope(time, value, level, 0.15, 0.65, after=fall)
            errors.append(abs((fast / slow / 3000 - 1) * 100))
            print(f"error_3u_{frame}{suffix}_pct = {errors[-1]:.4f}")
        print(f"error_3u{suffix}_pct = {max(errors):.4f}")


CLAMP_CASES = ("frame", "lone", "reset", "early06_3u", "early10_3u", "early06_2u", "early10_2u", "dark")


def bench_clamp(folder):
    highest, times = [], []
    for case in CLAMP_CASES:
        table = read_table(folder / f"clamp_{case}.txt")
        time = column(table, "time")
        highest.append(float(column(table, "v(xdut.in)")[time > reset_fall(table)].max()))
        print(f"vin_{case}_v = {highest[-1]:.4f}")
        if case != "dark":
            onset = crossing(time, column(table, "v(trig)"), 0.5, falling=False)
            times.append(quench_time(time, column(table, "i(v.xdet.vav)"), onset, 10e-9) * 1e6)
            print(f"quench_{case}_us = {times[-1]:.4f}")
            print(f"idet_{case}_end_na = {abs(column(table, 'i(v.xdet.vav)')[-1]) * 1e9:.4f}")
    print(f"vin_max = {worst(highest):.4f}")
    print(f"quench_us = {worst(times):.4f}")


def bench_settle(folder):
    worst_time = []
    for name in ("450f", "50f"):
        table = read_table(folder / f"settle_{name}.txt")
        time, out, reset = column(table, "time"), column(table, "v(out)"), column(table, "v(rst)")
        rise = crossing(time, reset, reset.max() / 2, after=reset_fall(table), falling=False)
        final = out[-1]
        worst_time.append(settle_time(time, out, rise, final, 2e-3) * 1e6)
        print(f"settle_{name}_us = {worst_time[-1]:.4f}")
    print(f"settle_us = {worst(worst_time):.4f}")


def bench_stability(folder):
    margins = {}
    for case in ("integrate", "reset1", "reset2", "reset3", "reset4", "release1", "release2", "release3", "release4"):
        one, two = read_table(folder / f"loop_{case}_v.txt"), read_table(folder / f"loop_{case}_i.txt")
        parts = [column(one, "frequency")]
        for table in (one, two):
            for name in ("v(vinta)", "v(vint)", "i(vprb)"):
                parts.append(column(table, name) + 1j * column(table, name + "_imag"))
        gain = loop_gain(*parts[1:4], *parts[4:7])
        margins[case], crossover = phase_margin(parts[0], gain)
        print(f"fc_{case}_mhz = {crossover / 1e6:.4f}")
    figures = []
    for direction in ("rise", "fall"):
        table = read_table(folder / f"buffer_{direction}.txt")
        time, out = column(table, "time"), column(table, "v(bout)")
        figures.append(margin_from_overshoot(step_overshoot(time, out, 1e-6, direction == "rise")))
    print(f"pm_integrate_deg = {margins['integrate']:.3f}")
    print(f"pm_reset_deg = {min(margins[case] for case in margins if case.startswith('reset')):.3f}")
    print(f"pm_release_deg = {min(margins[case] for case in margins if case.startswith('release')):.3f}")
    print(f"pm_buffer_deg = {min(figures):.3f}")


def against_base(table, base, node, name):
    """node in `table` less node in `base`, on the base run's steps; the run must span the base run."""
    time, other = column(base, "time"), column(table, "time")
    if other[0] > time[0] or other[-1] < time[-1]:
        raise MeasureError(f"{name} does not span the time of its base run")
    return np.interp(time, other, column(table, node)) - column(base, node)


def bench_buffer_block(folder):
    base = read_table(folder / "ramp_base.txt")
    time = column(base, "time")
    margins = []
    for name, rising in (("ramp_up", True), ("ramp_down", False)):
        table = read_table(folder / f"{name}.txt")
        step = against_base(table, base, "v(rin)", name)
        response = against_base(table, base, "v(rout)", name)
        start = crossing(time, step, step[-1] / 2, falling=not rising)
        margins.append(margin_from_overshoot(step_overshoot(time, response, start, rising)))
        print(f"pm_{name}_deg = {margins[-1]:.3f}")
    print(f"pm_ramp_deg = {min(margins):.3f}")


# ---------------------------------------------------------------- supply rejection
RIPPLE = 10e-3
RIPPLE_FREQUENCY = 100e3


def ripple_fit(time, value, start, stop, frequency=RIPPLE_FREQUENCY):
    """(sine, cosine, residual): the sine at `frequency` in value over [start, stop] beside a fitted cubic, and the RMS left."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 50:
        raise MeasureError(f"too few points between {start * 1e6:.1f} and {stop * 1e6:.1f} us")
    t, y = time[window], value[window]
    if not np.all(np.isfinite(y)):
        raise MeasureError("the waveform holds a value that is not a number")
    x = (t - start) / (stop - start)
    phase = 2 * math.pi * frequency * t
    basis = np.column_stack([np.ones_like(x), x, x**2, x**3, np.sin(phase), np.cos(phase)])
    weights = np.sqrt(np.gradient(t))
    coefficients, *_ = np.linalg.lstsq(basis * weights[:, None], y * weights, rcond=None)
    residual = y - basis @ coefficients
    rms = math.sqrt(np.trapezoid(residual**2, t) / (t[-1] - t[0]))
    return float(coefficients[4]), float(coefficients[5]), rms


def ripple_amplitude(time, value, start, stop, frequency=RIPPLE_FREQUENCY):
    """(amplitude, residual): peak of the sine at `frequency` in value over [start, stop] beside a fitted cubic, and the RMS left."""
    sine, cosine, rms = ripple_fit(time, value, start, stop, frequency)
    return math.hypot(sine, cosine), rms


def psrr_window(table):
    """Three ripple periods inside the 50 fF ramp, from 2 us after the release."""
    start = release_time(table) + 2e-6
    stop = start + 3 / RIPPLE_FREQUENCY
    if column(table, "time")[-1] < stop:
        raise MeasureError(f"the run ends before {stop * 1e6:.1f} us")
    return start, stop


def ripple_difference(ripple, flat, node, window):
    """(time, value): a node in the run with ripple less the run without, on the first's steps."""
    time, other = column(ripple, "time"), column(flat, "time")
    if other[0] > window[0] or other[-1] < window[1]:
        raise MeasureError("the run without ripple does not span the window")
    return time, column(ripple, node) - np.interp(time, other, column(flat, node))


def ripple_against(ripple, flat, node, window):
    """Ripple of a node: the run with ripple less the run without, fitted over the window."""
    amplitude, residual = ripple_amplitude(*ripple_difference(ripple, flat, node, window), *window)
    if residual > max(amplitude, 1e-6):
        raise MeasureError(f"{node}: {residual * 1e6:.2f} uV RMS is left beside a {amplitude * 1e6:.2f} uV sine")
    return amplitude


def bench_psrr(folder):
    ripple, flat = read_table(folder / "psrr_rip.txt"), read_table(folder / "psrr_flat.txt")
    window = psrr_window(ripple)
    if abs(release_time(flat) - release_time(ripple)) > 20e-9:
        raise MeasureError("the two runs release the reset at different times")
    supply = ripple_against(ripple, flat, "v(vdd)", window)
    if abs(supply / RIPPLE - 1) > 0.02:
        raise MeasureError(f"VDD carries {supply * 1e3:.3f} mV of ripple, not {RIPPLE * 1e3:.0f} mV")
    time = column(ripple, "time")
    inside = (time >= window[0]) & (time <= window[1])
    if column(ripple, "v(xdut.vint)")[inside].min() < 0.3:
        raise MeasureError("VINT leaves the linear range inside the window")
    amplitudes = {}
    for node, name in (("v(xdut.vint)", "vint"), ("v(out)", "out"), ("v(xdut.in)", "in"), ("v(xdut.xlim.vgl)", "vgl")):
        amplitudes[name] = ripple_against(ripple, flat, node, window)
        print(f"{name}_ripple_uv = {amplitudes[name] * 1e6:.3f}")
        if name in ("vint", "out"):
            print(f"psrr_{name}_db = {20 * math.log10(supply / amplitudes[name]):.3f}")
    print(f"vgl_share_pct = {amplitudes['vgl'] / supply * 100:.4f}")


def ripple_phasor(ripple, flat, node, window, sign):
    """Complex gain of a node's ripple against a sine of RIPPLE peak (sign -1 for a source written from VDD to the block)."""
    sine, cosine, _ = ripple_fit(*ripple_difference(ripple, flat, node, window), *window)
    return sign * complex(sine, cosine) / RIPPLE


def bench_psrr_blocks(folder):
    flat = read_table(folder / "psrr_flat.txt")
    window = psrr_window(flat)
    total = 0j
    for name in ("lim", "amp", "bank", "buf", "bias", "ctl"):
        table = read_table(folder / f"psrr_{name}.txt")
        for node, label in (("v(xdut.vint)", "vint"), ("v(xdut.in)", "in"), ("v(xdut.xlim.vgl)", "vgl")):
            gain = ripple_phasor(table, flat, node, window, 1 if name == "ctl" else -1)
            print(f"{name}_{label}_gain_db = {20 * math.log10(max(abs(gain), 1e-12)):.3f}")
            print(f"{name}_{label}_phase_deg = {math.degrees(math.atan2(gain.imag, gain.real)):.2f}")
            if label == "vint":
                total += gain
    print(f"sum_vint_db = {20 * math.log10(abs(total)):.3f}")


def bench_servo(folder):
    step_time = 40e-6
    margins = []
    for high in ("3.3", "9"):
        for state, label in (("0", "integrate"), ("1", "reset")):
            base = read_table(folder / f"servo_{high}_{state}_0.txt")
            time = column(base, "time")
            for step, rising in (("2m", True), ("-2m", False)):
                table = read_table(folder / f"servo_{high}_{state}_{step}.txt")
                response = against_base(table, base, "v(xlim.vgl)", f"servo_{high}_{state}_{step}")
                margins.append(margin_from_overshoot(step_overshoot(time, response, step_time, rising)))
                print(f"pm_{label}_vhv{high.replace('.', 'p')}_{'up' if rising else 'down'}_deg = {margins[-1]:.3f}")
    print(f"pm_servo_deg = {min(margins):.3f}")


def power_window(table, names):
    """Averages of these columns over 8 to 28 us after the first fall of v(rst), while integrating."""
    time, fall = column(table, "time"), reset_fall(table)
    window = (time >= fall + 8e-6) & (time <= fall + 28e-6)
    if window.sum() < 10:
        raise MeasureError("too few points in the power window")
    return [np.trapezoid(column(table, name)[window], time[window]) / 20e-6 for name in names]


def reset_window(table, names, length=2e-6, margin=50e-9):
    """Averages of these columns over the last `length` of the first reset, ending `margin` before v(rst) falls."""
    time, fall = column(table, "time"), reset_fall(table)
    start, stop = fall - margin - length, fall - margin
    if start < time[0]:
        raise MeasureError("the first reset is shorter than the reset window")
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise MeasureError("too few points in the reset window")
    return [np.trapezoid(column(table, name)[window], time[window]) / (time[window][-1] - time[window][0]) for name in names]


def bench_power(folder):
    table = read_table(folder / "power.txt")
    supply, high, current = power_window(table, ("pvdd", "phv", "i(vhvpin)"))
    print(f"vdd_uw = {supply * 1e6:.4f}")
    print(f"ihv_na = {current * 1e9:.4f}")
    print(f"power_uw = {(supply + high) * 1e6:.4f}")
    # the same channel in reset: the servo's reset boost draws from VHV
    supply, high, current = reset_window(table, ("pvdd", "phv", "i(vhvpin)"))
    print(f"ihv_reset_na = {current * 1e9:.4f}")
    print(f"power_reset_uw = {(supply + high) * 1e6:.4f}")


def bench_power_blocks(folder):
    names = ("pvdd", "phv", "pbias", "plim", "pamp", "pbank", "pbuf")
    average = dict(zip(names, power_window(read_table(folder / "power_blocks.txt"), names)))
    blocks = sum(average[name] for name in ("pbias", "plim", "pamp", "pbank", "pbuf"))
    if abs(blocks / average["pvdd"] - 1) > 0.01:
        raise MeasureError(f"the blocks draw {blocks * 1e6:.3f} uW from VDD against {average['pvdd'] * 1e6:.3f} uW")
    for name in ("pbias", "plim", "pamp", "pbank", "pbuf"):
        print(f"{name[1:]}_uw = {average[name] * 1e6:.4f}")
    print(f"vhv_uw = {average['phv'] * 1e6:.4f}")
    print(f"power_uw = {(average['pvdd'] + average['phv']) * 1e6:.4f}")


def standby_window(table, names, length=50e-6, stop=200e-6):
    """Averages of these columns over the last `length` of a run that reaches `stop` with EN low throughout."""
    time, enable = column(table, "time"), column(table, "v(en)")
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.1f} us, before {stop * 1e6:.0f} us")
    if enable.max() > 0.1:
        raise MeasureError(f"EN reaches {enable.max():.3f} V, so the run is not in standby")
    window = time >= stop - length
    if window.sum() < 10:
        raise MeasureError("too few points in the standby window")
    return [np.trapezoid(column(table, name)[window], time[window]) / (time[window][-1] - time[window][0]) for name in names]


def bench_standby(folder):
    supply, high = standby_window(read_table(folder / "standby.txt"), ("idd", "ihv"))
    print(f"idd_na = {supply * 1e9:.4f}")
    print(f"ihv_na = {high * 1e9:.4f}")


def bench_standby_blocks(folder):
    blocks = ("ibias", "ilim", "iamp", "ibank", "ibuf")
    average = dict(zip(("idd", "ihv") + blocks, standby_window(read_table(folder / "standby_blocks.txt"), ("idd", "ihv") + blocks)))
    total = sum(average[name] for name in blocks)
    if abs(total - average["idd"]) > max(0.01 * abs(average["idd"]), 0.1e-9):
        raise MeasureError(f"the blocks draw {total * 1e9:.3f} nA from VDD against {average['idd'] * 1e9:.3f} nA")
    for name in blocks:
        print(f"{name[1:]}_na = {average[name] * 1e9:.4f}")
    print(f"idd_na = {average['idd'] * 1e9:.4f}")
    print(f"ihv_na = {average['ihv'] * 1e9:.4f}")


def bench_startup(folder):
    # The bias current flows out of the block, so it is positive; the EN
    # edges kick it both ways through the wiring, and a kick must not count
    # as the start.
    table = read_table(folder / "startup_ramp.txt")
    time, current = column(table, "time"), column(table, "i(vibamp)")
    if current[-1] <= 0:
        raise MeasureError("no bias current flows at the end of the ramp")
    ramp = max(0.0, stays_above(time, current, 0.9 * current[-1], after=10e-6 - 1e-12) - 10e-6)
    table = read_table(folder / "startup_enable.txt")
    time, current, enable = column(table, "time"), column(table, "i(vibamp)"), column(table, "v(en)")
    if current[-1] <= 0:
        raise MeasureError("no bias current flows after EN returns")
    rise = crossing(time, enable, enable.max() / 2, after=11e-6, falling=False)
    enable_time = stays_above(time, current, 0.9 * current[-1], after=rise) - rise
    table = read_table(folder / "startup_hv.txt")
    after = column(table, "time") > 12e-6
    detector = np.abs(column(table, "i(v.xdet.vav)")[after]).max() + np.abs(column(table, "i(vdetm)")[after]).max()
    print(f"vgl_off_v = {column(table, 'v(xlim.vgl)').max():.4f}")
    print(f"idet_off_na = {detector * 1e9:.4f}")
    print(f"startup_ramp_us = {ramp * 1e6:.4f}")
    print(f"startup_enable_us = {enable_time * 1e6:.4f}")
    print(f"startup_us = {max(ramp, enable_time) * 1e6:.4f}")


def device_noise(spectra, block):
    """Names of the output noise densities of every device in `block`, each device once."""
    names = [name for name in spectra if name.startswith("onoise.") and f".{block}." in name]
    # a device's total; its parts carry one more suffix after . or _
    return [name for name in names
            if not any(name != other and name.startswith(other) and name[len(other)] in "._" for other in names)]


def bench_noise(folder):
    spectra = read_raw(folder / "noise1.raw")
    frequency, total = column(spectra, "frequency"), column(spectra, "onoise_spectrum")
    unit = read_value(folder / "noise_unit.txt", "v(cunit)")
    per_volt = unit / ELECTRON
    print(f"unit_ff = {unit * 1e15:.4f}")

    # shares of the limiter, the amplifier and of flicker noise
    for label, block in (("limiter", "xlim"), ("amplifier", "xamp")):
        names = device_noise(spectra, block)
        if not names:
            raise MeasureError(f"the noise analysis lists no device of the {label}")
        own = sum(spectra[name] ** 2 for name in names)
        print(f"{label}_noise_e = {cds_noise(frequency, np.sqrt(own), 100e-6) * per_volt:.3f}")
    flicker = [name for name in spectra if name.startswith("onoise.") and name.endswith(".1overf")]
    if not flicker:
        raise MeasureError("the noise analysis lists no flicker noise")
    own = sum(spectra[name] ** 2 for name in flicker)
    print(f"flicker_noise_e = {cds_noise(frequency, np.sqrt(own), 100e-6) * per_volt:.3f}")
    print(f"read_noise_e = {cds_noise(frequency, total, 100e-6) * per_volt:.3f}")


BENCHES = {name[6:]: value for name, value in globals().items() if name.startswith("bench_")}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"Error: {argv[1]}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
