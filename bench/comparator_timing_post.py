import os
import sys

import numpy as np

MSB_HIGH = 18.75e-6
MSB_PERIOD = 25e-6
BIT_HIGH = 6.25e-6
BIT_PERIOD = 12.5e-6
FIRST_EDGE = 6.25e-6
SIGNS = [("plus", "0p25"), ("minus", "0p25"), ("plus", "0p03"), ("minus", "0p03"), ("plus", "0p01"), ("minus", "0p01")]
INPUTS = [(common, sign, size) for common in ("half", "quarter", "eighth", "low") for sign, size in SIGNS]
DIP_WINDOW = 100e-9


def fail(message):
    print("comparator timing failed: " + message)
    sys.exit(1)


def load(path, columns):
    if not os.path.isfile(path):
        fail("missing " + path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        fail("garbled %s (%s)" % (path, error))
    if data.shape[1] != columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        fail("garbled " + path)
    return data


def crossings(time, value, level, rising):
    above = value > level
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    rails = load(os.path.join(directory, "comparator_rails.txt"), 2)[:, 1]
    vdd, vddl = rails
    if not (0.2 < vdd < 0.6 and 0.9 < vddl < 1.5):
        fail("rails out of range: %g V, %g V" % (vdd, vddl))
    data = load(os.path.join(directory, "comparator_timing.txt"), 8)
    time = data[:, 0]
    clock, positive, negative, tail = data[:, 1], data[:, 3], data[:, 5], data[:, 7]

    rising = crossings(time, clock, vddl / 2, True)
    falling = crossings(time, clock, vddl / 2, False)
    if len(rising) != len(INPUTS):
        fail("expected %d evaluation edges, found %d" % (len(INPUTS), len(rising)))
    msb_count = len(SIGNS)
    expected_rising = np.concatenate([
        FIRST_EDGE + MSB_PERIOD * np.arange(msb_count),
        FIRST_EDGE + MSB_PERIOD * msb_count + BIT_PERIOD * np.arange(len(INPUTS) - msb_count)])
    allowances = np.where(np.arange(len(INPUTS)) < msb_count, MSB_HIGH, BIT_HIGH)
    if np.max(np.abs(rising - expected_rising)) > 100e-9:
        fail("evaluation edges are not on the clock grid")

    figures = []
    ratios = []
    dips = []
    for edge, allowance, (common, sign, size) in zip(rising, allowances, INPUTS):
        later = falling[falling > edge]
        if len(later) == 0:
            fail("no reset edge after the evaluation at %.3f us" % (edge * 1e6))
        end = later[0]
        if abs((end - edge) - allowance) > 100e-9:
            fail("clock-high phase at %.3f us is %.3f us, not %.3f us" % (edge * 1e6, (end - edge) * 1e6, allowance * 1e6))
        fired_positive = crossings(time, positive, vddl / 2, True)
        fired_negative = crossings(time, negative, vddl / 2, True)
        fired_positive = fired_positive[(fired_positive > edge) & (fired_positive < end)]
        fired_negative = fired_negative[(fired_negative > edge) & (fired_negative < end)]
        right, wrong = (fired_positive, fired_negative) if sign == "plus" else (fired_negative, fired_positive)
        name = "%s %s %s LSB" % (common, sign, size)
        if len(wrong):
            fail("wrong output fired for %s" % name)
        if len(right) == 0:
            fail("no decision for %s" % name)
        figures.append(("decision_%s_%s_%s_us" % (common, sign, size), (right[0] - edge) * 1e6))
        ratios.append((right[0] - edge) / allowance)

        before = np.interp(edge - 10e-9, time, tail)
        window = (time >= edge) & (time <= edge + DIP_WINDOW)
        if not np.any(window):
            fail("no samples after the evaluation edge")
        dips.append(max(0.0, before - np.min(tail[window])) * 1e3)

    for name, value in figures:
        print("%s = %.4f" % (name, value))
    print("decision_msb_us = %.4f" % max(value for _, value in figures[:msb_count]))
    print("decision_us = %.4f" % max(value for _, value in figures[msb_count:]))
    print("decision_pct = %.2f" % (100 * max(ratios)))
    print("tail_dip_mv = %.2f" % max(dips))


if __name__ == "__main__":
    main()
