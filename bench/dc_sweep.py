import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import transfer, waveform  # noqa: E402
from measure.rawfile import RawFileError, read_raw, vector  # noqa: E402

PERIOD = 12.5e-6
FRAME = 16 * PERIOD
DECISIONS = 10
DECK = ROOT / "bench" / "dc_frame.sp"

# ngspice with the kit's PSP devices can stop with "timestep too small" at a logic edge,
# and whether it does depends on the step sequence, not on the circuit's state. A run that
# stops is repeated with the next option set; the circuit and its inputs stay the same.
RETRIES = [
    "",
    ".option method=gear reltol=1e-3 chgtol=1e-17",
    ".option method=trap reltol=1e-3 chgtol=1e-12 xmu=0.4",
    ".option method=gear reltol=2e-3 chgtol=1e-16",
    ".option method=trap reltol=1e-3",
]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {kit}/osdi/psp103.osdi
osdi {kit}/osdi/psp103_nqs.osdi
osdi {kit}/osdi/r3_cmc.osdi
osdi {kit}/osdi/mosvar.osdi
"""


def deck_text(code, retry):
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    title, body = DECK.read_text().split("\n", 1)
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'core.spice'}",
        f".include {ROOT / 'spice' / 'sar_adc.spice'}",
        f".param code={code}",
    ]
    if retry:
        lines.append(retry)
    return "\n".join(lines) + "\n" + body


def simulate(code, folder):
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text(SPICEINIT.format(kit=kit))
    notes = []
    for attempt, retry in enumerate(RETRIES):
        (folder / "frame.sp").write_text(deck_text(code, retry))
        raw = folder / "frame.raw"
        raw.unlink(missing_ok=True)
        with open(folder / f"run{attempt}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "frame.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        text = (folder / f"run{attempt}.log").read_text(errors="replace")
        stopped = re.search(r"[Tt]imestep too small[^\n]*", text)
        if result.returncode == 0 and not stopped and raw.exists():
            return read_raw(raw), attempt, notes
        notes.append(stopped.group(0) if stopped else f"ngspice exit {result.returncode}")
    raise RuntimeError(f"code {code}: every option set failed: " + "; ".join(notes))


def frame_figures(waves, vdd, vddl):
    time = vector(waves, "time")
    logic = vddl / 2

    # SAMPLE is already high through reset, so the frame is placed by the end of its track phase
    track_end = waveform.crossings(time, vector(waves, "v(xadc.sample)"), logic, rising=False)
    if len(track_end) < 1:
        raise RawFileError("the frame never ended its track phase")
    start = track_end[0] - 4 * PERIOD
    if start < time[0]:
        raise RawFileError("the track phase ends before a whole frame could start")
    stop = start + FRAME
    if stop > time[-1]:
        raise RawFileError("the run ends before its frame")

    done = waveform.crossings(time, vector(waves, "v(done)"), logic, rising=True)
    done = done[(done > start) & (done < stop)]
    if len(done) != 1:
        raise RawFileError(f"{len(done)} done strobes in the frame")
    bits = [vector(waves, f"v(dout_{bit})") for bit in range(9, -1, -1)]
    code = int(waveform.words(time, bits, logic, done + PERIOD / 2)[0])

    clock = vector(waves, "v(xadc.ck_cmp)")
    outputs = [vector(waves, "v(xadc.cmp_p)"), vector(waves, "v(xadc.cmp_n)")]
    edges, delays = waveform.decision_times(time, clock, outputs, logic, PERIOD)
    inside = (edges > start) & (edges < stop)
    if inside.sum() != DECISIONS:
        raise RawFileError(f"{inside.sum()} comparator clocks in the frame")

    core = waveform.average_power(time, vector(waves, "v(vdd)"), vector(waves, "i(vdd)"), start, stop)
    logic_rail = waveform.average_power(time, vector(waves, "v(vddl)"), vector(waves, "i(vddl)"), start, stop)
    clock_drive = waveform.average_power(time, vector(waves, "v(clks)"), vector(waves, "i(vclk)"), start, stop)

    replica = waveform.sample(time, vector(waves, "v(xadc.vrep)"), [start + 4 * PERIOD])[0]
    return {
        "code": code,
        "delays": delays[inside],
        "core": core,
        "logic": logic_rail,
        "clock": clock_drive,
        "replica_pct": 100 * abs(replica - vdd / 2) / vdd,
    }


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    run = Path(os.environ["SIGNOFF_DIR"])
    codes = transfer.test_codes()
    workers = int(os.environ.get("DC_SWEEP_WORKERS", max(1, (os.cpu_count() or 2) // 2)))

    def one(code):
        waves, attempt, notes = simulate(int(code), run / f"code_{int(code):04d}")
        return frame_figures(waves, vdd, vddl), attempt, notes

    # a frame that fails with every option set leaves the sweep without figures, so stop there
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(one, code) for code in codes]
        try:
            results = [future.result() for future in futures]
        except Exception:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    frames = [figures for figures, _, _ in results]
    for code, (_, attempt, notes) in zip(codes, results):
        for note in notes:
            print(f"repeated: code {code} after {note.replace('=', 'at')}")

    measured = np.array([frame["code"] for frame in frames])
    gain, offset, error = transfer.line_fit(codes, measured)
    delays = np.concatenate([frame["delays"] for frame in frames])
    unresolved = int(np.sum(np.isnan(delays)))
    slowest = float(np.max(np.where(np.isnan(delays), PERIOD, delays)))
    core = np.mean([frame["core"] for frame in frames])
    logic_rail = np.mean([frame["logic"] for frame in frames])
    clock_drive = np.mean([frame["clock"] for frame in frames])

    print("codes: " + " ".join(str(code) for code in measured))
    print(f"error_lsb = {np.max(np.abs(error)):.4f}")
    print(f"nonmonotonic_steps = {transfer.nonmonotonic_steps(measured)}")
    print(f"end_codes = {transfer.end_codes(measured)}")
    print(f"gain = {gain:.5f}")
    print(f"offset_lsb = {offset:.3f}")
    print(f"decision_pct = {100 * slowest / (PERIOD / 2):.2f}")
    print(f"unresolved_decisions = {unresolved}")
    print(f"power_nw = {1e9 * (core + logic_rail + clock_drive):.3f}")
    print(f"power_core_nw = {1e9 * core:.3f}")
    print(f"power_logic_nw = {1e9 * logic_rail:.3f}")
    print(f"power_clock_nw = {1e9 * clock_drive:.3f}")
    print(f"replica_first_pct = {frames[0]['replica_pct']:.3f}")
    print(f"replica_worst_pct = {max(frame['replica_pct'] for frame in frames):.3f}")
    print(f"repeated_runs = {sum(attempt > 0 for _, attempt, _ in results)}")


if __name__ == "__main__":
    main()
