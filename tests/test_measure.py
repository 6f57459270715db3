# ============================================================================
# test_measure.py  Known-answer tests of the bench measurements
# ============================================================================

import math
import os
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
