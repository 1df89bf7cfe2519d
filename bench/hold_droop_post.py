import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import wrdata  # noqa: E402

COLUMNS = ["topa", "topb", "topc", "topd", "ina", "inc"]
START = 30e-6
HOLD = 125e-6


def fail(message):
    print(f"hold_droop_post: {message}", file=sys.stderr)
    sys.exit(1)


def load(path):
    try:
        return wrdata.load(path, COLUMNS, START + HOLD)
    except ValueError as error:
        fail(str(error))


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
