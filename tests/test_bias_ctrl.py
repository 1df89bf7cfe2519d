import math
import shutil
import subprocess
from pathlib import Path

import pytest

from kit_cells import KIT, netlist_devices, run_vvp

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "tb_bias_ctrl.sv", ROOT / "rtl" / "bias_ctrl.sv"]
NETLIST = ROOT / "build" / "logic" / "bias_ctrl.v"
SPICE_NETLIST = ROOT / "build" / "logic" / "bias_ctrl.spice"
DEVICE_BUDGET = 560

# step ratio of the coarse pump, 80 fF into 2 pF
COARSE_RATIO = 80.0 / 2080.0


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    image = tmp_path_factory.mktemp("bias_ctrl") / "tb_bias_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], check=True)
    return image


def run(bench, *arguments):
    return run_vvp(bench, arguments, 120)


def passes(result, figures):
    return result.returncode == 0 and figures.get("result") == "PASS" and "FATAL" not in result.stdout


@pytest.mark.parametrize("gain", [2, 5])
@pytest.mark.parametrize("vb0", [0.1, 0.5, 0.9])
def test_loop_settles_and_stays(bench, gain, vb0):
    result, figures = run(bench, f"+gain={gain}", f"+vb0={vb0}", "+clocks=600", "+band=0.03")
    assert passes(result, figures), result.stdout + result.stderr
    assert int(figures["settle_clocks"]) <= 160
    assert float(figures["worst_error_pct"]) <= 3.0
    assert int(figures["coarse_violations"]) == 0
    assert int(figures["overlaps"]) == 0
    assert int(figures["unknown_outputs"]) == 0


@pytest.mark.parametrize("vb0", [0.1, 0.5, 0.9])
def test_coarse_steps_until_first_reversal(bench, vb0):
    # from VB = 0 the loop steps up in coarse gear until the bulk first reaches VB0
    expected = math.ceil(math.log(1.0 - vb0) / math.log(1.0 - COARSE_RATIO))
    result, figures = run(bench, "+gain=2", f"+vb0={vb0}", "+clocks=600", "+band=0.03")
    assert passes(result, figures), result.stdout
    assert int(figures["up_steps_before_reversal"]) == expected


def test_final_bulk_near_balance(bench):
    result, figures = run(bench, "+gain=5", "+vb0=0.5", "+clocks=600", "+band=0.03")
    assert passes(result, figures), result.stdout
    fine_step = 0.5 * 5.0 / 2005.0
    assert abs(float(figures["final_vb"]) - 0.5) <= 2 * fine_step


def test_tight_band_fails(bench):
    # a band narrower than one fine step at gain 5 cannot hold the limit cycle
    result, figures = run(bench, "+gain=5", "+vb0=0.9", "+clocks=600", "+band=0.001")
    assert not passes(result, figures)


@pytest.mark.parametrize("arguments", [
    ["+vb0=0.5", "+clocks=600", "+band=0.03"],
    ["+gain=two", "+vb0=0.5", "+clocks=600", "+band=0.03"],
    ["+gain=2", "+vb0=", "+clocks=600", "+band=0.03"],
    ["+gain=2", "+vb0=1.5", "+clocks=600", "+band=0.03"],
])
def test_missing_or_garbled_argument_fails(bench, arguments):
    result, figures = run(bench, *arguments)
    assert result.returncode != 0
    assert "result" not in figures


def test_gate_netlist_settles(tmp_path):
    # the kit's timing checks use specify constructs that iverilog rejects, so they are left out
    sources = [SOURCES[0], NETLIST, KIT / "verilog" / "sg13g2_stdcell.v", KIT / "verilog" / "sg13g2_udp.v"]
    for source in sources:
        if not source.is_file():
            pytest.fail(f"{source} is missing; the gate-level run needs make logic first")
    image = tmp_path / "tb_bias_ctrl_gates.vvp"
    subprocess.run(["iverilog", "-g2012", "-gno-specify", "-o", str(image), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    for gain, vb0 in ((2, 0.1), (5, 0.9)):
        result, figures = run(image, f"+gain={gain}", f"+vb0={vb0}", "+clocks=600", "+band=0.03")
        assert passes(result, figures), result.stdout + result.stderr
        assert int(figures["overlaps"]) == 0
        assert int(figures["uncharged_shares"]) == 0
        assert int(figures["unknown_outputs"]) == 0


def test_gate_netlist_size():
    if not SPICE_NETLIST.is_file():
        pytest.fail(f"{SPICE_NETLIST} is missing; make logic first")
    assert 0 < netlist_devices(SPICE_NETLIST) < DEVICE_BUDGET
