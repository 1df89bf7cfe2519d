import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.rawfile import RawFileError, read_raw, vector  # noqa: E402
from measure.waveform import crossings  # noqa: E402

DECK = ROOT / "bench" / "bias_startup.sp"
PERIOD = 12.5e-6
RAMP = 100e-6
BAND = 0.08
WINDOW = 0.6e-3
DECISION_WINDOW = 6.25e-6

# VMID is read this long before MID_TRACK rises and after it falls, so that both readings take in the
# switch's own edges
REFRESH_LEAD = 0.1e-6
REFRESH_LAG = 0.5e-6

# the dc frame's step before its study at 80 ns, at which halving it moved no figure of the logic
# (doc/block_runs.md); the bias bench was not restudied, so it keeps 20 ns
MAX_STEP = "20n"


def deck():
    title, body = DECK.read_text().split("\n", 1)
    lines = [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
    ]
    body = re.sub(r"(?m)^\.param max_step=\S+", f".param max_step={MAX_STEP}", body)
    return "\n".join(lines) + "\n" + body


def vmid_refreshes(waves, vddl):
    """VMID before and after each whole MID_TRACK phase, in mV."""
    time = vector(waves, "time")
    vmid = vector(waves, "v(vmid)")
    track = vector(waves, "v(mid_track)")
    if not np.all(np.isfinite(np.column_stack([vmid, track]))):
        raise ValueError("VMID or MID_TRACK holds non-finite values")
    falls = crossings(time, track, vddl / 2, rising=False)
    refreshes = []
    for rise in crossings(time, track, vddl / 2, rising=True):
        later = falls[falls > rise]
        if rise - REFRESH_LEAD < time[0] or later.size == 0 or later[0] + REFRESH_LAG > time[-1]:
            continue
        before = 1e3 * float(np.interp(rise - REFRESH_LEAD, time, vmid))
        after = 1e3 * float(np.interp(later[0] + REFRESH_LAG, time, vmid))
        refreshes.append({"start": float(rise), "end": float(later[0]), "before_mv": before, "after_mv": after,
                          "step_mv": after - before})
    if not refreshes:
        raise ValueError("no whole refresh (MID_TRACK phase) in the waveforms")
    return refreshes


def largest_step(refreshes, since):
    steps = [abs(refresh["step_mv"]) for refresh in refreshes if refresh["start"] >= since]
    if not steps:
        raise ValueError(f"no refresh after {since * 1e3:.3f} ms")
    return max(steps)


def figures(waves, vddl):
    time = vector(waves, "time")
    vdd = vector(waves, "v(vdd)")
    vrep = vector(waves, "v(vrep)")
    vb = vector(waves, "v(vb)")
    clock = vector(waves, "v(clk)")
    low = vector(waves, "v(low_logic)")
    clock_bar = vector(waves, "v(xcore.xbias_ckb)")
    out1 = vector(waves, "v(xcore.xbias_o1)")
    out2 = vector(waves, "v(xcore.xbias_o2)")
    if not np.all(np.isfinite(np.column_stack([vdd, vrep, vb, clock, low, clock_bar, out1, out2]))):
        raise ValueError("waveforms hold non-finite values")

    # settled once the replica stays inside its band for the window; a run that ends before that
    # has not settled, and its figures are taken over its last window
    error = np.abs(vrep - vdd / 2) / (vdd + 1e-6)
    outside = np.nonzero(error > BAND)[0]
    if outside.size == 0:
        raise ValueError("replica never outside its band, so the ramp is missing")
    settled = float(time[min(outside[-1] + 1, len(time) - 1)])
    held = time[-1] - settled >= WINDOW * 0.999
    if not held:
        settled = float(time[-1])
    window = time >= (settled if held else time[-1] - WINDOW)
    if time[-1] < RAMP + WINDOW:
        raise ValueError(f"run ends at {time[-1] * 1e3:.3f} ms, before a window after the ramp")

    # the captured level of LOW on the ramp, at the falling edges where bias_ctrl takes it
    captures = crossings(time, clock, vddl / 2, rising=False)
    captures = captures[captures <= RAMP]
    if captures.size < 4:
        raise ValueError(f"only {captures.size} clock edges on the ramp")
    levels = np.interp(captures, time, low)
    low_ramp_pct = 100 * float(np.max(np.minimum(np.abs(levels), np.abs(vddl - levels)))) / vddl

    level = float(np.median(vdd[window])) / 2
    starts = crossings(time, clock_bar, level, rising=False)
    starts = starts[starts >= time[window][0]]
    if starts.size < 10:
        raise ValueError(f"only {starts.size} compares after settling")
    rises = [crossings(time, out, level, rising=True) for out in (out1, out2)]
    kicks = []
    decisions = []
    for start in starts:
        stop = start + DECISION_WINDOW
        phase = (time >= start) & (time <= stop)
        if phase.sum() < 2 or stop > time[-1]:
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
    vmid_step_mv = largest_step(vmid_refreshes(waves, vddl), float(time[window][0]))

    # the row's figure starts at the last exit from the band, so a held run reads just under the band;
    # the second half of the window shows the limit cycle alone (printed, gates nothing)
    steady = time >= time[-1] - WINDOW / 2

    return {
        "replica_error_pct": 100 * float(error[window].max()),
        "replica_steady_pct": 100 * float(error[steady].max()),
        "settle_ms": 1e3 * settled,
        "band_held": float(held),
        "vb0_v": float(np.trapezoid(vb[window], time[window]) / (time[window][-1] - time[window][0])),
        "vb0_share": float(np.mean(vb[window]) / (2 * level)),
        "vrep_kick_pct": 100 * max(kicks) / (2 * level),
        "bias_decision_us": 1e6 * max(decisions),
        "low_ramp_pct": low_ramp_pct,
        "vmid_step_mv": vmid_step_mv,
        "run_end_ms": 1e3 * float(time[-1]),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bias_startup.sp").write_text(deck())
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "bias_startup.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    stopped = re.search(r"[Tt]imestep too small[^\n]*|point limit: [^\n]*", text)
    try:
        if stopped:
            raise ValueError(stopped.group(0))
        if result.returncode:
            raise ValueError(f"ngspice exit {result.returncode}")
        waves = read_raw(folder / "bias_startup.raw")
        results = figures(waves, vddl)
        refreshes = vmid_refreshes(waves, vddl)
    except (OSError, RawFileError, ValueError, KeyError) as error:
        print(f"bias_startup: {error}", file=sys.stderr)
        return 1
    for refresh in refreshes:
        print(f"vmid refresh at {refresh['start'] * 1e3:.4f} ms: {refresh['before_mv']:.3f} mV before, "
              f"{refresh['after_mv']:.3f} mV after, step {refresh['step_mv']:+.3f} mV")
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
