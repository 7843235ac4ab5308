# Datasheet plots from the curve benches

import argparse
import io
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "design/vref_design.toml"
CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
SIZE_IN = (6.4, 4.0)
DPI = 100
LIMIT_BYTES = 200_000

# curve benches with their extra signoff options, printed figures, curve columns and rows (None for any)
# The supply and trim benches run wholly at 27 C, which signoff accepts only with --at temp=27.
BENCHES = {
    "curve_temperature": {
        "options": [],
        "figures": ["ibias_ua", "trim_code", "trim_temp_c", "trim_vdd_v", "vout_trimmed_27_v",
                    "box_trimmed_ppm", "vout_code32_27_v", "box_code32_ppm"],
        "columns": ["temperature_c", "out_trimmed_v", "out_code32_v", "bias_trimmed_ua", "bias_code32_ua"],
        "rows": 26,
    },
    "curve_supply": {
        "options": ["--at", "temp=27"],
        "figures": ["ibias_ua", "trim_code", "trim_temp_c", "trim_vdd_v", "vout_1v62_v", "vout_1v8_v",
                    "vout_1v98_v", "line_mv_per_v", "dropout_v", "dropout_code0_v", "dropout_code63_v"],
        "columns": ["supply_v", "out_v", "bias_ua", "out_code0_v", "out_code63_v"],
        "rows": 119,
    },
    "curve_noise": {
        "options": [],
        "figures": ["ibias_ua", "trim_code", "trim_temp_c", "trim_vdd_v", "vout_v", "vn_uvrms"],
        "columns": ["frequency", "density_v_per_rthz"],
        "rows": 61,
    },
    "curve_trim": {
        "options": ["--at", "temp=27"],
        "figures": ["ibias_ua", "trim_temp_c", "trim_vdd_v", "vout_code0_v", "vout_code32_v", "vout_code63_v",
                    "step_mean_pct", "step_min_mv", "step_max_mv"],
        "columns": ["code", "out_v", "bias_ua"],
        "rows": 64,
    },
    "curve_startup": {
        "options": [],
        "figures": ["ibias_ua", "vout_final_v", "out_end_v", "settle_us", "bias_settle_us"],
        "columns": ["time", "supply_v", "out_v", "bias_ua"],
        "rows": None,
    },
}


class PlotError(Exception):
    pass


def say(message):
    print(f"datasheet_plots: {message}", flush=True)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: unparseable value '{text}'")
    if not math.isfinite(value):
        raise PlotError(f"{where}: value is {text}")
    return value


def out_folder(bench):
    return f"build/signoff/plots_{bench}"


def command(bench):
    return (["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS)] + BENCHES[bench]["options"]
            + ["-j", "2", "--out", out_folder(bench)])


def corner_folder(bench, corner):
    # --at temp=27 adds the temperature to each corner's folder name
    options = BENCHES[bench]["options"]
    suffix = ""
    if "--at" in options:
        name, value = options[options.index("--at") + 1].split("=")
        suffix = f"_{name}_{float(value)}"
    return ROOT / out_folder(bench) / "spec" / bench / f"{corner}{suffix}"


def git_commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        raise PlotError("git cannot name the commit")
    commit = head.stdout.strip()
    if status.stdout.strip():
        commit += "-dirty"
    return commit


def shown(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_file(path):
    if not path.is_file():
        raise PlotError(f"missing file {shown(path)}")
    return path.read_text()


def read_conditions(folder):
    # first line of the deck that signoff wrote, e.g. "* run at ss, 1.62 V, -40 C, res high, cap high"
    path = folder / "run.sp"
    line = read_file(path).splitlines()[0]
    match = re.match(r"^\* run at (\w+), ([-+0-9.eE]+) V, ([-+0-9.eE]+) C(.*)$", line)
    if not match:
        raise PlotError(f"{shown(path)}: unreadable title '{line}'")
    passives = match.group(4).strip(", ")
    return {
        "process": match.group(1),
        "vdd": number(match.group(2), path.name),
        "temp": number(match.group(3), path.name),
        "passives": passives.replace("res ", "R ").replace("cap ", "C ") if passives else "R and C typical",
    }


def read_figures(folder, names):
    path = folder / "run.log"
    text = read_file(path)
    for line in text.splitlines():
        if re.match(r"^\s*error\b", line, re.IGNORECASE):
            raise PlotError(f"{shown(path)}: ngspice error: {line.strip()}")
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise PlotError(f"{shown(path)}: figure {name} not printed")
        figures[name] = number(found[-1], f"{shown(path)} {name}")
    return figures


def read_netlist(folder):
    # each cell in cells.spice has a comment line above it, with "extracted by Magic" for a layout
    path = folder / "cells.spice"
    extracted = []
    schematic = []
    for line in read_file(path).splitlines():
        match = re.match(r"^\* (vref_\w+)(, extracted by Magic)?\s*$", line)
        if match:
            (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        raise PlotError(f"{shown(path)}: names no cell")
    return tuple(extracted), tuple(schematic)


def read_table(path, columns, rows, where=None):
    where = where or shown(path)
    lines = [line for line in read_file(path).splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{where}: empty")
    header = lines[0].split()
    table = {}
    for name in columns:
        if name not in header:
            raise PlotError(f"{where}: no column {name} (columns: {' '.join(header)})")
        table[name] = []
    for count, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise PlotError(f"{where} line {count}: {len(fields)} fields, header has {len(header)}")
        for name in columns:
            table[name].append(number(fields[header.index(name)], f"{where} line {count} {name}"))
    found = len(lines) - 1
    if rows is not None and found != rows:
        raise PlotError(f"{where}: {found} rows, expected {rows}")
    if found < 2:
        raise PlotError(f"{where}: {found} rows")
    return table


def read_bench(bench):
    spec = BENCHES[bench]
    runs = {}
    for corner in CORNERS:
        folder = corner_folder(bench, corner)
        if not folder.is_dir():
            raise PlotError(f"missing run folder {shown(folder)}")
        say(f"reading {shown(folder)}")
        runs[corner] = {
            "conditions": read_conditions(folder),
            "figures": read_figures(folder, spec["figures"]),
            "netlist": read_netlist(folder),
            "curve": read_table(folder / f"{bench}.txt", spec["columns"], spec["rows"]),
        }

        # check the trim point, which every trimmed curve depends on
        figures = runs[corner]["figures"]
        if "trim_temp_c" in figures:
            if abs(figures["trim_temp_c"] - 27) > 0.1 or abs(figures["trim_vdd_v"] - 1.8) > 0.001:
                raise PlotError(f"{shown(folder)}: trim point at {figures['trim_temp_c']} C and "
                                f"{figures['trim_vdd_v']} V, not 27 C and 1.8 V")
    netlists = {run["netlist"] for run in runs.values()}
    if len(netlists) != 1:
        raise PlotError(f"{bench}: the corners ran on different netlists")
    return runs


def footer(bench, runs, commit, ran, models=None):
    extracted, schematic = next(iter(runs.values()))["netlist"]
    if extracted:
        netlist = f"{', '.join(extracted)} extracted by Magic, {', '.join(schematic)} schematic"
    else:
        netlist = "every block schematic"
    action = "Run and plotted" if ran else "Plotted from existing runs"
    lines = [
        shell_lines(command(bench)),
        f"Corners {', '.join(CORNERS)}. {netlist}.",
        f"{action} at commit {commit} by scripts/datasheet_plots.py.",
    ]
    if models:
        # name the files by their common pattern when they follow one, so the footer keeps its four lines
        patterns = {name.replace(corner, "CORNER") for corner, name in models.items()}
        if len(patterns) == 1:
            sources = patterns.pop()
        else:
            sources = ", ".join(f"{corner}={name}" for corner, name in models.items())
        lines.append(f"Dashed: the behavioural model at the same code, from {sources} (make model).")
    return "\n".join(lines)


def shell_lines(words, width=100):
    # break a long command into shell continuation lines, keeping each option with its value
    groups = []
    for word in words:
        if groups and groups[-1].startswith("-") and " " not in groups[-1] and not word.startswith("-"):
            groups[-1] += " " + word
        else:
            groups.append(word)
    lines = [groups[0]]
    for group in groups[1:]:
        if len(lines[-1]) + 1 + len(group) > width:
            lines[-1] += " \\"
            lines.append("    " + group)
        else:
            lines[-1] += " " + group
    return "\n".join(lines)


def corner_label(corner, conditions, keys):
    # the corner's name with the conditions that the plot leaves free, e.g. "slow_cold (ss, 1.62 V)"
    parts = [] if conditions["process"] == corner else [conditions["process"]]
    for key in keys:
        parts.append({"vdd": f"{conditions['vdd']:g} V", "temp": f"{conditions['temp']:g} C",
                      "passives": conditions["passives"]}[key])
    return f"{corner} ({', '.join(parts)})"


def new_figure(pyplot):
    figure, axis = pyplot.subplots(figsize=SIZE_IN, dpi=DPI)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.93, bottom=0.29)
    axis.grid(True, which="both", color="0.88", linewidth=0.6)
    return figure, axis


def save(pyplot, figure, text, path):
    from PIL import Image

    figure.text(0.01, 0.012, text, fontsize=5.5, family="monospace", va="bottom", ha="left",
                linespacing=1.3)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(figure)

    # reduce to a small palette, which keeps line plots sharp at a fraction of the size
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    path.parent.mkdir(parents=True, exist_ok=True)
    image.save(path, format="PNG", optimize=True)
    size = path.stat().st_size
    say(f"wrote {shown(path)}, {size / 1000:.1f} kB")
    if size >= LIMIT_BYTES:
        raise PlotError(f"{path} is {size} bytes, at least {LIMIT_BYTES}")


def plot_temperature(pyplot, runs, text, path):
    # each curve as its change from 27 C, which the legend gives, so that all six share one scale
    figure, axis = new_figure(pyplot)
    for corner, run in runs.items():
        curve = run["curve"]
        figures = run["figures"]
        where = corner_label(corner, run["conditions"], ["vdd"])
        code = int(figures["trim_code"])
        change = [(value - figures["vout_trimmed_27_v"]) * 1e3 for value in curve["out_trimmed_v"]]
        axis.plot(curve["temperature_c"], change, color=COLOURS[corner],
                  label=(f"{where}, trimmed code {code}, {figures['vout_trimmed_27_v']:.4f} V, "
                         f"{figures['box_trimmed_ppm']:.1f} ppm/C"))
        if code != 32:
            change = [(value - figures["vout_code32_27_v"]) * 1e3 for value in curve["out_code32_v"]]
            axis.plot(curve["temperature_c"], change, color=COLOURS[corner], linestyle="--",
                      label=(f"{where}, code 32, {figures['vout_code32_27_v']:.4f} V, "
                             f"{figures['box_code32_ppm']:.1f} ppm/C"))
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("out change from 27 C (mV)")
    axis.set_xlim(-40, 85)
    axis.set_title("Output against temperature, trimmed at 27 C and 1.8 V", fontsize=10)
    axis.legend(fontsize=7, loc="best")
    save(pyplot, figure, text, path)


def plot_supply(pyplot, runs, text, path):
    figure, axis = new_figure(pyplot)
    axis.axvspan(1.62, 1.98, color="0.93", label="supply range, 1.62 to 1.98 V")
    for corner, run in runs.items():
        curve = run["curve"]
        figures = run["figures"]
        where = corner_label(corner, run['conditions'], ['passives'])
        axis.plot(curve["supply_v"], curve["out_v"], color=COLOURS[corner],
                  label=f"{where}, code {int(figures['trim_code'])}, within 1% above {figures['dropout_v']:.2f} V")
        for code, style in ((0, "--"), (63, ":")):
            axis.plot(curve["supply_v"], curve[f"out_code{code}_v"], color=COLOURS[corner], linestyle=style,
                      label=f"{where}, code {code}, within 1% above {figures[f'dropout_code{code}_v']:.2f} V")
    axis.set_xlabel("Supply (V)")
    axis.set_ylabel("out (V)")
    axis.set_xlim(0.8, 1.98)
    axis.set_ylim(bottom=0)
    axis.set_title("Output against supply at 27 C, trimmed code and both ends of the range", fontsize=10)
    axis.legend(fontsize=6, loc="lower right")
    save(pyplot, figure, text, path)


def plot_noise(pyplot, runs, models, text, path):
    figure, axis = new_figure(pyplot)
    for corner, run in runs.items():
        curve = run["curve"]
        conditions = run["conditions"]
        density = [value * 1e9 for value in curve["density_v_per_rthz"]]
        axis.loglog(curve["frequency"], density, color=COLOURS[corner],
                    label=(f"{corner_label(corner, conditions, ['vdd', 'temp'])}, "
                           f"code {int(run['figures']['trim_code'])}, {run['figures']['vn_uvrms']:.1f} uVrms"))
    for corner, model in models.items():
        density = [value * 1e9 for value in model["model_v_per_rthz"]]
        axis.loglog(model["frequency_hz"], density, color=COLOURS[corner], linestyle="--", label=f"{corner}, model")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise density (nV/rtHz)")
    axis.set_xlim(100, 100e3)
    axis.set_title("Output noise density, 50 pF load, trimmed code", fontsize=10)
    axis.legend(fontsize=7, loc="lower left")
    save(pyplot, figure, text, path)


def plot_trim(pyplot, runs, text, path):
    figure, axis = new_figure(pyplot)
    axis.axhline(0.8, color="0.5", linewidth=0.8, linestyle=":", label="0.8 V")
    for corner, run in runs.items():
        curve = run["curve"]
        figures = run["figures"]
        axis.plot(curve["code"], curve["out_v"], color=COLOURS[corner], marker=".", markersize=3, linewidth=0.8,
                  label=(f"{corner_label(corner, run['conditions'], ['passives'])}, "
                         f"{figures['step_mean_pct']:.3f}% a step"))
    axis.set_xlabel("Trim code")
    axis.set_ylabel("out (V)")
    axis.set_xlim(0, 63)
    axis.set_title("Output at every trim code, 27 C and 1.8 V", fontsize=10)
    axis.legend(fontsize=7, loc="upper left")
    save(pyplot, figure, text, path)


def plot_startup(pyplot, runs, text, path):
    figure, axis = new_figure(pyplot)
    for corner, run in runs.items():
        curve = run["curve"]
        figures = run["figures"]
        conditions = run["conditions"]
        time_us = [value * 1e6 for value in curve["time"]]
        out = [100 * value / figures["vout_final_v"] for value in curve["out_v"]]
        bias = [100 * value / figures["ibias_ua"] for value in curve["bias_ua"]]
        where = corner_label(corner, conditions, ["vdd", "temp"])
        axis.plot(time_us, out, color=COLOURS[corner],
                  label=f"{where}, out, {figures['vout_final_v']:.4f} V, within 1% after {figures['settle_us']:.0f} us")
        peak = max(curve["bias_ua"])
        axis.plot(time_us, bias, color=COLOURS[corner], linestyle="--",
                  label=(f"{where}, bias copy, {figures['ibias_ua']:.3f} uA, peak {peak:.2f} uA, "
                         f"within 1% after {figures['bias_settle_us']:.0f} us"))
    axis.set_xlabel("Time from the start of the 10 us supply ramp (us)")
    axis.set_ylabel("Share of the final value (%)")
    axis.set_xlim(0, 400)
    axis.set_ylim(0, 150)
    axis.set_title("Start-up, code 32, 1 uA load on 50 pF (the bias copy's peak is cut off)", fontsize=10)
    axis.legend(fontsize=6, loc="lower right")
    save(pyplot, figure, text, path)


def read_models(pairs):
    models = {}
    for pair in pairs:
        corner, _, name = pair.partition("=")
        if corner not in CORNERS or not name:
            raise PlotError(f"--noise-model takes CORNER=PATH with a corner of {', '.join(CORNERS)}, not '{pair}'")
        path = Path(name)
        if not path.is_absolute():
            path = Path.cwd() / path
        say(f"reading the noise model for {corner} from {name}")
        models[corner] = read_table(path, ["frequency_hz", "model_v_per_rthz"], None, where=name)
        if min(models[corner]["frequency_hz"]) <= 0 or min(models[corner]["model_v_per_rthz"]) <= 0:
            raise PlotError(f"{name}: a log plot needs positive frequencies and densities")
    return models


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from the curve benches of " + CONFIG)
    parser.add_argument("--read", action="store_true", help="read the existing run folders instead of running signoff")
    parser.add_argument("--noise-model", action="append", default=[], metavar="CORNER=PATH",
                        help="model density table (columns frequency_hz, model_v_per_rthz), dashed on the noise plot")
    parser.add_argument("--out-dir", default=str(ROOT / "doc"), help="folder for the PNG files (default doc)")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out_dir = Path(arguments.out_dir).resolve()
    models = read_models(arguments.noise_model)
    commit = git_commit()
    say(f"commit {commit}")

    # run every bench, then read all of them before drawing
    if not arguments.read:
        for bench in BENCHES:
            say("running " + " ".join(command(bench)))
            result = subprocess.run(command(bench), cwd=ROOT)
            if result.returncode != 0:
                raise PlotError(f"signoff sim {bench} exited with {result.returncode}")
    runs = {bench: read_bench(bench) for bench in BENCHES}

    # draw each plot
    model_names = dict(pair.split("=", 1) for pair in arguments.noise_model)
    notes = {}
    for bench in BENCHES:
        notes[bench] = footer(bench, runs[bench], commit, not arguments.read,
                              model_names if bench == "curve_noise" else None)
    plot_temperature(pyplot, runs["curve_temperature"], notes["curve_temperature"],
                     out_dir / "datasheet_temperature.png")
    plot_supply(pyplot, runs["curve_supply"], notes["curve_supply"], out_dir / "datasheet_supply.png")
    plot_noise(pyplot, runs["curve_noise"], models, notes["curve_noise"], out_dir / "datasheet_noise.png")
    plot_trim(pyplot, runs["curve_trim"], notes["curve_trim"], out_dir / "datasheet_trim.png")
    plot_startup(pyplot, runs["curve_startup"], notes["curve_startup"], out_dir / "datasheet_startup.png")
    say("done")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"datasheet_plots: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
