"""Datasheet plots: python3 doc/plots.py RUNS, where RUNS is the out folder of a sign-off run of
signoff/saicap.toml (build/signoff/saicap after .ci/run). Writes the PNG files in doc/plots."""

import csv
import os
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"


def read_table(path):
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    names = rows[0]
    return {name: [float(row[i]) for row in rows[1:]] for i, name in enumerate(names)}


def efficiency_and_ripple(runs):
    sweep = next(runs.glob("spec/model/tt*/sweep.csv"))
    with open(sweep) as handle:
        rows = [row for row in csv.DictReader(handle) if row["settled"] == "1"]
    load = [float(row["load_ua"]) / 1000 for row in rows]
    figure, left = plt.subplots(figsize=(5, 3.2), dpi=100)
    left.semilogx(load, [float(row["efficiency_pct"]) for row in rows], color="tab:blue")
    left.set_xlabel("load (mA)")
    left.set_ylabel("efficiency (%)", color="tab:blue")
    right = left.twinx()
    right.semilogx(load, [float(row["ripple_mv"]) for row in rows], color="tab:red")
    right.set_ylabel("ripple (mV)", color="tab:red")
    left.set_title("model at tt, 0.75 V range")
    left.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "efficiency_ripple.png")


def closed_loop(runs):
    table = read_table(next(runs.glob("spec/closed_loop/tt_iload_0.001_target_0.75/closed_loop.txt")))
    time = [t * 1e6 for t in table["time"]]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 3.6), dpi=100)
    top.plot(time, [v * 1000 for v in table["v(vout)"]], linewidth=0.6)
    for level in (715, 750, 785):
        top.axhline(level, color="grey", linewidth=0.5, linestyle="--")
    top.set_ylabel("VOUT (mV)")
    top.set_title("closed_loop at tt, 1 mA, 0.75 V")
    bottom.plot(time, table["v(xdut.vctrl)"], linewidth=0.8)
    bottom.set_ylabel("VCTRL (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(PLOTS / "closed_loop_tt.png")


def vco_curve(runs):
    folder = next(runs.glob("spec/model/tt*/"))
    measured = {0: [], 1: []}
    with open(folder / "command.log") as handle:
        for line in handle:
            words = line.split()
            if line.startswith("  vco range") and words[3] == "code":
                measured[int(words[2])].append((int(words[4].rstrip(":")), float(words[5])))
    with open(folder / "parameters.txt") as handle:
        parameters = {name: float(value) for name, value in (line.split() for line in handle)}
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for range_level, prefix, top, colour in ((1, "", "top", "tab:blue"), (0, "low_", "low_top", "tab:green")):
        steps = [parameters[f"{prefix}bit_step{bit}"] for bit in range(5)]
        codes = list(range(32))
        fitted = []
        for code in codes:
            ratio = 1.0
            for bit, step in enumerate(steps):
                if not (code >> bit) & 1:
                    ratio *= step
            fitted.append(parameters[top] / ratio)
        label = "0.75 V range" if range_level else "0.60 V range"
        axis.semilogy(codes, fitted, color=colour, linewidth=0.8, label=f"{label}, model")
        axis.fill_between(codes, [f * parameters["rail_low"] for f in fitted],
                          [f * parameters["rail_high"] for f in fitted], color=colour, alpha=0.15)
        axis.semilogy(*zip(*measured[range_level]), "o", color=colour, markersize=3, label=f"{label}, measured")
    axis.set_xlabel("code")
    axis.set_ylabel("frequency at fine minimum (Hz)")
    axis.set_title("VCO at tt, band held between the rail detectors")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / "vco_curve.png")


def startup(runs):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in ("tt", "slow", "fast"):
        table = read_table(runs / "spec" / "startup" / f"{corner}_target_0.6" / "startup.txt")
        axis.plot([t * 1e6 for t in table["time"]], [v * 1000 for v in table["v(vout)"]], linewidth=0.8, label=corner)
    for level in (565, 600, 635):
        axis.axhline(level, color="grey", linewidth=0.5, linestyle="--")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (mV)")
    axis.set_title("startup, 0.60 V range, 1 mA")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / "startup_0v60.png")


def core_layout():
    import klayout.lay as lay

    for cell in ("window_comparator", "strongarm", "ladder"):
        view = lay.LayoutView()
        view.load_layout(str(ROOT / "build" / "layout" / f"{cell}.gds"))
        view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
        view.max_hier()
        view.zoom_fit()
        view.save_image(str(PLOTS / f"layout_{cell}.png"), 600, 600)


if __name__ == "__main__":
    PLOTS.mkdir(exist_ok=True)
    core_layout()
    if len(sys.argv) > 1:
        runs = pathlib.Path(sys.argv[1])
        efficiency_and_ripple(runs)
        closed_loop(runs)
        vco_curve(runs)
        startup(runs)
