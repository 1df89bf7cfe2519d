#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "adc.toml"
PENDING = ROOT / "signoff" / "pending"
PARTITION = ROOT / "build" / "partition"
EXTRACTED = ROOT / "build" / "extracted"
AGREEMENT_DECK = ROOT / "bench" / "partition_check.sp"
AGREEMENT_LIMIT = 0.02
LABEL = "stand-in (rebuilt partition model)"

# the benches whose decks carry the kit's logic cells, which the kit's model cannot run
BENCHES = ("dc_sweep", "bias_startup")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def load_config():
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return config, limits


def pending_rows():
    rows = {}
    for line in PENDING.read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition("  ")
            rows[key.strip()] = reason.strip()
    return rows


def kit_models(corner, mismatch):
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    end = "_mismatch" if mismatch else ""
    process = corner["process"]
    sections = {
        "MOSlv": f"mos_{process}{end}",
        "MOShv": f"mos_{process}{end}",
        "RES": f"res_{corner.get('res', 'typ')}{end}",
        "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
        "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    return lines + [f".include {folder}/sg13g2_bondpad.lib"]


def header(config, corner, seed):
    spice = config.get("spice", {})
    lines = kit_models(corner, seed is not None)
    lines += [f".option seed={seed or 1} {spice.get('options', '')}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    for path in spice.get("include", []):
        lines.append(f'.include "{os.path.expandvars(path)}"')
    return "\n".join(lines) + "\n"


KIT_DEVICE = re.compile(r"^[crmdq]\S*\s.*\b(sg13_\w+|cap_cmim|rppd|rhigh|rsil)\b", re.I)


def sources(cell):
    # a drawn cell is simulated as signoff extract wrote it
    if cell.get("layout"):
        return [EXTRACTED / f"{cell['name']}.spice"]
    schematic = cell["schematic"]
    return [ROOT / path for path in ([schematic] if isinstance(schematic, str) else schematic)]


def extract(config, cells):
    drawn = [cell["name"] for cell in config["cell"] if cell["name"] in cells and cell.get("layout")]
    for name in drawn:
        result = subprocess.run(["signoff", "extract", str(CONFIG), name], cwd=ROOT, capture_output=True, text=True)
        if result.returncode or not (EXTRACTED / f"{name}.spice").is_file():
            raise SystemExit(f"signoff extract {name} failed: {(result.stdout + result.stderr).strip()}")


def netlist(config, cells):
    files = {cell["name"]: sources(cell) for cell in config["cell"]}
    text = "".join(path.read_text() + "\n" for name in cells for path in files[name])
    # the kit's devices are subcircuits, so an instance of one must be an x line
    for line in text.splitlines():
        if KIT_DEVICE.match(line):
            raise SystemExit(f"a kit device written as a primitive: {line}")
    return text


def environment(corner, seed, folder, model_dir):
    env = dict(os.environ)
    env.update(
        SIGNOFF_CORNER=corner["name"],
        SIGNOFF_PROCESS=corner["process"],
        SIGNOFF_VDD=str(corner["vdd"]),
        SIGNOFF_TEMP=str(corner["temp"]),
        SIGNOFF_SEED=str(seed or 0),
        SIGNOFF_DIR=str(folder),
        SPICE_USERINIT_DIR=str(model_dir),
    )
    for name, value in corner.get("params", {}).items():
        env[f"SIGNOFF_{name.upper()}"] = str(value)
    return env


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_command(config, bench, corner, seed, folder, threads):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(config, corner, seed))
    (folder / "netlist.spice").write_text(netlist(config, bench["cell"]))
    env = environment(corner, seed, folder, PARTITION)
    env["SIGNOFF_HEADER"] = str(folder / "header.spice")
    env["SIGNOFF_NETLIST"] = str(folder / "netlist.spice")
    env["BENCH_THREADS"] = str(threads)
    with open(folder / "command.log", "w") as log, open(folder / "figures.txt", "w") as out:
        process = subprocess.Popen(bench["command"], shell=True, cwd=ROOT, env=env, stdout=out, stderr=log)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    values = figures((folder / "figures.txt").read_text())
    values["cpu_s"] = usage.ru_utime + usage.ru_stime
    return process.returncode, values


def run_agreement(config, corner, folder, model_dir):
    folder.mkdir(parents=True, exist_ok=True)
    title, body = AGREEMENT_DECK.read_text().split("\n", 1)
    cells = netlist(config, ["core_inv", "level_up"])
    (folder / "deck.sp").write_text(f"{title}\n{header(config, corner, None)}{cells}{body}")
    env = environment(corner, None, folder, model_dir)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    stopped = re.search(r"[Tt]imestep too small[^\n]*", result.stdout + result.stderr)
    values = figures(result.stdout)
    if result.returncode or stopped or len(values) != 5:
        raise RuntimeError(f"partition check at {corner['name']} did not run to its end in {folder}")
    return values


def excused(reason, corner):
    """A miss is excused only while the row has not been met on the stand-in at that corner."""
    binding = re.search(r"binding on the stand-in at ([a-z_]+(?:(?:, | and )[a-z_]+)*)", reason)
    if binding and corner in re.split(r", | and ", binding.group(1)):
        return False
    return "not yet met on the stand-in" in reason


def judge(row, value):
    if "max" in row and not value <= row["max"]:
        return False
    if "min" in row and not value >= row["min"]:
        return False
    return True


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", choices=BENCHES, help="run only these benches")
    parser.add_argument("--corner", action="append", help="run only these corners")
    parser.add_argument("--threads", type=int, default=os.cpu_count() or 2)
    parser.add_argument("--out", default=str(ROOT / "build" / "standin"))
    parser.add_argument("--samples", type=int, help="run only the first mismatch samples of each row")
    parser.add_argument("--sample", type=int, action="append",
                        help="run only these mismatch samples of each row (one run folder each, for spreading them over worktrees)")
    args = parser.parse_args()

    config, limits = load_config()
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if args.corner:
        unknown = set(args.corner) - set(corners)
        if unknown:
            sys.exit(f"unknown corner: {', '.join(sorted(unknown))}")
    benches = {bench["name"]: bench for bench in config["bench"]}
    chosen = args.bench or list(BENCHES)
    out = Path(args.out).resolve()
    pending = pending_rows()
    failures = []

    # agreement of the two models on a deck that both simulate
    kit_dir = out / "kit_init"
    kit_dir.mkdir(parents=True, exist_ok=True)
    init = (PARTITION / ".spiceinit").read_text()
    kit_osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"
    (kit_dir / ".spiceinit").write_text(re.sub(r"osdi \S*/partition/psp103\.osdi", f"osdi {kit_osdi}", init))
    with ThreadPoolExecutor(max_workers=args.threads) as pool:
        jobs = {(name, model): pool.submit(run_agreement, config, corners[name], out / "agreement" / f"{name}_{model}", folder)
                for name in corners for model, folder in (("kit", kit_dir), ("rebuilt", PARTITION))}
        results = {key: job.result() for key, job in jobs.items()}
    for name in corners:
        kit, rebuilt = results[(name, "kit")], results[(name, "rebuilt")]
        for figure in kit:
            difference = abs(rebuilt[figure] - kit[figure]) / max(abs(kit[figure]), 1e-30)
            # a flip-flop that takes D between clock edges shows as a negative delay
            causal = not figure.startswith("delay") or min(kit[figure], rebuilt[figure]) > 0
            verdict = "agrees" if difference <= AGREEMENT_LIMIT and causal else "DIFFERS"
            print(f"partition check {name}: {figure} kit {kit[figure]:.5g}, rebuilt {rebuilt[figure]:.5g}, "
                  f"{100 * difference:.3f}% ({verdict}, limit {100 * AGREEMENT_LIMIT:.0f}%)")
            if verdict != "agrees":
                failures.append(f"partition check {name} {figure}")

    extract(config, {cell for name in chosen for cell in benches[name]["cell"]})

    # runs that the rows ask for
    rows = [row for row in limits["spec"] if row["figure"].split(".")[0] in chosen]
    runs = {}
    for row in rows:
        bench = row["figure"].split(".")[0]
        for name in row.get("corners", list(corners)):
            if args.corner and name not in args.corner:
                continue
            count = min(row["samples"], args.samples) if args.samples else row.get("samples")
            seeds = range(1, count + 1) if count else [None]
            if args.sample and count:
                seeds = [seed for seed in seeds if seed in args.sample]
            for seed in seeds:
                runs.setdefault((bench, name, seed), []).append(row)

    # each dc_sweep corner runs its frames in parallel; the other runs take one thread each
    sweeps = [key for key in runs if key[0] == "dc_sweep"]
    share = max(1, -(-args.threads // max(1, len(sweeps))))

    def one(key):
        bench, name, seed = key
        folder = out / bench / (name if seed is None else f"{name}_sample{seed}")
        threads = share if bench == "dc_sweep" else 1
        return run_command(config, benches[bench], corners[name], seed, folder, threads)

    # the other runs start beside the sweeps, so that a short list of them (the one bias_startup run
    # of make check) adds only its share of the cores to the wall time, not a run of its own after
    others = [key for key in runs if key[0] != "dc_sweep"]
    with ThreadPoolExecutor(max_workers=len(sweeps) or 1) as sweep_pool, \
            ThreadPoolExecutor(max_workers=args.threads) as other_pool:
        futures = {key: sweep_pool.submit(one, key) for key in sweeps}
        futures.update({key: other_pool.submit(one, key) for key in others})
        outcomes = {key: future.result() for key, future in futures.items()}

    # each figure against its row
    for (bench, name, seed), (code, values) in sorted(outcomes.items(), key=lambda item: str(item[0])):
        where = name if seed is None else f"{name} sample {seed}"
        cpu = values.pop("cpu_s", 0.0)
        print(f"{LABEL}: {bench} at {where} took {cpu:.0f} s of CPU")
        if code:
            print(f"{LABEL}: {bench} at {where} failed (exit {code}), see {out / bench}")
        for row in runs[(bench, name, seed)]:
            figure = row["figure"].split(".")[1]
            key = f"adc:spec:{row['name']}"
            excuse = excused(pending.get(key, ""), name)
            value = values.get(figure)
            bound = " and ".join(f"{side} {row[side]}" for side in ("min", "max") if side in row)
            if value is None:
                verdict = "NOT MEASURED"
            else:
                verdict = "met" if judge(row, value) else "MISSED"
            note = ""
            if verdict != "met":
                if row.get("stretch"):
                    note = " (stretch row, gates nothing)"
                elif excuse:
                    note = " (listed in signoff/pending as not yet met on the stand-in)"
                else:
                    failures.append(f"{row['name']} at {where}")
            shown = "none" if value is None else f"{value:.4g}"
            print(f"{LABEL}: {row['name']} at {where}: {figure} = {shown} {row.get('unit', '')} "
                  f"({bound}) {verdict}{note}")

    if failures:
        print(f"{LABEL}: FAILED: " + "; ".join(failures))
        return 1
    print(f"{LABEL}: every figure met or listed as not yet met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
