import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import transfer, waveform  # noqa: E402
from measure.rawfile import RawFileError, read_raw, vector  # noqa: E402
from measure.wrdata import load  # noqa: E402

PERIOD = 12.5e-6
FRAME = 16 * PERIOD
FIRST_EDGE = 5e-6
DECISIONS = 10
DECK = ROOT / "bench" / "dc_frame.sp"

# reset holds clock 0 of the first frame, and the first rising edge starts its clock 1
FIRST_FRAME = FIRST_EDGE - PERIOD

# Reset leaves bias_ctrl in coarse gear with its step register at step up, and VB starts at the
# balance point, so the first or second decision is the reversal that selects fine gear. The three
# track clocks of the first frame hold three decisions before its first compare, so they are the
# whole lead-in and every frame of a run is measured.
RUN_FRAMES = 2

# largest step at which halving it moved no code, compare count or rail power (doc/block_runs.md)
MAX_STEP = "80n"

# time points a run may take for each microsecond it simulates; the stand-in takes about 100 to 140
POINTS_PER_US = 500

REPLICA_LIMIT_PCT = 8.0
QUIET_MARGIN = 1e-6
EDGE_GUARD = 100e-9
VB_TOLERANCE = 1e-3

# logic held in reset, VDD up since 1 us and reset released at 2 us
RESET_WINDOW = (1.5e-6, 1.95e-6)
RAIL_TOLERANCE = 0.01
# a tenth of the quiet margin, so an unsettled reading cannot move the rule by more than that
SETTLE_LIMIT = 0.1e-6
LOGIC_OUTPUTS = ["v(xadc.sample)", "v(done)"] + [f"v(dout_{bit})" for bit in range(10)] + \
    [f"v(xadc.dac_{side}_{bit})" for side in "pn" for bit in range(9)]

BALANCE = """replica balance point
.include {header}
.include {netlist}
xreplica in out vdd 0 vb core_inv
vdd vdd 0 {{vdd}}
vin in 0 {{vdd/2}}
vb vb 0 0
.csparam top={{vdd}}
.control
dc vb 0 $&top 0.5m
wrdata balance.txt v(out)
.endc
.end
"""


class FrameError(Exception):
    pass


class Runner:
    """Runs ngspice decks and stops every one of them once any has failed."""

    def __init__(self):
        self.failed = threading.Event()
        self.lock = threading.Lock()
        self.running = set()
        self.cpu = 0.0

    def run(self, deck, folder):
        if self.failed.is_set():
            raise FrameError("not started, an earlier run failed")
        with open(folder / "run.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            with self.lock:
                self.running.add(process)
            _, status, usage = os.wait4(process.pid, 0)
            code = os.waitstatus_to_exitcode(status)
            process.returncode = code
            with self.lock:
                self.running.discard(process)
                self.cpu += usage.ru_utime + usage.ru_stime
        text = (folder / "run.log").read_text(errors="replace")
        if self.failed.is_set():
            raise FrameError("stopped, an earlier run failed")
        stopped = re.search(r"[Tt]imestep too small[^\n]*|point limit: [^\n]*", text)
        if stopped:
            raise FrameError(stopped.group(0))
        if code:
            raise FrameError(f"ngspice exit {code}")
        # ngspice falls back from gmin and source stepping to a transient operating point, which
        # is accepted only because every storage cell is held in reset while it runs
        if "source stepping failed" in text and "Transient op finished successfully" not in text:
            raise FrameError("the operating point did not converge")
        return text

    def stop(self):
        self.failed.set()
        with self.lock:
            for process in self.running:
                process.kill()


def includes():
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def balance_point(runner, folder, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = includes()
    (folder / "balance.sp").write_text(BALANCE.format(header=header, netlist=netlist))
    runner.run("balance.sp", folder)
    sweep, out = load(folder / "balance.txt", ["out"], vdd)
    found = np.concatenate([waveform.crossings(sweep, out["out"], vdd / 2, rising=rising) for rising in (True, False)])
    if found.size != 1:
        raise FrameError(f"replica output crosses VDD/2 {found.size} times over the bulk sweep")
    return float(found[0])


def input_source(name, codes, vdd, sign):
    # every frame's input steps at its clock 0
    points = []
    for index, code in enumerate(codes):
        level = vdd / 2 + sign * (code - 511.5) * vdd / 1024
        start = FIRST_FRAME + index * FRAME
        points.append(f"{0 if index == 0 else start + 1e-9:.9g} {level:.9g} {start + FRAME:.9g} {level:.9g}")
    return f"{name} {name[1:]} 0 pwl(" + " ".join(points) + ")"


def frame_deck(codes, vb0, vdd):
    header, netlist = includes()
    title, body = DECK.read_text().split("\n", 1)
    stop = FIRST_EDGE + len(codes) * FRAME + 1e-6
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'sar_adc.spice'}",
        f".param vb0={vb0:.6g} max_step={MAX_STEP} stop={stop:.6g} point_limit={int(POINTS_PER_US * stop * 1e6)}",
        input_source("vinps", codes, vdd, 1),
        input_source("vinns", codes, vdd, -1),
    ]
    return "\n".join(lines) + "\n" + body


def run_checks(waves, vddl, vb0):
    """Checks of a whole run: VB at the balance point at the first clock edge, and no logic output moving between clock edges."""
    time = vector(waves, "time")
    logic = vddl / 2
    clock = vector(waves, "v(clk)")
    edges = np.sort(np.concatenate([waveform.crossings(time, clock, logic, rising=rising) for rising in (True, False)]))
    if edges.size == 0:
        raise FrameError("the clock never crosses half the logic rail")
    vb_start = float(np.interp(edges[0], time, vector(waves, "v(xadc.vb)")))
    if abs(vb_start - vb0) > VB_TOLERANCE:
        raise FrameError(f"VB is at {vb_start:.4f} V at the first clock edge, not at the balance point {vb0:.4f} V")
    # before the first clock edge the rails rise and reset sets every output, so moves count from there
    for name in LOGIC_OUTPUTS:
        strays = waveform.stray_edges(time, vector(waves, name), logic, edges, EDGE_GUARD)
        strays = strays[strays >= edges[0]]
        if strays.size:
            raise FrameError(f"{name} moves at {strays[0] * 1e6:.4f} us, away from every clock edge")


def reset_leakage(waves, vdd, vddl):
    """Static current of the logic rail in the reset window, with both rails up."""
    time = vector(waves, "time")
    start, stop = RESET_WINDOW
    if time[0] > start or time[-1] < stop:
        raise FrameError("the run does not hold the reset window")
    inside = (time >= start) & (time <= stop)
    if np.any(vector(waves, "v(rst_n)")[inside] > vddl / 2):
        raise FrameError("reset is not held through its window")
    for name, level in (("v(vddl)", vddl), ("v(vdd)", vdd)):
        if np.any(np.abs(vector(waves, name)[inside] - level) > RAIL_TOLERANCE * level):
            raise FrameError(f"{name} is off its level in the reset window")

    ones = np.ones_like(time)
    current = vector(waves, "i(vddl)")
    middle = (start + stop) / 2
    halves = [waveform.average_power(time, ones, current, *part) for part in ((start, middle), (middle, stop))]
    if abs(halves[0] - halves[1]) > SETTLE_LIMIT:
        raise FrameError(f"the logic rail current moves from {halves[0] * 1e6:.3f} to {halves[1] * 1e6:.3f} uA "
                         "in the reset window")
    return (halves[0] + halves[1]) / 2


def frame_window(waves, vddl, index):
    time = vector(waves, "time")

    # A frame is placed by the end of its track phase, since SAMPLE is high through reset. Its
    # window runs over 16 clocks from its clock 1, because reset holds clock 0 of the first frame.
    track_end = waveform.crossings(time, vector(waves, "v(xadc.sample)"), vddl / 2, rising=False)
    if len(track_end) <= index:
        raise FrameError(f"the run holds {len(track_end)} track phases, not {index + 1}")
    start = track_end[index] - 3 * PERIOD
    stop = start + FRAME
    if start < time[0] or stop > time[-1]:
        raise FrameError("the run does not hold the whole frame")
    return track_end[index], start, stop


def clock_edges(waves, vddl):
    time = vector(waves, "time")
    clock = vector(waves, "v(clk)")
    return [waveform.crossings(time, clock, vddl / 2, rising=rising) for rising in (True, False)]


def frame_quiet(waves, vddl, index):
    _, start, stop = frame_window(waves, vddl, index)
    edges = np.sort(np.concatenate(clock_edges(waves, vddl)))
    return waveform.quiet_current(vector(waves, "time"), vector(waves, "i(vddl)"), edges, start, stop, guard=EDGE_GUARD)


def frame_figures(waves, vdd, vddl, index, leakage):
    """Figures of the frame whose track phase is the index-th of the run, counted from 0."""
    time = vector(waves, "time")
    logic = vddl / 2
    track_end, start, stop = frame_window(waves, vddl, index)

    quiet = frame_quiet(waves, vddl, index)
    if quiet - leakage > QUIET_MARGIN:
        raise FrameError(f"logic rail draws {quiet * 1e6:.3f} uA over 1 us away from the clock edges, "
                         f"{(quiet - leakage) * 1e6:.3f} uA above its {leakage * 1e6:.3f} uA in reset")

    rises, _ = clock_edges(waves, vddl)
    sample_fall = track_end - rises[np.argmin(np.abs(rises - track_end))]

    done = waveform.crossings(time, vector(waves, "v(done)"), logic, rising=True)
    done = done[(done > start) & (done < stop)]
    if len(done) != 1:
        raise FrameError(f"{len(done)} done strobes in the frame")
    bits = [vector(waves, f"v(dout_{bit})") for bit in range(9, -1, -1)]
    code = int(waveform.words(time, bits, logic, done + PERIOD / 2)[0])

    compare = vector(waves, "v(xadc.ck_cmp)")
    outputs = [vector(waves, "v(xadc.cmp_p)"), vector(waves, "v(xadc.cmp_n)")]
    compares, delays = waveform.decision_times(time, compare, outputs, logic, PERIOD / 2)
    inside = (compares > start) & (compares < stop)
    if inside.sum() != DECISIONS:
        raise FrameError(f"{inside.sum()} comparator clocks in the frame")

    first = compares[inside][0]
    if waveform.sample(time, vector(waves, "v(xadc.gear)"), [first])[0] > logic:
        raise FrameError("bias_ctrl is still in coarse gear at the first compare")
    replica = waveform.sample(time, vector(waves, "v(xadc.vrep)"), [first])[0]
    replica_pct = 100 * abs(replica - vdd / 2) / vdd
    if replica_pct > REPLICA_LIMIT_PCT:
        raise FrameError(f"replica {replica_pct:.2f}% of VDD from VDD/2 at the first compare")

    logic_current = vector(waves, "i(vddl)")

    return {
        "code": code,
        "delays": delays[inside],
        "core": waveform.average_power(time, vector(waves, "v(vdd)"), vector(waves, "i(vdd)"), start, stop),
        "logic": waveform.average_power(time, vector(waves, "v(vddl)"), logic_current, start, stop),
        "clock": waveform.average_power(time, vector(waves, "v(clks)"), vector(waves, "i(vclk)"), start, stop),
        "replica_pct": replica_pct,
        "quiet": quiet,
        "leakage": leakage,
        "sample_fall": sample_fall,
    }


def quiet_excess(frames):
    return max(frame["quiet"] - frame["leakage"] for frame in frames)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    run = Path(os.environ["SIGNOFF_DIR"])
    codes = transfer.test_codes()
    # one run at a time unless the caller gives threads: on the kit's model every run stops at a
    # logic edge and the first stop ends the sweep, so parallel runs there only burn CPU; the
    # stand-in gives the sweep the machine's threads
    workers = int(os.environ.get("BENCH_THREADS", 1))
    runner = Runner()

    try:
        vb0 = balance_point(runner, run / "balance", vdd)
    except (FrameError, OSError, ValueError) as error:
        print(f"dc_sweep: balance point: {error}", file=sys.stderr)
        return 1
    print(f"vb0_v = {vb0:.5f}")

    def one(group):
        folder = run / f"codes_{int(group[0]):04d}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "frame.sp").write_text(frame_deck([int(code) for code in group], vb0, vdd))
        try:
            runner.run("frame.sp", folder)
            waves = read_raw(folder / "frame.raw")
            run_checks(waves, vddl, vb0)
            leakage = reset_leakage(waves, vdd, vddl)
            return [frame_figures(waves, vdd, vddl, index, leakage) for index in range(len(group))]
        except (FrameError, RawFileError, OSError, KeyError, ValueError) as error:
            runner.stop()
            raise FrameError(f"codes from {int(group[0])}: {error}") from error

    # every thread runs frames, and the first failed run stops the rest
    groups = [codes[index:index + RUN_FRAMES] for index in range(0, len(codes), RUN_FRAMES)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(one, group) for group in groups]
        frames, errors = [], []
        for future in futures:
            try:
                frames.extend(future.result())
            except FrameError as error:
                errors.append(str(error))
    if errors:
        first = next((error for error in errors if "earlier run failed" not in error), errors[0])
        print(f"dc_sweep: {first}", file=sys.stderr)
        return 1

    for code, frame in zip(codes, frames):
        print(f"frame {code}: code {frame['code']}, replica {frame['replica_pct']:.2f}%, "
              f"sample falls {frame['sample_fall'] * 1e9:.1f} ns after its edge, logic rail {frame['logic'] * 1e9:.2f} nW, "
              f"quiet logic current {frame['quiet'] * 1e9:.2f} nA against {frame['leakage'] * 1e9:.2f} nA in reset")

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
    print(f"quiet_logic_na = {1e9 * max(frame['quiet'] for frame in frames):.3f}")
    print(f"leakage_logic_na = {1e9 * max(frame['leakage'] for frame in frames):.3f}")
    print(f"quiet_above_leakage_na = {1e9 * quiet_excess(frames):.3f}")
    print(f"sample_fall_ns = {1e9 * max(frame['sample_fall'] for frame in frames):.2f}")
    print(f"cpu_s = {runner.cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
