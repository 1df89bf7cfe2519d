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


def kit_models(directory):
    # The kit's Verilog cells have no delay, so a flip-flop would change in the same time step as
    # the clock gate that its output enables closes, and the share phase would rise together with
    # the falling edge that changes its selects. Flip-flop outputs get 0.2 ns and delay cells
    # 0.4 ns, about the clock-to-output delay and the delay cell with its two NOR gates at tt, so
    # that both benches order them as the circuit does.
    import re

    text = (KIT / "verilog" / "sg13g2_stdcell.v").read_text()

    def delayed(match):
        body = match.group(0)
        if match.group(1).startswith("sg13g2_dfrbp"):
            body = re.sub(r"\bbuf \((Q|Q_N), ", r"buf #(0.2) (\1, ", body)
        elif match.group(1).startswith("sg13g2_dlygate"):
            body = re.sub(r"\bbuf \(X, ", "buf #(0.4) (X, ", body)
        return body

    patched = re.sub(r"^module (\w+) .*?^endmodule", delayed, text, flags=re.S | re.M)
    if patched.count("buf #(0.2)") < 6 or patched.count("buf #(0.4)") < 3:
        raise AssertionError("flip-flops or delay cells not found in the kit's Verilog")
    cells = Path(directory) / "sg13g2_stdcell_delayed.v"
    cells.write_text(patched)
    return [cells, KIT / "verilog" / "sg13g2_udp.v"]
