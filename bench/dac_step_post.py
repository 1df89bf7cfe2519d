import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import wrdata  # noqa: E402

COLUMNS = ["topp", "topn", "inp", "inn", "vdd", "bp8", "bp7", "bp6", "bp5", "bp4", "bp3", "bp2", "bp1", "bp0"]
FRAME_START = 10e-9
TRACK_END = 50.01e-6
MSB_EDGE = 56.26e-6
MSB1_EDGE = 106.26e-6
EVALUATE = 100.01e-6
BIT6_EDGE = 140.01e-6
SETTLE = 5e-6
END = 180e-6


def fail(message):
    print(f"dac_step_post: {message}", file=sys.stderr)
    sys.exit(1)


def load(path):
    try:
        return wrdata.load(path, COLUMNS, END)
    except ValueError as error:
        fail(str(error))


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    time, wave = load(os.path.join(directory, "dac_step.txt"))

    def at(name, t):
        return float(np.interp(t, time, wave[name]))

    vdd = at("vdd", END)
    lsb = 2 * vdd / 1024

    # tracking and plate restore
    track_error = max(abs(at("topp", TRACK_END - 10e-9) - at("inp", TRACK_END - 10e-9)),
                      abs(at("topn", TRACK_END - 10e-9) - at("inn", TRACK_END - 10e-9)))
    window = (time > FRAME_START) & (time < TRACK_END)
    restore = 0.0
    for name in COLUMNS[5:]:
        low = np.nonzero(window & (wave[name] < wave["vdd"] - 0.1 * lsb))[0]
        if len(low) == 0:
            fail(f"{name} never left vdd at the frame start")
        last = low[-1]
        if last + 1 >= len(time) or time[last + 1] >= TRACK_END:
            fail(f"{name} did not return to vdd within the track phase")
        restore = max(restore, time[last + 1] - FRAME_START)

    # steps, each judged against the settled line just before the next edge
    # the top plates drift slowly in hold, so the settled value is a line fitted from 25 us after the edge
    # up to the next compare and extrapolated back; the errors are differential, since most of the drift is
    # common to both plates
    def difference(t):
        return at("topp", t) - at("topn", t)

    def settled(edge, stop):
        span = (time >= edge + 25e-6) & (time <= stop)
        if np.count_nonzero(span) < 10:
            fail(f"too few points to fit the settled value after {edge * 1e6:g} us")
        slope, offset = np.polyfit(time[span], wave["topp"][span] - wave["topn"][span], 1)
        return lambda t: slope * t + offset

    msb_line = settled(MSB_EDGE, EVALUATE - 10e-9)
    msb1_line = settled(MSB1_EDGE, BIT6_EDGE - 10e-9)
    bit6_line = settled(BIT6_EDGE, END - 10e-9)
    msb_error = abs(difference(MSB_EDGE + SETTLE) - msb_line(MSB_EDGE + SETTLE))
    msb1_error = abs(difference(MSB1_EDGE + SETTLE) - msb1_line(MSB1_EDGE + SETTLE))

    # parasitic from a step between two settled states, with the comparator in reset on both sides of it
    bit6_step = msb1_line(BIT6_EDGE) - bit6_line(BIT6_EDGE)
    if not 0.05 * vdd < bit6_step < 0.2 * vdd:
        fail(f"the bit 6 step of {bit6_step:.4f} V is not a switching of 64 units")
    parasitic = vdd / (8 * bit6_step) - 1

    print(f"track_error_lsb = {track_error / lsb:.4f}")
    print(f"restore_us = {restore * 1e6:.3f}")
    print(f"msb_error_lsb = {msb_error / lsb:.4f}")
    print(f"msb1_error_lsb = {msb1_error / lsb:.4f}")
    print(f"parasitic_pct = {parasitic * 100:.3f}")


main()
