import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import wrdata  # noqa: E402
from measure.waveform import average_power, crossings  # noqa: E402

PAIRS = [("in_low", "out_low"), ("in_high", "out_high"), ("in_low_set", "out_low_set"), ("in_high_set", "out_high_set")]
COLUMNS = ["vdd", "vddl"] + [name for pair in PAIRS for name in pair] + ["i_logic", "i_core"]
RAMP_END = 100e-6
FIRST_TOGGLE = 118.75e-6
PERIOD = 12.5e-6
SETTLED = (150e-6, 250e-6)
END = 250e-6
EDGE_LIMIT = 0.5e-6
EDGE_BAND = 0.1
EDGE_FOOT = 0.1e-6


def fail(message):
    print(f"level_up_ramp_post: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, wave = wrdata.load(os.path.join(directory, "level_up_ramp.txt"), COLUMNS, END)
        rails = np.loadtxt(os.path.join(directory, "level_up_rails.txt"), ndmin=2)[:, 1]
    except (ValueError, OSError) as error:
        fail(str(error))
    if rails.size != 2:
        fail("rails file garbled")
    vdd, vddl = rails
    if not (0.2 < vdd < 0.6 and 0.9 < vddl < 1.5):
        fail(f"rails out of range: {vdd} V, {vddl} V")
    core_up = float(np.median(wave["vdd"][time > RAMP_END]))
    if abs(core_up - vdd) > 0.01 * vdd:
        fail(f"core rail settles at {core_up} V, not {vdd} V")

    if np.any(np.abs(wave["vddl"][time < FIRST_TOGGLE] - vddl) > 0.01 * vddl):
        fail("logic rail is not up through the ramp")

    # distance from the nearest rail between the start of the ramp and the first toggle
    # a passage from one rail's 10% band to the other's within EDGE_LIMIT is an edge, not a float,
    # and the EDGE_FOOT on each side of it belongs to the edge
    ramp = time < FIRST_TOGGLE
    ramp_time = time[ramp]
    figures = {}
    for _, name in PAIRS:
        out = wave[name][ramp] / wave["vddl"][ramp]
        share = np.minimum(np.abs(out), np.abs(1 - out))
        away = share > EDGE_BAND
        starts = np.nonzero(away[1:] & ~away[:-1])[0] + 1
        stops = np.nonzero(~away[1:] & away[:-1])[0] + 1
        if away[0]:
            starts = np.concatenate(([0], starts))
        if away[-1]:
            stops = np.concatenate((stops, [away.size]))
        kept = np.ones(share.size, dtype=bool)
        edges, longest = 0, 0.0
        for start, stop in zip(starts, stops):
            before, after = max(start - 1, 0), min(stop, share.size - 1)
            span = ramp_time[after] - ramp_time[before]
            longest = max(longest, span)
            crossed = (out[before] < 0.5) != (out[after] < 0.5)
            if crossed and span < EDGE_LIMIT and start > 0 and stop < share.size:
                kept[(ramp_time > ramp_time[before] - EDGE_FOOT) & (ramp_time < ramp_time[after] + EDGE_FOOT)] = False
                edges += 1
        figures[name] = (np.max(share[kept]), edges, longest)

    # delays from IN at VDD/2 to OUT at VDDL/2
    rise, fall = [], []
    for input_name, output_name in PAIRS:
        for rising, delays in ((True, rise), (False, fall)):
            edges = crossings(time, wave[input_name], vdd / 2, rising)
            edges = edges[edges > FIRST_TOGGLE - 1e-6]
            outputs = crossings(time, wave[output_name], vddl / 2, rising)
            if edges.size < 8:
                fail(f"{input_name} has {edges.size} {'rising' if rising else 'falling'} edges after the ramp")
            for edge in edges:
                after = outputs[(outputs > edge) & (outputs < edge + PERIOD / 2)]
                if after.size == 0:
                    fail(f"{output_name} does not follow the edge of {input_name} at {edge * 1e6:.3f} us")
                delays.append(after[0] - edge)
            outputs = outputs[outputs > FIRST_TOGGLE - 1e-6]
            if outputs.size != edges.size:
                fail(f"{output_name} has {outputs.size} edges against {edges.size} input edges")

    # shifter supplies over whole clock periods
    start, stop = SETTLED
    try:
        logic_nw = 1e9 * average_power(time, wave["vddl"], wave["i_logic"], start, stop)
        core_nw = 1e9 * average_power(time, wave["vdd"], wave["i_core"], start, stop)
    except ValueError as error:
        fail(str(error))

    for suffix, names in (("", ("out_low", "out_high")), ("_set", ("out_low_set", "out_high_set"))):
        print(f"ramp_rail_distance{suffix}_pct = {100 * max(figures[name][0] for name in names):.3f}")
        print(f"ramp_edges{suffix} = {sum(figures[name][1] for name in names)}")
        print(f"ramp_longest_excursion{suffix}_us = {1e6 * max(figures[name][2] for name in names):.3f}")
    print(f"rise_delay_ns = {1e9 * max(rise):.2f}")
    print(f"fall_delay_ns = {1e9 * max(fall):.2f}")
    print(f"vddl_power_nw = {logic_nw:.4f}")
    print(f"vdd_power_nw = {core_nw:.4f}")
    print(f"power_nw = {logic_nw + core_nw:.4f}")


if __name__ == "__main__":
    main()
