import shutil
import subprocess
from pathlib import Path

import pytest

from kit_cells import kit_models, netlist_devices, run_vvp

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "rtl" / "tb_sar_logic.sv"
RTL = [ROOT / "rtl" / "sar_logic.sv"]
NETLIST = ROOT / "build" / "logic" / "sar_logic.v"
SPICE_NETLIST = ROOT / "build" / "logic" / "sar_logic.spice"
DEVICE_BUDGET = 2000


def compile_bench(directory, sources):
    # the RTL places kit cells by name, so both runs read the kit's models; their timing checks
    # use specify constructs that iverilog rejects, so they are left out
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    for source in sources:
        if not source.is_file():
            pytest.fail(f"{source} is missing; the gate-level run needs make logic first")
    image = directory / "tb_sar_logic.vvp"
    subprocess.run(["iverilog", "-g2012", "-gno-specify", "-o", str(image), str(BENCH),
                    *map(str, sources), *map(str, kit_models(directory))],
                   check=True, capture_output=True, text=True)
    return image


def run(image, *arguments):
    return run_vvp(image, arguments, 300)


def passes(result, figures):
    return (result.returncode == 0 and figures.get("result") == "PASS"
            and figures.get("errors") == "0" and figures.get("unknown_outputs") == "0")


@pytest.fixture(scope="module")
def rtl_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("sar_rtl"), RTL)


def test_rtl_converts_every_input(rtl_bench):
    result, figures = run(rtl_bench)
    assert passes(result, figures), result.stdout + result.stderr
    assert int(figures["frames_checked"]) >= 21


@pytest.mark.parametrize("offset", [1, -1])
def test_bench_fails_on_a_wrong_code(rtl_bench, offset):
    result, figures = run(rtl_bench, f"+expect_offset={offset}")
    assert figures.get("result") == "FAIL", result.stdout
    assert int(figures["errors"]) > 0


def test_bench_fails_on_an_inverted_decision(tmp_path):
    source = (ROOT / "rtl" / "sar_logic.sv").read_text()
    broken = source.replace(".A(CMP_P), .X(decision)", ".A(CMP_N), .X(decision)")
    assert broken != source
    mutant = tmp_path / "sar_logic.sv"
    mutant.write_text(broken)
    image = compile_bench(tmp_path, [mutant])
    result, figures = run(image)
    assert figures.get("result") == "FAIL", result.stdout


def test_gate_netlist_converts_every_input(tmp_path):
    image = compile_bench(tmp_path, [NETLIST])
    result, figures = run(image)
    assert passes(result, figures), result.stdout + result.stderr
    assert int(figures["frames_checked"]) >= 21


def test_gate_netlist_size():
    if not SPICE_NETLIST.is_file():
        pytest.fail(f"{SPICE_NETLIST} is missing; make logic first")
    assert 0 < netlist_devices(SPICE_NETLIST) < DEVICE_BUDGET
