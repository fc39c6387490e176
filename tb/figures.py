#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# figures.py   figures of merit from testbench waveforms
# ----------------------------------------------------------------------------
"""Reads the tables that the testbenches write with ngspice's wrdata
(wr_singlescale and wr_vecnames set) and prints each figure as
"name = value". Any unreadable input raises, so the run fails."""

import bisect
import math
import os
import sys


class FigureError(Exception):
    pass


RECOVERY_BAND = 0.010   # V, around the no-load level after a release
RING_START    = 200e-9  # s, after a load edge
RING_SPAN     = 100e-9  # s, running mean
RING_STEP     = 0.5e-9  # s, resampling grid
SETTLE_START  = 1e-6    # s, after a load edge
WAKE_WINDOW   = 200e-9  # s, level before the wake-up step


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def read_table(path, columns):
    """Rows of floats from a wrdata file, exactly `columns` wide."""
    if not os.path.isfile(path):
        raise FigureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise FigureError(f"{path}: empty")
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if number == 1 and not _is_number(fields[0]):
            continue
        if len(fields) != columns:
            raise FigureError(f"{path}:{number}: {len(fields)} columns, {columns} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise FigureError(f"{path}:{number}: not finite")
        rows.append(values)
    if len(rows) < 2:
        raise FigureError(f"{path}: fewer than two rows")
    return rows


def _is_number(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def phase_margin(rows, start_phase=0.0):
    """Phase margin in degrees of a loop gain L given as (f, Re L, Im L).

    L is the return ratio taken with negative feedback as positive, so its
    phase at the lowest frequency of the sweep is that of the poles below it:
    near 0 for a sweep that starts where the loop is flat, near -90 for one
    that starts where the loop integrates. start_phase says which, and a
    phase more than 90 degrees from it there is positive feedback. The
    margin is 180 degrees plus the unwrapped phase at the first fall of |L|
    through one."""
    frequency = [row[0] for row in rows]
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise FigureError("frequency does not rise")
    if min(frequency) <= 0:
        raise FigureError("frequency must be positive")
    magnitude = [math.hypot(row[1], row[2]) for row in rows]
    if min(magnitude) <= 0:
        raise FigureError("loop gain of zero")
    phase = _unwrap([math.degrees(math.atan2(row[2], row[1])) for row in rows])
    if abs(phase[0] - start_phase) > 90:
        raise FigureError("positive feedback at the lowest frequency")
    if magnitude[0] < 1:
        raise FigureError("loop gain below one at the lowest frequency")
    for index in range(len(rows) - 1):
        if magnitude[index] >= 1 > magnitude[index + 1]:
            left = math.log10(magnitude[index])
            right = math.log10(magnitude[index + 1])
            share = left / (left - right)
            crossing = phase[index] + share * (phase[index + 1] - phase[index])
            return 180.0 + crossing
    raise FigureError("loop gain never falls through one")


def _sweep(argument):
    """A loop-gain file, with '@PHASE' after its name where its sweep starts
    at a phase other than 0 (see phase_margin)."""
    path, _, start = argument.partition("@")
    if not start:
        return path, 0.0
    if not _is_number(start):
        raise FigureError(f"start phase '{start}' of {path} is not a number")
    return path, float(start)


def _unwrap(degrees):
    result = [degrees[0]]
    for value in degrees[1:]:
        step = value - result[-1]
        step -= 360.0 * round(step / 360.0)
        result.append(result[-1] + step)
    return result


# ----------------------------------------------------------------------------
# Switch array
# ----------------------------------------------------------------------------

def step_ratios(rows):
    """Smallest and largest step of (code, current) over the mean step."""
    ordered = sorted(rows, key=lambda row: row[0])
    codes = [row[0] for row in ordered]
    if len(set(codes)) != len(codes):
        raise FigureError("a code appears twice")
    steps = [b[1] - a[1] for a, b in zip(ordered, ordered[1:])]
    mean = sum(steps) / len(steps)
    if mean <= 0:
        raise FigureError("current does not rise with the code")
    return min(steps) / mean, max(steps) / mean, mean


# ----------------------------------------------------------------------------
# Transients
# ----------------------------------------------------------------------------

def window(rows, start, stop, column=1):
    """Samples of one column between two times, ends included by interpolation."""
    if not rows[0][0] <= start < stop <= rows[-1][0]:
        raise FigureError(f"window {start:g} to {stop:g} s lies outside the record")
    times = [row[0] for row in rows]
    values = [row[column] for row in rows]
    inside = [(t, v) for t, v in zip(times, values) if start < t < stop]
    return [(start, _at(times, values, start))] + inside + [(stop, _at(times, values, stop))]


def _at(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            t0, t1 = times[index - 1], times[index]
            if t1 == t0:
                return values[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)
    return values[-1]


def mean(samples):
    """Time average of (t, v) samples, trapezoidal."""
    span = samples[-1][0] - samples[0][0]
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(samples, samples[1:]))
    return area / span


def peak_to_peak(samples):
    values = [value for _, value in samples]
    return max(values) - min(values)


def resample(rows, start, stop, step, column=1):
    """Values of one column on a uniform grid from start to stop, by interpolation."""
    times = [row[0] for row in rows]
    count = int(math.floor((stop - start) / step + 1e-9)) + 1
    values = []
    for index in range(count):
        time = start + index * step
        right = min(max(bisect.bisect_left(times, time), 1), len(times) - 1)
        t0, t1 = times[right - 1], times[right]
        v0, v1 = rows[right - 1][column], rows[right][column]
        values.append(v1 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0))
    return values


def _spans(rows, edges, delay):
    """(edge, start, stop) from `delay` after each edge to the next edge or the end."""
    ordered = sorted(edges)
    end = rows[-1][0]
    if not ordered:
        raise FigureError("no load edges")
    if ordered[0] < rows[0][0] or ordered[-1] >= end:
        raise FigureError("a load edge lies outside the record")
    stops = ordered[1:] + [end]
    return [(edge, edge + delay, stop) for edge, stop in zip(ordered, stops)]


def ring(rows, edges, start=RING_START, span=RING_SPAN, step=RING_STEP):
    """Worst peak-to-peak of vout about its running mean after each load edge.

    The mean is centred and `span` long, and is taken only where it lies
    wholly between `start` after the edge and the next edge. An interval
    too short for one span is left out."""
    worst = None
    half = int(round(span / 2 / step))
    for _, first, stop in _spans(rows, edges, start):
        if stop - first < span:
            continue
        values = resample(rows, first - half * step, stop, step)
        sums = [0.0]
        for value in values:
            sums.append(sums[-1] + value)
        deviations = [values[index] - (sums[index + half + 1] - sums[index - half]) / (2 * half + 1)
                      for index in range(half, len(values) - half)]
        swing = max(deviations) - min(deviations)
        worst = swing if worst is None else max(worst, swing)
    if worst is None:
        raise FigureError("no load edge leaves time for the ring figure")
    return worst


def settle_error(rows, edges, vref, start=SETTLE_START):
    """Largest |vout - vref| from `start` after each load edge to the next."""
    worst = None
    for _, first, stop in _spans(rows, edges, start):
        if stop <= first:
            continue
        error = max(abs(value - vref) for _, value in window(rows, first, stop))
        worst = error if worst is None else max(worst, error)
    if worst is None:
        raise FigureError("no load edge leaves time for the settling figure")
    return worst


def settle_time(rows, start, final, tolerance, column=1):
    """Time from `start` until the column stays within `tolerance` of `final`."""
    last_outside = None
    for row in rows:
        if row[0] >= start and abs(row[column] - final) > tolerance:
            last_outside = row[0]
    if last_outside is None:
        return 0.0
    if last_outside >= rows[-1][0]:
        raise FigureError("never settles within the record")
    return last_outside - start


def tone_amplitude(samples, frequency):
    """Amplitude of one tone over whole periods, from unevenly spaced samples."""
    start, stop = samples[0][0], samples[-1][0]
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise FigureError("record shorter than one period")
    points = 64 * periods
    times = [t for t, _ in samples]
    values = [v for _, v in samples]
    span = periods / frequency
    real = imaginary = 0.0
    for index in range(points):
        time = start + span * index / points
        value = _at(times, values, time)
        angle = 2 * math.pi * frequency * (time - start)
        real += value * math.cos(angle)
        imaginary += value * math.sin(angle)
    return 2 * math.hypot(real, imaginary) / points


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _in_run(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def _times(text):
    try:
        values = [float(field) for field in text.split(",")]
    except ValueError:
        raise FigureError(f"bad list of times {text!r}")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise FigureError(f"times {text!r} do not rise")
    return values


def _vref():
    text = os.environ.get("SIGNOFF_VREF")
    if text is None:
        raise FigureError("SIGNOFF_VREF is not set")
    return float(text)


def load_step(rows, rises, falls, vref, settle_window=1e-6, recovery_band=RECOVERY_BAND):
    """Figures of a load-step record (time, vout, load current).

    The first rise starts from rest at no load and the first fall is the
    first release from 5 mA. Undershoot is taken against the settled
    no-load level, for every rise, and the later rises (after a release)
    are also reported on their own."""
    events = sorted(rises + falls)
    end = rows[-1][0]

    def next_event(time):
        later = [event for event in events if event > time]
        return later[0] if later else end

    light = window(rows, rises[0] - settle_window, rises[0])
    heavy = window(rows, falls[0] - settle_window, falls[0])
    level_light = mean(light)
    level_heavy = mean(heavy)

    dips = [level_light - min(v for _, v in window(rows, rise, next_event(rise)))
            for rise in rises]
    release = window(rows, falls[0], next_event(falls[0]))
    overshoot = max(v for _, v in release) - level_heavy
    try:
        recovery = settle_time([[t, v] for t, v in release], falls[0], level_light, recovery_band)
    except FigureError:
        recovery = None

    figures = {
        "undershoot_mv":         1e3 * max(dips),
        "ring_mvpp":             1e3 * ring(rows, events),
        "settle_mv":             1e3 * settle_error(rows, events, vref),
        "undershoot_first_mv":   1e3 * dips[0],
        "ripple_light_mvpp":     1e3 * peak_to_peak(light),
        "ripple_heavy_mvpp":     1e3 * peak_to_peak(heavy),
        "error_mv":              1e3 * abs(level_heavy - vref),
        "overshoot_mv":          1e3 * overshoot,
        "iload_ma":              1e3 * mean(window(rows, falls[0] - settle_window, falls[0], column=2)),
    }
    if len(dips) > 1:
        figures["undershoot_release_mv"] = 1e3 * max(dips[1:])
    if recovery is not None:
        figures["recovery_us"] = 1e6 * recovery
    return figures


def wake(rows, rise, fall, vref, level_window=WAKE_WINDOW):
    """Figures of a load step soon after wake-up, rows (time, vout, load current).

    Undershoot and overshoot are taken against the mean level over
    `level_window` before each edge, since the output may still creep."""
    if not rise < fall:
        raise FigureError("the release must follow the rise")
    before_rise = mean(window(rows, rise - level_window, rise))
    before_fall = mean(window(rows, fall - level_window, fall))
    return {
        "undershoot_mv": 1e3 * (before_rise - min(v for _, v in window(rows, rise, fall))),
        "overshoot_mv":  1e3 * (max(v for _, v in window(rows, fall, rows[-1][0])) - before_fall),
        "ring_mvpp":     1e3 * ring(rows, [rise, fall]),
        "settle_mv":     1e3 * settle_error(rows, [rise, fall], vref),
        "iload_ma":      1e3 * mean(window(rows, fall - level_window, fall, column=2)),
    }


def enable_settle(rows, vdd, tolerance=0.02, final_window=0.5e-6):
    """Time from EN's rise through vdd/2 until vout stays within 2% of final.

    Rows are (time, vout, en)."""
    rise = None
    for a, b in zip(rows, rows[1:]):
        if a[2] < vdd / 2 <= b[2]:
            rise = a[0] + (vdd / 2 - a[2]) * (b[0] - a[0]) / (b[2] - a[2])
            break
    if rise is None:
        raise FigureError("EN never rises")
    final = mean(window(rows, rows[-1][0] - final_window, rows[-1][0]))
    if final <= 0:
        raise FigureError("output never rises")
    return settle_time(rows, rise, final, tolerance * final)


def worst_error(rows, windows, vref):
    """Largest |mean(vout) - vref| over (start, stop) windows."""
    return max(abs(mean(window(rows, start, stop)) - vref) for start, stop in windows)


def rejection_db(rows, frequency, start, stop):
    """Supply rejection 20 log(vout tone / vin tone); rows are (time, vout, vin)."""
    output = tone_amplitude(window(rows, start, stop, column=1), frequency)
    supply = tone_amplitude(window(rows, start, stop, column=2), frequency)
    if supply <= 0:
        raise FigureError("no tone on the supply")
    if output <= 0:
        raise FigureError("no tone on the output")
    return 20 * math.log10(output / supply)


def main(arguments):
    if not arguments:
        raise FigureError("no command")
    command, rest = arguments[0], arguments[1:]

    if command == "margin" and len(rest) >= 2:
        margins = []
        for argument in rest[1:]:
            path, start_phase = _sweep(argument)
            margins.append(phase_margin(read_table(_in_run(path), 3), start_phase))
        print(f"{rest[0]} = {min(margins):.3f}")

    elif command == "steps" and len(rest) == 1:
        low, high, step = step_ratios(read_table(_in_run(rest[0]), 2))
        print(f"step_min_ratio = {low:.4f}")
        print(f"step_max_ratio = {high:.4f}")
        print(f"coarse_step_ua = {step * 1e6:.3f}")

    elif command == "code_steps" and len(rest) == 1:
        low, high, step = step_ratios(read_table(_in_run(rest[0]), 2))
        print(f"code_step_min_ratio = {low:.4f}")
        print(f"code_step_max_ratio = {high:.4f}")
        print(f"code_step_ua = {step * 1e6:.3f}")

    elif command == "load_step" and len(rest) == 3:
        figures = load_step(read_table(_in_run(rest[0]), 3), _times(rest[1]), _times(rest[2]), _vref())
        for name, value in figures.items():
            print(f"{name} = {value:.3f}")
        if "recovery_us" not in figures:
            print(f"figures.py: no recovery_us, the output does not return within "
                  f"{RECOVERY_BAND * 1e3:g} mV of its no-load level before the next step",
                  file=sys.stderr)

    elif command == "wake" and len(rest) == 3:
        figures = wake(read_table(_in_run(rest[0]), 3), float(rest[1]), float(rest[2]), _vref())
        for name, value in figures.items():
            print(f"{name} = {value:.3f}")

    elif command == "settle" and len(rest) == 1:
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not math.isfinite(vdd):
            raise FigureError("SIGNOFF_VDD is not set")
        print(f"settle_us = {1e6 * enable_settle(read_table(_in_run(rest[0]), 3), vdd):.4f}")

    elif command == "accuracy" and len(rest) == 2:
        edges = _times(rest[1])
        if len(edges) % 2:
            raise FigureError("windows need a start and a stop each")
        windows = list(zip(edges[0::2], edges[1::2]))
        print(f"error_mv = {1e3 * worst_error(read_table(_in_run(rest[0]), 2), windows, _vref()):.3f}")

    elif command == "psr" and len(rest) == 3:
        frequency = float(rest[1])
        span = _times(rest[2])
        if len(span) != 2:
            raise FigureError("psr needs one start and one stop")
        start, stop = span
        print(f"psr_db = {rejection_db(read_table(_in_run(rest[0]), 3), frequency, start, stop):.3f}")

    else:
        raise FigureError(f"bad command line {' '.join(arguments)!r}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (FigureError, ValueError) as error:
        print(f"figures.py: {error}", file=sys.stderr)
        sys.exit(1)
