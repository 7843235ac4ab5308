#!/usr/bin/env python3
# Model bench: block runs, model parameters, comparison with the whole circuit

import json
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "model"))
import vref_model as model  # noqa: E402

COMPARED_CODES = (0, 32, 63)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# tagged lines that each block deck prints, with their field counts
TAGS = {
    "core_point": 7,
    "core_supply": 7,
    "core_noise_point": 4,
    "core_gm": 7,
    "ladder_point": 4,
    "buffer_point": 7,
    "buffer_supply": 7,
    "buffer_noise_point": 5,
    "buffer_gm": 6,
    "whole_point": 6,
    "whole_noise_point": 6,
    "whole_noise_total": 1,
}

# ngspice messages that void a run
FAILURES = re.compile(r"^\s*(Error\b|.*\bsimulation\(s\) aborted|.*\bTimestep too small|.*\bsingular matrix)", re.I)


class BenchError(RuntimeError):
    pass


def progress(message):
    print("model bench: %s" % message, file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError("%s is not set" % name)
    return value


# Deck runs
def compose(deck, header, netlist, parameters, path):
    with open(os.path.join(ROOT, deck)) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"^(\.include\s+)(\S+)\s*$", line, re.I)
        if match and not os.path.isabs(match.group(2)):
            line = match.group(1) + os.path.join(ROOT, match.group(2))
        body.append(line)
    text = [lines[0], ".include %s" % header, ".include %s" % netlist]
    text += [".param %s=%.9g" % (name, value) for name, value in parameters.items()]
    with open(path, "w") as handle:
        handle.write("\n".join(text + body) + "\n")


def run_deck(name, deck, directory, header, netlist, parameters=None):
    path = os.path.join(directory, "model_%s.sp" % name)
    log = os.path.join(directory, "model_%s.log" % name)
    messages = os.path.join(directory, "model_%s.err" % name)
    compose(deck, header, netlist, parameters or {}, path)
    progress("running %s" % deck)
    with open(log, "w") as out, open(messages, "w") as err:
        status = subprocess.run(["ngspice", "-b", path], cwd=directory, stdout=out, stderr=err).returncode
    with open(log) as handle:
        text = handle.read()
    with open(messages) as handle:
        errors = handle.read()
    if status != 0:
        raise BenchError("ngspice exited %d on %s (%s)" % (status, deck, log))
    for line in (text + "\n" + errors).splitlines():
        if FAILURES.match(line):
            raise BenchError("%s: %s" % (deck, line.strip()))
    return parse_tagged(text, deck)


def parse_tagged(text, source):
    """Tagged lines of a log, as lists of numbers under their tag."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in TAGS:
            continue
        tag = fields[0]
        values = fields[1:]
        if len(values) != TAGS[tag] or not all(re.fullmatch(NUMBER, v) for v in values):
            raise BenchError("%s: unreadable line: %s" % (source, line.strip()))
        found.setdefault(tag, []).append([float(v) for v in values])
    return found


def need(found, tag, source, count=None):
    rows = found.get(tag, [])
    if not rows or (count is not None and len(rows) != count):
        raise BenchError("%s: %d '%s' lines, expected %s" % (source, len(rows), tag, count or "some"))
    return rows


def read_table(path, columns):
    """A wrdata table with a header line: frequency, then the named columns."""
    if not os.path.isfile(path):
        raise BenchError("missing %s" % path)
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or len(lines[0]) != columns + 1:
        raise BenchError("%s: header has %d columns, expected %d" % (path, len(lines[0]) if lines else 0, columns + 1))
    rows = []
    for fields in lines[1:]:
        if len(fields) != columns + 1 or not all(re.fullmatch(NUMBER, v) for v in fields):
            raise BenchError("%s: unreadable line: %s" % (path, " ".join(fields)))
        rows.append([float(v) for v in fields])
    if len(rows) < 2:
        raise BenchError("%s: fewer than two points" % path)
    return rows


def trim_segments(netlist):
    """Ladder segment geometry from the simulated vref_trim netlist."""
    segments = {"top": [], "unit": [], "bottom": []}
    inside = False
    with open(netlist) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                inside = len(fields) > 1 and fields[1] == "vref_trim"
                continue
            if fields[0].lower() == ".ends":
                inside = False
                continue
            match = re.match(r"^X(top|unit|bottom)\d+$", fields[0])
            if inside and match:
                sizes = dict(re.findall(r"\b([wl])=(%s)" % NUMBER, line))
                if set(sizes) != {"w", "l"}:
                    raise BenchError("vref_trim segment without w and l: %s" % line.strip())
                segments[match.group(1)].append({"w": float(sizes["w"]), "l": float(sizes["l"])})
    if not all(segments.values()):
        raise BenchError("no ladder segments of vref_trim in %s" % netlist)
    return segments


def control_feeds(netlist):
    """Device and size of the buffer's XPfeed and XPfeed_copy from the simulated vref_buffer netlist."""
    feeds = {}
    inside = False
    with open(netlist) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                inside = len(fields) > 1 and fields[1] == "vref_buffer"
                continue
            if fields[0].lower() == ".ends":
                inside = False
                continue
            name = {"xpfeed": "feed", "xpfeed_copy": "copy"}.get(fields[0].lower())
            if not inside or name is None:
                continue
            device = re.search(r"\bsky130_fd_pr__(\w+)", line)
            sizes = {key.lower(): float(value) for key, value in re.findall(r"\b([wlWL])=(%s)" % NUMBER, line)}
            if not device or set(sizes) != {"w", "l"}:
                raise BenchError("vref_buffer %s without a device, w and l: %s" % (fields[0], line.strip()))
            feeds[name] = {"device": device.group(1), "w": sizes["w"], "l": sizes["l"]}
    if set(feeds) != {"feed", "copy"}:
        raise BenchError("no XPfeed and XPfeed_copy of vref_buffer in %s" % netlist)
    return feeds


def live_bias(rows, column, windows):
    low, high = windows["bias_low"], windows["bias_high"]
    return all(low <= row[column] <= high for row in rows)


def read_windows():
    windows = {}
    with open(os.path.join(ROOT, "benches/windows.inc")) as handle:
        for name, value in re.findall(r"\b(\w+)=(%s)" % NUMBER, handle.read()):
            windows[name] = float(value)
    for name in ("bias_low", "bias_high", "vcore_low", "vcore_high", "out_low", "out_high"):
        if name not in windows:
            raise BenchError("benches/windows.inc has no %s" % name)
    return windows


# Parameters from the block runs
def core_parameters(found):
    names = ["temperature", "rail", "supply", "nsum", "psum", "vcore", "bias_ua"]
    points = need(found, "core_point", "core run", len(model.TEMPERATURES) * 3)
    supply = need(found, "core_supply", "core run", 2)
    gm = need(found, "core_gm", "core run", 1)[0]
    return {"rail0": 0.8, "points": [dict(zip(names, row)) for row in points],
            "supply_points": [dict(zip(names, row)) for row in supply],
            "gm_over_id": dict(zip(["nmos_feed", "nmos_diode", "nmos_follower", "pmos_follower", "pmos_diode"], gm[:5])),
            "unit_current": gm[5], "follower_current": gm[6]}


def ladder_parameters(found, segments):
    points = need(found, "ladder_point", "ladder run", model.CODES + 3 * (len(model.TEMPERATURES) - 1))
    return {"points": [{"code": row[0], "temperature": row[1], "ratio": row[2]} for row in points],
            "segments": segments}


def buffer_parameters(found):
    names = ["code", "temperature", "supply", "inp", "fb", "out", "bias_ua"]
    points = need(found, "buffer_point", "buffer run", len(model.TEMPERATURES) * len(COMPARED_CODES))
    supply = need(found, "buffer_supply", "buffer run", 2)
    gm = need(found, "buffer_gm", "buffer run", 1)[0]
    return {"points": [dict(zip(names, row)) for row in points],
            "supply_points": [dict(zip(names, row)) for row in supply],
            "input_stage": dict(zip(["pair_gm", "pair_current", "load_gm", "load_current", "feed_gm", "feed_copy_gm"], gm))}


def noise_parameters(directory):
    core = read_table(os.path.join(directory, "core_noise.txt"), 1)
    impedance = read_table(os.path.join(directory, "core_impedance.txt"), 2)
    buffer_ac = read_table(os.path.join(directory, "buffer_ac.txt"), 4)
    buffer_noise = read_table(os.path.join(directory, "buffer_noise.txt"), 1)
    frequency = [row[0] for row in core]
    for table, name in ((impedance, "core_impedance"), (buffer_ac, "buffer_ac"), (buffer_noise, "buffer_noise")):
        if [row[0] for row in table] != frequency:
            raise BenchError("%s: frequencies differ from core_noise" % name)
    return {
        "code": model.TYPICAL_CODE,
        "frequency": frequency,
        "core_density": [row[1] for row in core],
        "core_impedance_re": [row[1] for row in impedance],
        "core_impedance_im": [row[2] for row in impedance],
        "buffer_gain_re": [row[1] for row in buffer_ac],
        "buffer_gain_im": [row[2] for row in buffer_ac],
        "input_admittance_re": [row[3] for row in buffer_ac],
        "input_admittance_im": [row[4] for row in buffer_ac],
        "buffer_density": [row[1] for row in buffer_noise],
    }


# Comparison
def compare(parameters, whole, noise_total, transistor_density):
    model_points = {}
    transistor_points = {}
    for code, temperature, supply, _, out, _ in whole:
        key = (int(code), round(temperature, 3))
        transistor_points[key] = out
        model_points[key] = model.output(parameters, temperature, supply, int(code))
    worst_key, worst = model.worst_difference(model_points, transistor_points)
    density = model.noise_density(parameters)
    model_noise = model.integrated_noise(parameters.frequency, density)
    return {
        "points": sorted((key, model_points[key], transistor_points[key]) for key in model_points),
        "worst_key": worst_key,
        "worst": worst,
        "model_noise": model_noise,
        "noise_db": model.decibels(model_noise, noise_total),
        "density": density,
        "transistor_density": transistor_density,
    }


def write_outputs(directory, parameters_data, result, frequency):
    with open(os.path.join(directory, "model_parameters.json"), "w") as handle:
        json.dump(parameters_data, handle, indent=1)
    with open(os.path.join(directory, "model_output.txt"), "w") as handle:
        handle.write("code temperature_c model_v transistor_v difference_mv\n")
        for (code, temperature), modelled, simulated in result["points"]:
            handle.write("%d %g %.7f %.7f %.4f\n" % (code, temperature, modelled, simulated, (modelled - simulated) * 1e3))
    with open(os.path.join(directory, "model_noise.txt"), "w") as handle:
        handle.write("frequency_hz model_v_per_rthz transistor_v_per_rthz\n")
        for f, m, t in zip(frequency, result["density"], result["transistor_density"]):
            handle.write("%.6e %.6e %.6e\n" % (f, m, t))


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    directory = environment("SIGNOFF_DIR")
    corner = environment("SIGNOFF_CORNER")
    resistor_corner = environment("SIGNOFF_RES")
    windows = read_windows()

    # block runs
    core = run_deck("core", "benches/model_core.sp", directory, header, netlist)
    noise_point = need(core, "core_noise_point", "core run", 1)[0]
    ladder = run_deck("ladder", "benches/model_ladder.sp", directory, header, netlist)
    buffer = run_deck("buffer", "benches/model_buffer.sp", directory, header, netlist, {"vinp": noise_point[2]})

    # whole circuit
    whole_found = run_deck("whole", "benches/model_whole.sp", directory, header, netlist)
    whole = need(whole_found, "whole_point", "whole run", len(model.TEMPERATURES) * len(COMPARED_CODES))
    whole_noise = need(whole_found, "whole_noise_point", "whole run", 1)[0]
    noise_total = need(whole_found, "whole_noise_total", "whole run", 1)[0][0]
    transistor_noise = read_table(os.path.join(directory, "whole_noise.txt"), 1)

    # windows on every block and on the whole circuit
    live = live_bias(need(core, "core_point", "core run"), 6, windows)
    live = live and live_bias(need(buffer, "buffer_point", "buffer run"), 6, windows)
    live = live and live_bias(whole, 5, windows)
    typical = [row for row in whole if int(row[0]) == model.TYPICAL_CODE] + [whole_noise]
    live = live and all(windows["out_low"] <= row[4] <= windows["out_high"] for row in typical)
    live = live and all(windows["vcore_low"] <= row[3] <= windows["vcore_high"] for row in whole)

    # parameters and comparison
    data = {
        "corner": corner,
        "resistor_corner": resistor_corner,
        "temperature": noise_point[0],
        "supply": noise_point[1],
        "core": core_parameters(core),
        "ladder": ladder_parameters(ladder, trim_segments(netlist)),
        "buffer": dict(buffer_parameters(buffer), control_feeds=control_feeds(netlist)),
        "noise": noise_parameters(directory),
    }
    parameters = model.Parameters(data)
    if [row[0] for row in transistor_noise] != parameters.frequency:
        raise BenchError("whole_noise: frequencies differ from core_noise")
    result = compare(parameters, whole, noise_total, [row[1] for row in transistor_noise])
    write_outputs(directory, data, result, parameters.frequency)
    progress("worst output difference %.3f mV at code %d, %g C; noise %.2f against %.2f uVrms"
             % (result["worst"] * 1e3, result["worst_key"][0], result["worst_key"][1],
                result["model_noise"] * 1e6, noise_total * 1e6))

    # figures, only with a live circuit
    figures = [
        ("ibias_ua", whole_noise[5]),
        ("vout_error_mv", abs(result["worst"]) * 1e3),
        ("vout_error_code", result["worst_key"][0]),
        ("vout_error_temp_c", result["worst_key"][1]),
        ("noise_error_db", abs(result["noise_db"])),
        ("model_noise_uvrms", result["model_noise"] * 1e6),
        ("transistor_noise_uvrms", noise_total * 1e6),
    ]
    for name, value in figures:
        print("%s = %s" % (name, ("%.6g" % value) if live else "nan"), flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ModelInputError, OSError) as error:
        print("model bench: %s" % error, file=sys.stderr)
        sys.exit(1)
