# ============================================================================
# test_records.py  Known-answer tests of the model records
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from glodub import records  # noqa: E402
from glodub.measure import BenchError  # noqa: E402


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------
# Logic columns are 0 or 1 with 2 ns ramps centred on the edge times (us).
# The supply gives 1 nC each microsecond.

def logic(edges, t):
    level = 0.0
    for edge in edges:
        if t >= edge * 1e-6 + 1e-9:
            level = 1.0 - level
        elif t > edge * 1e-6 - 1e-9:
            return abs(level - (t - edge * 1e-6 + 1e-9) / 2e-9)
    return level


def duty_record(en_edges, ready_edges, end_us=80.0):
    data = {name: [] for name in ("time", "vout", "cmp", "ready", "en", "qsup", "eload")}
    for step in range(int(end_us * 1000) + 1):
        t = step * 1e-9
        data["time"].append(t)
        data["vout"].append(4.0)
        data["cmp"].append(0.0)
        data["ready"].append(logic(ready_edges, t))
        data["en"].append(logic(en_edges, t))
        data["qsup"].append(t * 1e6)
        data["eload"].append(0.0)
    return data


@pytest.mark.parametrize("first, second", [(6.0, 5.0), (5.0, 6.0)])
def test_duty_cycle_figures(first, second):
    data = duty_record([1, 26, 41, 66], [1 + first, 26, 41 + second, 66])
    figures = records.duty_cycle_figures(data)
    assert figures["wakeups"] == 2
    assert figures["first_wake_us"] == pytest.approx(first, abs=1e-3)
    assert figures["worst_wake_us"] == pytest.approx(6.0, abs=1e-3)
    assert figures["mean_supply_ua"] == pytest.approx(1000.0, rel=1e-6)
    assert figures["charge_nc"] == pytest.approx(40.0, rel=1e-6)


def test_duty_cycle_without_ready():
    data = duty_record([1, 26, 41, 66], [7, 26])
    with pytest.raises(BenchError, match="no READY"):
        records.duty_cycle_figures(data)


# ----------------------------------------------------------------------------
# Efficiency
# ----------------------------------------------------------------------------
# Three regulation cycles of 2 us after READY, a load of 20 uA at 4.0 V and a
# supply of 1.8 V giving 100 uA: 80 uW over 180 uW.

def regulated_record():
    data = {name: [] for name in ("time", "vout", "cmp", "ready", "en", "qsup", "eload")}
    rises = [4, 6, 8, 10]
    cmp_edges = sorted(rises + [r + 0.5 for r in rises])
    for step in range(12001):
        t = step * 1e-9
        data["time"].append(t)
        data["vout"].append(4.0)
        data["cmp"].append(logic(cmp_edges, t))
        data["ready"].append(logic([3.5], t))
        data["en"].append(logic([1], t))
        data["qsup"].append(100e-6 * t * 1e9)
        data["eload"].append(4.0 * 20e-6 * t * 1e9)
    return data


def test_efficiency_known_answer():
    figures = records.efficiency_pct(regulated_record(), 1.8)
    assert figures["efficiency_pct"] == pytest.approx(100 * 80 / 180, rel=1e-6)
    assert figures["supply_ua"] == pytest.approx(100.0, rel=1e-6)
    assert figures["vout_mean"] == pytest.approx(4.0)


def test_efficiency_without_ready():
    data = regulated_record()
    data["ready"] = [0.0] * len(data["ready"])
    with pytest.raises(BenchError, match="READY never rises"):
        records.efficiency_pct(data, 1.8)


def test_fit_file_garbled(tmp_path):
    (tmp_path / "fit.json").write_text("[1, 2]")
    with pytest.raises(BenchError, match="no model parameters"):
        records.read_fit(tmp_path)
    with pytest.raises(BenchError, match="cannot read"):
        records.read_fit(tmp_path / "missing")
