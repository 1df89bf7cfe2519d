#!/usr/bin/env python3
import argparse
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import waveform  # noqa: E402
from measure.rawfile import RawFileError, read_raw, vector  # noqa: E402

spec = importlib.util.spec_from_file_location("standin", ROOT / "bench" / "standin.py")
standin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(standin)

DECK = ROOT / "bench" / "logic_power.sp"
LABEL = "stand-in (rebuilt partition model)"
BLOCKS = {"sar_logic": "i(vsar)", "bias_ctrl": "i(vbias)"}

PERIOD = 12.5e-6
FIRST_EDGE = 5e-6

# 16 whole clocks from the quiet low phase before clock 1, so that every edge of a frame falls inside once
START = FIRST_EDGE - 1e-6
STOP = START + 16 * PERIOD

# last microsecond of the low phase of clock 2, in which no input moves
LEAKAGE = (FIRST_EDGE + 2 * PERIOD - 1.25e-6, FIRST_EDGE + 2 * PERIOD - 0.25e-6)

CODE = 717
LIMIT_NW = 100.0

# an output that moves this long after the last clock edge has been set by the simulator, not by a clock
EDGE_GUARD = 100e-9
OUTPUTS = ["v(ck_cmp)", "v(done)", "v(sample)", "v(frame_start)", "v(div_en)", "v(mid_track)", "v(pump_pre)",
           "v(pair_track)", "v(up_fine)", "v(down_fine)", "v(up_coarse)", "v(down_coarse)", "v(gear)"] + \
    [f"v(dac_{side}_{bit})" for side in "pn" for bit in range(9)] + [f"v(dout_{bit})" for bit in range(10)]


class LogicPowerError(Exception):
    pass


def deck_text(config, corner):
    title, body = DECK.read_text().split("\n", 1)
    cells = standin.netlist(config, list(BLOCKS))
    return f"{title}\n{standin.header(config, corner, None)}{cells}{body}"


def rises(time, waves, name, level):
    edges = waveform.crossings(time, vector(waves, name), level, rising=True)
    return edges[(edges >= START) & (edges < STOP)]


def check_sequence(waves, vddl):
    """Frame checks, so that a logic that has stopped working cannot pass as a low power."""
    time = vector(waves, "time")
    level = vddl / 2
    clocks = rises(time, waves, "v(clk)", level)
    if len(clocks) != 16:
        raise LogicPowerError(f"{len(clocks)} rising clock edges in the frame, 16 expected")
    clock = vector(waves, "v(clk)")
    edges = np.sort(np.concatenate([waveform.crossings(time, clock, level, rising=rising) for rising in (True, False)]))
    for name in OUTPUTS:
        strays = waveform.stray_edges(time, vector(waves, name), level, edges, EDGE_GUARD)
        strays = strays[strays >= edges[0]]
        if strays.size:
            raise LogicPowerError(f"{name} moves at {1e6 * strays[0]:.4f} us, away from every clock edge")
    compares = rises(time, waves, "v(ck_cmp)", level)
    if len(compares) != 10:
        raise LogicPowerError(f"{len(compares)} comparator clocks in the frame, 10 expected")
    done = rises(time, waves, "v(done)", level)
    if len(done) != 1:
        raise LogicPowerError(f"{len(done)} done strobes in the frame, 1 expected")
    bits = [vector(waves, f"v(dout_{bit})") for bit in range(9, -1, -1)]
    code = int(waveform.words(time, bits, level, done + PERIOD / 2)[0])
    if code != CODE:
        raise LogicPowerError(f"the frame converted to {code}, {CODE} expected")

    # VMID tracks in the precharge phase of clock 1, and the divider is on from the falling edge
    # before that clock to the falling edge after it, so reset leaves it on and the next frame's
    # phase starts at the end of the window
    pulses = rises(time, waves, "v(mid_track)", level)
    if len(pulses) != 1 or not FIRST_EDGE < pulses[0] < FIRST_EDGE + PERIOD / 2:
        shown = ", ".join(f"{1e6 * edge:.3f}" for edge in pulses) or "none"
        raise LogicPowerError(f"v(mid_track) rises at {shown} us, once in the high phase of clock 1 expected")
    divider = vector(waves, "v(div_en)")
    divider_falls = waveform.crossings(time, divider, level, rising=False)
    divider_falls = divider_falls[(divider_falls >= START) & (divider_falls < STOP)]
    divider_rises = rises(time, waves, "v(div_en)", level)
    end_of_clock_1 = FIRST_EDGE + PERIOD / 2
    next_phase = FIRST_EDGE + 15.5 * PERIOD
    if (np.interp(pulses[0], time, divider) < level or len(divider_falls) != 1
            or not end_of_clock_1 <= divider_falls[0] < end_of_clock_1 + EDGE_GUARD
            or len(divider_rises) != 1 or not next_phase <= divider_rises[0] < next_phase + EDGE_GUARD):
        shown = ", ".join(f"{1e6 * edge:.3f}" for edge in np.sort(np.concatenate([divider_rises, divider_falls]))) or "none"
        raise LogicPowerError(f"v(div_en) moves at {shown} us, on through clock 1 and again from the falling edge before "
                              f"the next frame's clock 1 expected")


def figures(waves, vddl):
    time = vector(waves, "time")
    if time[0] > START or time[-1] < STOP:
        raise LogicPowerError(f"the run ends at {1e6 * time[-1]:.3f} us, before the frame does")
    check_sequence(waves, vddl)
    rail = np.full(time.size, vddl)
    values = {}
    for block, source in BLOCKS.items():
        current = vector(waves, source)
        values[f"{block}_nw"] = 1e9 * waveform.average_power(time, rail, current, START, STOP)
        values[f"{block}_leakage_nw"] = 1e9 * waveform.average_power(time, rail, current, *LEAKAGE)
    values["logic_nw"] = sum(values[f"{block}_nw"] for block in BLOCKS)
    values["logic_leakage_nw"] = sum(values[f"{block}_leakage_nw"] for block in BLOCKS)
    return values


def run(corner_name, out):
    config, limits = standin.load_config()
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if corner_name not in corners:
        raise SystemExit(f"unknown corner: {corner_name}")
    corner = corners[corner_name]
    folder = out / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text(config, corner))
    raw = folder / "logic_power.raw"
    raw.unlink(missing_ok=True)

    env = standin.environment(corner, None, folder, standin.PARTITION)
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    text = (folder / "run.log").read_text()
    stopped = re.search(r"[Tt]imestep too small[^\n]*", text)
    if os.waitstatus_to_exitcode(status) or stopped or not raw.is_file():
        raise LogicPowerError(f"ngspice did not run to its end ({stopped.group(0) if stopped else 'see run.log'}) in {folder}")
    return figures(read_raw(raw), float(corner["params"]["vddl"])), cpu


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "build" / "logic_power"))
    args = parser.parse_args()

    try:
        values, cpu = run(args.corner, Path(args.out))
    except (LogicPowerError, RawFileError) as error:
        print(f"{LABEL}: logic_power at {args.corner} failed: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.3f}")
    print(f"cpu_s = {cpu:.0f}")
    verdict = "met" if values["logic_nw"] <= LIMIT_NW else "MISSED"
    print(f"{LABEL}: logic_power at {args.corner}: sar_logic {values['sar_logic_nw']:.1f} nW "
          f"(leakage {values['sar_logic_leakage_nw']:.1f}), bias_ctrl {values['bias_ctrl_nw']:.1f} nW "
          f"(leakage {values['bias_ctrl_leakage_nw']:.1f}), both {values['logic_nw']:.1f} nW "
          f"against {LIMIT_NW:.0f} nW {verdict}, {cpu:.0f} s of CPU")
    return 0 if verdict == "met" else 1


if __name__ == "__main__":
    sys.exit(main())
