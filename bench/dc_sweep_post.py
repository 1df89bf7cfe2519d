import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import transfer, waveform  # noqa: E402
from measure.rawfile import read_raw, vector  # noqa: E402

PERIOD = 12.5e-6
FRAME = 16 * PERIOD
INPUTS = 16


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    waves = read_raw(run / "dc_sweep.raw")
    time = vector(waves, "time")
    logic = vddl / 2

    # codes at each done strobe
    done = waveform.crossings(time, vector(waves, "v(done)"), logic, rising=True)
    if len(done) != INPUTS:
        raise SystemExit(f"{len(done)} done strobes where {INPUTS} were expected")
    bits = [vector(waves, f"v(dout_{bit})") for bit in range(9, -1, -1)]
    codes = waveform.words(time, bits, logic, done + PERIOD / 2)
    ideal = transfer.test_codes(INPUTS)
    gain, offset, error = transfer.line_fit(ideal, codes)

    # decisions inside the measured frames
    sample = waveform.crossings(time, vector(waves, "v(xadc.sample)"), logic, rising=True)
    start = sample[0]
    stop = start + INPUTS * FRAME
    clock = vector(waves, "v(xadc.ck_cmp)")
    outputs = [vector(waves, "v(xadc.cmp_p)"), vector(waves, "v(xadc.cmp_n)")]
    edges, delays = waveform.decision_times(time, clock, outputs, logic, PERIOD)
    inside = (edges >= start) & (edges < stop)
    edges, delays = edges[inside], delays[inside]
    if len(edges) != 10 * INPUTS:
        raise SystemExit(f"{len(edges)} comparator clocks where {10 * INPUTS} were expected")
    unresolved = int(np.sum(np.isnan(delays)))
    slowest = np.nanmax(np.where(np.isnan(delays), PERIOD, delays))

    # supply power over the measured frames
    core = waveform.average_power(time, vector(waves, "v(vdd)"), vector(waves, "i(vdd)"), start, stop)
    logic_rail = waveform.average_power(time, vector(waves, "v(vddl)"), vector(waves, "i(vddl)"), start, stop)
    clock_drive = waveform.average_power(time, vector(waves, "v(clks)"), vector(waves, "i(vclk)"), start, stop)

    # replica at the first conversion
    first = start + 4 * PERIOD
    replica = waveform.sample(time, vector(waves, "v(xadc.vrep)"), [first])[0]

    print("codes: " + " ".join(str(code) for code in codes))
    print(f"error_lsb = {np.max(np.abs(error)):.4f}")
    print(f"nonmonotonic_steps = {transfer.nonmonotonic_steps(codes)}")
    print(f"end_codes = {transfer.end_codes(codes)}")
    print(f"gain = {gain:.5f}")
    print(f"offset_lsb = {offset:.3f}")
    print(f"decision_pct = {100 * slowest / (PERIOD / 2):.2f}")
    print(f"unresolved_decisions = {unresolved}")
    print(f"power_nw = {1e9 * (core + logic_rail + clock_drive):.3f}")
    print(f"power_core_nw = {1e9 * core:.3f}")
    print(f"power_logic_nw = {1e9 * logic_rail:.3f}")
    print(f"power_clock_nw = {1e9 * clock_drive:.3f}")
    print(f"replica_first_pct = {100 * abs(replica - vdd / 2) / vdd:.3f}")


if __name__ == "__main__":
    main()
