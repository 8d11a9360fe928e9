#!/usr/bin/env python3
# usage: python3 doc/make_plots.py OUT LABEL
# OUT is a signoff output folder of signoff/gaurix.toml (build/signoff/gaurix after
# signoff run), LABEL names that run in each picture
import csv
import os
import re
import subprocess
import sys
import venv

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLOTS = os.path.join(ROOT, "build", "plots")


def matplotlib_from_pypi():
    environment = os.path.join(PLOTS, "venv")
    python = os.path.join(environment, "bin", "python")
    if not os.path.exists(python):
        venv.create(environment, with_pip=True)
        subprocess.run([python, "-m", "pip", "install", "--quiet", "matplotlib", "numpy"], check=True)
    return python


# ngspice raw files, binary, real or complex
def read_raw(path):
    with open(path, "rb") as stream:
        data = stream.read()
    marker = data.index(b"Binary:\n")
    header = data[:marker].decode("latin-1").splitlines()
    count = points = None
    complex_values = False
    names = []
    reading = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:"):
            complex_values = "complex" in line
        elif line.startswith("Variables:"):
            reading = True
        elif reading and line.strip():
            names.append(line.split()[1])
    if count is None or points is None or len(names) != count:
        raise ValueError(f"{path}: unreadable raw header")
    import numpy
    width = 2 if complex_values else 1
    values = numpy.frombuffer(data[marker + 8:], dtype="<f8", count=count * points * width)
    values = values.reshape(points, count * width)
    if complex_values:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return {name: values[:, index] for index, name in enumerate(names)}


def figures(out):
    path = os.path.join(out, "spec", "values.csv")
    with open(path) as stream:
        return list(csv.DictReader(stream))


def bands(out, corner):
    path = os.path.join(out, "spec", "model", corner, "command.log")
    found = {}
    with open(path) as stream:
        for line in stream:
            match = re.match(r"note: band (\d+) from 0.2 to 1.0 V in 0.1 V steps: (.*) MHz", line)
            if match:
                found[int(match.group(1))] = [float(value) for value in match.group(2).split()]
    if len(found) != 16:
        raise ValueError(f"{path}: {len(found)} bands, not 16")
    return found


# a deck of a sign-off run folder, rerun in a folder of its own with the kit's compiled models
def run_deck(name, deck, raw):
    folder = os.path.join(PLOTS, name)
    os.makedirs(folder, exist_ok=True)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        for entry in sorted(os.listdir(kit)):
            if entry.endswith(".osdi"):
                stream.write(f"osdi {os.path.join(kit, entry)}\n")
    with open(os.path.join(folder, "run.sp"), "w") as stream:
        stream.write(deck)
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, check=True, capture_output=True)
    return read_raw(os.path.join(folder, raw))


def spectrum(out, corner):
    source = os.path.join(out, "spec", "regnoise", corner, "run.sp")
    with open(source) as stream:
        deck = stream.read()
    deck = deck.replace(".include cells.spice", ".include " + os.path.join(os.path.abspath(os.path.dirname(source)), "cells.spice"))
    swept, replaced = re.subn(r"^noise v\(vreg\) vsup lin 1 1e6 1e6$",
                              "noise v(vreg) vsup dec 10 1e4 1e8\nsetplot noise1\nwrite spectrum.raw onoise_spectrum",
                              deck, flags=re.M)
    if replaced != 1:
        raise ValueError(f"{source}: no .noise line to sweep")
    raw = run_deck(f"noise_{corner}", swept, "spectrum.raw")
    return raw["frequency"].real, abs(raw["onoise_spectrum"])


# rising zero crossings, linearly interpolated
def rising_crossings(time, values):
    found = []
    for index in range(1, len(values)):
        if values[index - 1] < 0 <= values[index]:
            fraction = -values[index - 1] / (values[index] - values[index - 1])
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    if len(found) < 3:
        raise ValueError("too few rising crossings for a frequency")
    return found


def falling_crossings(time, values):
    found = []
    for index in range(1, len(values)):
        if values[index - 1] > 0 >= values[index]:
            fraction = values[index - 1] / (values[index - 1] - values[index])
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    if not found:
        raise ValueError("no falling crossing")
    return found


# the quad bench's deck of a sign-off run, at the code that calibration picks for 267 counts
# and the model's tuning voltage for a 867.84 MHz tank, so I and Q sit at 433.92 MHz
def quadrature_run(out, corner):
    calibration = os.path.join(out, "spec", "cal", corner, "command.log")
    with open(calibration) as stream:
        match = re.search(r"^code_267 = (\d+)$", stream.read(), flags=re.M)
    if not match:
        raise ValueError(f"{calibration}: no code_267")
    code = int(match.group(1))
    values = bands(out, corner)[code]
    target = 867.84
    tune = None
    for step in range(len(values) - 1):
        high, low = values[step], values[step + 1]
        if low <= target <= high:
            tune = 0.2 + 0.1 * (step + (high - target) / (high - low))
    if tune is None:
        raise ValueError(f"code {code} does not reach {target} MHz at {corner}")
    source = os.path.join(out, "spec", "quad", corner, "run.sp")
    with open(source) as stream:
        deck = stream.read()
    deck = deck.replace(".include cells.spice", ".include " + os.path.join(os.path.abspath(os.path.dirname(source)), "cells.spice"))
    deck, replaced = re.subn(r"macro_bench code=8 tune=0.6 ", f"macro_bench code={code} tune={tune:.4f} ", deck)
    if replaced != 1:
        raise ValueError(f"{source}: no macro_bench line at code 8 and 0.6 V")
    run = run_deck(f"quadrature_{corner}", deck, "quad.raw")
    run["code"] = code
    run["tune"] = tune
    return run


# rail and vbg of a transistor run above the code, a logic level and done of a model run
def timeline(pyplot, rail, rail_zero, logic, logic_zero, level, xlabel, xlim, title, caption, name):
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    time = (rail["time"].real - rail_zero) * 1e6
    top.plot(time, rail["v(vreg)"].real, label="vreg")
    top.plot(time, rail["v(vbg)"].real, label="vbg")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="lower right")
    top.grid(alpha=0.3)
    time = (logic["time"].real - logic_zero) * 1e6
    code = sum((logic[f"v(code{bit})"].real > 0.6) * (1 << bit) for bit in range(4))
    bottom.plot(time, code, label="code")
    bottom.plot(time, 15 * logic[f"v({level[0]})"].real, label=level[1], linewidth=0.8)
    bottom.plot(time, 15 * logic["v(done_level)"].real, label="done", linewidth=1.2)
    bottom.set_xlabel(xlabel)
    bottom.set_ylabel("code")
    bottom.set_xlim(*xlim)
    bottom.legend(fontsize=7, loc="center right")
    bottom.grid(alpha=0.3)
    top.set_title(title, fontsize=9)
    figure.text(0.01, 0.01, caption, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(os.path.join(ROOT, "doc", name), dpi=80)


def main():
    out, label = sys.argv[1], sys.argv[2]
    if os.environ.get("GAURIX_PLOTS_INNER") != "1":
        python = matplotlib_from_pypi()
        environment = dict(os.environ, GAURIX_PLOTS_INNER="1")
        sys.exit(subprocess.run([python, os.path.abspath(__file__), out, label], env=environment).returncode)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    tunes = [0.2 + 0.1 * step for step in range(9)]
    caption = f"{label}"

    # bands
    figure, axes = pyplot.subplots(1, 3, figsize=(10, 4), sharey=True)
    for axis, corner in zip(axes, ["typ", "slow_hot", "fast_cold"]):
        for code, values in sorted(bands(out, corner).items()):
            axis.plot(tunes, values, color=pyplot.cm.viridis(code / 15.0), linewidth=1)
        axis.axhspan(850, 960, color="0.9", zorder=0)
        axis.set_title(corner)
        axis.set_xlabel("vtune (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (MHz), codes 0 (top) to 15")
    figure.suptitle("Band table of the model, 850 to 960 MHz shaded", fontsize=10)
    figure.text(0.01, 0.01, caption, fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(os.path.join(ROOT, "doc", "plot_bands.png"), dpi=80)

    # pushing
    rows = [row for row in figures(out) if row["row"] == "pushing"]
    corners = [row["where"] for row in rows]
    values = [float(row["value"]) for row in rows]
    if not rows:
        raise ValueError("values.csv holds no pushing row")
    figure, axis = pyplot.subplots(figsize=(5, 3.2))
    axis.bar(corners, values, color="tab:blue")
    axis.axhline(400, color="tab:red", linewidth=1)
    axis.set_ylabel("pushing (kHz/V), 3.0 to 3.6 V")
    axis.set_title("Pushing, whole macro with the extracted core (limit 400)", fontsize=9)
    figure.text(0.01, 0.01, caption, fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(os.path.join(ROOT, "doc", "plot_pushing.png"), dpi=80)

    # rail noise
    figure, axis = pyplot.subplots(figsize=(5, 3.2))
    for corner in ["typ", "slow_hot", "fast_cold"]:
        frequency, density = spectrum(out, corner)
        axis.loglog(frequency, density * 1e9, label=corner)
    axis.axhline(50, color="tab:red", linewidth=1)
    axis.axvline(1e6, color="0.6", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rail noise (nV/rtHz)")
    axis.set_title("Rail noise at full load, .noise of the schematic", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    figure.text(0.01, 0.01, caption, fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(os.path.join(ROOT, "doc", "plot_rail_noise.png"), dpi=80)

    # start-up and calibration at typical
    vdd = 3.3
    t_3v = 1e-6 * 3.0 / vdd
    rail = read_raw(os.path.join(out, "spec", "cal", "typ", "cal_rail", "cal_rail.raw"))
    logic = read_raw(os.path.join(out, "spec", "cal", "typ", "cal_282", "cal_logic.raw"))
    timeline(pyplot, rail, t_3v, logic, t_3v, ("gate_level", "window (div_clk domain)"),
             "time from the supply reaching 3.0 V (us)", (-1, 9),
             "Start-up (transistors, coarse step) and calibration to 282 counts (model with logic), typ",
             caption, "plot_timeline.png")

    # warm wake at typical, from pd falling
    rail = read_raw(os.path.join(out, "spec", "cal", "typ", "wake_rail_full", "wake_rail.raw"))
    logic = read_raw(os.path.join(out, "spec", "cal", "typ", "wake_warm", "cal_logic.raw"))
    rail_wake = falling_crossings(rail["time"].real, rail["v(pd)"].real - 0.6)[-1]
    logic_wake = falling_crossings(logic["time"].real, logic["v(pd_pin)"].real - 0.6)[-1]
    timeline(pyplot, rail, rail_wake, logic, logic_wake, ("fast_level", "fast_start"),
             "time from pd falling (us)", (-1, 6),
             "Warm wake at typ: rail at full load (transistors) and the logic (model with logic)",
             caption, "plot_wake.png")

    # quadrature outputs at 433.92 MHz, typical
    run = quadrature_run(out, "typ")
    time = run["time"].real
    in_phase = (run["v(i_p)"] - run["v(i_n)"]).real
    quadrature = (run["v(q_p)"] - run["v(q_n)"]).real
    settled = time >= 120e-9
    rising = rising_crossings(time[settled], in_phase[settled])
    frequency = (len(rising) - 1) / (rising[-1] - rising[0])
    shown = time >= time[-1] - 10e-9
    figure, axis = pyplot.subplots(figsize=(7, 3.2))
    axis.plot(time[shown] * 1e9, in_phase[shown], label="lo_i_p - lo_i_n")
    axis.plot(time[shown] * 1e9, quadrature[shown], label="lo_q_p - lo_q_n")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title(f"I and Q at the mixer loads, typ, code {run['code']} at {run['tune']:.3f} V "
                   f"(I at {frequency / 1e6:.2f} MHz over 120 to 200 ns)", fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(alpha=0.3)
    figure.text(0.01, 0.01, caption + ", whole macro, quad_en high", fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(os.path.join(ROOT, "doc", "plot_quadrature.png"), dpi=80)


if __name__ == "__main__":
    main()
