# ============================================================================
# measure.py  Whole-cycle figures from bench waveforms
# ============================================================================

import argparse
import bisect
import math
import os
import sys

NAN = math.nan

PLATES       = ("plate1a", "plate1b", "plate2a", "plate2b")
SETTLE_LIMIT = 5e-3

COLUMNS = {
    "load20": ("time", "vout", "cmp", "ready", "en", "phase", "qsup", "eload") + PLATES,
    "load0":  ("time", "vout", "cmp", "qsup"),
}


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_waveforms(path, names):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise BenchError(f"cannot read {path}: {err.strerror}")

    if not lines:
        raise BenchError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path} has no column {', '.join(missing)}")
    if len(set(header)) != len(header):
        raise BenchError(f"{path} repeats a column name")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = []
        if len(row) != len(header) or not all(map(math.isfinite, row)):
            raise BenchError(f"{path} line {number} is not a row of {len(header)} numbers")
        rows.append(row)

    if len(rows) < 2:
        raise BenchError(f"{path} holds fewer than two rows")
    data = {name: [row[header.index(name)] for row in rows] for name in names}
    time = data["time"]
    for index in range(1, len(time)):
        if time[index] <= time[index - 1]:
            raise BenchError(f"{path} time does not increase at row {index + 1}")
    return data


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def crossings(time, values, level, direction):
    # A sample exactly at the level counts as high, so rises and falls alternate.
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        rising = before < level <= after
        falling = before >= level > after
        if (rising and direction >= 0) or (falling and direction <= 0):
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def value_at(time, values, moment):
    if moment <= time[0]:
        return values[0]
    for index in range(1, len(time)):
        if moment <= time[index]:
            fraction = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def segment(time, values, start, end):
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < end]
    points.append((end, value_at(time, values, end)))
    return points


def mean(time, values, start, end):
    points = segment(time, values, start, end)
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def span(time, values, start, end):
    levels = [v for _, v in segment(time, values, start, end)]
    return max(levels) - min(levels)


def change(time, values, start, end):
    return value_at(time, values, end) - value_at(time, values, start)


def halves_difference(time, values, rises):
    # Each half takes half of the cycles between the rises, rounded down, from
    # one end, so the middle cycle of an odd count is in neither half.
    half = (len(rises) - 1) // 2
    return (mean(time, values, rises[-1 - half], rises[-1])
            - mean(time, values, rises[0], rises[half]))


def ratio(numerator, denominator):
    return numerator / denominator if denominator else NAN


# ----------------------------------------------------------------------------
# load20
# ----------------------------------------------------------------------------

def edge_times(time, values, vdd, after, last_transition):
    low, high = 0.1 * vdd, 0.9 * vdd
    found = []
    for begin, finish, direction in ((low, high, +1), (high, low, -1)):
        ends = crossings(time, values, finish, direction)
        returns = crossings(time, values, begin, -direction)
        for start in crossings(time, values, begin, direction):
            if start <= after:
                continue
            index = bisect.bisect_right(ends, start)
            end = ends[index] if index < len(ends) else math.inf
            back = bisect.bisect_right(returns, start)

            # A dip that turns back through its starting level before the far
            # one is a glitch on a settled plate, not an edge.
            if back < len(returns) and returns[back] < end:
                continue
            if end < math.inf:
                found.append(end - start)
            elif start <= last_transition:
                raise BenchError(f"an edge from {start * 1e6:.4f} us never completes")
    return found


def plate_edge(data, vdd, t_ready):
    # An edge still open when the record ends is left out only if it started
    # after the last pump transition, because the run can stop inside one.
    phase_edges = crossings(data["time"], data["phase"], vdd / 2, 0)
    last_transition = phase_edges[-1] if phase_edges else -math.inf

    worst = 0.0
    for name in PLATES:
        try:
            edges = edge_times(data["time"], data[name], vdd, t_ready, last_transition)
        except BenchError as err:
            raise BenchError(f"{name}: {err}")
        if not edges:
            raise BenchError(f"{name} never swings after READY, the bench is garbled")
        worst = max(worst, max(edges))
    return worst


def regulation_window(time, vout, cmp, logic, t_ready):
    # The window runs from the first upward trip after READY to the last.
    rises = [t for t in crossings(time, cmp, logic, +1) if t >= t_ready]
    cycles = len(rises) - 1
    if cycles < 2:
        raise BenchError(f"{max(cycles, 0)} whole regulation cycles after READY, "
                         f"2 are needed for two halves")
    settle = halves_difference(time, vout, rises)
    if abs(settle) > SETTLE_LIMIT:
        raise BenchError(f"the window's halves differ by {settle * 1e3:.2f} mV, "
                         f"more than {SETTLE_LIMIT * 1e3:g} mV")
    return rises, settle


def wake_time(time, vout, t_en, t_ready, vout_mean):
    # The later of READY and VOUT entering 2% of its final mean, from EN
    target = 0.98 * vout_mean
    if value_at(time, vout, t_en) >= target:
        t_enter = t_en
    else:
        t_enter = next((t for t in crossings(time, vout, target, +1) if t > t_en), NAN)
    return NAN if math.isnan(t_enter) else (max(t_ready, t_enter) - t_en) * 1e6


def measure_load20(data, vdd):
    time = data["time"]
    vout = data["vout"]
    logic = vdd / 2

    figures = dict.fromkeys(
        ("regulating", "vout_mean", "ripple_mv", "efficiency_pct", "wake_us",
         "ready_error_pct", "extra_transitions", "cycles", "settle_mv",
         "plate_edge_ns"), NAN)
    figures["regulating"] = 0

    en_rises = crossings(time, data["en"], logic, +1)
    if not en_rises:
        raise BenchError("en never rises, the bench is garbled")
    t_en = en_rises[0]

    ready_rises = [t for t in crossings(time, data["ready"], logic, +1) if t > t_en]
    if not ready_rises:
        return figures
    t_ready = ready_rises[0]

    rises, settle = regulation_window(time, vout, data["cmp"], logic, t_ready)
    cycles = len(rises) - 1
    start, end = rises[0], rises[-1]

    # Averages
    vout_mean = mean(time, vout, start, end)
    ripple_mv = span(time, vout, start, end) * 1e3
    efficiency_pct = ratio(100 * change(time, data["eload"], start, end),
                           vdd * change(time, data["qsup"], start, end))

    wake_us = wake_time(time, vout, t_en, t_ready, vout_mean)
    ready_error_pct = ratio(100 * (value_at(time, vout, t_ready) - vout_mean), vout_mean)

    # Pump transitions while the comparator is high
    falls = crossings(time, data["cmp"], logic, -1)
    phase_edges = crossings(time, data["phase"], logic, 0)
    extra = 0
    for rise, next_rise in zip(rises, rises[1:]):
        fall = next((t for t in falls if rise < t <= next_rise), next_rise)
        extra = max(extra, sum(1 for t in phase_edges if rise < t < fall))

    figures.update(
        regulating        = int(abs(ready_error_pct) <= 2),
        vout_mean         = vout_mean,
        ripple_mv         = ripple_mv,
        efficiency_pct    = efficiency_pct,
        wake_us           = wake_us,
        ready_error_pct   = ready_error_pct,
        extra_transitions = extra,
        cycles            = cycles,
        settle_mv         = settle * 1e3,
        plate_edge_ns     = plate_edge(data, vdd, t_ready) * 1e9,
    )
    return figures


# ----------------------------------------------------------------------------
# load0
# ----------------------------------------------------------------------------

def measure_load0(data, vdd, cycles_needed=2):
    # The first cycle settles the pump from the deck's initial condition and
    # is left out; the figures average the whole cycles after it. The halves
    # are compared as in load20, but the difference is only reported, because
    # no-load cycles alternate between a short and a long kind.
    time = data["time"]
    rises = crossings(time, data["cmp"], vdd / 2, +1)
    cycles = len(rises) - 2
    if cycles < cycles_needed:
        raise BenchError(f"{max(cycles, 0)} whole regulation cycles after the first, "
                         f"{cycles_needed} are needed")
    start, end = rises[1], rises[-1]
    settle = halves_difference(time, data["vout"], rises[1:])

    return {
        "cycles":    cycles,
        "vout_mean": mean(time, data["vout"], start, end),
        "supply_ua": change(time, data["qsup"], start, end) * 1e-9 / (end - start) * 1e6,
        "settle_mv": settle * 1e3,
    }


MEASURES = {"load20": measure_load20, "load0": measure_load0}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def format_figure(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.9g}"


def parse_vdd(text):
    try:
        vdd = float(text)
    except ValueError:
        vdd = NAN
    if not (math.isfinite(vdd) and vdd > 0):
        raise BenchError(f"supply voltage {text!r} is not a positive number")
    return vdd


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m glodub.measure")
    parser.add_argument("bench", choices=sorted(MEASURES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)

    try:
        if not args.dir:
            raise BenchError("no bench directory, give --dir or set SIGNOFF_DIR")
        if not args.vdd:
            raise BenchError("no supply voltage, give --vdd or set SIGNOFF_VDD")
        vdd = parse_vdd(args.vdd)

        path = os.path.join(args.dir, f"{args.bench}.dat")
        data = read_waveforms(path, COLUMNS[args.bench])
        figures = MEASURES[args.bench](data, vdd)
    except BenchError as err:
        sys.exit(f"glodub.measure {args.bench}: {err}")

    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
