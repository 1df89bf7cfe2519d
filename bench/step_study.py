#!/usr/bin/env python3
import argparse
import importlib.util
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import standin  # noqa: E402
from measure.rawfile import RawFileError, read_raw  # noqa: E402

LABEL = "rebuilt partition model"


def module(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "bench" / f"{name}.py")
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


def prepare(config, corner, bench, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(standin.header(config, corner, None))
    (folder / "netlist.spice").write_text(standin.netlist(config, bench["cell"]))
    env = standin.environment(corner, None, folder, standin.PARTITION)
    env["SIGNOFF_HEADER"] = str(folder / "header.spice")
    env["SIGNOFF_NETLIST"] = str(folder / "netlist.spice")
    return env


def frame_case(config, corner, step, codes, folder):
    bench = {entry["name"]: entry for entry in config["bench"]}["dc_sweep"]
    env = prepare(config, corner, bench, folder)
    sweep = module("dc_sweep")
    sweep.MAX_STEP = step
    sweep.includes = lambda: (env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    runner = sweep.Runner()
    vdd, vddl = corner["vdd"], corner["params"]["vddl"]
    vb0 = sweep.balance_point(runner, folder / "balance", vdd)
    (folder / "frame.sp").write_text(sweep.frame_deck(codes, vb0, vdd))
    runner.cpu = 0.0
    # frames are judged in order, so a run that fails late still gives its earlier frames
    frames = []
    leakage = None
    errors = (sweep.FrameError, RawFileError, OSError, KeyError, ValueError)
    try:
        runner.run("frame.sp", folder)
        waves = read_raw(folder / "frame.raw")
        sweep.run_checks(waves, vddl, vb0)
        leakage = sweep.reset_leakage(waves, vdd, vddl)
        for index in range(len(codes)):
            frames.append(sweep.frame_figures(waves, vdd, vddl, index, leakage))
    except errors as error:
        # a frame that fails a later check still shows its logic rail against the rule
        message = str(error)
        if leakage is not None:
            try:
                quiet = sweep.frame_quiet(waves, vddl, len(frames))
                message += (f" (quiet logic current {quiet * 1e9:.2f} nA against {leakage * 1e9:.2f} nA in reset, "
                            f"rule {sweep.QUIET_MARGIN * 1e9:.0f} nA above it)")
            except errors:
                pass
        return frames, runner.cpu, message
    return frames, runner.cpu, None


def bias_case(config, corner, step, folder):
    bench = {entry["name"]: entry for entry in config["bench"]}["bias_startup"]
    env = prepare(config, corner, bench, folder)
    source = (ROOT / "bench" / "bias_startup.py").read_text()
    script = folder / "bias_startup_step.py"
    # the study's step goes in place of the bench's own, and a bench without that line is refused
    stepped, count = re.subn(r'(?m)^MAX_STEP = "[^"]*"$', f'MAX_STEP = "{step}"', source)
    if count != 1:
        raise RuntimeError("bench/bias_startup.py has no single MAX_STEP line to set")
    script.write_text(stepped.replace(
        'ROOT = Path(__file__).resolve().parents[1]', f'ROOT = Path("{ROOT}")'))
    with open(folder / "command.out", "w") as out, open(folder / "command.err", "w") as err:
        process = subprocess.Popen([sys.executable, str(script)], env=env, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    figures = standin.figures((folder / "command.out").read_text())
    return code, figures, (folder / "command.err").read_text().strip(), usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["dc_sweep", "bias_startup"])
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--step", action="append", help="maximum time steps, the bench's own if none")
    parser.add_argument("--code", type=int, action="append", help="one frame for each code, 512 if none")
    parser.add_argument("--out", default=str(ROOT / "build" / "step_study"), type=lambda path: str(Path(path).resolve()))
    args = parser.parse_args()

    os.environ["SPICE_USERINIT_DIR"] = str(standin.PARTITION)
    config, limits = standin.load_config()
    corners = {corner["name"]: corner for corner in limits["corner"]}
    steps = args.step or [module("dc_sweep").MAX_STEP]
    codes = args.code or [512]
    cases = [(name, step) for name in args.corner for step in steps]
    bench = {entry["name"]: entry for entry in config["bench"]}[args.bench]
    standin.extract(config, bench["cell"])

    def one(case):
        name, step = case
        folder = Path(args.out) / args.bench / f"{name}_{step}_{'_'.join(map(str, codes))}"
        if args.bench == "dc_sweep":
            return frame_case(config, corners[name], step, codes, folder)
        return bias_case(config, corners[name], step, folder)

    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        results = dict(zip(cases, pool.map(one, cases)))
    failed = False
    for (name, step), result in results.items():
        if args.bench == "dc_sweep":
            frames, cpu, error = result
            for code, figures in zip(codes, frames):
                print(f"{LABEL}: dc frame, code {code}, {name}, step {step}: code {figures['code']}, "
                      f"{len(figures['delays'])} compares, logic rail {figures['logic'] * 1e9:.3f} nW, "
                      f"core {figures['core'] * 1e9:.3f} nW, replica {figures['replica_pct']:.2f}%, "
                      f"quiet logic current {figures['quiet'] * 1e9:.2f} nA, leakage in reset {figures['leakage'] * 1e9:.2f} nA")
            if error:
                failed = True
                print(f"{LABEL}: dc run, codes {' '.join(map(str, codes))}, {name}, step {step}: FAILED: {error}")
            print(f"{LABEL}: dc run, codes {' '.join(map(str, codes))}, {name}, step {step}: cpu {cpu:.0f} s")
        else:
            code, figures, error, cpu = result
            shown = ", ".join(f"{key} {value:.4g}" for key, value in figures.items())
            print(f"{LABEL}: bias_startup, {name}, step {step}: exit {code}, {shown} {error}, cpu {cpu:.0f} s")
            failed = failed or code != 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
