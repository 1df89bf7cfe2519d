import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("standin", ROOT / "bench" / "standin.py")
standin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(standin)


def test_judge_holds_both_bounds():
    assert standin.judge({"max": 2}, 1.5)
    assert not standin.judge({"max": 2}, 2.5)
    assert standin.judge({"min": 54}, 55)
    assert not standin.judge({"min": 54}, 53)
    assert not standin.judge({"max": 2}, float("nan"))


def test_figures_read_name_value_lines_only():
    text = "codes: 1 2 3\nerror_lsb = 1.25\nfoo = bar\n  settle_ms = 0.61\n"
    assert standin.figures(text) == {"error_lsb": 1.25, "settle_ms": 0.61}


def test_header_takes_mismatch_sections_only_with_a_seed():
    config = {"spice": {"options": "method=gear", "include": []}}
    corner = {"name": "ss_cold", "process": "ss", "vdd": 0.3, "temp": 0, "res": "wcs", "cap": "wcs", "hbt": "wcs",
              "params": {"vddl": 1.08}}
    plain = standin.header(config, corner, None)
    sample = standin.header(config, corner, 3)
    assert "mos_ss\n" in plain and "res_wcs\n" in plain and "_mismatch" not in plain
    assert "mos_ss_mismatch" in sample and "seed=3" in sample
    assert ".temp 0" in plain and ".param vdd=0.3" in plain and ".param vddl=1.08" in plain


def test_primitive_kit_device_is_refused(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt cell A B\ncbad A B cap_cmim w=1u l=1u\n.ends cell\n")
    with pytest.raises(SystemExit):
        standin.netlist({"cell": [{"name": "cell", "schematic": str(cell)}]}, ["cell"])


def test_a_row_met_at_a_corner_binds_there_only():
    reason = "tool: stops; stand-in: binding on the stand-in at tt, not yet met on the stand-in at ss_cold and ff_hot"
    assert not standin.excused(reason, "tt")
    assert standin.excused(reason, "ss_cold")
    assert standin.excused(reason, "ff_hot")


def test_binding_corner_list_reads_commas_and_and():
    reason = "binding on the stand-in at tt, ss_cold and ff_hot; not yet met on the stand-in elsewhere"
    assert not any(standin.excused(reason, corner) for corner in ("tt", "ss_cold", "ff_hot"))


def test_a_row_never_met_is_excused_and_an_unlisted_row_is_not():
    assert standin.excused("tool: stops; not yet met on the stand-in: 31.8%", "tt")
    assert not standin.excused("tool: the kit's model stops", "tt")
    assert not standin.excused("", "tt")
