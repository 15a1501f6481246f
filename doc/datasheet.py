#!/usr/bin/env python3
# Eurza datasheet generator

import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "build" / "signoff"
CORNERS = ["tt_27C_1v80", "ss_100C_1v70", "ss_m20C_1v70", "ff_100C_1v90", "ff_m20C_1v90"]
FIGURE = re.compile(r"^([a-z_0-9]+) = (-?[0-9.eE+-]+)\s*$")
FULL_SCALE = 1.8
CODES = 16384

DESCRIPTION = """Eurza is a 14-bit passive zoom ADC on SKY130 for on-chip test of an optical-link
transceiver. It converts laser-bias sense voltages, photodiode monitor levels and
supply taps at 55 kS/s over a ±0.9 V differential range at a 0.9 V common mode.
A 5-bit SAR on the coarse capacitor array C1 chooses a zoom window [k-1, k+2], and a
second-order passive switched-capacitor incremental loop with no op-amp resolves the
residue in 128 cycles. A 128-tap weighted decimator turns the decisions into the fine
result, and CODE = (k-1)·512 + FINE, saturated to 0 to 16383. Each conversion is a
144-cycle frame of an 8 MHz clock. A production tester drives the converter through its
test port, searches the comparator's offset trim in the input-short mode, and can read
the raw bitstream or the coarse code alone.

The specification names a two-capacitor serial feedback DAC. Eurza applies the feedback
levels k-1 and k+2 through the bottom plates of C1 instead, which move in one step while
node 1 floats, so no self-timed sequencer and no extra sampling path are needed. The 80 fF
units of C1 carry the linearity of the feedback.
"""

PORTS = [
    ("VDD, VSS", "supply", "1.7 to 1.9 V"),
    ("VINP, VINN", "analog in", "0.45 to 1.35 V each, ±0.9 V differential, 10 kΩ source allowed"),
    ("VREFP, VREFN, VCM", "analog in", "1.35 V, 0.45 V and 0.9 V from the bench reference"),
    ("CLK", "in", "8 MHz, 144 cycles a frame"),
    ("RST_N", "in", "asynchronous assert, synchronous release; a frame starts on the third rising edge after release"),
    ("MODE[1:0], TRIM[3:0]", "in", "latched at frame start; TRIM 8 is mid code"),
    ("CODE[13:0]", "out", "final code, offset binary, 8192 at 0 V, saturated"),
    ("OVER", "out", "set when CODE was saturated"),
    ("COARSE[4:0], FINE[10:0]", "out", "k and the fine result in 14-bit LSBs"),
    ("DONE", "out", "one-cycle pulse when CODE is new"),
    ("BIT, BIT_VALID", "out", "decisions of the fine cycles"),
]

MODES = [
    ("00", "normal", "full conversion; BIT and BIT_VALID carry the 128 decisions"),
    ("01", "input short", "the pins are cut off and C1 samples VCM on both sides; SAR skipped with k = 16; "
     "decisions on BIT and BIT_VALID, used for the trim search"),
    ("10", "raw bitstream", "a normal conversion with CODE, OVER, COARSE and FINE held"),
    ("11", "coarse only", "SAR only; CODE = k·512 + 256"),
]

FRAME = [
    ("0-7", "sample", "C1 bottom plates on VINP and VINN, top plates on VREFP; MODE and TRIM latched"),
    ("8-12", "SAR", "nodes 1 and 3 joined, node 2 held at its reset level, one bit a cycle"),
    ("13", "handoff", "chain opened while CLK is high, plates moved to k-1 or k+2 while CLK is low"),
    ("14-141", "fine", "128 loop cycles, one decision each"),
    ("142-143", "output", "CODE, COARSE and FINE updated, DONE pulsed"),
]


def read_figures(path):
    """The 'name = number' lines of a run log."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_values(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def read_rows(config):
    """Every [[spec]] row of a configuration and the files it includes."""
    data = tomllib.loads(config.read_text())
    rows = []
    if "include" in data:
        rows += read_rows(ROOT / data["include"])
    rows += data.get("spec", [])
    return rows


def corner_of(where):
    return where.split()[0] if where else ""


def margin(row, worst):
    if "max" in row:
        return row["max"] - worst
    return worst - row["min"]


def view_of(figure, netlist):
    """What a row's figure was simulated on."""
    bench = figure.split(".")[0]
    views = {"model": "model", "logic": "RTL and model in Icarus", "flow": "routed controller",
             "convert": "extracted comparator, schematic front end", "trim": "extracted comparator",
             "decide": "extracted comparator", "overdrive": "extracted comparator"}
    if bench in views:
        return views[bench]
    return {"configured": "extracted"}.get(netlist, netlist or "")


def pending_rows():
    """Row names that signoff/pending holds open."""
    names = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        key = line.split()[0] if line.strip() and not line.startswith("#") else ""
        if key.count(":") == 2 and key.split(":")[1] == "spec":
            names.add(key.split(":")[2])
    return names


def worst_of(row, values):
    """Worst value of a row over its runs, or None when it was not measured."""
    numbers = [float(value["value"]) for value in values if value["value"] not in ("", None)]
    if not numbers:
        return None
    if row.get("statistic"):
        return None
    return max(numbers) if "max" in row else min(numbers)


def source_commit(tree):
    """Commit of the work tree that made the signoff results."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tree, capture_output=True,
                                text=True, check=True).stdout.strip()
        # The datasheet's own outputs, rewritten by every run, do not count
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                ":(exclude)doc/datasheet.md", ":(exclude)doc/datasheet_*.png"], cwd=tree,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def run_folders(bench):
    folder = SIGNOFF / "eurza" / "spec" / bench
    if not folder.is_dir():
        raise FileNotFoundError(f"no run folders in {folder}: run make test or signoff run first")
    return sorted(path for path in folder.iterdir() if path.is_dir())


def folder_corner(path):
    for corner in CORNERS:
        if path.name.startswith(corner):
            return corner
    return None


def conversion_points():
    """Input, code error in 14-bit codes and power of every transistor conversion."""
    points = []
    for folder in run_folders("convert"):
        match = re.search(r"_vin_(-?[0-9.]+)$", folder.name)
        corner = folder_corner(folder)
        if not match or corner is None:
            continue
        vin = float(match.group(1))
        run = read_figures(folder / "run.log")
        post = read_figures(folder / "post.log")
        if "code" not in run:
            raise ValueError(f"{folder}/run.log has no code")
        if "power_uw" not in post:
            raise ValueError(f"{folder}/post.log has no power_uw")
        ideal = CODES / 2 + vin / FULL_SCALE * CODES
        points.append({"corner": corner, "vin": vin, "error": run["code"] - ideal, "power": post["power_uw"]})
    if not points:
        raise ValueError("no transistor conversions found")
    return points


def trim_offsets():
    """Offset per trim code of every trim sample, by corner."""
    curves = {}
    for folder in run_folders("trim"):
        corner = folder_corner(folder)
        text = (folder / "command.log").read_text()
        match = re.search(r"offset per code \(mV\):\s*(.+)", text)
        if corner is None or not match:
            raise ValueError(f"{folder}/command.log has no offsets per code")
        curves.setdefault(corner, []).append([float(value) for value in match.group(1).split()])
    return curves


def model_tables(name):
    """The model's CSV files of one kind (inl or noise), by run folder."""
    tables = {}
    for folder in run_folders("model"):
        path = folder / name / f"{name}.csv"
        if path.exists():
            tables[folder.name] = read_values(path)
    if not tables:
        raise ValueError(f"no model run wrote {name}.csv")
    return tables


def finish(plt, figure, axis, xlabel, ylabel, title, path, legend_size=7):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=8)
    axis.legend(fontsize=legend_size)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_conversions(plt, points, run, path):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        chosen = [point for point in points if point["corner"] == corner]
        axis.plot([point["vin"] for point in chosen], [point["error"] for point in chosen], "o", label=corner)
    axis.axhline(0.005 * CODES, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-0.005 * CODES, color="grey", linestyle="--", linewidth=0.8)
    finish(plt, figure, axis, "differential input (V)", "code error (14-bit codes)",
           f"Transistor conversions, limit ±0.5 % of full scale\n{run}", path)


def plot_inl(plt, tables, run, path):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for name, rows in sorted(tables.items()):
        axis.plot([float(row["vin_v"]) for row in rows], [float(row["error_lsb12"]) for row in rows],
                  linewidth=0.5, label=name)
    axis.axhline(1, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-1, color="grey", linestyle="--", linewidth=0.8)
    finish(plt, figure, axis, "differential input (V)", "INL (12-bit LSB)",
           f"Model INL with mismatched ratios, limit 1 LSB\n{run}", path, legend_size=5)


def plot_noise(plt, tables, run, path):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for name, rows in sorted(tables.items()):
        deviations = []
        for vin in sorted({row["vin_v"] for row in rows}):
            codes = [float(row["code"]) for row in rows if row["vin_v"] == vin and row["run"] == "all"]
            if codes:
                mean = sum(codes) / len(codes)
                deviations += [code - mean for code in codes]
        if not deviations:
            raise ValueError(f"the noise run {name} holds no conversion with every source on")
        axis.hist(deviations, bins=range(-8, 9), histtype="step", density=True, label=name)
    finish(plt, figure, axis, "code minus its input's mean (14-bit codes, 110 µV each)", "share of conversions",
           f"Model noise, every source on, pooled over a coarse step (estimate from .noise)\n{run}", path,
           legend_size=5)


def plot_trim(plt, curves, run, path):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        for index, offsets in enumerate(curves.get(corner, [])):
            axis.plot(range(len(offsets)), offsets, "o", markersize=2, color=f"C{CORNERS.index(corner)}",
                      label=corner if index == 0 else None)
    finish(plt, figure, axis, "TRIM code", "comparator offset (mV)",
           f"Offset at the codes each trim search bisects, 30 mismatch samples a corner\n{run}", path)


def spoken_list(items):
    """'a, b and c' from a list of words."""
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def covered_inputs(points):
    """The inputs of the transistor conversions, corners with the same inputs named together."""
    by_corner = {}
    for point in points:
        by_corner.setdefault(point["corner"], set()).add(point["vin"])
    groups = {}
    for corner in CORNERS:
        if corner in by_corner:
            groups.setdefault(tuple(sorted(by_corner[corner])), []).append(corner)
    return "; ".join(f"{spoken_list(f'{vin:g}' for vin in inputs)} V at {spoken_list(corners)}"
                     for inputs, corners in groups.items())


def spread(values):
    """Least, typical (tt) and greatest of a per-corner figure."""
    numbers = [value for value in values.values() if value is not None]
    return (min(numbers), values.get("tt_27C_1v80"), max(numbers)) if numbers else (None, None, None)


def number(value, digits=3):
    return "" if value is None else f"{value:.{digits}g}"


def main():
    global SIGNOFF
    if len(sys.argv) > 1:
        SIGNOFF = Path(sys.argv[1]).resolve()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    print(f"datasheet: reading {SIGNOFF}")
    report = json.loads((SIGNOFF / "eurza" / "report.json").read_text())
    comparator = json.loads((SIGNOFF / "comparator" / "report.json").read_text())
    values = read_values(SIGNOFF / "eurza" / "spec" / "values.csv")
    rows = read_rows(ROOT / "signoff" / "eurza.toml")
    run = f"signoff run signoff/eurza.toml, {source_commit(SIGNOFF.parent.parent)}"

    # Gather the curves
    points = conversion_points()
    curves = trim_offsets()
    inl = model_tables("inl")
    noise = model_tables("noise")
    print(f"datasheet: {len(points)} conversions, {sum(len(c) for c in curves.values())} trim samples, "
          f"{len(inl)} INL ramps, {len(noise)} noise runs")

    # Draw the plots
    plots = {
        "datasheet_error.png": ("Code error of the transistor conversions at the five corners", plot_conversions, points),
        "datasheet_inl.png": ("INL of the model over a full-scale ramp", plot_inl, inl),
        "datasheet_noise.png": ("Noise histogram of the model at every corner", plot_noise, noise),
        "datasheet_trim.png": ("Comparator offset against trim code (extracted comparator)", plot_trim, curves),
    }
    for name, (_, draw, data) in plots.items():
        print(f"datasheet: drawing doc/{name}")
        draw(plt, data, run, ROOT / "doc" / name)

    # Key parameters over the five corners
    by_row = {}
    for value in values:
        by_row.setdefault(value["row"], []).append(value)

    def per_corner(row_name):
        result = {}
        for value in by_row.get(row_name, []):
            if value["value"] in ("", None):
                continue
            corner = corner_of(value["where"])
            number_value = float(value["value"])
            result[corner] = max(result.get(corner, number_value), number_value)
        return result

    power = {}
    for point in points:
        power[point["corner"]] = max(power.get(point["corner"], 0.0), point["power"])
    error = {}
    for point in points:
        error[point["corner"]] = max(error.get(point["corner"], 0.0), abs(point["error"]) / CODES * 100)
    controller = read_figures(run_folders("flow")[0] / "command.log")
    if "controller_power_uw" not in controller:
        raise ValueError("the flow run printed no controller_power_uw")
    key_rows = [
        ("supply", (1.7, 1.8, 1.9), "V", "corners"),
        ("temperature", (-20, 27, 100), "°C", "corners"),
        ("analog power, one frame", spread(power), "µW", "transistors, extracted comparator"),
        ("controller power", (None, controller["controller_power_uw"], None), "µW",
         "routed controller, tt Liberty, the flow's default activity"),
        ("analog and controller power", (None, power.get("tt_27C_1v80", 0.0) + controller["controller_power_uw"], None),
         "µW", "sum of the two rows above at tt"),
        ("input-referred noise", spread(per_corner("noise_corners")), "µV rms", "model, estimate from .noise, worst mismatch sample"),
        ("INL, 12-bit LSB", spread(per_corner("inl")), "LSB", "model, mismatched ratios"),
        ("code error", spread(error), "% of full scale", "transistors, the sign-off inputs alone (below)"),
        ("decision time at 1 mV", spread(per_corner("decision_time")), "ns", "extracted comparator"),
        ("conversion time", (18.0, 18.0, 18.0), "µs", "144 cycles of 8 MHz"),
    ]
    # Every row
    table = []
    pending = pending_rows()
    for row in rows:
        measured = by_row.get(row["name"], [])
        worst = worst_of(row, measured)
        figure = report["figures"].get(f"spec.{row['name']}", worst)
        limit = f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"
        netlist = measured[0]["netlist"] if measured else ""
        status = next((item["status"] for item in report["checks"]["spec"]["items"] if item["name"] == row["name"]),
                      "not run")
        if row.get("stretch") and figure is not None:
            status = "pass" if margin(row, figure) >= 0 else "missed"
        table.append((row["name"], number(figure, 4), row.get("unit", ""), limit,
                      "" if figure is None else number(margin(row, figure), 3),
                      view_of(row["figure"], netlist),
                      ("met" if status == "pass" else "open, in signoff/pending" if row["name"] in pending else status)
                      + (" (stretch, gates nothing)" if row.get("stretch") else "")))

    # Write the datasheet
    lines = [f"<!-- Generated by doc/datasheet.py from build/signoff after {run}; do not edit -->", "",
             "# Eurza datasheet", ""]
    lines += [" ".join(paragraph.split()) + "\n" for paragraph in DESCRIPTION.split("\n\n")]
    lines += ["## Key parameters", "",
              f"Least, typical and greatest over the five corners of {run}.", "",
              "| parameter | min | typ | max | unit | from |", "|---|---|---|---|---|---|"]
    for name, (least, typical, greatest), unit, source in key_rows:
        lines.append(f"| {name} | {number(least)} | {number(typical)} | {number(greatest)} | {unit} | {source} |")
    lines += ["", f"The code error covers only the transistor conversions of that run: {covered_inputs(points)}. "
              "Other inputs can convert with larger errors; the README's section \"Real-number model\" records "
              "transistor conversions of other inputs and corners from the model bench, outside this run."]
    lines += ["", f"Comparator layout: {comparator['verdict']} on signoff/comparator.toml "
              f"(DRC {comparator['checks']['drc']['status']}, LVS {comparator['checks']['lvs']['status']}).", ""]
    lines += ["## Ports", "", "| port | direction | description |", "|---|---|---|"]
    lines += [f"| {port} | {direction} | {text} |" for port, direction, text in PORTS]
    lines += ["", "## Modes", "", "| MODE[1:0] | mode | behaviour |", "|---|---|---|"]
    lines += [f"| {code} | {mode} | {text} |" for code, mode, text in MODES]
    lines += ["", "## Timing", "", "One frame is 144 cycles of CLK (18 µs at 8 MHz).", "",
              "| cycles | phase | what happens |", "|---|---|---|"]
    lines += [f"| {cycles} | {phase} | {text} |" for cycles, phase, text in FRAME]
    lines += ["", "## Specification rows", "", f"Figures of {run}. The view says what was simulated.", "",
              "| row | figure | unit | limit | margin | view | status |", "|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(entry) + " |" for entry in table]
    lines += ["", "## Curves", ""]
    for name, (caption, _, _) in plots.items():
        lines += [f"![{caption}]({name})", "", f"{caption}, from {run}.", ""]
    lines += ["![Comparator layout](comparator_layout.png)", "",
              "Comparator layout, drawn by layout/comparator.tcl and plotted by layout/plot.py.", ""]
    (ROOT / "doc" / "datasheet.md").write_text("\n".join(lines))
    print("datasheet: wrote doc/datasheet.md")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
