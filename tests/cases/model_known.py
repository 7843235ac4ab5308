#!/usr/bin/env python3
# Known-answer parameters for the model tests
#
# Usage: python3 tests/cases/model_known.py > tests/cases/model_known.json
# Linear core, a ladder with 1.5e-3 per code above 0.25, 1 mV of offset, A of 1000, flat noise.

import json
import sys

TEMPERATURES = (-40.0, -15.0, 10.0, 27.0, 50.0, 85.0)


def nsum(temperature):
    return 0.10 - 20e-6 * (temperature - 27.0)


def dvp(temperature):
    return 0.70 + 150e-6 * (temperature - 27.0)


def ratio(code):
    return 0.25 + (63 - code) * 1.5e-3


# core points at three rail levels with no rail or supply slope
core_points = []
for temperature in TEMPERATURES:
    for rail in (0.65, 0.8, 0.95):
        low, high = nsum(temperature), nsum(temperature) + dvp(temperature)
        core_points.append({"temperature": temperature, "rail": rail, "supply": 1.8, "nsum": low, "psum": high,
                            "vcore": low + 0.2 * (high - low), "bias_ua": 0.24})
supply_points = [dict(core_points[10], supply=1.62), dict(core_points[10], supply=1.98)]

# ladder, flat in temperature
ladder_points = [{"code": code, "temperature": 27.0, "ratio": ratio(code)} for code in range(64)]
for code in (0, 32, 63):
    for temperature in (-40.0, -15.0, 10.0, 50.0, 85.0):
        ladder_points.append({"code": code, "temperature": temperature, "ratio": ratio(code)})
segments = {"top": [{"w": 5.73, "l": 50.0}] * 30, "unit": [{"w": 5.73, "l": 12.0}] * 63,
            "bottom": [{"w": 5.73, "l": 50.0}] * 40}

# buffer: inp - fb = 1 mV + out / 1000
buffer_points = []
for code in (0, 32, 63):
    out = 0.8 * ratio(32) / ratio(code)
    for temperature in TEMPERATURES:
        error = 1e-3 + out / 1000.0
        buffer_points.append({"code": code, "temperature": temperature, "supply": 1.8, "inp": 0.24,
                              "fb": 0.24 - error, "out": out, "bias_ua": 0.24})
buffer_supply = [dict(buffer_points[9], supply=1.62), dict(buffer_points[9], supply=1.98)]

# noise: 100 nV/rtHz at vcore, no filter, a buffer gain of 1e9 and no buffer noise
frequency = [100.0 * 10 ** (index / 10.0) for index in range(31)]
count = len(frequency)
noise = {
    "code": 32,
    "frequency": frequency,
    "core_density": [100e-9] * count,
    "core_impedance_re": [0.0] * count,
    "core_impedance_im": [0.0] * count,
    "buffer_gain_re": [1e9] * count,
    "buffer_gain_im": [0.0] * count,
    "input_admittance_re": [0.0] * count,
    "input_admittance_im": [0.0] * count,
    "buffer_density": [0.0] * count,
}

json.dump({
    "generated": "tests/cases/model_known.py",
    "corner": "tt",
    "resistor_corner": "typ",
    "temperature": 27.0,
    "supply": 1.8,
    "core": {"rail0": 0.8, "points": core_points, "supply_points": supply_points,
             "gm_over_id": {"nmos_feed": 9.0, "nmos_diode": 20.0, "nmos_follower": 23.0,
                            "pmos_follower": 16.0, "pmos_diode": 12.0},
             "unit_current": 0.24e-6, "follower_current": 0.45e-6},
    "ladder": {"points": ladder_points, "segments": segments},
    "buffer": {"points": buffer_points, "supply_points": buffer_supply,
               "input_stage": {"pair_gm": 12e-6, "pair_current": 0.7e-6, "load_gm": 19e-6, "load_current": 0.7e-6,
                               "feed_gm": 3e-6, "feed_copy_gm": 3e-6},
               "control_feeds": {"feed": {"device": "pfet_01v8_lvt", "w": 2.0, "l": 16.0},
                                 "copy": {"device": "pfet_01v8_lvt", "w": 2.0, "l": 16.0}}},
    "noise": noise,
}, sys.stdout, indent=1)
sys.stdout.write("\n")
