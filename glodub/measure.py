# ============================================================================
# measure.py  Whole-cycle figures from bench waveforms
# ============================================================================

import argparse
import bisect
import collections
import math
import os
import sys

NAN = math.nan

PLATES       = ("plate1a", "plate1b", "plate2a", "plate2b")
SETTLE_LIMIT = 5e-3
HOLD         = 1e-9      # s, how long a voltage must last to count as stress

COLUMNS = {
    "load20":  ("time", "vout", "cmp", "ready", "en", "phase", "qsup", "eload") + PLATES,
    "load0":   ("time", "vout", "cmp", "qsup"),
    "control": ("time", "en", "control_pd", "control_cmp"),
    "driver":  ("time", "en"),
}

# Benches whose meters are one column a terminal pair: every column whose
# name starts with one of these is read too, and each prefix must have one.
PREFIXES = {
    "driver": ("driver_s1_", "driver_s2_"),
}


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_waveforms(path, names, prefixes=()):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise BenchError(f"cannot read {path}: {err.strerror}")

    if not lines:
        raise BenchError(f"{path} is empty")
    header = lines[0].split()
    for prefix in prefixes:
        found = [name for name in header if name.startswith(prefix)]
        if not found:
            raise BenchError(f"{path} has no column named {prefix}...")
        names = tuple(names) + tuple(name for name in found if name not in names)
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
    index = bisect.bisect_left(time, moment)
    if index == 0:
        return values[0]
    if index == len(time):
        return values[-1]
    fraction = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def clip(time, values, start, end):
    # The samples strictly between start and end, with the interpolated ends
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, end)
    times = [start] + time[first:last] + [end]
    levels = ([value_at(time, values, start)] + values[first:last]
              + [value_at(time, values, end)])
    return times, levels


def segment(time, values, start, end):
    return list(zip(*clip(time, values, start, end)))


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


# ----------------------------------------------------------------------------
# control
# ----------------------------------------------------------------------------

def held_maximum(time, values, hold):
    # The largest level that the piecewise-linear signal holds for `hold`
    # seconds, max over t of min over [t, t + hold], and the first t that
    # gives it; NaN for both if the record is shorter than `hold`.
    #
    # t sweeps the record in steps that end where t or t + hold meets a
    # sample. Within a step, t lies on the piece p to p + 1 and t + hold on
    # the piece q to q + 1, so the minimum is the least of the samples p + 1
    # to q, kept in a monotonic deque, and of the two ends, each linear in t.
    # The least of two lines peaks at a step's end or where they cross, so
    # the figure is exact.
    if time[-1] - time[0] < hold:
        return NAN, NAN
    first = time[0]
    last = max(time[-1] - hold, first)

    # Where t + hold meets each sample; the padding ends the sweep there.
    ends = [moment - hold for moment in time]
    ends.append(math.inf)
    time = time + [math.inf]
    values = values + [values[-1]]

    p, q = 0, 0
    while ends[q + 1] <= first:
        q += 1
    inside = collections.deque()
    for index in range(1, q + 1):
        while inside and values[inside[-1]] >= values[index]:
            inside.pop()
        inside.append(index)

    best, best_at = -math.inf, first
    low = first
    while True:
        start_next, end_next = time[p + 1], ends[q + 1]
        high = start_next if start_next <= end_next else end_next
        if high > last:
            high = last

        # A step that cannot beat the best so far is skipped, so ties keep
        # the first t.
        floor = values[inside[0]] if inside else math.inf
        if (floor > best
                and (values[p] > best or values[p + 1] > best)
                and (values[q] > best or values[q + 1] > best)):
            slope_start = (values[p + 1] - values[p]) / (time[p + 1] - time[p])
            start_low = values[p] + slope_start * (low - time[p])
            slope_end = (values[q + 1] - values[q]) / (time[q + 1] - time[q])
            end_low = values[q] + slope_end * (low + hold - time[q])
            width = high - low
            offsets = [0.0]
            if slope_start != slope_end:
                cross = (end_low - start_low) / (slope_start - slope_end)
                if 0.0 < cross < width:
                    offsets.append(cross)
            offsets.append(width)
            for offset in offsets:
                level = min(floor, start_low + slope_start * offset,
                            end_low + slope_end * offset)
                if level > best:
                    best, best_at = level, low + offset

        if high >= last:
            return best, best_at
        if start_next <= end_next:
            p += 1
            if inside and inside[0] <= p:
                inside.popleft()
        else:
            q += 1
            level = values[q]
            while inside and values[inside[-1]] >= level:
                inside.pop()
            inside.append(q)
        low = high


def window(data, vdd, start):
    # The window from the first EN edge in the direction of `start` to the
    # end of the record, and its bounds at each later EN edge.
    time = data["time"]
    logic = vdd / 2
    direction = +1 if start == "rise" else -1

    edges = crossings(time, data["en"], logic, direction)
    if not edges:
        raise BenchError(f"en never {start}s, the bench is garbled")
    t_start, t_end = edges[0], time[-1]
    if t_end - t_start < HOLD:
        raise BenchError(f"the window from the first en {start} at {t_start * 1e6:.6f} us "
                         f"to the end lasts {(t_end - t_start) * 1e9:.3f} ns, "
                         f"less than {HOLD * 1e9:g} ns")
    bounds = [t_start] + [t for t in crossings(time, data["en"], logic, 0) if t > t_start]
    bounds.append(t_end)
    return t_start, t_end, bounds


def window_levels(times, values, bounds, whole):
    # The level held for HOLD between each pair of bounds; `whole` is the
    # level of the whole record, which a single window takes as it is.
    if len(bounds) == 2:
        return [whole]
    return [held_maximum(*clip(times, values, begin, end), HOLD)[0]
            for begin, end in zip(bounds, bounds[1:])]


def measure_control(data, vdd, start):
    # From the first EN edge in the direction of `start` to the end of the
    # record, the largest terminal voltage of the 1.8 V devices of the
    # power-down block and the comparator, held for HOLD and at its peak, over
    # VDD. The two blocks are combined sample by sample, as each block's
    # meter combines its devices. The window is also split at each later EN
    # edge.
    time = data["time"]
    t_start, t_end, bounds = window(data, vdd, start)

    times, pd = clip(time, data["control_pd"], t_start, t_end)
    cmp = clip(time, data["control_cmp"], t_start, t_end)[1]
    both = [max(a, b) for a, b in zip(pd, cmp)]

    stress, stress_at = held_maximum(times, both, HOLD)
    figures = {
        "control_stress":     stress / vdd,
        "control_peak":       max(both) / vdd,
        "control_pd_stress":  held_maximum(times, pd, HOLD)[0] / vdd,
        "control_cmp_stress": held_maximum(times, cmp, HOLD)[0] / vdd,
        "control_at_us":      (stress_at - t_start) * 1e6,
    }

    for number, level in enumerate(window_levels(times, both, bounds, stress), start=1):
        figures[f"control_stress_{number}"] = level / vdd
    return figures


def measure_driver(data, vdd, start):
    # The 1.8 V devices of the plate drivers of stage 1 and stage 2, one
    # column a terminal pair. Each pair is held for HOLD on its own, so that
    # sub-ns edges of different devices in turn do not add up to a held
    # level; the figure is the largest pair's, over VDD, with the largest
    # instantaneous level beside it, each stage's figure, the instant from
    # the window's start, and the figure of each window between EN edges.
    time = data["time"]
    t_start, t_end, bounds = window(data, vdd, start)

    stages = {"s1": [], "s2": []}
    for name in data:
        for stage in stages:
            if name.startswith(f"driver_{stage}_"):
                stages[stage].append(name)

    best = {stage: (-math.inf, t_start) for stage in stages}
    peak = -math.inf
    parts = {number: -math.inf for number in range(1, len(bounds))}
    for stage, names in stages.items():
        for name in names:
            times, values = clip(time, data[name], t_start, t_end)
            level, at = held_maximum(times, values, HOLD)
            if level > best[stage][0]:
                best[stage] = (level, at)
            peak = max(peak, max(values))
            for number, part in enumerate(window_levels(times, values, bounds, level), start=1):
                parts[number] = max(parts[number], part)

    stress, stress_at = max(best.values())
    figures = {
        "driver_stress":    stress / vdd,
        "driver_peak":      peak / vdd,
        "driver_s1_stress": best["s1"][0] / vdd,
        "driver_s2_stress": best["s2"][0] / vdd,
        "driver_at_us":     (stress_at - t_start) * 1e6,
    }
    for number, level in parts.items():
        figures[f"driver_stress_{number}"] = level / vdd
    return figures


MEASURES = {"load20": measure_load20, "load0": measure_load0, "control": measure_control,
            "driver": measure_driver}
WINDOWED = ("control", "driver")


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
    parser.add_argument("bench", nargs="+", choices=sorted(MEASURES),
                        help="benches to measure, in turn")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--start", choices=("rise", "fall"),
                        help="the EN edge that opens the control and driver windows")
    args = parser.parse_args(argv)

    if len(set(args.bench)) != len(args.bench):
        parser.error("a bench is named more than once")
    windowed = [bench for bench in args.bench if bench in WINDOWED]
    if windowed and args.start is None:
        parser.error(f"{windowed[0]} needs --start rise or --start fall")
    if not windowed and args.start is not None:
        parser.error("--start is for the control and driver benches only")

    label = " ".join(args.bench)
    try:
        if not args.dir:
            raise BenchError("no bench directory, give --dir or set SIGNOFF_DIR")
        if not args.vdd:
            raise BenchError("no supply voltage, give --vdd or set SIGNOFF_VDD")
        vdd = parse_vdd(args.vdd)
    except BenchError as err:
        sys.exit(f"glodub.measure {label}: {err}")

    # Every bench is measured before any figure is printed, so a failure
    # prints none.
    figures = {}
    for bench in args.bench:
        options = {"start": args.start} if bench in WINDOWED else {}
        try:
            path = os.path.join(args.dir, f"{bench}.dat")
            data = read_waveforms(path, COLUMNS[bench], PREFIXES.get(bench, ()))
            found = MEASURES[bench](data, vdd, **options)
        except BenchError as err:
            sys.exit(f"glodub.measure {bench}: {err}")
        repeated = [name for name in found if name in figures]
        if repeated:
            sys.exit(f"glodub.measure {label}: {bench} gives {', '.join(repeated)} again")
        figures.update(found)

    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
