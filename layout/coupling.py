import argparse
import re
import sys
from pathlib import Path

# net lists
# An internal net is written instance/net as in the schematics (xbias/SMID); the extraction's
# flattened form (xbias_smid) and its dotted form (xbias.smid) are found from it.

QUIET = ["VB", "VMID", "VREP", "xbias/SREP", "xbias/SMID"]

SWITCHING = [
    # core controls
    "CK", "CKB", "DIV_EN", "MID_TRACK", "PAIR_TRACK", "PUMP_PRE",
    "PUMP_UP_FINE", "PUMP_DOWN_FINE", "PUMP_UP_COARSE", "PUMP_DOWN_COARSE",
    "LOW", "OUTP", "OUTN",
    # bias comparator clocks, tail, drains and latch
    "xbias/CKB", "xbias/CKP", "xbias/T", "xbias/D1", "xbias/D2", "xbias/S1", "xbias/S2", "xbias/O1", "xbias/O2",
    # pumps
    "xbias/FU", "xbias/FD", "xbias/CU", "xbias/CD",
    # divider
    "xbias/DIVT", "xbias/DIVB", "xbias/TAP",
    # decision latch
    "xbias/QH", "xbias/QL", "xbias/QA", "xbias/QC", "xbias/LOWB",
    # main comparator, every internal node is set and cleared once a clock
    "xcomparator/CKN", "xcomparator/CKP", "xcomparator/TAIL", "xcomparator/TAILN",
    "xcomparator/FP", "xcomparator/FN", "xcomparator/EP", "xcomparator/EN",
    "xcomparator/GP", "xcomparator/GN", "xcomparator/GPS", "xcomparator/GNS",
    "xcomparator/KP", "xcomparator/KN", "xcomparator/KPB", "xcomparator/KNB",
    "xcomparator/KPS", "xcomparator/KNS", "xcomparator/LP", "xcomparator/LN",
    "xcomparator/OUTPB", "xcomparator/OUTNB",
]

PAIRS = [
    ("xbias/SREP", "xbias/SMID"),
    ("xbias/D1", "xbias/D2"),
    ("xbias/S1", "xbias/S2"),
    ("xbias/O1", "xbias/O2"),
]

# Nets that change places under the mirror besides the pairs themselves. A side is compared with
# the other side's coupling to the counterpart (SREP to D1 against SMID to D2), because a mirrored
# layout couples each side to its own half.
COUNTERPARTS = [
    ("VREP", "VMID"),
    ("xbias/QL", "xbias/QH"),
    ("xbias/QA", "xbias/QC"),
    ("xbias/LOWB", "LOW"),
]

DEFAULT_NETLIST = Path(__file__).resolve().parents[1] / "build" / "extracted" / "core.spice"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.I)


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def key(name):
    return re.sub(r"[/.:]", "_", name).lower()


def statements(text):
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        line = raw.split(" $ ")[0].strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {index}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            lines.append((index, line))
    return lines


def read_netlist(path):
    """Returns the nets and the summed capacitance between each pair of nets, in farads."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    nets = set()
    coupling = {}
    subcircuits = 0
    for line_number, line in statements(path.read_text(errors="replace")):
        fields = line.split()
        head = fields[0].lower()
        where = f"{path}:{line_number}"
        if head == ".subckt":
            subcircuits += 1
            if subcircuits > 1:
                raise NetlistError(f"{where}: a second subcircuit, the extraction must be one flat cell")
            nets.update(field for field in fields[2:] if "=" not in field)
        elif head in (".ends", ".end"):
            continue
        elif head[0] == "c":
            values = [field.split("=", 1)[-1] for field in fields[3:] if "=" not in field or field.lower().startswith("c=")]
            if len(fields) < 4 or not values:
                raise NetlistError(f"{where}: unparsed capacitor: {line}")
            try:
                farads = number(values[0])
            except ValueError:
                raise NetlistError(f"{where}: unparsed capacitance {values[0]!r}: {line}") from None
            if not farads >= 0:
                raise NetlistError(f"{where}: negative capacitance: {line}")
            first, second = fields[1], fields[2]
            nets.update((first, second))
            if first != second:
                pair = frozenset((first, second))
                coupling[pair] = coupling.get(pair, 0.0) + farads
        elif head[0] in "xrmd":
            nodes = [field for field in fields[1:] if "=" not in field]
            least = {"x": 2, "r": 3, "m": 5, "d": 3}[head[0]]
            if len(nodes) < least:
                raise NetlistError(f"{where}: unparsed device: {line}")
            # an x line ends with its subcircuit's name, a resistor with its value or model
            nets.update(nodes[:-1] if head[0] in "xmd" else nodes[:2])
        else:
            raise NetlistError(f"{where}: unparsed line: {line}")
    if not coupling:
        raise NetlistError(f"{path}: no coupling capacitors")
    return nets, coupling


def resolve(names, nets):
    """Maps each listed name to its net in the netlist, whichever form of hierarchy it was written in."""
    found = {}
    for net in nets:
        found.setdefault(key(net), []).append(net)
    resolved = {}
    missing = []
    for name in names:
        matches = found.get(key(name), [])
        if len(matches) > 1:
            raise NetlistError(f"{name} matches several nets: {' '.join(sorted(matches))}")
        if not matches:
            missing.append(name)
        else:
            resolved[name] = matches[0]
    if missing:
        raise NetlistError(f"not in the netlist: {' '.join(missing)}")
    return resolved


def between(coupling, first, second):
    return coupling.get(frozenset((first, second)), 0.0)


def neighbours(coupling, net):
    result = {}
    for pair, farads in coupling.items():
        if net in pair:
            (other,) = pair - {net}
            result[other] = result.get(other, 0.0) + farads
    return result


def quiet_report(coupling, nets, quiet, switching):
    """Coupling of each quiet node to every switching net, in fF, largest first."""
    reports = []
    for name in quiet:
        rows = [(other, 1e15 * between(coupling, nets[name], nets[other])) for other in switching if other != name]
        rows.sort(key=lambda row: -row[1])
        wiring = 1e15 * sum(neighbours(coupling, nets[name]).values())
        reports.append({"node": name, "rows": rows, "switching": sum(value for _, value in rows), "wiring": wiring})
    return reports


def pair_report(coupling, nets, first, second, mirror=(), floor=0.0):
    """Each side's coupling to every net that reaches either side, against the other side's coupling to
    that net's counterpart, and the worst difference in percent of the larger."""
    swap = {}
    for one, two in mirror:
        swap[nets[one]], swap[nets[two]] = nets[two], nets[one]

    # rows are built from the sides in name order and labelled by the net of that order's first side,
    # so that both orders of a pair give the same rows
    a, b = sorted((nets[first], nets[second]))
    flip = a != nets[first]
    left, right = neighbours(coupling, a), neighbours(coupling, b)
    rows = []
    for net in (set(left) | {swap.get(other, other) for other in right}) - {a, b}:
        twin = swap.get(net, net)
        one, two = 1e15 * left.get(net, 0.0), 1e15 * right.get(twin, 0.0)
        larger = max(one, two)
        percent = 100.0 * abs(one - two) / larger if larger > 0 else 0.0
        rows.append({"net": net if twin == net else f"{net}/{twin}", "first": two if flip else one,
                     "second": one if flip else two, "percent": percent, "judged": larger >= floor})
    rows.sort(key=lambda row: (-max(row["first"], row["second"]), row["net"]))

    # the worst net: percent, then fF, then name
    judged = [row for row in rows if row["judged"]]
    worst = min(judged, key=lambda row: (-row["percent"], -abs(row["first"] - row["second"]), row["net"]), default=None)
    return {"first": first, "second": second, "rows": rows, "worst": worst, "floor": floor,
            "between": 1e15 * between(coupling, a, b)}


def print_quiet(report, out):
    print(f"quiet node {report['node']}, coupling to switching nets (fF)", file=out)
    width = max(len(name) for name, _ in report["rows"]) + 2
    for name, value in report["rows"]:
        print(f"  {name:<{width}}{value:9.3f}", file=out)
    print(f"  {'total':<{width}}{report['switching']:9.3f}", file=out)
    print(f"  {'all wiring':<{width}}{report['wiring']:9.3f}", file=out)
    print(file=out)


def print_pair(report, out):
    first, second = report["first"], report["second"]
    width = max([len(row["net"]) for row in report["rows"]] + [5]) + 2
    print(f"mirrored pair {first} and {second} (fF), a net and its counterpart as NET/COUNTERPART", file=out)
    print(f"  {'net':<{width}}{first:>14}{second:>14}{'difference %':>14}", file=out)
    for row in report["rows"]:
        mark = "" if row["judged"] else "  (below the floor)"
        print(f"  {row['net']:<{width}}{row['first']:14.3f}{row['second']:14.3f}{row['percent']:14.1f}{mark}", file=out)
    totals = [sum(row[side] for row in report["rows"]) for side in ("first", "second")]
    print(f"  {'total':<{width}}{totals[0]:14.3f}{totals[1]:14.3f}", file=out)
    print(f"  between the sides {report['between']:.3f}", file=out)
    worst = report["worst"]
    if worst:
        print(f"  worst {worst['net']}, {worst['percent']:.1f}% ({worst['first']:.3f} against {worst['second']:.3f} fF)",
              file=out)
    print(file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Coupling of the drawn core's quiet nodes and mirrored pairs")
    parser.add_argument("netlist", nargs="?", default=DEFAULT_NETLIST)
    parser.add_argument("--max-difference", type=float, metavar="PERCENT",
                        help="fail when a net reaches the two sides of a pair with more than this difference")
    parser.add_argument("--floor", type=float, default=0.0, metavar="FF",
                        help="leave nets whose larger coupling is below this out of the pair check")
    args = parser.parse_args(argv)
    try:
        nets, coupling = read_netlist(args.netlist)
        names = resolve(QUIET + SWITCHING + [name for pair in PAIRS + COUNTERPARTS for name in pair], nets)
    except NetlistError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 2

    for report in quiet_report(coupling, names, QUIET, SWITCHING):
        print_quiet(report, sys.stdout)
    failures = []
    for first, second in PAIRS:
        report = pair_report(coupling, names, first, second, PAIRS + COUNTERPARTS, args.floor)
        print_pair(report, sys.stdout)
        worst = report["worst"]
        if args.max_difference is not None and worst and worst["percent"] > args.max_difference:
            failures.append(f"{first} and {second} differ by {worst['percent']:.1f}% on {worst['net']}")
    if failures:
        for failure in failures:
            print(f"coupling: {failure}, above {args.max_difference:g}%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
