import os
import sys

import numpy as np

HIGH = 6.25e-6
PERIOD = 12.5e-6
FIRST_EDGE = 6.25e-6
SIZES = ["0p5", "0p25", "0p03", "0p01"]
INPUTS = [(common, sign, size) for common in ("half", "quarter", "eighth", "low") for size in SIZES for sign in ("plus", "minus")]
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
    data = load(os.path.join(directory, "comparator_timing.txt"), 10)
    time = data[:, 0]
    clock, positive, negative, tail, bulk = data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9]

    rising = crossings(time, clock, vddl / 2, True)
    falling = crossings(time, clock, vddl / 2, False)
    if len(rising) != len(INPUTS):
        fail("expected %d evaluation edges, found %d" % (len(INPUTS), len(rising)))
    expected_rising = FIRST_EDGE + PERIOD * np.arange(len(INPUTS))
    if np.max(np.abs(rising - expected_rising)) > 100e-9:
        fail("evaluation edges are not on the clock grid")

    figures = []
    ratios = []
    dips = []
    undecided = []
    for edge, (common, sign, size) in zip(rising, INPUTS):
        later = falling[falling > edge]
        if len(later) == 0:
            fail("no reset edge after the evaluation at %.3f us" % (edge * 1e6))
        end = later[0]
        if abs((end - edge) - HIGH) > 100e-9:
            fail("clock-high phase at %.3f us is %.3f us, not %.3f us" % (edge * 1e6, (end - edge) * 1e6, HIGH * 1e6))
        fired_positive = crossings(time, positive, vddl / 2, True)
        fired_negative = crossings(time, negative, vddl / 2, True)
        fired_positive = fired_positive[(fired_positive > edge) & (fired_positive < end)]
        fired_negative = fired_negative[(fired_negative > edge) & (fired_negative < end)]
        right, wrong = (fired_positive, fired_negative) if sign == "plus" else (fired_negative, fired_positive)
        name = "%s %s %s LSB" % (common, sign, size)
        if len(wrong):
            fail("wrong output fired for %s" % name)
        # an undecided 0.01 LSB input is read as 0 by the logic, an error of 0.01 LSB, so it is counted, not failed
        if len(right) == 0:
            if size != "0p01":
                fail("no decision for %s" % name)
            undecided.append(name)
            continue
        figures.append(("decision_%s_%s_%s_us" % (common, sign, size), (right[0] - edge) * 1e6, size))
        ratios.append(((right[0] - edge) / HIGH, size))

        before = np.interp(edge - 10e-9, time, tail)
        window = (time >= edge) & (time <= edge + DIP_WINDOW)
        if not np.any(window):
            fail("no samples after the evaluation edge")
        dips.append(max(0.0, before - np.min(tail[window])) * 1e3)

    for name, value, _ in figures:
        print("%s = %.4f" % (name, value))
    print("decision_msb_us = %.4f" % max(value for name, value, _ in figures if "_half_" in name))
    print("decision_us = %.4f" % max(value for name, value, _ in figures if "_half_" not in name))
    print("decision_pct = %.2f" % (100 * max(ratio for ratio, size in ratios if size != "0p01")))
    finer = [ratio for ratio, size in ratios if size == "0p01"]
    if finer:
        print("decision_0p01_pct = %.2f" % (100 * max(finer)))
    print("undecided_0p01 = %d" % len(undecided))
    for name in undecided:
        print("undecided: %s" % name)
    print("tail_dip_mv = %.2f" % max(dips))
    print("bulk_drift_mv = %.3f" % ((np.max(bulk) - np.min(bulk)) * 1e3))


if __name__ == "__main__":
    main()
