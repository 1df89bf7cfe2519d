#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.rawfile import RawFileError, read_raw, vector  # noqa: E402
from measure.waveform import crossings  # noqa: E402

BAND = 0.08
SETTLE_LIMIT = 2e-3
DECISION_WINDOW = 6.25e-6


def figures(waves):
    time = vector(waves, "time")
    vdd = vector(waves, "v(vdd)")
    vrep = vector(waves, "v(vrep)")
    vb = vector(waves, "v(vb)")
    clock_bar = vector(waves, "v(xcore.xbias.ckb)")
    out1 = vector(waves, "v(xcore.xbias.o1)")
    out2 = vector(waves, "v(xcore.xbias.o2)")

    if time[-1] <= SETTLE_LIMIT + 5 * 12.5e-6:
        raise ValueError(f"run ends at {time[-1]:.3g} s, before a window after {SETTLE_LIMIT} s")
    if not np.all(np.isfinite(np.column_stack([vdd, vrep, vb, clock_bar, out1, out2]))):
        raise ValueError("waveforms hold non-finite values")

    error = np.abs(vrep - vdd / 2) / vdd.clip(min=1e-3)
    window = time >= SETTLE_LIMIT
    replica_error_pct = 100 * float(error[window].max())

    outside = np.nonzero(error > BAND)[0]
    if outside.size == 0:
        raise ValueError("replica never outside its band, so the ramp is missing")
    if outside[-1] == len(time) - 1:
        raise ValueError("replica still outside its band at the end of the run")
    settle_ms = 1e3 * float(time[outside[-1] + 1])

    vb0_v = float(np.trapezoid(vb[window], time[window]) / (time[window][-1] - time[window][0]))

    # compare starts when the comparator clock falls through VDD/2
    level = float(np.median(vdd[window])) / 2
    starts = crossings(time, clock_bar, level, rising=False)
    starts = starts[starts >= SETTLE_LIMIT]
    if starts.size < 10:
        raise ValueError(f"only {starts.size} compares in the window")
    rises = [crossings(time, out, level, rising=True) for out in (out1, out2)]
    kicks = []
    decisions = []
    for start in starts:
        stop = start + DECISION_WINDOW
        phase = (time >= start) & (time <= stop)
        if phase.sum() < 2:
            continue
        before = np.interp(start, time, vrep)
        kicks.append(float(np.abs(vrep[phase] - before).max()))
        found = [r[(r >= start) & (r <= stop)] for r in rises]
        found = [r[0] for r in found if r.size]
        if not found:
            raise ValueError(f"bias comparator undecided in the compare at {start:.6g} s")
        decisions.append(float(min(found) - start))
    if not kicks:
        raise ValueError("no compare phase resolved in the waveforms")
    vrep_kick_pct = 100 * max(kicks) / (2 * level)
    bias_decision_us = 1e6 * max(decisions)

    return {
        "replica_error_pct": replica_error_pct,
        "settle_ms": settle_ms,
        "vb0_v": vb0_v,
        "vrep_kick_pct": vrep_kick_pct,
        "bias_decision_us": bias_decision_us,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        waves = read_raw(folder / "bias_startup.raw")
        results = figures(waves)
    except (OSError, RawFileError, ValueError, KeyError) as error:
        print(f"bias_startup_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
