import os
import sys

import numpy as np

COLUMNS = ["topa", "topb", "topc", "topd", "ina", "inc"]
START = 30e-6
HOLD = 125e-6


def fail(message):
    print(f"hold_droop_post: {message}", file=sys.stderr)
    sys.exit(1)


def load(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        fail(f"{path} cannot be read: {error}")
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS) or data.shape[0] < 100:
        fail(f"{path} has shape {data.shape}, expected {2 * len(COLUMNS)} columns")
    if not np.all(np.isfinite(data)):
        fail(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or time[-1] < (START + HOLD) * 0.999:
        fail(f"{path} does not cover the hold up to {(START + HOLD) * 1e6:g} us")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    time, wave = load(os.path.join(directory, "hold_droop.txt"))

    def at(name, t):
        return float(np.interp(t, time, wave[name]))

    vdd = at("ina", START + HOLD)
    if at("inc", START + HOLD) > 0.1 * vdd or vdd < 0.25:
        fail("the inputs did not reach the other rail")
    lsb = 2 * vdd / 1024

    # each plate against its partner, which holds the same level with no field across its switch
    def change(name, partner):
        return (at(name, START + HOLD) - at(partner, START + HOLD)) - (at(name, START) - at(partner, START))

    low = change("topa", "topb")
    high = change("topc", "topd")

    print(f"droop_low_lsb = {low / lsb:.4f}")
    print(f"droop_high_lsb = {high / lsb:.4f}")
    print(f"droop_lsb = {max(abs(low), abs(high)) / lsb:.4f}")


main()
