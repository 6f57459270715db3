# ============================================================================
# records.py  Long model records, curves and their table
# ============================================================================

import argparse
import json
import sys
import tempfile
from pathlib import Path

from glodub import measure, model
from glodub.measure import BenchError

CORNERS = ("tt", "slow_cold", "fast_hot")
LOADS   = [5e-6 * step for step in range(11)]

# Duty cycle: EN high for 25 us of every 40 us, 20 wake-ups
PERIOD_US = 40.0
HIGH_US   = 25.0
WAKEUPS   = 20


# ----------------------------------------------------------------------------
# Figures of a model record
# ----------------------------------------------------------------------------

def efficiency_pct(data, vdd, logic=0.5):
    # Over whole regulation cycles after READY, as load20 takes it
    time = data["time"]
    _, t_ready = model.wake_edges(data, logic)
    rises, _ = measure.regulation_window(time, data["vout"], data["cmp"], logic, t_ready)
    energy = measure.change(time, data["eload"], rises[0], rises[-1])
    charge = measure.change(time, data["qsup"], rises[0], rises[-1])
    if not charge > 0:
        raise BenchError("the supply gives no charge in the window")
    return {
        "efficiency_pct": 100.0 * energy / (vdd * charge),
        "supply_ua":      charge * 1e-9 / (rises[-1] - rises[0]) * 1e6,
        "vout_mean":      measure.mean(time, data["vout"], rises[0], rises[-1]),
    }


def duty_cycle_figures(data, logic=0.5):
    # Each wake-up is timed from its EN rise to READY. The supply charge is
    # taken over whole EN periods.
    time = data["time"]
    en_rises = measure.crossings(time, data["en"], logic, +1)
    ready_rises = measure.crossings(time, data["ready"], logic, +1)
    if len(en_rises) < 2:
        raise BenchError(f"{len(en_rises)} EN rises, at least two are needed")
    wakes = []
    for start, end in zip(en_rises, en_rises[1:] + [time[-1]]):
        ready = next((t for t in ready_rises if start < t < end), None)
        if ready is None:
            raise BenchError(f"no READY after the EN rise at {start * 1e6:.2f} us")
        wakes.append((ready - start) * 1e6)
    charge = measure.change(time, data["qsup"], en_rises[0], en_rises[-1])
    return {
        "wakeups":         len(wakes),
        "first_wake_us":   wakes[0],
        "worst_wake_us":   max(wakes),
        "mean_supply_ua":  charge * 1e-9 / (en_rises[-1] - en_rises[0]) * 1e6,
        "charge_nc":       charge / (len(en_rises) - 1),
    }


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read_fit(folder):
    path = Path(folder) / "fit.json"
    try:
        parameters = json.loads(path.read_text())
    except (OSError, ValueError) as err:
        raise BenchError(f"cannot read {path}: {err}")
    if not isinstance(parameters, dict) or "VDD" not in parameters:
        raise BenchError(f"{path} holds no model parameters")
    return parameters


def efficiency_sweep(parameters):
    rows = []
    for load in LOADS:
        with tempfile.TemporaryDirectory() as work:
            data = model.run_model(Path(work), parameters, {"iload": load, "stop_us": 250,
                                                            "sample_ns": 10})
            rows.append({"load_ua": load * 1e6, **efficiency_pct(data, parameters["VDD"])})
    return rows


def duty_cycle(parameters, folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    data = model.run_model(Path(folder), parameters,
                           {"iload": 20e-6, "stop_us": PERIOD_US * WAKEUPS,
                            "period_us": PERIOD_US, "high_us": HIGH_US, "sample_ns": 10})
    return data, duty_cycle_figures(data)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot(curves, figures, out, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def save(figure, name):
        figure.tight_layout()
        figure.savefig(out / name, dpi=80)
        plt.close(figure)

    # Wake-up, transistors against the model
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner, curve in curves.items():
        wake = curve["wake"]
        axes.plot([(t - wake["t_en"]) * 1e6 for t in wake["time"]], wake["vout"],
                  label=f"{corner}, extracted stage 2")
        fit = curve["model"]
        axes.plot([(t - fit["t_en"]) * 1e6 for t in fit["time"]], fit["vout"], "--",
                  label=f"{corner}, model")
    axes.set_xlim(0, 12)
    axes.set_xlabel("time from EN (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title(f"Wake-up at 20 uA, extracted macro and model, model bench of {source}",
                   fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    save(figure, "glodub_wakeup.png")

    # Ripple in regulation, transistors
    figure, axes = plt.subplots(figsize=(6, 3.0))
    for corner, curve in curves.items():
        wake = curve["wake"]
        start = wake["t_ready"]
        points = [(t, v) for t, v in zip(wake["time"], wake["vout"]) if start <= t <= start + 3e-6]
        axes.plot([(t - start) * 1e6 for t, _ in points], [v for _, v in points], label=corner)
    axes.set_xlabel("time from READY (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title(f"Ripple at 20 uA, extracted stage 2, model bench of {source}", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, "glodub_ripple.png")

    # Efficiency against load, model
    figure, axes = plt.subplots(figsize=(6, 3.0))
    for corner, rows in figures.items():
        axes.plot([row["load_ua"] for row in rows], [row["efficiency_pct"] for row in rows],
                  "o-", markersize=3, label=corner)
    axes.axhline(50, color="grey", linewidth=0.8)
    axes.set_xlabel("load (uA)")
    axes.set_ylabel("efficiency (%)")
    axes.set_title(f"Efficiency against load, model fitted by the model bench of {source}",
                   fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, "glodub_efficiency.png")


def wake_curve(data, logic):
    t_en, t_ready = model.wake_edges(data, logic)
    return {"time": data["time"], "vout": data["vout"], "t_en": t_en, "t_ready": t_ready}


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def table(sources, fits, sweeps, duties):
    lines = [
        ".. Generated by python3 -m glodub.records (make model-records). Do not edit.",
        "",
        "Model records",
        "=============",
        "",
        f"Model runs fitted from the model bench of {sources}, one run folder a",
        "corner, with stage 2 extracted.",
        "",
        "Fitted parameters",
        "~~~~~~~~~~~~~~~~~",
        "",
        "The parameters of each corner are listed below.",
        "",
        ".. csv-table::",
        "   :header: Corner, Ron (ohm), Ct (pF), Iq (uA), Iq EQ off (uA), Idle (uA), "
        "Up trip (V), Down trip (V), Delay (ns), VPUMP 10% (us), VPUMP 90% (us)",
        "",
    ]
    for corner, fit in fits.items():
        lines.append(f"   {corner}, {fit['RON']:.0f}, {fit['CT'] * 1e12:.3f}, {fit['IQ'] * 1e6:.1f}, "
                     f"{fit['IQ_EQ_OFF'] * 1e6:.1f}, {fit['I_IDLE'] * 1e6:.2f}, {fit['V_UP']:.4f}, "
                     f"{fit['V_DOWN']:.4f}, {fit['T_CMP']:.1f}, {fit['T_VPUMP_10'] * 1e-3:.2f}, "
                     f"{fit['T_VPUMP_90'] * 1e-3:.2f}")
    lines += ["", "Efficiency against load", "~~~~~~~~~~~~~~~~~~~~~~~", "",
              "Efficiency and supply current over whole regulation cycles are listed below.",
              "", ".. csv-table::",
              "   :header: Load (uA), " + ", ".join(f"{c} (%), {c} supply (uA)" for c in sweeps), ""]
    for index, load in enumerate(LOADS):
        cells = [f"{load * 1e6:.0f}"]
        for rows in sweeps.values():
            cells += [f"{rows[index]['efficiency_pct']:.1f}", f"{rows[index]['supply_ua']:.2f}"]
        lines.append("   " + ", ".join(cells))
    lines += ["", "Duty-cycled record", "~~~~~~~~~~~~~~~~~~", "",
              f"EN is high for {HIGH_US:g} us of every {PERIOD_US:g} us over {WAKEUPS} wake-ups "
              "at 20 uA. The figures are listed below.", "", ".. csv-table::",
              "   :header: Corner, Wake-ups, First wake-up (us), Worst wake-up (us), "
              "Mean supply (uA), Charge a period (nC)", ""]
    for corner, duty in duties.items():
        lines.append(f"   {corner}, {duty['wakeups']}, {duty['first_wake_us']:.2f}, "
                     f"{duty['worst_wake_us']:.2f}, {duty['mean_supply_ua']:.2f}, "
                     f"{duty['charge_nc']:.3f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m glodub.records")
    parser.add_argument("runs", help="signoff's model run folders, one folder a corner")
    parser.add_argument("--source", required=True, help="name of the run, for the table")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args(argv)

    runs = Path(args.runs)
    doc = Path(args.doc)
    try:
        fits, sweeps, duties, curves = {}, {}, {}, {}
        for corner in CORNERS:
            folder = runs / corner
            fits[corner] = read_fit(folder)
            vdd = fits[corner]["VDD"]
            sweeps[corner] = efficiency_sweep(fits[corner])
            _, duties[corner] = duty_cycle(fits[corner], folder / "records")
            wake = measure.read_waveforms(folder / "wake.dat", ("time", "vout", "cmp", "ready", "en"))
            fitted = measure.read_waveforms(folder / "model.dat", ("time", "vout", "cmp", "ready", "en"))
            curves[corner] = {"wake": wake_curve(wake, vdd / 2), "model": wake_curve(fitted, 0.5)}
        (doc / "model_records.rst").write_text(table(args.source, fits, sweeps, duties))
        plot(curves, sweeps, doc, args.source)
    except BenchError as err:
        sys.exit(f"glodub.records: {err}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
