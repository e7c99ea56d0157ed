"""Datasheet plots from bench runs collected by `make plots` in build/plots."""

import csv
import glob
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

I_LO_NA = 100.0 / 3
I_HI_NA = 300.0


def fail(message):
    sys.exit(f"plots: {message}")


def read_columns(path, count):
    """Columns of a wrdata file with one shared time column."""
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != count:
                fail(f"{path}: expected {count} columns, got {len(fields)}")
            rows.append([float(value) for value in fields])
    if len(rows) < 100:
        fail(f"{path}: only {len(rows)} rows")
    return list(zip(*rows))


def figure_of(path, name):
    with open(path) as handle:
        found = re.findall(rf"^{name} = (\S+)$", handle.read(), re.MULTILINE)
    if len(found) != 1:
        fail(f"{path}: {name} printed {len(found)} times")
    return float(found[0])


def plot_wake(folder, out):
    columns = read_columns(os.path.join(folder, "wake_tt.txt"), 8)
    time_us = [t * 1e6 for t in columns[0]]
    wake, ready, vpw, rep1, rep3, ref3, ref1 = columns[1:]

    # first wake only, from 0.5 us before it to just after ready
    start = next(t for t, v in zip(time_us, wake) if v > 0.9) - 0.5
    stop = next(t for t, v in zip(time_us, ready) if t > start + 1 and v > 0.9) + 0.05
    keep = [i for i, t in enumerate(time_us) if start <= t <= stop]

    def part(values):
        return [values[i] for i in keep]

    figure, (logic, ramps, well) = plt.subplots(3, 1, sharex=True, figsize=(7, 6))
    logic.plot(part(time_us), part(wake), label="wake")
    logic.plot(part(time_us), part(ready), label="ready")
    logic.set_ylabel("V")
    logic.legend(loc="center right")
    for values, label in ((rep1, "rep on C"), (ref3, "ref on 3C"), (rep3, "rep on 3C"), (ref1, "ref on C")):
        ramps.plot(part(time_us), part(values), label=label)
    ramps.set_ylabel("integrator (V)")
    ramps.legend(loc="upper left", fontsize="small")
    well.plot(part(time_us), [v * 1e3 for v in part(vpw)], color="black")
    well.set_ylabel("p-well (mV)")
    well.set_xlabel("time (us)")
    figure.suptitle("First wake at tt, 27 C, 1.8 V (top, extracted monitor)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_trips(folder, out):
    figure, (low, high) = plt.subplots(1, 2, figsize=(8, 3.6))
    colours = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
    for corner, colour in colours.items():
        series = {}
        for path in glob.glob(os.path.join(folder, f"thr_{corner}_*.log")):
            point = re.search(r"temp_(-?[0-9.]+)_vdd_([0-9]+\.[0-9]+)", path)
            if point is None:
                fail(f"{path}: no temperature and supply in the name")
            series.setdefault(float(point.group(2)), []).append(
                (float(point.group(1)), figure_of(path, "i_lo_na"), figure_of(path, "i_hi_na")))
        if len(series) == 0 or any(len(points) < 3 for points in series.values()):
            fail(f"thr at {corner}: too few runs")
        for vdd, points in sorted(series.items()):
            points.sort()
            style = "-" if vdd < 1.8 else "--"
            label = f"{corner}, {vdd:.2f} V"
            temps = [p[0] for p in points]
            low.plot(temps, [p[1] for p in points], style, marker="o", color=colour, label=label)
            high.plot(temps, [p[2] for p in points], style, marker="o", color=colour, label=label)
    for axis, design, name in ((low, I_LO_NA, "I_LO"), (high, I_HI_NA, "I_HI")):
        axis.axhline(design, color="gray", linewidth=0.8)
        axis.axhspan(0.7 * design, 1.3 * design, color="gray", alpha=0.12)
        axis.set_ylim(0.6 * design, 1.4 * design)
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel(f"{name} trip (nA)")
    high.legend(fontsize="x-small", loc="lower right")
    figure.suptitle("Trip currents on the extracted monitor (thr); the band is 30 %")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_sweep(path, out):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    for key in ("i_true_a", "model_bin", "true_bin", "population"):
        if not rows or key not in rows[0]:
            fail(f"{path}: no column {key}")
    # the process spread alone; the dies placed near the thresholds have their own table
    rows = [row for row in rows if row["population"] == "spread"]
    if len(rows) < 1000:
        fail(f"{path}: only {len(rows)} dies")
    currents = [float(row["i_true_a"]) * 1e9 for row in rows]
    low, high = math.log10(min(currents)), math.log10(max(currents))
    edges = [10 ** (low + (high - low) * k / 40) for k in range(41)]
    names = {"01": "slow (FBB)", "00": "nominal (ZBB)", "10": "leaky (RBB)", "11": "invalid (ZBB)"}
    counts = {code: [0] * 40 for code in names}
    for row, current in zip(rows, currents):
        k = min(39, int((math.log10(current) - low) / (high - low) * 40))
        code = row["model_bin"]
        if code not in counts:
            fail(f"{path}: unknown bin {code}")
        counts[code][k] += 1

    figure, axis = plt.subplots(figsize=(7, 3.5))
    centres = [math.sqrt(edges[k] * edges[k + 1]) for k in range(40)]
    widths = [edges[k + 1] - edges[k] for k in range(40)]
    bottom = [0] * 40
    for code, label in names.items():
        axis.bar(centres, counts[code], width=widths, bottom=bottom, label=label, align="center")
        bottom = [b + v for b, v in zip(bottom, counts[code])]
    for design in (I_LO_NA, I_HI_NA):
        axis.axvline(design, color="black", linewidth=0.8)
    misbinned = sum(1 for row in rows if row["model_bin"] != row["true_bin"])
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlabel("true replica current of the die (nA)")
    axis.set_ylabel("dies")
    axis.legend(fontsize="small", loc="upper right")
    axis.set_title(f"{len(rows)} Monte Carlo dies by model bin, {misbinned} binned away (make sweep)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_startup(folder, out):
    figure, (supply, gates, well) = plt.subplots(3, 1, sharex=True, figsize=(7, 6))
    for corner, style, label in (("tt", "-", "tt, 27 C, 1.8 V"), ("ss", "--", "ss, -40 C, 1.62 V")):
        columns = read_columns(os.path.join(folder, corner, "startup.txt"), 8)
        time_us = [t * 1e6 for t in columns[0]]
        vdd, iref, rep, iota, vpw, wake, ready = columns[1:]
        supply.plot(time_us, vdd, "tab:blue", linestyle=style, label=f"vdd, {label}")
        supply.plot(time_us, ready, "tab:green", linestyle=style, label=f"ready, {label}")
        if corner == "tt":
            supply.plot(time_us, wake, "tab:red", label="wake")
        gates.plot(time_us, iref, "tab:blue", linestyle=style, label=f"iref, {label}")
        gates.plot(time_us, rep, "tab:orange", linestyle=style, label=f"rep, {label}")
        gates.plot(time_us, iota, "tab:green", linestyle=style, label=f"OTA bias, {label}")
        well.plot(time_us, [v * 1e3 for v in vpw], "black", linestyle=style, label=label)
    supply.set_ylabel("V")
    supply.legend(loc="center right", fontsize="x-small")
    gates.set_ylabel("mirror gates (V)")
    gates.legend(loc="upper right", fontsize="x-small")
    well.set_ylabel("p-well (mV)")
    well.set_xlabel("time from the start of the supply ramp (us)")
    well.legend(loc="upper right", fontsize="x-small")
    figure.suptitle("Start-up and first wake 40 us after a 0.5 us supply ramp (startup)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "startup":
        plot_startup(sys.argv[2], os.path.join(sys.argv[3], "startup.png"))
        return
    if len(sys.argv) != 4:
        fail("usage: plots.py RUNS_FOLDER SWEEP_CSV OUT_FOLDER, or plots.py startup RUNS_FOLDER OUT_FOLDER")
    folder, sweep, out = sys.argv[1:]
    plot_wake(folder, os.path.join(out, "wake_tt.png"))
    plot_trips(folder, os.path.join(out, "trips_temperature.png"))
    plot_sweep(sweep, os.path.join(out, "sweep_bins.png"))


if __name__ == "__main__":
    main()
