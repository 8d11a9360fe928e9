#!/usr/bin/env python3
# usage: python3 doc/datasheet_tables.py OUT CORE_OUT DIVIDER_OUT LABEL > doc/datasheet_tables.rst
# OUT, CORE_OUT and DIVIDER_OUT are the signoff output folders of signoff/gaurix.toml,
# signoff/vco_core.toml and signoff/div2.toml after signoff run, LABEL names that run
import csv
import os
import re
import statistics
import sys

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]

# row: figure, conditions, source
ROWS = [
    ("core_typical", "Frequency at code 8", "0.6 V tuning, 3.3 V, 27 C", "whole macro, extracted core and divider"),
    ("band_high", "Highest frequency, code 0", "0.2 V tuning", "whole macro, extracted core and divider"),
    ("band_low", "Lowest frequency, code 15", "1.0 V tuning", "whole macro, extracted core and divider"),
    ("overlap", "Overlap of adjacent bands", "0.2 to 1.0 V tuning", "model"),
    ("model_agreement", "Model against transistors", "code 8, 0.6 V tuning", "model and whole macro"),
    ("pushing", "Frequency pushing", "vdd 3.0 to 3.6 V, code 8, 0.6 V", "whole macro, extracted core and divider"),
    ("supply_current", "Supply current from vdd", "oscillating, 3.3 V, 27 C", "whole macro, extracted core and divider"),
    ("cal_time", "Calibration done", "from vdd reaching 3.0 V, targets 282 and 267", "model with logic, transistor start-up"),
    ("cal_reach", "Reach of the chosen band", "915 and 868.3 MHz within 0.2 to 1.0 V", "model with logic"),
    ("count", "Window count error", "one window at code 8", "whole macro, extracted core and divider, logic"),
    ("lv_swing", "sg13_lv terminal-pair voltage", "codes 0 and 15, both tuning ends", "whole macro, extracted core and divider"),
    ("core_swing", "sg13_lv terminal-pair voltage, 1.25 V rail", "codes 0 and 15, both tuning ends", "extracted core alone"),
    ("code_step", "Count error after a code step", "code 7 to 8, first window", "extracted core alone"),
    ("bank_dnl", "Largest departure of a band step from the mean step", "codes 0 to 15, 0.6 V tuning, .ac at 900 MHz", "extracted core alone"),
    ("rail", "Rail, untrimmed", "full load", "schematic"),
    ("rail_mismatch", "Rail under mismatch", "30 samples a corner", "schematic"),
    ("regulator_noise", "Rail noise density", "1 MHz, full load", "schematic, .noise"),
    ("rail_line", "Rail line sensitivity", "vdd 3.0 to 3.6 V, full load", "schematic"),
    ("bandgap_stability", "Bandgap loop phase margin", "", "schematic, .ac"),
    ("regulator_stability", "Regulator loop phase margin", "1 mA and 8 mA", "schematic, .ac"),
    ("startup", "Rail after power-up", "1 us and 1 ms ramps from 0 V", "schematic"),
    ("startup_peak", "Rail peak during power-up", "1 us and 1 ms ramps from 0 V", "schematic"),
    ("divider", "Divider ratio error", "code 8, 0.6 V", "whole macro, extracted core and divider"),
    ("phase_noise", "Phase noise (Leeson estimate built from .noise)", "1 MHz offset, code 8", "whole macro, extracted core and divider, .noise"),
    ("drift", "Drift over -40 to 125 C", "code 8, 0.6 V", "whole macro, extracted core and divider"),
    ("quad_image", "Image rejection, quadrature mode", "code 8, 0.6 V, at the mixer loads", "whole macro, extracted core and divider"),
    ("quad_frequency", "I and Q against half the tank frequency", "code 8, 0.6 V", "whole macro, extracted core and divider"),
    ("quad_amplitude", "I and Q single-ended amplitude", "code 8, 0.6 V, at the mixer loads", "whole macro, extracted core and divider"),
    ("quad_current", "Supply current, quadrature mode", "oscillating, 3.3 V, 27 C", "whole macro, extracted core and divider"),
    ("quad_toggle", "div_clk period error at a mode change", "quad_en raised and lowered", "whole macro, extracted core and divider"),
    ("quad_toggle_rail_low", "Lowest rail through both quad_en edges", "whole tail ramps", "schematic reference, regulator and iq_buffers"),
    ("quad_toggle_rail_high", "Highest rail through both quad_en edges", "whole tail ramps", "schematic reference, regulator and iq_buffers"),
    ("quad_image_systematic", "Image rejection without mismatch", "code 8, 0.6 V, at the mixer loads", "whole macro, extracted core and divider"),
    ("div_quadrature", "Image rejection, divider alone", "868 MHz in, 10 samples a corner", "extracted divider, schematic LO buffer and loads"),
    ("div_top", "Division at 1.05 GHz", "smallest tank amplitude", "extracted divider, schematic LO buffer and loads"),
    ("rail_quadrature", "Rail, untrimmed, about 10 mA", "above the quadrature load", "schematic"),
    ("rail_quadrature_mismatch", "Rail under mismatch, about 10 mA", "30 samples a corner", "schematic"),
    ("regulator_noise_quadrature", "Rail noise density, 10 mA", "1 MHz", "schematic, .noise"),
    ("regulator_stability_quadrature", "Regulator loop phase margin, 10 mA", "", "schematic, .ac"),
    ("logic_bench", "Logic bench failures", "Verilator, behavioural VCO", "logic"),
    ("logic_reset", "Outputs unknown after reset", "Icarus", "logic"),
    ("logic_setup", "Setup slack, 520 MHz count clock", "slow and fast, 5% derate", "logic, routed"),
    ("logic_hold", "Hold slack", "slow and fast, 5% derate", "logic, routed"),
    ("logic_routing", "Routing violations", "", "logic, routed"),
    ("sleep_current", "Sleep current, vdd and vdd_dig", "pd high, logic apart", "whole macro, extracted core and divider"),
    ("sleep_current_fast_hot", "Sleep current at ff, 3.6 V, 125 C", "pd high, logic apart", "whole macro, extracted core and divider"),
    ("sleep_lv", "sg13_lv terminal-pair voltage across pd edges", "before pd rises to after it falls", "whole macro, extracted core and divider"),
    ("logic_leakage", "Logic leakage in sleep", "pd high, code kept", "routed logic, kit cell netlists"),
    ("logic_leakage_fast_hot", "Logic leakage at ff, 3.6 V, 125 C", "pd high, code kept", "routed logic, kit cell netlists"),
    ("wake_cold", "Cold wake, done after pd falls", "rst_n released with pd", "model with logic, transistor start-up"),
    ("wake_warm", "Warm wake, done after pd falls", "code kept", "model with logic, transistor start-up"),
    ("wake_rail", "Rail against its awake level from the warm wake's ready time", "full and light load", "schematic"),
    ("wake_vbg", "vbg against its awake level from the warm wake's ready time", "full and light load", "schematic"),
    ("wake_peak", "Rail peak after pd falls", "full and light load", "schematic"),
]


def values(*folders):
    found = {}
    for folder in folders:
        with open(os.path.join(folder, "spec", "values.csv")) as stream:
            for row in csv.DictReader(stream):
                found.setdefault(row["row"], []).append(row)
    return found


def number(text):
    value = float(text)
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def command_figures(folder, bench, corner):
    path = os.path.join(folder, "spec", bench, corner, "command.log")
    figures, notes = {}, []
    with open(path) as stream:
        for line in stream:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                figures[match.group(1)] = match.group(2)
            elif line.startswith("note: "):
                notes.append(line[6:].strip())
    return figures, notes


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append("   * - " + row[0])
        for cell in row[1:]:
            lines.append("     - " + cell)
    return "\n".join(lines) + "\n"


TUNES = [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]


def band_curves(out, corner):
    curves = {}
    figures, notes = command_figures(out, "model", corner)
    for note in notes:
        match = re.match(r"band +(\d+) from 0.2 to 1.0 V in 0.1 V steps: ([\d. ]+) MHz", note)
        if match:
            points = [float(word) for word in match.group(2).split()]
            if len(points) != len(TUNES):
                raise ValueError(f"band {match.group(1)} at {corner} has {len(points)} points")
            curves[int(match.group(1))] = points
    return curves


def tune_at(points, frequency):
    # points fall with tuning; None where the band does not reach the frequency
    for index in range(len(TUNES) - 1):
        high, low = points[index], points[index + 1]
        if low <= frequency <= high:
            return TUNES[index] + (high - frequency) / (high - low) * (TUNES[index + 1] - TUNES[index])
    return None


def tuning_tables(out, found, label):
    print("Tuning gain\n-----------\n")
    print(f"Tuning gain in MHz/V over each 0.1 V step of vtune, at code 8 and in parentheses the least and largest over the 16 codes, from the model's band table at each corner (model bench of the {label}).\n")
    curves = {corner: band_curves(out, corner) for corner in CORNERS}
    rows = []
    for index in range(len(TUNES) - 1):
        row = [f"{TUNES[index]:.1f} to {TUNES[index + 1]:.1f} V"]
        for corner in CORNERS:
            gains = {code: (points[index] - points[index + 1]) / (TUNES[index + 1] - TUNES[index])
                     for code, points in curves[corner].items()}
            if 8 in gains:
                row.append(f"{gains[8]:.1f} ({min(gains.values()):.1f} to {max(gains.values()):.1f})")
            else:
                row.append("")
        rows.append(row)
    print(table(["vtune"] + CORNERS, rows))

    print(f"After calibration the band's frequency at 0.6 V lies within half a bank step of the target, and the drift over -40 to 125 C can add to that in either direction. The table gives the largest half step between adjacent codes at 0.6 V, the drift at that corner (drift bench), and the vtune range over which the PLL must then pull the band, the widest over the 16 codes (model and drift benches of the {label}).\n")
    drift = {entry["where"].split()[0]: float(entry["value"]) for entry in found.get("drift", [])}
    rows = []
    for corner in CORNERS:
        bands = curves[corner]
        middle = TUNES.index(0.6)
        steps = [abs(bands[code][middle] - bands[code + 1][middle]) / 2 for code in sorted(bands) if code + 1 in bands]
        if not steps or corner not in drift:
            rows.append([corner, "", "", "", "not measured"])
            continue
        offset = max(steps) + drift[corner]
        lows = [tune_at(points, points[middle] + offset) for points in bands.values()]
        highs = [tune_at(points, points[middle] - offset) for points in bands.values()]
        # a band that does not reach the offset within 0.2 to 1.0 V is shown beyond the range
        low = "below 0.20" if None in lows else f"{min(lows):.2f}"
        high = "above 1.00" if None in highs else f"{max(highs):.2f}"
        rows.append([corner, f"{max(steps):.2f}", f"{drift[corner]:.2f}", f"{offset:.2f}", f"{low} to {high}"])
    print(table(["Corner", "Half step (MHz)", "Drift (MHz)", "Offset (MHz)", "vtune range (V)"], rows))


def main():
    out, core_out, divider_out, label = sys.argv[1:5]
    found = values(out, core_out, divider_out)
    print(f".. generated by doc/datasheet_tables.py from the {label}\n")

    print("Electrical characteristics\n--------------------------\n")
    print(f"Minimum and maximum are over the four corners (and samples where the row has them), typical is the typ corner. From the {label}.\n")
    rows = []
    for key, figure, conditions, source in ROWS:
        entries = found.get(key, [])
        if not entries:
            rows.append([figure, "", "not measured", "", "", conditions, source])
            continue
        numbers = [float(entry["value"]) for entry in entries]
        typical = [float(entry["value"]) for entry in entries if entry["where"].split()[0] == "typ"]
        if any("sample" in entry["where"] for entry in entries):
            typical = [statistics.mean(typical)] if typical else []
        unit = entries[0]["unit"]
        rows.append([figure, number(min(numbers)), number(typical[0]) if typical else "",
                     number(max(numbers)), unit, conditions, source])
    print(table(["Figure", "Min", "Typ", "Max", "Unit", "Conditions", "Source"], rows, [24, 8, 8, 8, 8, 22, 22]))

    print("Band table\n----------\n")
    print(f"Frequency in MHz of the model at 0.2, 0.6 and 1.0 V tuning for each code, at each corner's own supply (model bench of the {label}).\n")
    bands = {}
    for corner in CORNERS:
        figures, notes = command_figures(out, "model", corner)
        for note in notes:
            match = re.match(r"code +(\d+) at 0.2, 0.6 and 1.0 V: ([\d.]+), ([\d.]+), ([\d.]+) MHz", note)
            if match:
                bands.setdefault(int(match.group(1)), {})[corner] = "/".join(match.group(index) for index in (2, 3, 4))
    rows = [[str(code)] + [bands[code].get(corner, "") for corner in CORNERS] for code in sorted(bands)]
    print(table(["Code"] + CORNERS, rows))

    tuning_tables(out, found, label)

    print("Calibration\n-----------\n")
    print(f"Times from the supply reaching 3.0 V on a 1 us ramp, settle 96 (cal bench of the {label}). The start-up is the transistor rail settling at a coarse step plus the oscillator's build-up at the bench step, and the model's div_clk is held off until then.\n")
    rows = []
    for corner in CORNERS:
        figures, notes = command_figures(out, "cal", corner)
        names = ["startup_us", "window_us", "code_282", "done_282_us", "reach_282_mhz", "code_267", "done_267_us", "reach_267_mhz"]
        rows.append([corner] + [number(figures[name]) if name in figures else "" for name in names])
    print(table(["Corner", "Start-up (us)", "First window (us)", "Code, 282", "Done (us)", "Reach (MHz)",
                 "Code, 267", "Done (us)", "Reach (MHz)"], rows))

    print("Quadrature mode\n---------------\n")
    print(f"Whole macro at code 8 and 0.6 V tuning with quad_en high (quad bench, 120 to 200 ns of 200 ns), the mode change (toggle bench) and the drawn divider alone at 868 MHz with 10 fixed-seed mismatch samples at each corner and at 1.05 GHz without (alone bench of signoff/div2.toml), from the {label}.\n")
    rows = []
    for corner in CORNERS:
        def at(row):
            return [float(entry["value"]) for entry in found.get(row, []) if entry["where"].split()[0] == corner]
        def cell(*rows, pick=min):
            picked = [value for row in rows for value in at(row)]
            return number(pick(picked)) if picked else ""
        load = ""
        path = os.path.join(out, "spec", "quad", corner, "post.log")
        if os.path.exists(path):
            with open(path) as stream:
                match = re.search(r"^rail_load_ma = (\S+)$", stream.read(), flags=re.M)
            if match:
                load = number(match.group(1))
        rows.append([corner, cell("quad_image"), cell("quad_frequency", pick=max), cell("quad_amplitude"),
                     cell("quad_current", pick=max), load, cell("quad_toggle", pick=max), cell("div_quadrature"), cell("div_top", pick=max)])
    print(table(["Corner", "Image rejection (dB)", "Frequency error (%)", "Amplitude (V)", "Supply (mA)",
                 "Rail load (mA)", "Mode change (tank cycles)", "Divider alone, worst of 10 (dB)",
                 "Division at 1.05 GHz (%)"], rows))

    print("Rail under mismatch\n-------------------\n")
    print(f"30 fixed-seed samples at each corner, full load, schematic (rail bench of the {label}).\n")
    rows = []
    for corner in CORNERS:
        samples = [float(entry["value"]) for entry in found.get("rail_mismatch", []) if entry["where"].split()[0] == corner]
        if samples:
            rows.append([corner, f"{statistics.mean(samples):.4f}", f"{statistics.stdev(samples) * 1e3:.2f}",
                         f"{min(samples):.4f}", f"{max(samples):.4f}"])
    print(table(["Corner", "Mean (V)", "Sigma (mV)", "Lowest (V)", "Highest (V)"], rows))


if __name__ == "__main__":
    main()
