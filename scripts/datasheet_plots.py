#!/usr/bin/env python3
# datasheet plots

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ff_hot"]
WHERE = re.compile(r"^(\w+)(?: temp=(-?[\d.]+))?(?: vdd=([\d.]+))?(?: sample (\d+))?$")


def read_values(path):
    rows = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            match = WHERE.match(record["where"])
            if match is None:
                sys.exit(f"datasheet_plots: cannot read where '{record['where']}' in {path}")
            corner, temp, vdd, sample = match.groups()
            rows.setdefault(record["row"], []).append({
                "corner": corner,
                "temp": float(temp) if temp else None,
                "vdd": float(vdd) if vdd else None,
                "sample": int(sample) if sample else None,
                "value": float(record["value"]),
            })
    return rows


def need(rows, name):
    if name not in rows:
        sys.exit(f"datasheet_plots: row {name} is missing from the values")
    return rows[name]


def read_model_table(path):
    codes, model, transistors = [], [], []
    for line in Path(path).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 6 or not cells[0].isdigit():
            continue
        codes.append(int(cells[0]))
        model.append(float(cells[3]))
        transistors.append(float(cells[4]))
    if len(codes) != 64:
        sys.exit(f"datasheet_plots: {path} holds {len(codes)} codes, not 64")
    return codes, model, transistors


def figure():
    fig, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    return fig, axes


def save(fig, out, name):
    path = Path(out) / name
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"datasheet_plots: wrote {path}")


# trip after trim
def plot_trip_trimmed(rows, out):
    points = need(rows, "trip_trimmed")
    samples = rows.get("trip_trimmed_mismatch", [])
    fig, axes = figure()
    if samples:
        axes.plot([p["temp"] for p in samples], [p["value"] * 1e3 - 1080 for p in samples], ".",
                  color="0.6", markersize=4, label=f"tt, {len(samples)} mismatch runs")
    for corner, colour in zip(CORNERS, ["C0", "C3", "C2"]):
        for vdd, style in [(3.0, "-o"), (3.6, "--s")]:
            chosen = sorted((p["temp"], p["value"] * 1e3 - 1080) for p in points
                            if p["corner"] == corner and p["vdd"] == vdd)
            if chosen:
                axes.plot(*zip(*chosen), style, color=colour, markersize=4,
                          label=f"{corner}, VAON {vdd:.1f} V")
    for limit, style in [(15, ":"), (8, "--")]:
        for sign in (-1, 1):
            axes.axhline(sign * limit, color="k", linewidth=0.8, linestyle=style)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("trip after trim less 1.080 V (mV)")
    axes.set_ylim(-17, 17)
    axes.legend(fontsize=7, ncol=2, loc="upper center")
    save(fig, out, "trip_trimmed.png")


# hysteresis
def plot_hysteresis(rows, out):
    samples = need(rows, "hysteresis_trimmed")
    corners = need(rows, "hysteresis")
    fig, axes = figure()
    for vdd, marker, offset in [(3.0, "o", -1.5), (3.6, "s", 1.5)]:
        chosen = [(p["temp"] + offset, p["value"]) for p in samples if p["vdd"] == vdd]
        if chosen:
            axes.plot(*zip(*chosen), marker, linestyle="none", markersize=3, alpha=0.7,
                      label=f"tt, trimmed, 10 samples, VAON {vdd:.1f} V")
    # each corner at its own temperature and supply
    conditions = {"tt": (27, 3.3), "ss_cold": (0, 3.0), "ff_hot": (70, 3.6)}
    for point, colour in zip(corners, ["C0", "C3", "C2"]):
        temp, vdd = conditions.get(point["corner"], (27, 3.3))
        axes.plot([temp], [point["value"]], "D", color=colour, markersize=6,
                  label=f"{point['corner']}, code 32, {vdd:.1f} V")
    for limit in (20, 40):
        axes.axhline(limit, color="k", linewidth=0.8, linestyle=":")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("hysteresis at the rail (mV)")
    axes.set_ylim(15, 45)
    axes.legend(fontsize=7)
    save(fig, out, "hysteresis.png")


# delay and always-on current
def plot_delay_current(rows, out):
    delay = {p["corner"]: p["value"] for p in need(rows, "delay")}
    current = {p["corner"]: p["value"] for p in need(rows, "iq_aon")}
    current.update({p["corner"]: p["value"] for p in rows.get("iq_aon_corners", [])})
    fig, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=90)
    for axes, values, limit, label in [(left, delay, 10.0, "detection delay (us)"),
                                       (right, current, 1.0, "always-on current (uA)")]:
        names = [c for c in CORNERS if c in values]
        axes.bar(names, [values[c] for c in names], color=["C0", "C3", "C2"][:len(names)])
        axes.axhline(limit, color="k", linewidth=0.8, linestyle=":")
        axes.set_ylabel(label)
        axes.set_ylim(0, limit * 1.2)
        axes.grid(True, axis="y", linewidth=0.4, alpha=0.6)
    save(fig, out, "delay_current.png")


# trip against code
def plot_trip_code(table, out):
    codes, model, transistors = read_model_table(table)
    fig, axes = figure()
    axes.plot(codes, [v * 1e3 for v in transistors], "o", markersize=3, label="transistors, tt")
    axes.plot(codes, [v * 1e3 for v in model], "-", linewidth=1, label="model, tt")
    axes.set_xlabel("ladder code k")
    axes.set_ylabel("falling trip (mV)")
    axes.legend(fontsize=8)
    save(fig, out, "trip_code.png")


# electrical characteristics
CHARACTERISTICS = [
    ("falling trip after trim", ["trip_trimmed", "trip_trimmed_mismatch"], "V", 1.0),
    ("falling trip, trimmed by the logic", ["main_corners"], "V", 1.0),
    ("falling trip at code 32, untrimmed", ["main_typical"], "V", 1.0),
    ("trim range above code 32", ["trim_range_up"], "mV", 1.0),
    ("trim range below code 32", ["trim_range_down"], "mV", 1.0),
    ("smallest trim step", ["trim_monotonic"], "mV", 1.0),
    ("ladder DNL, largest", ["ladder_dnl"], "LSB", 1.0),
    ("hysteresis", ["hysteresis", "hysteresis_mismatch", "hysteresis_trimmed"], "mV", 1.0),
    ("detection delay, 1.2 V to 1.0 V in 0.2 us", ["delay"], "us", 1.0),
    ("always-on current", ["iq_aon", "iq_aon_corners"], "uA", 1.0),
    ("VREF level that holds reset", ["vref_threshold"], "V", 1.0),
    ("reset after VREF is left open (1 pF, 100 pA)", ["vref_open"], "us", 1.0),
    ("model against transistors, trip", ["model_agreement"], "mV", 1.0),
]


def characteristics(rows):
    print("| parameter | min | typical | max | unit | points |")
    print("|---|---|---|---|---|---|")
    for label, names, unit, scale in CHARACTERISTICS:
        points = [p for name in names for p in rows.get(name, [])]
        if not points:
            print(f"| {label} | | | | {unit} | no values |")
            continue
        values = [p["value"] * scale for p in points]
        typical = sorted(p["value"] * scale for p in points
                         if p["corner"] == "tt" and p["sample"] is None)
        middle = typical[len(typical) // 2] if typical else None
        corners = sorted({p["corner"] for p in points})
        samples = sum(1 for p in points if p["sample"] is not None)
        where = ", ".join(corners) + (f", {samples} mismatch runs" if samples else "")
        text = f"{middle:.5g}" if middle is not None else ""
        print(f"| {label} | {min(values):.5g} | {text} | {max(values):.5g} | {unit} | {where} |")


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: datasheet_plots.py VALUES_CSV MODEL_TABLE OUT_DIR")
    values, table, out = sys.argv[1:]
    print(f"datasheet_plots: reading {values}")
    rows = read_values(values)
    Path(out).mkdir(parents=True, exist_ok=True)
    plot_trip_trimmed(rows, out)
    plot_hysteresis(rows, out)
    plot_delay_current(rows, out)
    print(f"datasheet_plots: reading {table}")
    plot_trip_code(table, out)
    characteristics(rows)


if __name__ == "__main__":
    main()
