import os
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def kit_devices():
    counts = {}
    cell = None
    with open(KIT / "spice" / "sg13g2_stdcell.spice") as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            word = fields[0].lower()
            if word == ".subckt":
                cell = fields[1]
                counts[cell] = 0
            elif word.startswith(".ends"):
                cell = None
            elif cell and word[0] in "xm":
                counts[cell] += 1
    return counts


def netlist_devices(netlist):
    devices = kit_devices()
    total = 0
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            if fields[-1] not in devices:
                raise AssertionError(f"not a kit cell: {line}")
            total += devices[fields[-1]]
    return total


def run_vvp(image, arguments, timeout):
    import re
    import subprocess

    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=timeout)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return result, figures
