# ============================================================================
# test_model.py  Known-answer tests of the model fit and the model
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from glodub import model  # noqa: E402
from glodub.measure import BenchError  # noqa: E402

VDD    = 1.8
RON    = 900.0
CT     = 0.6e-12
IQ     = 40.0e-6


# ----------------------------------------------------------------------------
# Pump bench from known parameters
# ----------------------------------------------------------------------------
# VOUT settles as the model's equation says, with a 10 MHz ripple that
# averages out over each period. The held levels and their supply follow the
# same line and (N + 1) Io + Iq.

def pump_bench(ron=RON, ct=CT, iq=IQ, vdd=VDD, i_load=20e-6):
    ro = model.output_resistance(ron)
    v_open = vdd * (1 + model.N * model.C / (model.C + ct))
    v_settled = v_open - i_load * ro
    tau = ro * model.CL
    data = {"time": [], "vout": [], "qsup": [], "en": [], "vpump": []}
    for step in range(0, 1801):
        t = step * 5e-9
        smooth = v_settled * (1 - math.exp(-(t - 1e-6) / tau)) if t > 1e-6 else 0.0
        data["time"].append(t)
        data["vout"].append(smooth + 0.01 * math.sin(2 * math.pi * model.F_CLK * t))
        charge = (model.N + 1) * (model.CL * smooth + i_load * t) + iq * t
        data["qsup"].append(charge * 1e9)
        data["en"].append(vdd)
        data["vpump"].append(vdd * min(t / 1e-6, 1.0))
    printed = {}
    for name, level in (("near_1", 3 * vdd - 0.6), ("near_2", 3 * vdd - 0.3)):
        out = (v_open - level) / ro
        printed.update({f"{name}_v": level, f"{name}_out_ua": out * 1e6,
                        f"{name}_sup_ua": ((model.N + 1) * out + iq) * 1e6})
    out = (v_open - (3 * vdd - 0.3)) / ro
    printed.update({"eq_off_out_ua": out * 1e6,
                    "eq_off_sup_ua": ((model.N + 1) * out + 1.25 * iq) * 1e6,
                    "sup_idle_ua": 4.0})
    return data, "".join(f"{name} = {value!r}\n" for name, value in printed.items())


def test_fit_recovers_known_parameters():
    fit = model.fit_pump(*pump_bench(), VDD)
    assert fit["ron"] == pytest.approx(RON, rel=0.01)
    assert fit["ct"] == pytest.approx(CT, rel=1e-6)
    assert fit["iq"] == pytest.approx(IQ, rel=0.01)
    assert fit["iq_eq_off"] == pytest.approx(1.25 * IQ, rel=0.01)
    assert fit["i_idle"] == pytest.approx(4e-6)
    # VPUMP reaches VDD at 1 us, as VOUT starts to rise
    assert fit["v_start"] == pytest.approx(VDD, rel=0.01)


def test_fit_tells_ron_apart_by_a_factor_of_two():
    slow = model.fit_pump(*pump_bench(ron=2 * RON), VDD)
    assert slow["ron"] == pytest.approx(2 * RON, rel=0.01)
    assert slow["ro"] > model.fit_pump(*pump_bench(), VDD)["ro"]


def test_fit_rejects_swapped_levels():
    data, printed = pump_bench()
    swapped = printed.replace("near_1_out_ua", "held").replace("near_2_out_ua", "near_1_out_ua")
    swapped = swapped.replace("held", "near_2_out_ua")
    with pytest.raises(BenchError, match="no positive output resistance"):
        model.fit_pump(data, swapped, VDD)


def test_fit_rejects_an_output_that_never_gets_there():
    data, printed = pump_bench()
    data["vout"] = [0.5 * v for v in data["vout"]]
    with pytest.raises(BenchError, match="does not rise through"):
        model.fit_pump(data, printed, VDD)


def test_fit_rejects_a_level_above_three_vdd():
    data, printed = pump_bench()
    with pytest.raises(BenchError, match="open-circuit level"):
        model.fit_pump(data, printed, 1.2)


def test_fit_rejects_resistance_below_the_slow_switching_limit():
    with pytest.raises(BenchError, match="slow-switching limit"):
        model.resistance_to_ron(0.5 * model.N / (2 * model.F_CLK * model.C))


def test_pump_bench_missing_a_figure():
    data, printed = pump_bench()
    with pytest.raises(BenchError, match="printed no near_2_out_ua"):
        model.fit_pump(data, printed.replace("near_2_out_ua", "other"), VDD)


def test_pump_record_garbled(tmp_path):
    (tmp_path / "pump.dat").write_text("time vout qsup en vpump\n0 0 0 0 x\n")
    with pytest.raises(BenchError):
        model.fit_pump_run(tmp_path, pump_bench()[1], VDD)


def test_corner_capacitors():
    assert model.corner_capacitors(2.0) == pytest.approx((model.C, model.CL))
    c, cl = model.corner_capacitors(2.2)
    assert c == pytest.approx(1.1 * model.C)
    assert cl == pytest.approx(210e-12)
    with pytest.raises(BenchError):
        model.corner_capacitors(0.0)


def test_output_resistance_limits():
    # Slow switching: N/(2fC). Fast switching: 2 N Ron, the series resistance.
    assert model.output_resistance(1.0) == pytest.approx(
        model.N / (2 * model.F_CLK * model.C), rel=1e-6)
    assert model.output_resistance(1e6) == pytest.approx(2 * model.N * 1e6, rel=1e-3)


def test_comparator_levels():
    fit = model.fit_comparator({"center_v": 4.0, "hysteresis_mv": 60.0,
                                "delay_ns": 25.0, "divider_ua": 0.32})
    assert fit["v_up"] == pytest.approx(4.03)
    assert fit["v_down"] == pytest.approx(3.97)
    assert fit["r_div"] == pytest.approx(12.5e6)
    with pytest.raises(BenchError, match="hysteresis"):
        model.fit_comparator({"center_v": 4.0, "hysteresis_mv": -60.0,
                              "delay_ns": 25.0, "divider_ua": 0.32})


def test_header_times():
    fit = model.fit_header({"vpump_10_us": 1.3, "vpump_90_us": 3.3, "cmp_release_us": 0.28}, 30.0)
    assert fit == pytest.approx({"t_vpump_10": 1300.0, "t_vpump_90": 3300.0, "t_bias": 250.0})


def test_header_times_out_of_order():
    with pytest.raises(BenchError, match="not in order"):
        model.fit_header({"vpump_10_us": 3.3, "vpump_90_us": 1.3, "cmp_release_us": 0.28}, 30.0)


# ----------------------------------------------------------------------------
# Figures printed by a bench
# ----------------------------------------------------------------------------

def test_read_figures():
    text = "noise\nron = 1.5e2\n  ct_pf = 0.61 \nx = 3 4\n"
    assert model.read_figures(text, ("ron", "ct_pf"), "deck") == {"ron": 150.0, "ct_pf": 0.61}


@pytest.mark.parametrize("text", ["ron = 1.5e2\n", "ron = 1.5e2\nct_pf = nan\n",
                                  "ron = 1.5e2\nct_pf = 0.6x\n"])
def test_read_figures_garbled(text):
    with pytest.raises(BenchError):
        model.read_figures(text, ("ron", "ct_pf"), "deck")


@pytest.mark.parametrize("model_us, transistor_us", [(5.5, 6.0), (6.5, 6.0)])
def test_wake_error_both_ways(model_us, transistor_us):
    assert model.wake_error_pct(model_us, transistor_us) == pytest.approx(100 / 12)


def test_wake_error_needs_both_times():
    with pytest.raises(BenchError):
        model.wake_error_pct(math.nan, 6.0)
    with pytest.raises(BenchError):
        model.wake_error_pct(5.0, 0.0)


# ----------------------------------------------------------------------------
# The model itself
# ----------------------------------------------------------------------------
# With the clock held on, the output settles to Vinf - Io Ro less the
# divider's share, the level the model's equations give.

PARAMETERS = {"VDD": VDD, "RON": RON, "CT": CT, "IQ": IQ, "IQ_EQ_OFF": IQ, "I_IDLE": 4e-6,
              "V_UP": 4.03, "V_DOWN": 3.97, "T_CMP": 30.0, "T_VPUMP_10": 10.0, "T_VPUMP_90": 90.0,
              "T_BIAS": 100.0, "R_DIV": 13e6, "V_START": 0.9}


def test_model_settles_to_its_equation(tmp_path):
    data = model.run_model(tmp_path, PARAMETERS,
                           {"iload": 20e-6, "stop_us": 40, "hold_clk": 1})
    ro = model.output_resistance(RON)
    v_open = VDD * (1 + model.N * model.C / (model.C + CT))
    # Io Ro with the divider's current at that level folded in
    expected = (v_open - 20e-6 * ro) / (1 + ro / 13e6)
    assert data["vout"][-1] == pytest.approx(expected, abs=0.01)


def test_model_supply_follows_its_law(tmp_path):
    data = model.run_model(tmp_path, PARAMETERS,
                           {"iload": 20e-6, "stop_us": 40, "hold_clk": 1})
    time, charge = data["time"], data["qsup"]
    end = len(time) - 1
    start = next(i for i, t in enumerate(time) if t >= 30e-6)
    current = (charge[end] - charge[start]) * 1e-9 / (time[end] - time[start])
    delivered = 20e-6 + data["vout"][end] / 13e6
    assert current == pytest.approx((model.N + 1) * delivered + IQ, rel=0.01)


def test_model_regulates_and_wakes(tmp_path):
    data = model.run_model(tmp_path, PARAMETERS, {"iload": 20e-6, "stop_us": 30})
    figures = model.wake_figures(data, 0.5)
    assert 3.97 < figures["vout_mean"] < 4.05
    # VOUT rises from 0 towards about 5 V with Ro CL near 1.7 us, so it reaches
    # 98% of 4.0 V in about 1.6 Ro CL; READY comes at the first trip.
    ro = model.output_resistance(RON)
    assert 1.0 < figures["wake_us"] < 1.0 + 3.0 * ro * model.CL * 1e6
