#!/usr/bin/env python3
# Behavioural model of the threshold-difference reference

import argparse
import json
import math
import random
import sys

ZERO_CELSIUS = 273.15
CODES = 64
TYPICAL_CODE = 32
TARGET = 0.8
TRIM_TEMPERATURE = 27.0
TRIM_SUPPLY = 1.8
NOISE_BAND = (100.0, 100e3)
TEMPERATURES = (-40.0, -15.0, 10.0, 27.0, 50.0, 85.0)
SUPPLIES = (1.62, 1.8, 1.98)

# Pelgrom coefficients of threshold, V um, from the kit's models_global
PELGROM_VTH = {
    "nfet_01v8": 3.36e-3,
    "nfet_01v8_lvt": 5.46e-3,
    "pfet_01v8": 5.86e-3,
    "pfet_01v8_lvt": 10.9e-3,
}

# res_high_po mismatch: body per sqrt(w l), head per sqrt(w)
RESISTOR_BODY_MISMATCH = 2.06e-2
RESISTOR_HEAD_MISMATCH = 6.3e-2
RESISTOR_HEAD_SHEET = 345.8312
RESISTOR_BODY_SHEET = {"typ": 325.0, "high": 370.0, "low": 277.0}

# core device groups as drawn: type, units, W, L (um)
CORE_GROUPS = {
    "nmos_diode": ("nfet_01v8", 5, 2.0, 10.0),
    "nmos_follower": ("nfet_01v8_lvt", 14, 2.0, 10.0),
    "nsum_sink": ("nfet_01v8", 8, 4.0, 20.0),
    "psum_sink": ("nfet_01v8", 3, 4.0, 20.0),
    "nmos_feed": ("pfet_01v8_lvt", 2, 2.0, 8.0),
    "pmos_feed": ("pfet_01v8_lvt", 4, 2.0, 8.0),
    "pmos_follower": ("pfet_01v8", 4, 4.0, 5.0),
    "pmos_diode": ("pfet_01v8_lvt", 2, 4.0, 5.0),
}
CORE_DIVIDER = {"units": 10, "below": 2, "w": 0.35, "l": 140.0}

# branch currents in bias units, from the core's mirror ratios
PMOS_FEED_UNITS = 4.0
NSUM_SINK_UNITS = 2.0 * 1.6
PSUM_SINK_UNITS = 2.0 * 0.6

# buffer input stage: pair and degenerated mirror load
BUFFER_PAIR = ("pfet_01v8", 38.0, 5.0)
BUFFER_LOAD = ("nfet_01v8_lvt", 40.0, 2.0)
BUFFER_LOAD_RESISTOR = (0.69, 420.0, 200e3)

# bias block: ratio 8 beta multiplier, unit devices
BIAS_RATIO = 8.0
BIAS_NMOS = ("nfet_01v8", 2.0, 8.0)
BIAS_PMOS = ("pfet_01v8_lvt", 2.0, 8.0)


class ModelInputError(ValueError):
    pass


# Least-squares polynomial fits
def polyfit(xs, ys, order):
    if len(xs) != len(ys) or len(xs) <= order:
        raise ModelInputError("a fit of order %d needs more than %d points, got %d" % (order, order, len(xs)))
    size = order + 1
    matrix = [[sum(x ** (i + j) for x in xs) for j in range(size)] for i in range(size)]
    vector = [sum(y * x ** i for x, y in zip(xs, ys)) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-300:
            raise ModelInputError("the fit points do not span order %d" % order)
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(column + 1, size):
            factor = matrix[row][column] / matrix[column][column]
            for j in range(column, size):
                matrix[row][j] -= factor * matrix[column][j]
            vector[row] -= factor * vector[column]
    coefficients = [0.0] * size
    for row in reversed(range(size)):
        rest = sum(matrix[row][j] * coefficients[j] for j in range(row + 1, size))
        coefficients[row] = (vector[row] - rest) / matrix[row][row]
    return coefficients


def polyval(coefficients, x):
    return sum(c * x ** i for i, c in enumerate(coefficients))


# Input checks
def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelInputError("%s: not a number: %r" % (where, value))
    if not math.isfinite(value):
        raise ModelInputError("%s: not finite: %r" % (where, value))
    return float(value)


def numbers(values, where, length=None):
    if not isinstance(values, list) or not values:
        raise ModelInputError("%s: not a list of numbers" % where)
    result = [number(v, "%s[%d]" % (where, i)) for i, v in enumerate(values)]
    if length is not None and len(result) != length:
        raise ModelInputError("%s: %d values, expected %d" % (where, len(result), length))
    return result


def field(data, key, where):
    if not isinstance(data, dict) or key not in data:
        raise ModelInputError("%s: missing '%s'" % (where, key))
    return data[key]


def supply_slope(steps, value, where):
    """Slope of value against supply through the points, about the first point's supply."""
    if len({p["supply"] for p in steps}) < 2:
        raise ModelInputError("%s: one supply level only" % where)
    supply0 = steps[0]["supply"]
    return supply0, polyfit([p["supply"] - supply0 for p in steps], [value(p) for p in steps], 1)[1]


def complex_column(data, name, where, count):
    real = numbers(field(data, name + "_re", where), "%s.%s_re" % (where, name), count)
    imaginary = numbers(field(data, name + "_im", where), "%s.%s_im" % (where, name), count)
    return [complex(a, b) for a, b in zip(real, imaginary)]


def records(data, key, names, where):
    rows = field(data, key, where)
    if not isinstance(rows, list) or not rows:
        raise ModelInputError("%s.%s: no points" % (where, key))
    result = []
    for index, row in enumerate(rows):
        place = "%s.%s[%d]" % (where, key, index)
        result.append({name: number(field(row, name, place), place + "." + name) for name in names})
    return result


class Parameters:
    """Model parameters of one corner, from the model bench's block runs."""

    def __init__(self, data):
        self.corner = field(data, "corner", "parameters")
        if not isinstance(self.corner, str) or not self.corner:
            raise ModelInputError("parameters.corner: not a name")
        self.resistor_corner = field(data, "resistor_corner", "parameters")
        if self.resistor_corner not in RESISTOR_BODY_SHEET:
            raise ModelInputError("parameters.resistor_corner: %r is none of typ, high, low" % self.resistor_corner)
        self.temperature = number(field(data, "temperature", "parameters"), "parameters.temperature")
        self.supply = number(field(data, "supply", "parameters"), "parameters.supply")
        self._core(field(data, "core", "parameters"))
        self._ladder(field(data, "ladder", "parameters"))
        self._buffer(field(data, "buffer", "parameters"))
        self._noise(field(data, "noise", "parameters"))

    # core: nsum and dVP against temperature, rail and supply
    def _core(self, core):
        points = records(core, "points", ["temperature", "rail", "supply", "nsum", "psum", "vcore", "bias_ua"], "core")
        self.rail0 = number(field(core, "rail0", "core"), "core.rail0")
        supply_points = records(core, "supply_points", ["temperature", "rail", "supply", "nsum", "psum", "vcore", "bias_ua"], "core")
        nominal = [p for p in points if abs(p["rail"] - self.rail0) < 1e-9]
        temperatures = sorted({p["temperature"] for p in nominal})
        if len(temperatures) < 4:
            raise ModelInputError("core: %d temperatures at rail %g, need 4 or more" % (len(temperatures), self.rail0))
        shifted = [p["temperature"] - TRIM_TEMPERATURE for p in nominal]
        self.nsum_fit = polyfit(shifted, [p["nsum"] for p in nominal], 3)
        self.dvp_fit = polyfit(shifted, [p["psum"] - p["nsum"] for p in nominal], 3)
        ratios = [(p["vcore"] - p["nsum"]) / (p["psum"] - p["nsum"]) for p in nominal]
        self.b = sum(ratios) / len(ratios)

        # gm/Id of each device kind at 27 C, and the branch currents there
        gm = field(core, "gm_over_id", "core")
        self.gm_over_id = {name: number(field(gm, name, "core.gm_over_id"), "core.gm_over_id." + name)
                           for name in ("nmos_feed", "nmos_diode", "nmos_follower", "pmos_follower", "pmos_diode")}
        if any(value <= 0 for value in self.gm_over_id.values()):
            raise ModelInputError("core.gm_over_id: zero or negative")
        self.unit_current = number(field(core, "unit_current", "core"), "core.unit_current")
        self.follower_current = number(field(core, "follower_current", "core"), "core.follower_current")
        if self.unit_current <= 0 or not 0 < self.follower_current < NSUM_SINK_UNITS * self.unit_current:
            raise ModelInputError("core: branch currents out of order (unit %g A, follower %g A)"
                                  % (self.unit_current, self.follower_current))

        # rail slope of vcore at each temperature, then linear in temperature
        slopes = []
        for temperature in temperatures:
            here = [p for p in points if p["temperature"] == temperature]
            if len(here) < 2:
                raise ModelInputError("core: one rail level at %g C" % temperature)
            fit = polyfit([p["rail"] - self.rail0 for p in here], [p["vcore"] for p in here], 1)
            slopes.append(fit[1])
        self.rail_slope_fit = polyfit([t - TRIM_TEMPERATURE for t in temperatures], slopes, 1)

        # supply slope at 27 C
        at_trim = [p for p in nominal if abs(p["temperature"] - TRIM_TEMPERATURE) < 0.01]
        if not at_trim:
            raise ModelInputError("core: no point at 27 C")
        self.core_supply0, self.core_supply_slope = supply_slope(at_trim + supply_points, lambda p: p["vcore"], "core")

    # ladder: the ratio fb/out at every code at 27 C and three codes over temperature
    def _ladder(self, ladder):
        points = records(ladder, "points", ["code", "temperature", "ratio"], "ladder")
        codes = {int(round(p["code"])) for p in points if abs(p["temperature"] - TRIM_TEMPERATURE) < 0.01}
        if sorted(codes) != list(range(CODES)):
            raise ModelInputError("ladder: the 27 C points do not cover codes 0 to 63")
        ends = {}
        for code in (0, CODES - 1):
            here = [p for p in points if int(round(p["code"])) == code]
            if len({p["temperature"] for p in here}) < 3:
                raise ModelInputError("ladder: code %d has fewer than 3 temperatures" % code)
            ends[code] = polyfit([p["temperature"] - TRIM_TEMPERATURE for p in here], [p["ratio"] for p in here], 2)
        self.bottom_fit = ends[CODES - 1]
        self.unit_fit = [(a - b) / (CODES - 1) for a, b in zip(ends[0], ends[CODES - 1])]
        self.segments = {}
        for section in ("top", "unit", "bottom"):
            rows = records(field(ladder, "segments", "ladder"), section, ["w", "l"], "ladder.segments")
            self.segments[section] = [(row["w"], row["l"]) for row in rows]
        if len(self.segments["unit"]) != CODES - 1:
            raise ModelInputError("ladder: %d unit segments, expected %d" % (len(self.segments["unit"]), CODES - 1))

    # buffer: input error against out and temperature
    def _buffer(self, buffer):
        points = records(buffer, "points", ["code", "temperature", "supply", "inp", "fb", "out"], "buffer")
        supply_points = records(buffer, "supply_points", ["code", "temperature", "supply", "inp", "fb", "out"], "buffer")
        temperatures = sorted({p["temperature"] for p in points})
        if len(temperatures) < 3:
            raise ModelInputError("buffer: fewer than 3 temperatures")
        offsets = []
        inverse_gains = []
        for temperature in temperatures:
            here = [p for p in points if p["temperature"] == temperature]
            if len({p["out"] for p in here}) < 2:
                raise ModelInputError("buffer: one output level at %g C" % temperature)
            fit = polyfit([p["out"] for p in here], [p["inp"] - p["fb"] for p in here], 1)
            offsets.append(fit[0])
            inverse_gains.append(fit[1])
        shifted = [t - TRIM_TEMPERATURE for t in temperatures]
        self.offset_fit = polyfit(shifted, offsets, 2)
        self.inverse_gain_fit = polyfit(shifted, inverse_gains, 1)
        at_trim = [p for p in points if abs(p["temperature"] - TRIM_TEMPERATURE) < 0.01
                   and int(round(p["code"])) == TYPICAL_CODE]
        if not at_trim:
            raise ModelInputError("buffer: no point at 27 C and code 32")
        stage = field(buffer, "input_stage", "buffer")
        self.input_stage = {name: number(field(stage, name, "buffer.input_stage"), "buffer.input_stage." + name)
                            for name in ("pair_gm", "pair_current", "load_gm", "load_current", "feed_gm", "feed_copy_gm")}
        if any(value <= 0 for value in self.input_stage.values()):
            raise ModelInputError("buffer.input_stage: zero or negative")

        # control feed and its copy, as drawn in the simulated netlist
        feeds = field(buffer, "control_feeds", "buffer")
        self.control_feeds = {}
        for name in ("feed", "copy"):
            where = "buffer.control_feeds." + name
            device = field(field(feeds, name, "buffer.control_feeds"), "device", where)
            if device not in PELGROM_VTH:
                raise ModelInputError("%s.device: %r is not a known device" % (where, device))
            sizes = [number(field(feeds[name], key, where), "%s.%s" % (where, key)) for key in ("w", "l")]
            if min(sizes) <= 0:
                raise ModelInputError("%s: zero or negative size" % where)
            self.control_feeds[name] = (device, sizes[0], sizes[1])
        self.buffer_supply0, self.buffer_supply_slope = supply_slope(at_trim + supply_points,
                                                                     lambda p: p["inp"] - p["fb"], "buffer")

    # noise: block densities, vcore source impedance, buffer gain and input admittance
    def _noise(self, noise):
        self.frequency = numbers(field(noise, "frequency", "noise"), "noise.frequency")
        count = len(self.frequency)
        if count < 2 or any(b <= a for a, b in zip(self.frequency, self.frequency[1:])):
            raise ModelInputError("noise.frequency: not rising")
        if self.frequency[0] > NOISE_BAND[0] * 1.0001 or self.frequency[-1] < NOISE_BAND[1] * 0.9999:
            raise ModelInputError("noise.frequency: does not span 100 Hz to 100 kHz")
        self.core_density = numbers(field(noise, "core_density", "noise"), "noise.core_density", count)
        self.buffer_density = numbers(field(noise, "buffer_density", "noise"), "noise.buffer_density", count)
        self.core_impedance = complex_column(noise, "core_impedance", "noise", count)
        self.buffer_gain = complex_column(noise, "buffer_gain", "noise", count)
        self.input_admittance = complex_column(noise, "input_admittance", "noise", count)
        if any(d < 0 for d in self.core_density + self.buffer_density):
            raise ModelInputError("noise: negative density")
        self.noise_code = int(round(number(field(noise, "code", "noise"), "noise.code")))


def load_parameters(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as error:
        raise ModelInputError("%s: %s" % (path, error))
    return Parameters(data)


# Mismatch sample
class Mismatch:
    """One mismatch draw: threshold offsets in V, relative resistor errors."""

    def __init__(self, seed=None):
        self.values = {}
        self.ladder = {"top": [], "unit": [], "bottom": []}
        self.generator = random.Random(seed) if seed is not None else None

    def draw(self, sigma):
        if self.generator is None:
            return 0.0
        return self.generator.gauss(0.0, sigma)

    @staticmethod
    def threshold_sigma(device, units, w, l):
        return PELGROM_VTH[device] / math.sqrt(units * w * l)

    @staticmethod
    def resistor_sigma(w, l, head_share):
        body = RESISTOR_BODY_MISMATCH / math.sqrt(w * l)
        head = RESISTOR_HEAD_MISMATCH / math.sqrt(w)
        return math.hypot((1.0 - head_share) * body, head_share * head)


def head_share(w, l, resistor_corner):
    width = w - 0.001 - 0.0672 * max(0.69 - w, 0.0)
    head = RESISTOR_HEAD_SHEET / (width + 0.1558)
    body = RESISTOR_BODY_SHEET[resistor_corner] * (l + 0.247) / width
    return head / (head + body)


def mismatch_sigmas(parameters):
    """Standard deviation of every mismatch term: threshold offsets in V, resistor errors relative."""
    sigmas = {}
    for name, (device, units, w, l) in CORE_GROUPS.items():
        sigmas[name] = Mismatch.threshold_sigma(device, units, w, l)
    divider = CORE_DIVIDER
    share = head_share(divider["w"], divider["l"], parameters.resistor_corner)
    unit_sigma = Mismatch.resistor_sigma(divider["w"], divider["l"], share)
    sigmas["divider_below"] = unit_sigma / math.sqrt(divider["below"])
    sigmas["divider_above"] = unit_sigma / math.sqrt(divider["units"] - divider["below"])
    device, w, l = BUFFER_PAIR
    sigmas["buffer_pair"] = math.sqrt(2.0) * Mismatch.threshold_sigma(device, 1, w, l)
    device, w, l = BUFFER_LOAD
    sigmas["buffer_load"] = math.sqrt(2.0) * Mismatch.threshold_sigma(device, 1, w, l)
    device, w, l = parameters.control_feeds["feed"]
    sigmas["buffer_feed"] = Mismatch.threshold_sigma(device, 1, w, l)
    device, w, l = parameters.control_feeds["copy"]
    sigmas["buffer_feed_copy"] = Mismatch.threshold_sigma(device, 1, w, l)
    w, l, _ = BUFFER_LOAD_RESISTOR
    sigmas["buffer_load_resistor"] = math.sqrt(2.0) * Mismatch.resistor_sigma(w, l, head_share(w, l, parameters.resistor_corner))
    device, w, l = BIAS_NMOS
    sigmas["bias_nmos"] = math.hypot(Mismatch.threshold_sigma(device, 1, w, l), Mismatch.threshold_sigma(device, BIAS_RATIO, w, l))
    device, w, l = BIAS_PMOS
    sigmas["bias_pmos"] = math.sqrt(2.0) * Mismatch.threshold_sigma(device, 1, w, l)
    return sigmas


def ladder_sigmas(parameters):
    return {section: [Mismatch.resistor_sigma(w, l, head_share(w, l, parameters.resistor_corner)) for w, l in rows]
            for section, rows in parameters.segments.items()}


def draw_mismatch(parameters, seed):
    sample = Mismatch(seed)
    for name, sigma in mismatch_sigmas(parameters).items():
        sample.values[name] = sample.draw(sigma)
    for section, sigmas in ladder_sigmas(parameters).items():
        sample.ladder[section] = [sample.draw(sigma) for sigma in sigmas]
    return sample


def zero_sample(parameters):
    """A sample with every term zero, for setting terms one at a time."""
    sample = Mismatch()
    sample.values = {key: 0.0 for key in mismatch_sigmas(parameters)}
    sample.ladder = {section: [0.0] * len(rows) for section, rows in parameters.segments.items()}
    return sample


# Core
def nsum(parameters, temperature):
    return polyval(parameters.nsum_fit, temperature - TRIM_TEMPERATURE)


def dvp(parameters, temperature):
    return polyval(parameters.dvp_fit, temperature - TRIM_TEMPERATURE)


def branch_currents(parameters):
    """Core branch currents at 27 C: the bias unit, the divider and each pair member."""
    unit = parameters.unit_current
    follower = parameters.follower_current
    divider = NSUM_SINK_UNITS * unit - follower
    return {
        "unit": unit,
        "divider": divider,
        "nsum_sink": NSUM_SINK_UNITS * unit,
        "nmos_follower": follower,
        "psum_sink": PSUM_SINK_UNITS * unit,
        "pmos_diode": PSUM_SINK_UNITS * unit + divider,
        "pmos_follower": (PMOS_FEED_UNITS - PSUM_SINK_UNITS) * unit - divider,
    }


def gm_over_id(parameters, name, temperature):
    """gm/Id at temperature, scaled as 1/T from its 27 C value."""
    return parameters.gm_over_id[name] * (TRIM_TEMPERATURE + ZERO_CELSIUS) / (temperature + ZERO_CELSIUS)


def core_offsets(parameters, temperature, sample):
    """First-order shifts of nsum and dVP from the sample."""
    if sample is None or not sample.values:
        return 0.0, 0.0
    v = sample.values
    feed = gm_over_id(parameters, "nmos_feed", temperature)
    diode = gm_over_id(parameters, "nmos_diode", temperature)
    currents = branch_currents(parameters)

    # bias unit current, beta multiplier with its loop gain taken as ln(K)
    # The bias block's NMOS units run near the core diode's current density, so they share its gm/Id.
    bias = -(v["bias_nmos"] * diode + v["bias_pmos"] * feed) / math.log(BIAS_RATIO)

    # relative error of each branch current
    feed_n = bias - v["nmos_feed"] * feed
    feed_p = bias - v["pmos_feed"] * feed
    sink_n = feed_n + (v["nmos_diode"] - v["nsum_sink"]) * diode
    sink_p = feed_n + (v["nmos_diode"] - v["psum_sink"]) * diode
    follower_n = sink_n * currents["nsum_sink"] / currents["nmos_follower"]
    diode_p = sink_p * currents["psum_sink"] / currents["pmos_diode"]
    follower_p = ((feed_p * PMOS_FEED_UNITS * currents["unit"] - diode_p * currents["pmos_diode"])
                  / currents["pmos_follower"])

    # pair voltages: threshold difference plus each member's gate drive change
    shift_n = (v["nmos_diode"] - v["nmos_follower"] + feed_n / diode
               - follower_n / gm_over_id(parameters, "nmos_follower", temperature))
    shift_p = (v["pmos_follower"] - v["pmos_diode"]
               + follower_p / gm_over_id(parameters, "pmos_follower", temperature)
               - diode_p / gm_over_id(parameters, "pmos_diode", temperature))
    return shift_n, shift_p


def divider_ratio(parameters, sample):
    b = parameters.b
    if sample is None or not sample.values:
        return b
    return b * (1.0 + (1.0 - b) * (sample.values["divider_below"] - sample.values["divider_above"]))


def vcore(parameters, temperature, out, supply, sample=None):
    """vcore = nsum + b dVP, plus the rail (out) and supply slopes."""
    shift_n, shift_p = core_offsets(parameters, temperature, sample)
    b = divider_ratio(parameters, sample)
    rail_slope = polyval(parameters.rail_slope_fit, temperature - TRIM_TEMPERATURE)
    return (nsum(parameters, temperature) + shift_n
            + b * (dvp(parameters, temperature) + shift_p)
            + rail_slope * (out - parameters.rail0)
            + parameters.core_supply_slope * (supply - parameters.core_supply0))


# Ladder
def ratio(parameters, code, temperature, sample=None):
    """r(code) = (R_bottom + (63 - code) R_unit) / R_total."""
    if not 0 <= code < CODES or int(code) != code:
        raise ModelInputError("code %r is outside 0 to 63" % code)
    shifted = temperature - TRIM_TEMPERATURE
    bottom = polyval(parameters.bottom_fit, shifted)
    unit = polyval(parameters.unit_fit, shifted)
    if sample is None or not any(sample.ladder.values()):
        return bottom + (CODES - 1 - code) * unit
    top = 1.0 - bottom - (CODES - 1) * unit
    sections = {}
    for section, total in (("top", top), ("bottom", bottom)):
        errors = sample.ladder[section]
        sections[section] = sum(total / len(errors) * (1.0 + e) for e in errors)
    units = [unit * (1.0 + e) for e in sample.ladder["unit"]]
    below = sections["bottom"] + sum(units[code:])
    return below / (sections["top"] + sum(units) + sections["bottom"])


# Buffer
def buffer_offset(parameters, temperature, sample=None):
    """Input offset: inp - fb at zero output, plus the sample's pair, load and control feed terms."""
    offset = polyval(parameters.offset_fit, temperature - TRIM_TEMPERATURE)
    if sample is None or not sample.values:
        return offset
    v = sample.values
    stage = parameters.input_stage
    degeneration = stage["load_gm"] * BUFFER_LOAD_RESISTOR[2]
    load_error = (v["buffer_load"] * stage["load_gm"]
                  + v["buffer_load_resistor"] * stage["load_current"] * degeneration) / (1.0 + degeneration)

    # XPfeed's current ends in drive and XPfeed_copy's is mirrored out of it, so the pair takes up
    # their difference. A threshold up on XPfeed (less current) leaves inp below fb.
    feed_error = (v["buffer_feed_copy"] * stage["feed_copy_gm"]
                  - v["buffer_feed"] * stage["feed_gm"])
    return offset + v["buffer_pair"] + load_error / stage["pair_gm"] + feed_error / stage["pair_gm"]


def inverse_gain(parameters, temperature):
    return polyval(parameters.inverse_gain_fit, temperature - TRIM_TEMPERATURE)


# Output
def output(parameters, temperature, supply, code, sample=None):
    """Solves out = (vcore(out) - Vos) / (r(code) + 1/A), since the core's rail hangs on out."""
    r = ratio(parameters, code, temperature, sample)
    offset = buffer_offset(parameters, temperature, sample)
    offset += parameters.buffer_supply_slope * (supply - parameters.buffer_supply0)
    gain_term = inverse_gain(parameters, temperature)
    out = TARGET
    for _ in range(50):
        updated = (vcore(parameters, temperature, out, supply, sample) - offset) / (r + gain_term)
        if abs(updated - out) < 1e-12:
            return updated
        out = updated
    raise ModelInputError("out did not converge at %g C, code %d" % (temperature, code))


def trim_code(parameters, sample=None):
    """The benches' search: successive approximation below 0.8 V, then the nearer neighbour."""
    code = 0
    for bit in (32, 16, 8, 4, 2, 1):
        if output(parameters, TRIM_TEMPERATURE, TRIM_SUPPLY, code + bit, sample) < TARGET:
            code += bit
    below = TARGET - output(parameters, TRIM_TEMPERATURE, TRIM_SUPPLY, code, sample)
    if code + 1 < CODES:
        above = output(parameters, TRIM_TEMPERATURE, TRIM_SUPPLY, code + 1, sample) - TARGET
        if above < below:
            code += 1
    return code


# Noise
def closed_loop_gain(parameters, code, index):
    gain = parameters.buffer_gain[index]
    return gain / (1.0 + ratio(parameters, code, parameters.temperature) * gain)


def vcore_filter(parameters, index):
    """Divider source impedance against the buffer's input admittance."""
    return 1.0 / (1.0 + parameters.core_impedance[index] * parameters.input_admittance[index])


def noise_contributions(parameters, code=TYPICAL_CODE):
    """Output noise density of each block, V^2/Hz, at every frequency."""
    core = []
    buffer = []
    for index in range(len(parameters.frequency)):
        loop = abs(closed_loop_gain(parameters, code, index))
        reference = abs(closed_loop_gain(parameters, parameters.noise_code, index))
        shaped = abs(vcore_filter(parameters, index))
        core.append((loop * shaped * parameters.core_density[index]) ** 2)
        buffer.append((loop / reference * parameters.buffer_density[index]) ** 2)
    return {"core": core, "buffer_ladder": buffer}


def noise_density(parameters, code=TYPICAL_CODE):
    parts = noise_contributions(parameters, code)
    return [math.sqrt(a + b) for a, b in zip(parts["core"], parts["buffer_ladder"])]


def integrate_power(frequency, power, low=NOISE_BAND[0], high=NOISE_BAND[1]):
    """Integral of a power density, exact for a power law between points."""
    if len(frequency) != len(power) or len(frequency) < 2:
        raise ModelInputError("integration needs matching lists of two or more points")
    total = 0.0
    for (f1, p1), (f2, p2) in zip(zip(frequency, power), zip(frequency[1:], power[1:])):
        if f2 <= f1 or p1 < 0 or p2 < 0:
            raise ModelInputError("integration needs rising frequencies and densities of zero or more")
        if f2 <= low * 0.9999 or f1 >= high * 1.0001:
            continue
        if p1 == 0.0 or p2 == 0.0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        exponent = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(exponent + 1.0) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (exponent + 1.0) * ((f2 / f1) ** (exponent + 1.0) - 1.0)
    return total


def integrated_noise(frequency, density):
    return math.sqrt(integrate_power(frequency, [d * d for d in density]))


# Comparison with the transistors
def worst_difference(model, transistors):
    """The difference of largest magnitude, with its sign, over matching keys."""
    if not model or set(model) != set(transistors):
        raise ModelInputError("model and transistor points differ: %s against %s"
                              % (sorted(model), sorted(transistors)))
    worst = None
    for key in sorted(model):
        difference = number(model[key], "model %s" % (key,)) - number(transistors[key], "transistors %s" % (key,))
        if worst is None or abs(difference) > abs(worst[1]):
            worst = (key, difference)
    return worst


def decibels(model, transistors):
    if model <= 0 or transistors <= 0:
        raise ModelInputError("noise of zero or less: %g against %g" % (model, transistors))
    return 20.0 * math.log10(model / transistors)


# Error budget and spread
def budget(parameters):
    """Each mismatch term alone at 3 sigma: its shift of out at 27 C, 1.8 V and code 32."""
    nominal = output(parameters, TRIM_TEMPERATURE, TRIM_SUPPLY, TYPICAL_CODE)
    rows = []
    for name, sigma in mismatch_sigmas(parameters).items():
        sample = zero_sample(parameters)
        sample.values[name] = 3.0 * sigma
        shifted = output(parameters, TRIM_TEMPERATURE, TRIM_SUPPLY, TYPICAL_CODE, sample)
        rows.append((name, sigma, shifted - nominal))

    # ladder segments: their 3-sigma shifts add as a root sum of squares
    total = 0.0
    for section, sigmas in ladder_sigmas(parameters).items():
        for index, sigma in enumerate(sigmas):
            sample = zero_sample(parameters)
            sample.ladder[section][index] = 3.0 * sigma
            total += (output(parameters, TRIM_TEMPERATURE, TRIM_SUPPLY, TYPICAL_CODE, sample) - nominal) ** 2
    rows.append(("ladder", float("nan"), math.sqrt(total)))
    return rows


def trimmed_budget(parameters, temperatures=TEMPERATURES, supplies=(SUPPLIES[0], SUPPLIES[-1])):
    """Trimmed error without mismatch: the code's residual, then temperature and supply about it."""
    code = trim_code(parameters)
    trimmed = output(parameters, TRIM_TEMPERATURE, TRIM_SUPPLY, code)
    over_temperature = [output(parameters, t, TRIM_SUPPLY, code) - trimmed for t in temperatures]
    over_supply = [output(parameters, TRIM_TEMPERATURE, s, code) - trimmed for s in supplies]
    return {
        "code": code,
        "residual": trimmed - TARGET,
        "temperature": (min(over_temperature), max(over_temperature)),
        "supply": (min(over_supply), max(over_supply)),
    }


def statistics(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma


def spread(parameters, samples=500, seed=1, temperatures=TEMPERATURES, supplies=SUPPLIES):
    """Untrimmed spread, trimmed error over temperature and supply, and code steps, over samples."""
    untrimmed = []
    highest = []
    lowest = []
    steps = []
    codes = []
    for index in range(samples):
        sample = draw_mismatch(parameters, seed + index)
        untrimmed.append(output(parameters, TRIM_TEMPERATURE, TRIM_SUPPLY, TYPICAL_CODE, sample))
        code = trim_code(parameters, sample)
        codes.append(code)
        values = [output(parameters, t, s, code, sample) for t in temperatures for s in supplies]
        highest.append(max(values))
        lowest.append(min(values))
        transfer = [output(parameters, TRIM_TEMPERATURE, TRIM_SUPPLY, c, sample) for c in range(CODES)]
        steps.extend((b - a) / a for a, b in zip(transfer, transfer[1:]))
    return {
        "untrimmed": statistics(untrimmed),
        "highest": statistics(highest),
        "lowest": statistics(lowest),
        "step_least": min(steps),
        "step_greatest": max(steps),
        "codes": (min(codes), max(codes)),
        "samples": samples,
        "seed": seed,
    }


# Command line
def main(arguments):
    parser = argparse.ArgumentParser(description="Behavioural model of the reference at one corner")
    parser.add_argument("parameters", help="model_parameters.json from a model bench run")
    parser.add_argument("--samples", type=int, default=500, help="mismatch samples for the spread (default 500)")
    parser.add_argument("--noise-file", help="write the output noise density at the trimmed code to this file")
    options = parser.parse_args(arguments)
    try:
        parameters = load_parameters(options.parameters)
        if options.samples < 2:
            raise ModelInputError("--samples needs 2 or more")
    except ModelInputError as error:
        print("vref_model: %s" % error, file=sys.stderr)
        return 1
    samples = options.samples

    # nominal figures
    print("corner %s, from %s" % (parameters.corner, options.parameters))
    print("out at 27 C, 1.8 V, code 32: %.5f V" % output(parameters, TRIM_TEMPERATURE, TRIM_SUPPLY, TYPICAL_CODE))
    print("core: b %.4f, rail slope at 27 C %.2f mV/V, supply slope %.3f mV/V"
          % (parameters.b, parameters.rail_slope_fit[0] * 1e3, parameters.core_supply_slope * 1e3))
    print("buffer: offset at 27 C %+.3f mV, dc gain %.1f dB"
          % (parameters.offset_fit[0] * 1e3, -20.0 * math.log10(abs(inverse_gain(parameters, TRIM_TEMPERATURE)))))

    # noise by block
    density = noise_density(parameters)
    print("noise 100 Hz to 100 kHz, code 32: %.2f uVrms" % (integrated_noise(parameters.frequency, density) * 1e6))
    for name, power in noise_contributions(parameters).items():
        print("  %-14s %.2f uVrms" % (name, math.sqrt(integrate_power(parameters.frequency, power)) * 1e6))

    # trimmed error without mismatch
    trimmed = trimmed_budget(parameters)
    print("trimmed without mismatch: code %d, residual %+.2f mV, temperature %+.2f to %+.2f mV, supply %+.2f to %+.2f mV"
          % (trimmed["code"], trimmed["residual"] * 1e3, trimmed["temperature"][0] * 1e3, trimmed["temperature"][1] * 1e3,
             trimmed["supply"][0] * 1e3, trimmed["supply"][1] * 1e3))

    # mismatch terms
    print("mismatch budget, each term alone at +3 sigma, out at 27 C, 1.8 V, code 32")
    squares = 0.0
    for name, sigma, shift in budget(parameters):
        squares += shift * shift
        print("  %-22s sigma %-10s out %+.2f mV" % (name, "-" if math.isnan(sigma) else "%.3g" % sigma, shift * 1e3))
    print("  %-22s %-16s out %.2f mV" % ("root sum of squares", "", math.sqrt(squares) * 1e3))

    # spread over samples
    result = spread(parameters, samples)
    mean, sigma = result["untrimmed"]
    print("untrimmed out, code 32: mean %.4f V, sigma %.2f mV, %d samples from seed %d"
          % (mean, sigma * 1e3, result["samples"], result["seed"]))
    high_mean, high_sigma = result["highest"]
    low_mean, low_sigma = result["lowest"]
    print("trimmed out over -40 to 85 C and 1.62 to 1.98 V: %.4f to %.4f V (mean - 3 sigma of the lowest, mean + 3 sigma of the highest)"
          % (low_mean - 3 * low_sigma, high_mean + 3 * high_sigma))
    print("trim codes %d to %d" % result["codes"])
    print("code step at 27 C, 1.8 V: %.3f %% to %.3f %% of out" % (result["step_least"] * 100, result["step_greatest"] * 100))

    # density at the trimmed code, for the datasheet
    if options.noise_file:
        code = trim_code(parameters)
        with open(options.noise_file, "w") as handle:
            handle.write("frequency_hz model_v_per_rthz\n")
            for frequency, value in zip(parameters.frequency, noise_density(parameters, code)):
                handle.write("%.6e %.6e\n" % (frequency, value))
        print("noise density at code %d written to %s" % (code, options.noise_file))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
