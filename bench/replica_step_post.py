import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import wrdata  # noqa: E402

STEPS = [
    ("fine_up", 400, 1), ("fine_back_down", 400, -1), ("fine_down", 400, -1), ("fine_back_up", 400, 1),
    ("coarse_up", 25, 1), ("coarse_back_down", 25, -1), ("coarse_down", 25, -1), ("coarse_back_up", 25, 1),
]
FIRST = 20e-6
PHASE = 6.25e-6


def fail(message):
    print(f"replica_step_post: {message}", file=sys.stderr)
    sys.exit(1)


def mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        fail(f"too few points between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        bias = np.loadtxt(os.path.join(directory, "replica_step_bias.txt"), ndmin=2)[:, 1]
        if bias.size != 3:
            raise ValueError("bias file garbled")
        vdd, vb0, hold = bias
        if not 10e-6 <= hold <= 10e-3:
            raise ValueError(f"hold of {hold} s is out of range")
        time, wave = wrdata.load(os.path.join(directory, "replica_step.txt"), ["vb", "vrep"], FIRST + 8 * hold)
    except (ValueError, OSError) as error:
        fail(str(error))
    final = hold / 10
    if not (0.2 < vdd < 0.6 and 0 < vb0 < vdd):
        fail(f"balance point {vb0} V outside 0 to {vdd} V")
    vb, vrep = wave["vb"], wave["vrep"]

    start_error = abs(mean(time, vrep, FIRST - 5e-6, FIRST) - vdd / 2) / vdd
    if start_error > 0.01:
        fail(f"replica starts {100 * start_error:.2f}% of VDD away from VDD/2")

    rows = []
    for index, (name, ratio, sign) in enumerate(STEPS):
        edge = FIRST + index * hold
        vb_before = mean(time, vb, edge - final, edge)
        vb_after = mean(time, vb, edge + hold - final, edge + hold)
        step = vb_after - vb_before
        if abs(step - sign * vdd / ratio) > 0.05 * vdd / ratio:
            fail(f"{name}: bulk step is {step * 1e3:.3f} mV, not {sign * vdd / ratio * 1e3:.3f} mV")
        before = mean(time, vrep, edge - min(final, 5e-6), edge)
        after = mean(time, vrep, edge + hold - final, edge + hold)
        change = after - before
        if abs(change) < 1e-5:
            fail(f"{name}: replica does not move")
        if abs(np.interp(edge + hold - final, time, vrep) - after) > 0.02 * abs(change):
            fail(f"{name}: replica still moving at the end of its {hold * 1e6:.0f} us")
        window = (time > edge) & (time <= edge + hold)
        reached = (vrep[window] - before) / change
        crossing = np.nonzero(reached >= 1 - np.exp(-1))[0]
        if crossing.size == 0:
            fail(f"{name}: no 63% point")
        k = crossing[0]
        wtime = time[window]
        if k == 0:
            tau = wtime[0] - edge
        else:
            tau = np.interp(1 - np.exp(-1), [reached[k - 1], reached[k]], [wtime[k - 1], wtime[k]]) - edge
        fraction = (np.interp(edge + PHASE, time, vrep) - before) / change
        rows.append((name, tau, fraction, change / step))

    print(f"vb0_share = {vb0 / vdd:.4f}")
    for name, tau, fraction, gain in rows:
        print(f"{name}_tau_us = {tau * 1e6:.3f}")
        print(f"{name}_fraction = {fraction:.4f}")
        print(f"{name}_gain = {gain:.3f}")
    print(f"tau_us = {max(row[1] for row in rows) * 1e6:.3f}")
    print(f"fraction_min = {min(row[2] for row in rows):.4f}")
    print(f"gain_min = {min(row[3] for row in rows):.3f}")
    print(f"gain_max = {max(row[3] for row in rows):.3f}")


if __name__ == "__main__":
    main()
