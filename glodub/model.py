# ============================================================================
# model.py  Model fit from block runs and model against transistors
# ============================================================================

import argparse
import bisect
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from glodub import measure
from glodub.measure import BenchError

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Pump constants
# ----------------------------------------------------------------------------
# The chain's two stages act as N equal stages of capacitor C when
# 2/C = 1/C1 + 1/C2, because their output resistances add.

N        = 2
F_CLK    = 10.0e6
C1       = 24.0e-12
C2       = 8.0e-12
C        = 2.0 / (1.0 / C1 + 1.0 / C2)
CL       = 200.0e-12
CRES     = 100.0e-12
MIM_TYP  = 2.0        # fF/um2, the density for which C1, C2 and Cres are sized
I_PULL   = 0.4e-3     # A, not fitted: 200 pF from 4 to 2 V in the powerdown bench's 0.87 us at tt

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

PUMP_COLUMNS   = ("time", "vout", "qsup", "en", "vpump")
PUMP_LOAD      = 20e-6
STEP_LEVELS    = (3.0, 3.92)
START_LEVEL    = 0.02
NEAR_FIGURES   = ("near_1_v", "near_1_out_ua", "near_1_sup_ua", "near_2_v", "near_2_out_ua",
                  "near_2_sup_ua", "eq_off_out_ua", "eq_off_sup_ua", "sup_idle_ua")
HEADER_FIGURES = ("vpump_10_us", "vpump_90_us", "cmp_release_us", "mim_ff_um2")
TRIP_FIGURES   = ("center_v", "hysteresis_mv", "delay_ns", "divider_ua")


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def output_resistance(ron, f=F_CLK, c=C, n=N):
    x = 1.0 / (4.0 * f * ron * c)
    return n / (2.0 * f * c) / math.tanh(x)


def running_mean(data, name, span=1.0 / F_CLK):
    # The mean over one clock period centred on each sample, from a
    # cumulative integral, so that the ripple drops out
    time, values = data["time"], data[name]
    integral = [0.0]
    for index in range(1, len(time)):
        integral.append(integral[-1] + 0.5 * (values[index] + values[index - 1])
                        * (time[index] - time[index - 1]))

    def at(moment):
        index = min(max(bisect.bisect_left(time, moment), 1), len(time) - 1)
        fraction = (moment - time[index - 1]) / (time[index] - time[index - 1])
        return integral[index - 1] + fraction * (integral[index] - integral[index - 1])

    centres = [t for t in time if time[0] + span / 2 <= t <= time[-1] - span / 2]
    return centres, [(at(t + span / 2) - at(t - span / 2)) / span for t in centres]


def resistance_to_ron(ro, f=F_CLK, c=C, n=N):
    # coth(x) = k has a solution only above the slow-switching limit
    k = ro * 2.0 * f * c / n
    if not k > 1.0:
        raise BenchError(f"output resistance {ro:.0f} ohm is below the slow-switching "
                         f"limit {n / (2.0 * f * c):.0f} ohm")
    return 1.0 / (4.0 * f * c * math.atanh(1.0 / k))


def open_circuit(near, vdd, c=C, n=N):
    # The line through the two held levels just under 3 VDD
    v_1, v_2 = near["near_1_v"], near["near_2_v"]
    i_1, i_2 = near["near_1_out_ua"] * 1e-6, near["near_2_out_ua"] * 1e-6
    if not (v_2 > v_1 and i_1 > i_2):
        raise BenchError(f"the pump delivers {i_1 * 1e6:.2f} uA at {v_1:.3f} V and "
                         f"{i_2 * 1e6:.2f} uA at {v_2:.3f} V, so it has no positive "
                         f"output resistance there")
    v_open = v_1 + i_1 * (v_2 - v_1) / (i_1 - i_2)
    gain = v_open / vdd
    if not 1.0 < gain <= 1.0 + n:
        raise BenchError(f"open-circuit level {v_open:.3f} V is outside VDD to {n + 1} VDD")
    return v_open, c * (n / (gain - 1.0) - 1.0)


def step_time_constant(data, v_open, i_load, cl=CL, levels=STEP_LEVELS):
    # Time constant of VOUT = Vss - (Vss - A) exp(-t/tau), Vss = Vinf - Io tau/CL,
    # that takes the running mean from A to B in the time the pump took
    low, high = levels
    centres, means = running_mean(data, "vout")
    t_low = next(iter(measure.crossings(centres, means, low, +1)), None)
    t_high = next(iter(measure.crossings(centres, means, high, +1)), None)
    if t_low is None or t_high is None:
        raise BenchError(f"VOUT does not rise through {low} and {high} V")
    if not v_open > high:
        raise BenchError(f"open-circuit level {v_open:.3f} V is under {high} V")
    elapsed = t_high - t_low

    def reached(tau):
        settled = v_open - i_load * tau / cl
        return settled - (settled - low) * math.exp(-elapsed / tau) - high

    shortest, longest = elapsed * 1e-3, (v_open - high) * cl / i_load
    for _ in range(200):
        middle = 0.5 * (shortest + longest)
        if reached(middle) > 0:
            shortest = middle
        else:
            longest = middle
    return 0.5 * (shortest + longest), t_low, t_high


def fit_pump(data, printed, vdd, i_load=PUMP_LOAD, f=F_CLK, c=C, n=N, cl=CL,
             levels=STEP_LEVELS):
    near = read_figures(printed, NEAR_FIGURES, "the pump bench")
    v_open, ct = open_circuit(near, vdd, c, n)
    tau, t_low, t_high = step_time_constant(data, v_open, i_load, cl, levels)
    ro = tau / cl

    # Iq over the step between the two levels, where the rail regulates. The
    # held run gives what holding the equalisation off adds to it.
    seconds = t_high - t_low
    supply = measure.change(data["time"], data["qsup"], t_low, t_high) * 1e-9 / seconds
    iq = supply - (n + 1) * (cl * (levels[1] - levels[0]) / seconds + i_load)
    held = (near["near_2_sup_ua"] - (n + 1) * near["near_2_out_ua"]) * 1e-6
    held_eq_off = (near["eq_off_sup_ua"] - (n + 1) * near["eq_off_out_ua"]) * 1e-6

    # VPUMP when VOUT first moves, for the switches' start-up
    moving = measure.crossings(data["time"], data["vout"], START_LEVEL, +1)
    if not moving:
        raise BenchError(f"VOUT never reaches {START_LEVEL} V")

    return {
        "ro":        ro,
        "v_open":    v_open,
        "ron":       resistance_to_ron(ro, f, c, n),
        "ct":        ct,
        "step_us":   seconds * 1e6,
        "iq":        iq,
        "iq_eq_off": iq + held_eq_off - held,
        "i_idle":    near["sup_idle_ua"] * 1e-6,
        "v_start":   measure.value_at(data["time"], data["vpump"], moving[0]),
    }


def fit_pump_run(folder, printed, vdd, c=C, cl=CL):
    data = measure.read_waveforms(Path(folder) / "pump.dat", PUMP_COLUMNS)
    return fit_pump(data, printed, vdd, c=c, cl=cl)


def fit_header(header, t_cmp):
    # The model ramps VPUMP through the two measured points. The bias start
    # is the comparator's release less its own decision time.
    if not 0 < header["vpump_10_us"] < header["vpump_90_us"]:
        raise BenchError(f"VPUMP reaches 10% at {header['vpump_10_us']} us and 90% at "
                         f"{header['vpump_90_us']} us after EN, not in order")
    return {
        "t_vpump_10": header["vpump_10_us"] * 1e3,
        "t_vpump_90": header["vpump_90_us"] * 1e3,
        "t_bias":     max(header["cmp_release_us"] * 1e3 - t_cmp, 0.0),
    }


def fit_comparator(trip):
    hysteresis = trip["hysteresis_mv"] * 1e-3
    if not hysteresis > 0:
        raise BenchError(f"hysteresis {hysteresis * 1e3:.2f} mV is not positive")
    if not trip["delay_ns"] > 0:
        raise BenchError(f"comparator delay {trip['delay_ns']} ns is not positive")
    if not trip["divider_ua"] > 0:
        raise BenchError(f"divider current {trip['divider_ua']} uA is not positive")
    return {
        "v_up":   trip["center_v"] + hysteresis / 2,
        "v_down": trip["center_v"] - hysteresis / 2,
        "t_cmp":  trip["delay_ns"],
        "r_div":  4.0 / (trip["divider_ua"] * 1e-6),
    }


def model_parameters(vdd, pump_fit, comparator_fit, header_fit, c, cl):
    return {
        "VDD":        vdd,
        "F_CLK":      F_CLK,
        "N":          float(N),
        "C":          c,
        "CL":         cl,
        "RON":        pump_fit["ron"],
        "CT":         pump_fit["ct"],
        "IQ":         pump_fit["iq"],
        "IQ_EQ_OFF":  pump_fit["iq_eq_off"],
        "I_IDLE":     pump_fit["i_idle"],
        "V_UP":       comparator_fit["v_up"],
        "V_DOWN":     comparator_fit["v_down"],
        "T_CMP":      comparator_fit["t_cmp"],
        "T_VPUMP_10": header_fit["t_vpump_10"],
        "T_VPUMP_90": header_fit["t_vpump_90"],
        "T_BIAS":     header_fit["t_bias"],
        "V_START":    pump_fit["v_start"],
        "R_DIV":      comparator_fit["r_div"],
        "I_PULL":     I_PULL,
    }


def corner_capacitors(mim_ff_um2):
    # C and Cres follow the MIM density, the bench's 100 pF does not
    if not mim_ff_um2 > 0:
        raise BenchError(f"MIM density {mim_ff_um2} fF/um2 is not positive")
    scale = mim_ff_um2 / MIM_TYP
    return C * scale, CRES * scale + (CL - CRES)


def override_list(parameters):
    lines = [f"  .{name:<10s}({value:.9g})" for name, value in parameters.items()]
    return ",\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Wake-up, the same definition for model and transistors
# ----------------------------------------------------------------------------

def wake_edges(data, logic):
    # The first EN rise and the first READY rise after it
    time = data["time"]
    en_rises = measure.crossings(time, data["en"], logic, +1)
    if not en_rises:
        raise BenchError("EN never rises")
    t_en = en_rises[0]
    t_ready = next((t for t in measure.crossings(time, data["ready"], logic, +1) if t > t_en), None)
    if t_ready is None:
        raise BenchError("READY never rises")
    return t_en, t_ready


def wake_figures(data, logic):
    time, vout = data["time"], data["vout"]
    t_en, t_ready = wake_edges(data, logic)
    rises, _ = measure.regulation_window(time, vout, data["cmp"], logic, t_ready)
    vout_mean = measure.mean(time, vout, rises[0], rises[-1])
    return {
        "wake_us":   measure.wake_time(time, vout, t_en, t_ready, vout_mean),
        "vout_mean": vout_mean,
        "cycles":    len(rises) - 1,
    }


def wake_error_pct(model_us, transistor_us):
    if not (transistor_us > 0 and math.isfinite(model_us)):
        raise BenchError(f"wake-up times {model_us} and {transistor_us} us cannot be compared")
    return 100.0 * abs(model_us - transistor_us) / transistor_us


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read_figures(text, names, source):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise BenchError(f"{source} printed {', '.join(bad)} as no number")
    return {name: found[name] for name in names}


def run_deck(name, folder, header, netlist):
    deck = folder / f"{name}.sp"
    deck.write_text(f"* GLODUB model fit, {name} bench\n"
                    f".include \"{header}\"\n"
                    f".include \"{netlist}\"\n"
                    f".include \"{ROOT / 'benches' / (name + '.sp')}\"\n"
                    f".end\n")
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice {name} failed (exit {result.returncode}): "
                         f"{errors[0] if errors else 'see ' + log.name}")
    return result.stdout


def run_model(folder, parameters, plusargs):
    (folder / "fit.svh").write_text(override_list(parameters))
    sources = [ROOT / "rtl" / "glodub_clock_gate.sv", ROOT / "rtl" / "glodub_ctrl.sv",
               ROOT / "model" / "glodub.sv", ROOT / "model" / "glodub_run.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", "glodub_run",
                               "-o", "model.vvp"] + [str(s) for s in sources],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", "model.vvp"] + [f"+{key}={value}" for key, value in plusargs.items()],
                         cwd=folder, capture_output=True, text=True)
    if ran.returncode != 0 or "model run complete" not in ran.stdout:
        raise BenchError(f"model run failed: {(ran.stdout + ran.stderr).strip()[-400:]}")
    return measure.read_waveforms(folder / "model.dat",
                                  ("time", "vout", "cmp", "ready", "en", "qsup", "eload"))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def bench(folder, header, netlist, vdd):
    start = read_figures(run_deck("header", folder, header, netlist), HEADER_FIGURES,
                         "the header bench")
    c, cl = corner_capacitors(start["mim_ff_um2"])
    trip = read_figures(run_deck("trip", folder, header, netlist), TRIP_FIGURES, "the trip bench")
    pump_fit = fit_pump_run(folder, run_deck("pump", folder, header, netlist), vdd, c, cl)

    comparator_fit = fit_comparator(trip)
    header_fit = fit_header(start, comparator_fit["t_cmp"])
    parameters = model_parameters(vdd, pump_fit, comparator_fit, header_fit, c, cl)
    (folder / "fit.json").write_text(json.dumps(parameters, indent=2) + "\n")

    model = wake_figures(run_model(folder, parameters, {"iload": 20e-6, "stop_us": 30}), 0.5)

    run_deck("wake", folder, header, netlist)
    transistors = wake_figures(
        measure.read_waveforms(folder / "wake.dat", ("time", "vout", "cmp", "ready", "en")), vdd / 2)

    return {
        **pump_figures(pump_fit, c),
        "c_pf":            c * 1e12,
        "vpump_90_us":     header_fit["t_vpump_90"] * 1e-3,
        "model_vout_mean": model["vout_mean"],
        "vout_mean":       transistors["vout_mean"],
        "model_wake_us":   model["wake_us"],
        "wake_us":         transistors["wake_us"],
        "wake_error_pct":  wake_error_pct(model["wake_us"], transistors["wake_us"]),
    }


def pump_figures(pump_fit, c):
    return {
        "ron_ohm":      pump_fit["ron"],
        "ct_pf":        pump_fit["ct"] * 1e12,
        "ct_pct":       100.0 * pump_fit["ct"] / c,
        "iq_ua":        pump_fit["iq"] * 1e6,
        "iq_eq_off_ua": pump_fit["iq_eq_off"] * 1e6,
        "idle_ua":      pump_fit["i_idle"] * 1e6,
        "ro_kohm":      pump_fit["ro"] * 1e-3,
        "v_open":       pump_fit["v_open"],
        "v_start":      pump_fit["v_start"],
        "step_us":      pump_fit["step_us"],
    }


def environment(names):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set, run this through signoff")
    return [os.environ[name] for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m glodub.model")
    parser.add_argument("command", choices=["bench"])
    args = parser.parse_args(argv)

    try:
        folder, header, netlist, vdd = environment(
            ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"))
        folder = Path(folder)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        figures = bench(folder, header, netlist, measure.parse_vdd(vdd))
    except BenchError as err:
        sys.exit(f"glodub.model {args.command}: {err}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
