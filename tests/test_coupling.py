import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("coupling", ROOT / "layout" / "coupling.py")
coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupling)

SMALL = CASES / "coupling_small.spice"
QUIET = ["VB", "VMID"]
SWITCHING = ["CK", "xbias/CKB"]
PAIR = ("xbias/SMID", "xbias/SREP")
MIRROR = [PAIR, ("xbias/O1", "xbias/O2")]


def small():
    nets, capacitors = coupling.read_netlist(SMALL)
    names = coupling.resolve(QUIET + SWITCHING + [name for pair in MIRROR for name in pair], nets)
    return names, capacitors


def test_quiet_node_known_couplings():
    names, capacitors = small()
    reports = {report["node"]: report for report in coupling.quiet_report(capacitors, names, QUIET, SWITCHING)}
    assert dict(reports["VB"]["rows"]) == pytest.approx({"CK": 2.5, "xbias/CKB": 1.5})
    assert reports["VB"]["switching"] == pytest.approx(4.0)
    assert reports["VB"]["wiring"] == pytest.approx(14.0)
    assert dict(reports["VMID"]["rows"]) == pytest.approx({"CK": 0.0, "xbias/CKB": 3.0})
    assert reports["VMID"]["switching"] == pytest.approx(3.0)


def test_parallel_capacitors_add_up():
    _, capacitors = small()
    assert capacitors[frozenset(("VB", "CK"))] == pytest.approx(2.5e-15)


def test_unequal_pair_same_in_both_orders():
    names, capacitors = small()
    forward = coupling.pair_report(capacitors, names, *PAIR, MIRROR)
    backward = coupling.pair_report(capacitors, names, *reversed(PAIR), MIRROR)
    for report in (forward, backward):
        assert report["worst"]["net"] == "xbias_ckb"
        assert report["worst"]["percent"] == pytest.approx(50.0)
        assert report["between"] == pytest.approx(0.7)
    assert (forward["worst"]["first"], forward["worst"]["second"]) == pytest.approx((4.0, 2.0))
    assert (backward["worst"]["first"], backward["worst"]["second"]) == pytest.approx((2.0, 4.0))
    rows = {row["net"]: row["percent"] for row in forward["rows"]}
    assert rows == pytest.approx({"VSS": 0.0, "xbias_ckb": 50.0, "VDD": 20.0, "xbias_o1/xbias_o2": 0.0})
    assert rows == pytest.approx({row["net"]: row["percent"] for row in backward["rows"]})


def test_counterparts_compared_across_the_mirror():
    names, capacitors = small()
    plain = coupling.pair_report(capacitors, names, *PAIR)
    rows = {row["net"]: row["percent"] for row in plain["rows"]}
    assert rows["xbias_o1"] == pytest.approx(100.0)
    assert rows["xbias_o2"] == pytest.approx(100.0)


def test_floor_leaves_small_nets_out():
    names, capacitors = small()
    report = coupling.pair_report(capacitors, names, *PAIR, MIRROR, floor=4.5)
    assert report["worst"]["net"] == "VSS"
    assert report["worst"]["percent"] == pytest.approx(0.0)


def test_dotted_names_are_found(tmp_path):
    path = tmp_path / "dotted.spice"
    path.write_text(SMALL.read_text().replace("xbias_", "xbias."))
    nets, _ = coupling.read_netlist(path)
    assert coupling.resolve(["xbias/SMID"], nets) == {"xbias/SMID": "xbias.smid"}


@pytest.fixture
def small_lists(monkeypatch):
    monkeypatch.setattr(coupling, "QUIET", QUIET)
    monkeypatch.setattr(coupling, "SWITCHING", SWITCHING)
    monkeypatch.setattr(coupling, "PAIRS", [PAIR])
    monkeypatch.setattr(coupling, "COUNTERPARTS", [("xbias/O1", "xbias/O2")])


def test_limit_on_the_difference(small_lists, capsys):
    assert coupling.main([str(SMALL)]) == 0
    assert coupling.main([str(SMALL), "--max-difference", "60"]) == 0
    assert coupling.main([str(SMALL), "--max-difference", "40"]) == 1
    assert "differ by 50.0% on xbias_ckb" in capsys.readouterr().err


def test_quiet_node_missing_from_netlist_fails(small_lists, monkeypatch, capsys):
    monkeypatch.setattr(coupling, "QUIET", QUIET + ["xbias/VHOLD"])
    assert coupling.main([str(SMALL)]) == 2
    assert "not in the netlist: xbias/VHOLD" in capsys.readouterr().err


def test_pair_net_missing_from_netlist_fails(small_lists, monkeypatch, capsys):
    monkeypatch.setattr(coupling, "PAIRS", [PAIR, ("xbias/P1", "xbias/P2")])
    assert coupling.main([str(SMALL)]) == 2
    assert "not in the netlist: xbias/P1 xbias/P2" in capsys.readouterr().err


@pytest.mark.parametrize("name, message", [
    ("does_not_exist.spice", "no such file"),
    ("coupling_garbled.spice", "unparsed capacitance"),
    ("coupling_no_caps.spice", "no coupling capacitors"),
    ("coupling_stray_line.spice", "unparsed line"),
])
def test_bad_input_fails(small_lists, capsys, name, message):
    assert coupling.main([str(CASES / name)]) == 2
    assert message in capsys.readouterr().err
