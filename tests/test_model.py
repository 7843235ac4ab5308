#!/usr/bin/env python3
# Behavioural model and model bench tests

import copy
import json
import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
os.chdir(ROOT)
import vref_model as model  # noqa: E402
import model_bench as bench  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
failures = 0


def result(label, ok):
    global failures
    if ok:
        print("pass: %s" % label)
    else:
        failures += 1
        print("FAIL: %s" % label)


def raises(error, action):
    try:
        action()
    except error:
        return True
    except Exception as other:
        print("  raised %s: %s" % (type(other).__name__, other))
        return False
    return False


def close(a, b, tolerance):
    return abs(a - b) <= tolerance


with open(os.path.join(CASES, "model_known.json")) as handle:
    known = json.load(handle)
parameters = model.Parameters(known)

# known answers: out = (nsum + b dVP - Vos) / (r + 1/A)
print("== known answers")
for temperature, code in ((27.0, 32), (85.0, 63), (-40.0, 0)):
    vcore = 0.10 - 20e-6 * (temperature - 27.0) + 0.2 * (0.70 + 150e-6 * (temperature - 27.0))
    expected = (vcore - 1e-3) / (0.25 + (63 - code) * 1.5e-3 + 1e-3)
    value = model.output(parameters, temperature, 1.8, code)
    result("out at %g C, code %d is %.6f V (model %.6f V)" % (temperature, code, expected, value),
           close(value, expected, 1e-6))
result("the trim search picks code 31 on the known ladder", model.trim_code(parameters) == 31)
density = model.noise_density(parameters)
expected = 100e-9 / (0.25 + 31 * 1.5e-3) * math.sqrt(100e3 - 100.0)
value = model.integrated_noise(parameters.frequency, density)
result("flat 100 nV/rtHz at vcore integrates to %.2f uVrms at out (model %.2f)" % (expected * 1e6, value * 1e6),
       close(value, expected, 1e-3 * expected))
flicker = model.integrate_power([100.0, 1e3, 1e4, 1e5], [1 / 100.0, 1 / 1e3, 1 / 1e4, 1 / 1e5])
result("1/f power integrates to ln(1000) over three decades (%.6f)" % flicker, close(flicker, math.log(1000.0), 1e-9))
halved = copy.deepcopy(known)
halved["noise"]["core_impedance_re"] = [1e6] * len(halved["noise"]["frequency"])
halved["noise"]["input_admittance_im"] = [2 * math.pi * f * 1e-9 for f in halved["noise"]["frequency"]]
filtered = model.Parameters(halved)
pole = 1.0 / (2 * math.pi * 1e6 * 1e-9)
shaped = model.noise_density(filtered)[10]
expected = 100e-9 / 0.2965 / math.sqrt(1.0 + (filtered.frequency[10] / pole) ** 2)
result("1 MOhm and 1 nF at vcore shape the density as a %.0f Hz pole" % pole, close(shaped, expected, 1e-4 * expected))

# control feed mismatch: 1 mV on either feed moves the offset by gm 1 mV / pair gm, in opposite senses
print("== control feed terms")
sigma = model.mismatch_sigmas(parameters)["buffer_feed"]
expected = 10.9e-3 / math.sqrt(2.0 * 16.0)
result("XPfeed's threshold sigma is %.3f mV for W2 L16 (model %.3f mV)" % (expected * 1e3, sigma * 1e3),
       close(sigma, expected, 1e-9))
nominal = model.output(parameters, 27.0, 1.8, 32, model.zero_sample(parameters))
step = 3e-6 * 1e-3 / 12e-6 / (0.25 + 31 * 1.5e-3 + 1e-3)
for name, sign in (("buffer_feed", 1.0), ("buffer_feed_copy", -1.0)):
    sample = model.zero_sample(parameters)
    sample.values[name] = 1e-3
    shift = model.output(parameters, 27.0, 1.8, 32, sample) - nominal
    result("1 mV on %s moves out by %+.4f mV (model %+.4f mV)" % (name, sign * step * 1e3, shift * 1e3),
           close(shift, sign * step, 1e-3 * step))

# worst differences, in both orders
print("== worst of unequal values")
model_points = {(0, 27.0): 0.8015, (32, 27.0): 0.7997}
transistor_points = {(0, 27.0): 0.8000, (32, 27.0): 0.8000}
key, worst = model.worst_difference(model_points, transistor_points)
result("the larger +1.5 mV is picked over -0.3 mV", key == (0, 27.0) and close(worst, 1.5e-3, 1e-12))
model_points = {(0, 27.0): 0.7997, (32, 27.0): 0.8015}
key, worst = model.worst_difference(model_points, transistor_points)
result("the same values in the other order give the same worst", key == (32, 27.0) and close(worst, 1.5e-3, 1e-12))
key, worst = model.worst_difference({(0, 27.0): 0.7982, (32, 27.0): 0.8004}, transistor_points)
result("a larger negative difference keeps its sign", key == (0, 27.0) and close(worst, -1.8e-3, 1e-12))
result("noise 2 dB apart reads +2 dB", close(model.decibels(10 ** 0.1, 1.0), 2.0, 1e-9))
result("and -2 dB the other way round", close(model.decibels(1.0, 10 ** 0.1), -2.0, 1e-9))

# missing or garbled inputs
print("== missing or garbled inputs")


def broken(change):
    data = copy.deepcopy(known)
    change(data)
    return lambda: model.Parameters(data)


result("a missing core section fails", raises(model.ModelInputError, broken(lambda d: d.pop("core"))))
result("a text value fails", raises(model.ModelInputError,
                                    broken(lambda d: d["core"]["points"][0].update(nsum="0.1x"))))
result("a nan fails", raises(model.ModelInputError,
                             broken(lambda d: d["buffer"]["points"][3].update(fb=float("nan")))))
result("a ladder without code 17 fails", raises(model.ModelInputError,
                                                broken(lambda d: d["ladder"]["points"].pop(17))))
result("a short noise column fails", raises(model.ModelInputError,
                                            broken(lambda d: d["noise"]["buffer_density"].pop())))
result("an unknown resistor corner fails", raises(model.ModelInputError,
                                                  broken(lambda d: d.update(resistor_corner="nokit"))))
result("a control feed of an unknown device fails",
       raises(model.ModelInputError, broken(lambda d: d["buffer"]["control_feeds"]["feed"].update(device="nokit"))))
result("a missing control feed copy fails",
       raises(model.ModelInputError, broken(lambda d: d["buffer"]["control_feeds"].pop("copy"))))
result("a missing feed gm fails",
       raises(model.ModelInputError, broken(lambda d: d["buffer"]["input_stage"].pop("feed_copy_gm"))))
result("a difference over other points fails",
       raises(model.ModelInputError, lambda: model.worst_difference({(0, 27.0): 0.8}, {(32, 27.0): 0.8})))
command = subprocess.run([sys.executable, "model/vref_model.py", os.path.join(CASES, "model_garbled.json")],
                         capture_output=True, text=True)
result("the command line exits non-zero on a garbled file", command.returncode != 0 and "vref_model:" in command.stderr)

# model bench readers
print("== model bench readers")
with open(os.path.join(CASES, "model_log_known.txt")) as handle:
    found = bench.parse_tagged(handle.read(), "model_log_known.txt")
result("tagged lines are read under their tags",
       len(found.get("core_point", [])) == 2 and found["whole_noise_total"][0][0] == 6.61914e-05)
with open(os.path.join(CASES, "model_log_garbled.txt")) as handle:
    text = handle.read()
result("a tagged line with a missing field fails",
       raises(bench.BenchError, lambda: bench.parse_tagged(text, "model_log_garbled.txt")))
result("a missing tag fails", raises(bench.BenchError, lambda: bench.need(found, "buffer_point", "case")))
result("a table with a missing column fails",
       raises(bench.BenchError, lambda: bench.read_table(os.path.join(CASES, "model_table_short.txt"), 2)))
result("a missing table fails",
       raises(bench.BenchError, lambda: bench.read_table(os.path.join(CASES, "no_such_table.txt"), 1)))
segments = bench.trim_segments(os.path.join(ROOT, "circuits", "vref_trim.spice"))
result("the ladder netlist has 63 unit segments and both fixed sections",
       len(segments["unit"]) == 63 and segments["top"] and segments["bottom"])
feeds = bench.control_feeds(os.path.join(CASES, "model_feeds_known.spice"))
result("XPfeed W3 L10 and XPfeed_copy W2 L16 are read from vref_buffer alone",
       feeds == {"feed": {"device": "pfet_01v8_lvt", "w": 3.0, "l": 10.0},
                 "copy": {"device": "pfet_01v8_lvt", "w": 2.0, "l": 16.0}})
result("a buffer without XPfeed_copy fails",
       raises(bench.BenchError, lambda: bench.control_feeds(os.path.join(CASES, "model_feeds_no_copy.spice"))))

sys.exit(1 if failures else 0)
