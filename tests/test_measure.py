# ============================================================================
# test_measure.py  Known-answer tests of the bench measurements
# ============================================================================

import math
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from glodub import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD   = 1.8
HIGH  = 1.8

# ----------------------------------------------------------------------------
# Synthetic load20 record
# ----------------------------------------------------------------------------
# Times are whole nanoseconds. Every logic edge is a 2 ns ramp centred on its
# nominal time, so the interpolated crossing lands exactly on it.


def piecewise(points):
    def value(t):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return points[-1][1] if t > points[-1][0] else points[0][1]
    return value


def logic(edges, end):
    points, level = [(0, 0.0)], 0.0
    for edge in sorted(edges):
        points += [(edge - 1, level), (edge + 1, HIGH - level)]
        level = HIGH - level
    return piecewise(points + [(end, level)])


def plate(toggles, rise, fall, high_first, ready_at, end):
    # Each toggle ramps the plate to the other rail at a fixed rate and turns
    # back if the next toggle comes first. Edges before READY take 30 ns, so
    # the early pulse leaves runts there.
    level, target = (HIGH, 0.0) if high_first else (0.0, HIGH)
    points = [(0, level)]

    def add(t, v):
        if t > points[-1][0]:
            points.append((t, v))

    for start, stop in zip(toggles, toggles[1:] + [end]):
        if ready_at is None or start < ready_at:
            duration = 30
        else:
            duration = rise if target > level else fall
        arrive = start + abs(target - level) / HIGH * duration
        add(start, level)
        if arrive <= stop:
            add(arrive, target)
            level = target
        else:
            level += (target - level) * (stop - start) / (arrive - start)
            add(stop, level)
        target = HIGH - target
    return piecewise(points + [(end, level)])


def load20_columns(ready_at=1300, early_pulse=True, extra=(0, 0, 2), cycles=3,
                   tops=None, plates=None, end=None):
    rises = [1400 + 200 * n for n in range(cycles + 1)]
    end = rises[-1] + 100 if end is None else end
    tops = tops or [4.05] * cycles
    pulses = ([1200] if early_pulse else []) + rises
    high = [(rise, rise + 40) for rise in pulses]

    # Pump edges every 50 ns, kept clear of the comparator pulses
    phase = [t for t in range(125, end, 50)
             if not any(rise - 5 <= t <= fall + 5 for rise, fall in high)]
    for rise, count in zip(rises, extra):
        phase += [rise + 10 * (n + 1) for n in range(count)]

    # Edges that must never be counted
    phase += [rises[-1] + 10, rises[-1] + 20, rises[-1] + 30]
    if early_pulse:
        phase += [1205, 1210, 1215, 1220]

    vout = [(0, 0.0), (100, 0.0), (1100, 3.95), (1400, 3.95)]
    for rise, top in zip(rises, tops):
        vout += [(rise + 40, top), (rise + 100, top), (rise + 200, 3.95)]
    vout += [(end, 4.35)]

    # Plates follow the pump edges 1 ns late, ramps in ns
    toggles = sorted(t + 1 for t in phase)
    ramps = dict.fromkeys(measure.PLATES, (5, 5))
    ramps.update(plates or {})

    waves = {
        "vout":  piecewise(vout),
        "cmp":   logic([edge for pulse in high for edge in pulse], end),
        "ready": logic([] if ready_at is None else [ready_at], end),
        "en":    logic([100], end),
        "phase": logic(phase, end),
        "qsup":  piecewise([(0, 0.0), (1400, 5.6), (end, 5.6 + 0.002 * (end - 1400))]),
        "eload": piecewise([(0, 0.0), (1400, 0.0), (end, 0.0027 * (end - 1400))]),
    }
    for name, (rise, fall) in ramps.items():
        waves[name] = plate(toggles, rise, fall, name.endswith("b"), ready_at, end)

    times = range(end + 1)
    columns = {"time": [t * 1e-9 for t in times]}
    columns.update({name: [wave(t) for t in times] for name, wave in waves.items()})
    return columns


def write_dat(path, columns):
    names = list(columns)
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")


def run(bench, directory, capsys):
    assert measure.main([bench, "--dir", str(directory), "--vdd", str(VDD)]) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def assert_figures(figures, expected):
    for name, value in expected.items():
        if math.isnan(value):
            assert math.isnan(figures[name]), name
        else:
            assert figures[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


# ----------------------------------------------------------------------------
# load20
# ----------------------------------------------------------------------------

def test_load20_regulating(tmp_path, capsys):
    write_dat(tmp_path / "load20.dat", load20_columns())
    assert_figures(run("load20", tmp_path, capsys), {
        "regulating":        1,
        "vout_mean":         4.015,
        "ripple_mv":         100.0,
        "efficiency_pct":    75.0,
        "wake_us":           1.2,
        "ready_error_pct":   100 * (3.95 - 4.015) / 4.015,
        "extra_transitions": 2,
        "cycles":            3,
    })


def test_load20_ready_before_output_settles(tmp_path, capsys):
    write_dat(tmp_path / "load20.dat", load20_columns(ready_at=1000, early_pulse=False))
    t_enter = 100 + 1000 * 0.98 * 4.015 / 3.95
    assert_figures(run("load20", tmp_path, capsys), {
        "regulating":      0,
        "vout_mean":       4.015,
        "wake_us":         (t_enter - 100) / 1000,
        "ready_error_pct": 100 * (3.555 - 4.015) / 4.015,
    })


@pytest.mark.parametrize("extra", [(2, 0, 0), (0, 0, 2), (1, 0, 0)])
def test_load20_worst_cycle(extra, tmp_path, capsys):
    write_dat(tmp_path / "load20.dat", load20_columns(extra=extra))
    assert run("load20", tmp_path, capsys)["extra_transitions"] == max(extra)


def test_load20_not_regulating(tmp_path, capsys):
    write_dat(tmp_path / "load20.dat", load20_columns(ready_at=None))
    figures = run("load20", tmp_path, capsys)
    assert figures.pop("regulating") == 0
    assert len(figures) == 9
    assert all(math.isnan(value) for value in figures.values())


def test_load20_without_enable_fails(tmp_path):
    columns = load20_columns()
    columns["en"] = [0.0] * len(columns["en"])
    write_dat(tmp_path / "load20.dat", columns)
    with pytest.raises(SystemExit) as stop:
        measure.main(["load20", "--dir", str(tmp_path), "--vdd", "1.8"])
    assert stop.value.code not in (0, None)


def load20_fails(tmp_path, columns):
    write_dat(tmp_path / "load20.dat", columns)
    with pytest.raises(SystemExit) as stop:
        measure.main(["load20", "--dir", str(tmp_path), "--vdd", str(VDD)])
    assert isinstance(stop.value.code, str) and "load20" in stop.value.code
    return stop.value.code


# ----------------------------------------------------------------------------
# load20 settled window
# ----------------------------------------------------------------------------
# A cycle whose top is 4.05 V + d averages 4.015 V + 0.65 d.


@pytest.mark.parametrize("tops, settle_mv", [
    ((4.050, 4.080, 4.056), 3.9),
    ((4.056, 4.080, 4.050), -3.9),
])
def test_load20_settle_leaves_out_the_middle_cycle(tops, settle_mv, tmp_path, capsys):
    write_dat(tmp_path / "load20.dat", load20_columns(tops=tops))
    assert_figures(run("load20", tmp_path, capsys), {
        "settle_mv": settle_mv,
        "vout_mean": 4.015 + 0.65 * (sum(tops) / 3 - 4.05),
        "ripple_mv": 130.0,
        "cycles":    3,
    })


@pytest.mark.parametrize("tops, settle_mv", [
    ((4.050, 4.053, 4.056, 4.059), 3.9),
    ((4.059, 4.056, 4.053, 4.050), -3.9),
])
def test_load20_settle_even_cycles(tops, settle_mv, tmp_path, capsys):
    write_dat(tmp_path / "load20.dat", load20_columns(cycles=4, tops=tops))
    assert_figures(run("load20", tmp_path, capsys), {
        "settle_mv": settle_mv,
        "vout_mean": 4.015 + 0.65 * 0.0045,
        "cycles":    4,
    })


@pytest.mark.parametrize("tops, settle", [
    ((4.050, 4.050, 4.060), "by 6.50 mV"),
    ((4.060, 4.050, 4.050), "by -6.50 mV"),
    ((4.050, 4.050, 4.058, 4.062), "by 6.50 mV"),
])
def test_load20_halves_disagree_fails(tops, settle, tmp_path):
    assert settle in load20_fails(tmp_path, load20_columns(cycles=len(tops), tops=tops))


@pytest.mark.parametrize("ready_at, cycles, found", [
    (1700, 3, 1), (1900, 3, 0), (1300, 1, 1),
])
def test_load20_too_few_cycles_fails(ready_at, cycles, found, tmp_path):
    message = load20_fails(tmp_path, load20_columns(ready_at=ready_at, cycles=cycles))
    assert f"{found} whole regulation cycles after READY" in message


# ----------------------------------------------------------------------------
# load20 plate edges
# ----------------------------------------------------------------------------
# A full ramp of d ns has a 10 to 90% time of 0.8 d. The 30 ns edges before
# READY must not count.


def test_load20_plate_edge(tmp_path, capsys):
    write_dat(tmp_path / "load20.dat", load20_columns())
    assert run("load20", tmp_path, capsys)["plate_edge_ns"] == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("name", ["plate1a", "plate2b"])
@pytest.mark.parametrize("ramp", [(10, 5), (5, 10)])
def test_load20_slowest_plate(name, ramp, tmp_path, capsys):
    plates = dict.fromkeys(measure.PLATES, (6, 6))
    plates[name] = ramp
    write_dat(tmp_path / "load20.dat", load20_columns(plates=plates))
    assert run("load20", tmp_path, capsys)["plate_edge_ns"] == pytest.approx(8.0, abs=1e-6)


def test_load20_edge_cut_by_the_end_is_left_out(tmp_path, capsys):
    # The record stops at 2080 ns, inside the edges of the last toggle (2076 ns).
    columns = load20_columns(plates={"plate2a": (10, 10)})
    columns = {name: values[:2081] for name, values in columns.items()}
    write_dat(tmp_path / "load20.dat", columns)
    assert run("load20", tmp_path, capsys)["plate_edge_ns"] == pytest.approx(8.0, abs=1e-6)


@pytest.mark.parametrize("name", ["plate1b", "plate2a"])
def test_load20_plate_glitch_is_no_edge(name, tmp_path, capsys):
    # A settled plate dips through 90% to 80% of VDD and recovers, as a high
    # plate does when its driver takes over from EQ. The edges stay at 4 ns.
    columns = load20_columns()
    values = columns[name]
    start = next(i for i in range(1500, 2000) if all(v == HIGH for v in values[i:i + 8]))
    values[start + 2:start + 5] = [0.85 * HIGH, 0.8 * HIGH, 0.85 * HIGH]
    write_dat(tmp_path / "load20.dat", columns)
    assert run("load20", tmp_path, capsys)["plate_edge_ns"] == pytest.approx(4.0, abs=1e-6)


def test_load20_stalled_plate_fails(tmp_path):
    columns = load20_columns()
    columns["plate2b"][1700:] = [HIGH / 2] * (len(columns["plate2b"]) - 1700)
    assert "plate2b: an edge from 1.6992 us never completes" in load20_fails(tmp_path, columns)


@pytest.mark.parametrize("parked_from", [0, 1270])
def test_load20_plate_without_swing_fails(parked_from, tmp_path):
    columns = load20_columns()
    columns["plate1b"][parked_from:] = [0.0] * (len(columns["plate1b"]) - parked_from)
    assert "plate1b never swings" in load20_fails(tmp_path, columns)


@pytest.mark.parametrize("name", measure.PLATES)
def test_load20_missing_plate_fails(name, tmp_path):
    columns = load20_columns()
    del columns[name]
    assert f"no column {name}" in load20_fails(tmp_path, columns)


def test_load20_garbled_plate_fails(tmp_path):
    columns = load20_columns()
    columns["plate2a"][1499] = math.nan
    assert "line 1501 is not a row" in load20_fails(tmp_path, columns)


# ----------------------------------------------------------------------------
# load0
# ----------------------------------------------------------------------------

def load0_columns(rises=(1, 4, 7, 10, 13)):
    # Times in us. CMP is high for 0.2 us from each rise. The first cycle
    # (1 to 4 us) settles high and draws 0.1 nC a us; each later 3 us cycle
    # averages 4.02 V and draws 0.03 nC a us, which is 30 uA.
    end = rises[-1] + 0.5
    vout = piecewise([(0, 3.9), (1, 4.4), (2, 4.3), (3, 4.2)]
                     + [(4 + 3 * n + k, level) for n in range(4)
                        for k, level in enumerate((4.1, 4.06, 3.90))])
    qsup = piecewise([(0, 0.0), (4, 0.4), (end, 0.4 + 0.03 * (end - 4))])
    edges = [1000 * rise + offset for rise in rises for offset in (0, 200)]
    cmp = logic(edges, 1000 * end)
    times = sorted({n / 2 for n in range(int(2 * end) + 1)}
                   | {(edge + step) / 1000 for edge in edges for step in (-1, 1)})
    return {
        "time": [t * 1e-6 for t in times],
        "vout": [vout(t) for t in times],
        "cmp":  [cmp(1000 * t) for t in times],
        "qsup": [qsup(t) for t in times],
    }


@pytest.mark.parametrize("rises, cycles", [
    ((1, 4, 7, 10, 13), 3),
    ((1, 4, 7, 10), 2),
])
def test_load0_leaves_out_the_first_cycle(rises, cycles, tmp_path, capsys):
    write_dat(tmp_path / "load0.dat", load0_columns(rises=rises))
    assert_figures(run("load0", tmp_path, capsys), {
        "cycles":    cycles,
        "vout_mean": 4.02,
        "supply_ua": 30.0,
        "settle_mv": 0.0,
    })


def test_load0_unsettled_halves_are_reported(tmp_path, capsys):
    # The last cycle sits 10 mV higher: the figure shows it, and the run stands.
    columns = load0_columns(rises=(1, 4, 7, 10))
    columns["vout"] = [level + (0.01 if 7e-6 <= t <= 10e-6 else 0.0)
                       for t, level in zip(columns["time"], columns["vout"])]
    write_dat(tmp_path / "load0.dat", columns)
    figures = run("load0", tmp_path, capsys)
    assert figures["settle_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["vout_mean"] == pytest.approx(4.025, abs=1e-5)


def test_load0_too_few_cycles_fails(tmp_path):
    write_dat(tmp_path / "load0.dat", load0_columns(rises=(1, 4, 7)))
    with pytest.raises(SystemExit) as stop:
        measure.main(["load0", "--dir", str(tmp_path), "--vdd", "1.8"])
    assert "1 whole regulation cycles" in stop.value.code


def test_load0_case_file_too_short_fails():
    # tests/cases/load0.dat holds three rises: two cycles, one of them settling
    with pytest.raises(SystemExit) as stop:
        measure.main(["load0", "--dir", str(CASES), "--vdd", "1.8"])
    assert "1 whole regulation cycles" in stop.value.code


def test_load0_single_rise_fails(tmp_path):
    write_dat(tmp_path / "load0.dat", {
        "time": [0.0, 1e-6, 2e-6],
        "vout": [4.0, 4.1, 4.0],
        "cmp":  [0.0, 1.8, 1.8],
        "qsup": [0.0, 0.1, 0.2],
    })
    with pytest.raises(SystemExit) as stop:
        measure.main(["load0", "--dir", str(tmp_path), "--vdd", "1.8"])
    assert "0 whole regulation cycles" in stop.value.code


def test_module_reads_environment(tmp_path):
    write_dat(tmp_path / "load0.dat", load0_columns())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, "-m", "glodub.measure", "load0"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "cycles = 3"


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------

GOOD = "time vout cmp qsup\n0 4.0 0 0\n1e-6 4.1 1.8 0.1\n2e-6 4.0 0 0.2\n"

BROKEN = {
    "missing_file":   None,
    "missing_column": GOOD.replace("qsup", "qtot"),
    "text_in_row":    GOOD.replace("4.1", "4.1x"),
    "short_row":      GOOD.replace(" 0.1\n", "\n"),
    "time_decreases": GOOD.replace("2e-6", "0.5e-6"),
    "one_row":        "time vout cmp qsup\n0 4.0 0 0\n",
    "empty":          "",
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_input_fails(case, tmp_path):
    if BROKEN[case] is not None:
        (tmp_path / "load0.dat").write_text(BROKEN[case])
    with pytest.raises(SystemExit) as stop:
        measure.main(["load0", "--dir", str(tmp_path), "--vdd", "1.8"])
    assert isinstance(stop.value.code, str) and "load0" in stop.value.code


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_missing_setting_fails(missing, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv(missing)
    with pytest.raises(SystemExit) as stop:
        measure.main(["load0"])
    assert stop.value.code not in (0, None)


# ----------------------------------------------------------------------------
# control
# ----------------------------------------------------------------------------
# Times in ns and levels over VDD. EN edges are 0.2 ns ramps centred on their
# nominal time. A record is sampled every 0.1 ns and at every corner of its
# waves, so the samples hold the piecewise-linear waves exactly.

def plateaus(items, base, ramp=0.1):
    # Each (start, stop, level) is a flat top from start to stop, reached
    # from the base in `ramp` ns on either side
    points = [(0.0, base)]
    for start, stop, level in items:
        points += [(start - ramp, base), (start, level), (stop, level), (stop + ramp, base)]
    return points


def enable(edges):
    points, level = [(0.0, 0.0)], 0.0
    for edge in edges:
        points += [(edge - 0.1, level), (edge + 0.1, 1.0 - level)]
        level = 1.0 - level
    return points


def control_columns(en, pd, cmp, end=100.0, times=None):
    waves = {"en": en, "control_pd": pd, "control_cmp": cmp}
    if times is None:
        corners = {round(t, 9) for points in waves.values() for t, _ in points if 0 <= t <= end}
        times = sorted({round(n * 0.1, 9) for n in range(int(end * 10) + 1)} | corners)
    columns = {"time": [t * 1e-9 for t in times]}
    for name, points in waves.items():
        value = piecewise(points + [(end, points[-1][1])])
        columns[name] = [VDD * value(t) for t in times]
    return columns


def run_command(argv, directory, capsys):
    assert measure.main(argv + ["--dir", str(directory), "--vdd", str(VDD)]) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def run_control(columns, directory, capsys, start="rise"):
    write_dat(directory / "control.dat", columns)
    return run_command(["control", "--start", start], directory, capsys)


def test_control_spike_on_plateau(tmp_path, capsys):
    # A 3 ns plateau at 1.1 VDD from 20 ns, with a 0.3 ns spike to 1.5 VDD
    pd = [(0, 0.5), (19.9, 0.5), (20, 1.1), (21.0, 1.1), (21.1, 1.5), (21.2, 1.5),
          (21.3, 1.1), (23, 1.1), (23.1, 0.5)]
    figures = run_control(control_columns(enable([10]), pd, [(0, 0.4)]), tmp_path, capsys)
    assert figures["control_stress"] == pytest.approx(1.1, rel=1e-9)
    assert figures["control_peak"] == pytest.approx(1.5, rel=1e-9)
    assert 0.010 <= figures["control_at_us"] + 1e-12 and figures["control_at_us"] <= 0.012
    assert_figures(figures, {
        "control_pd_stress":  1.1,
        "control_cmp_stress": 0.4,
        "control_at_us":      0.010,
        "control_stress_1":   1.1,
    })
    assert len(figures) == 6


@pytest.mark.parametrize("items, at_us", [
    (((20, 21, 1.2), (30, 30.9, 1.3)), 0.010),
    (((20, 20.9, 1.3), (30, 31, 1.2)), 0.020),
])
def test_control_holds_for_one_ns(items, at_us, tmp_path, capsys):
    # The 1 ns top is held and the 0.9 ns one is not: at best it holds
    # 0.9 VDD, halfway up its 0.1 ns ramps.
    columns = control_columns(enable([10]), plateaus(items, 0.5), [(0, 0.4)])
    assert_figures(run_control(columns, tmp_path, capsys), {
        "control_stress":     1.2,
        "control_peak":       1.3,
        "control_pd_stress":  1.2,
        "control_cmp_stress": 0.4,
        "control_at_us":      at_us,
    })


@pytest.mark.parametrize("pd, cmp, expected", [
    ([(20, 23, 1.3)], [(30, 33, 1.1)], {
        "control_stress": 1.3, "control_pd_stress": 1.3, "control_cmp_stress": 1.1,
        "control_peak": 1.3, "control_at_us": 0.010}),
    ([(20, 23, 1.1)], [(30, 33, 1.3)], {
        "control_stress": 1.3, "control_pd_stress": 1.1, "control_cmp_stress": 1.3,
        "control_peak": 1.3, "control_at_us": 0.020}),
    # The comparator takes over from the power-down block: neither holds its
    # top for 1 ns, the two together hold it for 1.4 ns.
    ([(20, 20.6, 1.2)], [(20.6, 21.4, 1.2)], {
        "control_stress": 1.2, "control_pd_stress": 0.5, "control_cmp_stress": 0.4,
        "control_peak": 1.2, "control_at_us": 0.010}),
])
def test_control_blocks(pd, cmp, expected, tmp_path, capsys):
    columns = control_columns(enable([10]), plateaus(pd, 0.5), plateaus(cmp, 0.4))
    assert_figures(run_control(columns, tmp_path, capsys), expected)


@pytest.mark.parametrize("start, expected", [
    ("rise", {"control_stress": 1.4, "control_peak": 1.4, "control_at_us": 0.020,
              "control_stress_1": 1.4, "control_stress_2": 1.05}),
    ("fall", {"control_stress": 1.05, "control_peak": 1.05, "control_at_us": 0.025,
              "control_stress_1": 1.05}),
])
def test_control_start(start, expected, tmp_path, capsys):
    # EN rises at 10 ns and falls at 50 ns. The excursion before the rise is
    # outside both windows, the one before the fall outside the fall's.
    pd = plateaus([(2, 5, 1.6), (30, 35, 1.4), (75, 80, 1.05)], 0.5)
    figures = run_control(control_columns(enable([10, 50]), pd, [(0, 0.4)]),
                          tmp_path, capsys, start)
    assert_figures(figures, expected)
    assert sorted(name for name in figures if name.startswith("control_stress_")) == \
        sorted(name for name in expected if name.startswith("control_stress_"))


@pytest.mark.parametrize("start, expected", [
    ("rise", {"control_stress": 1.3, "control_at_us": 0.040, "control_stress_1": 1.1,
              "control_stress_2": 1.3, "control_stress_3": 1.2}),
    ("fall", {"control_stress": 1.3, "control_at_us": 0.010, "control_stress_1": 1.3,
              "control_stress_2": 1.2}),
])
def test_control_segments(start, expected, tmp_path, capsys):
    pd = plateaus([(20, 22, 1.1), (50, 52, 1.3), (80, 82, 1.2)], 0.5)
    figures = run_control(control_columns(enable([10, 40, 70]), pd, [(0, 0.4)]),
                          tmp_path, capsys, start)
    assert_figures(figures, expected)
    assert set(figures) == set(expected) | {
        "control_peak", "control_pd_stress", "control_cmp_stress"}


def test_control_short_segment_is_nan(tmp_path, capsys):
    # EN drops for 0.6 ns at 40 ns: that segment cannot hold for 1 ns.
    pd = plateaus([(20, 22, 1.1), (50, 52, 1.3), (80, 82, 1.2)], 0.5)
    columns = control_columns(enable([10, 40, 40.6, 70]), pd, [(0, 0.4)])
    assert_figures(run_control(columns, tmp_path, capsys), {
        "control_stress":   1.3,
        "control_stress_1": 1.1,
        "control_stress_2": math.nan,
        "control_stress_3": 1.3,
        "control_stress_4": 1.2,
    })


def test_control_uneven_time_steps(tmp_path, capsys):
    # Two triangles whose held levels fall between samples: the power-down
    # block's holds 1.25 VDD from 21.5 ns; the comparator's rises in 0.5 ns and
    # falls in 3 ns, so it holds 0.4 + 5/7 VDD from 30 + 5/14 ns.
    pd = [(0, 0.5), (20, 0.5), (22, 1.5), (24, 0.5)]
    cmp = [(0, 0.4), (30, 0.4), (30.5, 1.4), (33.5, 0.4)]
    en = enable([10])
    corners = [0, 9.9, 10.1, 20, 22, 24, 30, 30.5, 33.5, 100]
    dense = [9.9 + n * 0.001 for n in range(201)] + [30 + n * 0.001 for n in range(501)]
    sparse = [7.0 * n for n in range(15)]
    uneven = sorted({round(t, 9) for t in corners + dense + sparse})
    even = [n * 0.01 for n in range(10001)]

    expected = {
        "control_stress":     1.25,
        "control_peak":       1.5,
        "control_pd_stress":  1.25,
        "control_cmp_stress": 0.4 + 5 / 7,
        "control_at_us":      0.0115,
    }
    figures = []
    for times in (uneven, even):
        figures.append(run_control(control_columns(en, pd, cmp, times=times), tmp_path, capsys))
        assert_figures(figures[-1], expected)
    for name in expected:
        assert figures[0][name] == pytest.approx(figures[1][name], rel=1e-9, abs=1e-12), name


def direct_held(time, values, hold):
    # Every t where t or t + hold meets a sample, or where the pieces under
    # the two ends cross, checked one by one
    def level(t):
        inner = [v for moment, v in zip(time, values) if t < moment < t + hold]
        return min(inner + [measure.value_at(time, values, t),
                            measure.value_at(time, values, t + hold)])

    pieces = [(t0, t1, v0, (v1 - v0) / (t1 - t0))
              for t0, t1, v0, v1 in zip(time, time[1:], values, values[1:])]
    candidates = {t for moment in time for t in (moment, moment - hold)}
    for a0, a1, u, r in pieces:
        for b0, b1, w, s in pieces:
            if r != s:
                t = (w + s * (hold - b0) - u + r * a0) / (r - s)
                if a0 <= t <= a1 and b0 <= t + hold <= b1:
                    candidates.add(t)
    return max(level(t) for t in candidates if time[0] <= t <= time[-1] - hold)


def test_control_held_against_direct_search():
    rng = random.Random(130)
    for _ in range(100):
        time = sorted(rng.sample(range(1, 4000), rng.randint(2, 30)))
        time = [t * 1e-3 for t in time]
        values = [rng.choice((rng.random(), round(rng.random(), 1))) for _ in time]
        hold = rng.choice((0.05, 0.3, 1.0, 2.5))
        if time[-1] - time[0] < hold:
            assert math.isnan(measure.held_maximum(time, values, hold)[0])
            continue
        level, at = measure.held_maximum(time, values, hold)
        assert level == pytest.approx(direct_held(time, values, hold), abs=1e-12)
        inner = [v for moment, v in zip(time, values) if at < moment < at + hold]
        assert min(inner + [measure.value_at(time, values, at),
                            measure.value_at(time, values, at + hold)]) \
            == pytest.approx(level, abs=1e-12)


def control_fails(tmp_path, columns, start="rise"):
    write_dat(tmp_path / "control.dat", columns)
    with pytest.raises(measure.BenchError):
        data = measure.read_waveforms(tmp_path / "control.dat", measure.COLUMNS["control"])
        measure.measure_control(data, VDD, start)
    with pytest.raises(SystemExit) as stop:
        measure.main(["control", "--start", start, "--dir", str(tmp_path), "--vdd", str(VDD)])
    assert isinstance(stop.value.code, str) and "control" in stop.value.code
    return stop.value.code


def plain_control():
    return control_columns(enable([10]), plateaus([(20, 23, 1.1)], 0.5), [(0, 0.4)])


def test_control_missing_column_fails(tmp_path):
    columns = plain_control()
    del columns["control_cmp"]
    assert "no column control_cmp" in control_fails(tmp_path, columns)


def test_control_garbled_line_fails(tmp_path):
    columns = plain_control()
    columns["control_pd"][199] = math.nan
    assert "line 201 is not a row" in control_fails(tmp_path, columns)


@pytest.mark.parametrize("start, level", [("rise", 0.0), ("fall", VDD)])
def test_control_without_enable_edge_fails(start, level, tmp_path):
    columns = plain_control()
    columns["en"] = [level] * len(columns["en"])
    assert f"en never {start}s" in control_fails(tmp_path, columns, start)


def test_control_short_window_fails(tmp_path):
    columns = control_columns(enable([99.5]), plateaus([(20, 23, 1.1)], 0.5), [(0, 0.4)])
    assert "less than 1 ns" in control_fails(tmp_path, columns)


# ----------------------------------------------------------------------------
# Several benches in one call
# ----------------------------------------------------------------------------

def test_load20_and_control_in_one_call(tmp_path, capsys):
    write_dat(tmp_path / "load20.dat", load20_columns())
    write_dat(tmp_path / "control.dat", plain_control())
    alone = run("load20", tmp_path, capsys)
    alone.update(run_command(["control", "--start", "rise"], tmp_path, capsys))
    both = run_command(["load20", "control", "--start", "rise"], tmp_path, capsys)
    assert list(both) == list(alone)
    assert_figures(both, alone)
    assert both["control_stress"] == pytest.approx(1.1, rel=1e-9)


def test_several_benches_from_the_module(tmp_path):
    write_dat(tmp_path / "load0.dat", load0_columns())
    write_dat(tmp_path / "control.dat", plain_control())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run(
        [sys.executable, "-m", "glodub.measure", "load0", "control", "--start", "fall"],
        cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "en never falls" in result.stderr and result.stdout == ""
    result = subprocess.run(
        [sys.executable, "-m", "glodub.measure", "load0", "control", "--start", "rise"],
        cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "cycles = 3" and "control_stress = 1.1" in lines


def driver_columns(pairs, end=100.0):
    # EN rises at 10 ns and falls at 50 ns; each pair's column from its
    # plateaus over its base level.
    columns = control_columns(enable([10, 50]), [(0, 0.5)], [(0, 0.4)], end)
    del columns["control_pd"], columns["control_cmp"]
    times = [t * 1e9 for t in columns["time"]]
    for name, (items, base) in pairs.items():
        value = piecewise(plateaus(items, base) + [(end, base)])
        columns[name] = [VDD * value(t) for t in times]
    return columns


def run_driver(columns, directory, capsys, start="rise"):
    write_dat(directory / "driver.dat", columns)
    return run_command(["driver", "--start", start], directory, capsys)


def test_driver_pairs_are_held_one_by_one(tmp_path, capsys):
    # Stage 1 holds 1.1 VDD for 3 ns in the first window. Stage 2 holds
    # 1.2 VDD for 2 ns after EN falls, with a 0.3 ns spike to 1.4 VDD on
    # another pair, and two more pairs reach 1.3 VDD for 0.6 ns each, one
    # after the other: together they last 1.2 ns, but no pair holds them.
    columns = driver_columns({
        "driver_s1_vdd_gpa": ([(20, 23, 1.1)], 0.5),
        "driver_s2_vss_mpa": ([(60, 62, 1.2)], 0.4),
        "driver_s2_vss_gpa": ([(70, 70.3, 1.4)], 0.4),
        "driver_s2_vss_stopb": ([(80, 80.6, 1.3)], 0.4),
        "driver_s2_vss_stopl": ([(80.6, 81.2, 1.3)], 0.4),
    })
    figures = run_driver(columns, tmp_path, capsys)
    assert_figures(figures, {
        "driver_stress":    1.2,
        "driver_peak":      1.4,
        "driver_s1_stress": 1.1,
        "driver_s2_stress": 1.2,
        "driver_at_us":     0.050,
        "driver_stress_1":  1.1,
        "driver_stress_2":  1.2,
    })
    assert len(figures) == 7


def test_driver_needs_both_stages(tmp_path):
    columns = driver_columns({"driver_s1_vdd_gpa": ([(20, 23, 1.1)], 0.5)})
    write_dat(tmp_path / "driver.dat", columns)
    with pytest.raises(SystemExit) as stop:
        measure.main(["driver", "--start", "rise", "--dir", str(tmp_path), "--vdd", str(VDD)])
    assert "has no column named driver_s2_" in stop.value.code


def test_failing_bench_stops_the_call(tmp_path):
    write_dat(tmp_path / "load20.dat", load20_columns())
    with pytest.raises(SystemExit) as stop:
        measure.main(["load20", "control", "--start", "rise",
                      "--dir", str(tmp_path), "--vdd", str(VDD)])
    assert "glodub.measure control: cannot read" in stop.value.code


@pytest.mark.parametrize("argv, message", [
    (["load20", "--start", "rise"], "--start is for the control and driver benches only"),
    (["control"], "control needs --start"),
    (["driver"], "driver needs --start"),
    (["load20", "control"], "control needs --start"),
    (["control", "--start", "up"], "invalid choice"),
    (["load0", "load0"], "named more than once"),
])
def test_bad_command_line_fails(argv, message, capsys):
    with pytest.raises(SystemExit) as stop:
        measure.main(argv + ["--dir", str(CASES), "--vdd", "1.8"])
    assert stop.value.code not in (0, None)
    assert message in capsys.readouterr().err


def test_same_figure_twice_fails(tmp_path):
    write_dat(tmp_path / "load0.dat", load0_columns())
    write_dat(tmp_path / "load20.dat", load20_columns())
    with pytest.raises(SystemExit) as stop:
        measure.main(["load0", "load20", "--dir", str(tmp_path), "--vdd", str(VDD)])
    assert "load20 gives vout_mean, cycles, settle_mv again" in stop.value.code
