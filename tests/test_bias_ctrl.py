import math
import shutil
import subprocess
from pathlib import Path

import pytest

from kit_cells import kit_models, netlist_devices, run_vvp

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "rtl" / "tb_bias_ctrl.sv"
RTL = ROOT / "rtl" / "bias_ctrl.sv"
NETLIST = ROOT / "build" / "logic" / "bias_ctrl.v"
SPICE_NETLIST = ROOT / "build" / "logic" / "bias_ctrl.spice"
DEVICE_BUDGET = 700

# step ratio of the coarse pump, 160 fF into 3.8 pF
COARSE_RATIO = 160.0 / 3960.0

# the fine pump's steps at VB = VDD/2, 25 fF up and 10 fF down into 3.8 pF, in units of VDD
FINE_UP = 0.5 * 25.0 / 3825.0
FINE_DOWN = 0.5 * 10.0 / 3810.0

# the gear-slip cases wander at 0.9 of the down step. Runs of 16 to 31 agreeing decisions come only
# in a narrow band of wander: at gain 2 and tau 0.62 us the intact controller holds its band from
# 0.85 to 0.95 of the step and the broken one fails there, found by stepping the wander by 0.05 of
# the step (0.002 of VDD a clock, 0.80 of the step, with 10 fF each way on the earlier 2 pF)
SLIP_DRIFT = f"+drift={0.9 * FINE_DOWN:.5f}"

# replica time constants in us, with 0.62 (tt) and 34.8 (ss_cold) from bench/replica_step.sp with the
# eight-unit replica; the loop settles without a coarse limit cycle at each of them
TAUS = [0.62, 1, 4, 10, 34.8]


def compile_bench(directory, design):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    if not design.is_file():
        pytest.fail(f"{design} is missing; the gate-level run needs make logic first")
    image = directory / "tb_bias_ctrl.vvp"
    sources = [BENCH, design, *kit_models(directory)]
    subprocess.run(["iverilog", "-g2012", "-gno-specify", "-o", str(image), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    return image


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("bias_ctrl"), RTL)


@pytest.fixture(scope="module")
def gate_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("bias_ctrl_gates"), NETLIST)


def run(bench, *arguments):
    return run_vvp(bench, arguments, 120)


def passes(result, figures):
    return result.returncode == 0 and figures.get("result") == "PASS" and "FATAL" not in result.stdout


def loop(gain, vb0, tau, band=0.03):
    return [f"+gain={gain}", f"+vb0={vb0}", f"+tau={tau}", "+clocks=600", f"+band={band}"]


def clean(figures):
    return all(int(figures[name]) == 0 for name in
               ("coarse_violations", "overlaps", "uncharged_shares", "divider_errors", "unknown_outputs"))


@pytest.mark.parametrize("tau", TAUS)
@pytest.mark.parametrize("vb0", [0.1, 0.5, 0.9])
@pytest.mark.parametrize("gain", [2, 5])
def test_loop_settles_and_stays(bench, gain, vb0, tau):
    result, figures = run(bench, *loop(gain, vb0, tau))
    assert passes(result, figures), result.stdout + result.stderr
    assert clean(figures)
    assert int(figures["settle_clocks"]) <= 160
    assert float(figures["worst_error_pct"]) <= 3.0
    assert int(figures["coarse_in_window"]) == 0


@pytest.mark.parametrize("vb0", [0.1, 0.5, 0.9])
def test_coarse_steps_until_first_reversal(bench, vb0):
    # from VB = 0 the loop steps up in coarse gear until the bulk first passes VB0
    expected = math.ceil(math.log(1.0 - vb0) / math.log(1.0 - COARSE_RATIO))
    result, figures = run(bench, *loop(2, vb0, 0))
    assert passes(result, figures), result.stdout
    assert int(figures["up_steps_before_reversal"]) == expected


def test_final_bulk_near_balance(bench):
    result, figures = run(bench, *loop(5, 0.5, 0))
    assert passes(result, figures), result.stdout
    assert abs(float(figures["final_vb"]) - 0.5) <= 2 * FINE_UP


# Listed miss (tests/misses.md): written for the 5 fF fine pump on 2 pF, with which one unit cycled
# through the coarse gear. With 25 fF up and 10 fF down on 3.8 pF the one-unit loop misses its band
# at both balance points without a coarse step in the window, so the last assertion fails; the case
# stays as written.
@pytest.mark.xfail(reason="listed miss: with 25 fF up and 10 fF down on 3.8 pF a one-unit replica misses its band without the coarse gear",
                   strict=False)
@pytest.mark.parametrize("vb0", [0.55, 0.72])
def test_single_unit_replica_cycles_at_ss_cold(bench, vb0):
    # a replica of one unit (121 us at ss_cold) lags about ten clocks and cycles through the coarse gear
    result, figures = run(bench, *loop(4.3, vb0, 121))
    assert not passes(result, figures)
    assert int(figures["coarse_in_window"]) > 0


@pytest.mark.parametrize("gain", [5, 7])
def test_loop_tracks_a_wandering_balance_point(bench, gain):
    # VB drifted 0.33 mV a clock at tt (0.00094 of VDD) while the stand-in loop tracked VMID
    # (doc/notes/bias-loop-not-settling-on-stand-in.md); the fine pump must outrun it without a
    # run of agreeing decisions long enough to bring back the coarse gear
    result, figures = run(bench, *loop(gain, 0.5, 0.62), "+drift=0.00094")
    assert passes(result, figures), result.stdout + result.stderr
    assert clean(figures)
    assert int(figures["coarse_in_window"]) == 0
    assert int(figures["longest_run"]) < 32


def test_intact_controller_passes_the_wandering_case(bench):
    result, figures = run(bench, *loop(2, 0.5, 0.62), SLIP_DRIFT)
    assert passes(result, figures), result.stdout
    assert int(figures["coarse_violations"]) == 0


def test_tight_band_fails(bench):
    # a band narrower than one fine step at gain 5 cannot hold the limit cycle
    result, figures = run(bench, *loop(5, 0.9, 0, band=0.001))
    assert not passes(result, figures)


@pytest.mark.parametrize("arguments", [
    ["+vb0=0.5", "+tau=1", "+clocks=600", "+band=0.03"],
    ["+gain=2", "+vb0=0.5", "+clocks=600", "+band=0.03"],
    ["+gain=two", "+vb0=0.5", "+tau=1", "+clocks=600", "+band=0.03"],
    ["+gain=2", "+vb0=", "+tau=1", "+clocks=600", "+band=0.03"],
    ["+gain=2", "+vb0=1.5", "+tau=1", "+clocks=600", "+band=0.03"],
    ["+gain=2", "+vb0=0.5", "+tau=-1", "+clocks=600", "+band=0.03"],
])
def test_missing_or_garbled_argument_fails(bench, arguments):
    result, figures = run(bench, *arguments)
    assert result.returncode != 0
    assert "result" not in figures


# The gear slip needs runs of 16 to 31 agreeing decisions after the first reversal, which only a
# balance point that wanders at about the fine pump's slew gives (the intact controller passes it).
@pytest.mark.parametrize("original, broken, figure, arguments", [
    ("frame_end & quiet_now & quiet", "frame_end & quiet_now", "coarse_violations", loop(2, 0.5, 0.62) + [SLIP_DRIFT]),
    ("assign PUMP_PRE   = precharge;", "assign PUMP_PRE   = clock;", "overlaps", loop(2, 0.1, 4)),
    (".D(~FRAME_START)", ".D(FRAME_START)", "divider_errors", loop(2, 0.5, 1)),
])
def test_bench_catches_a_broken_controller(tmp_path, original, broken, figure, arguments):
    source = RTL.read_text()
    assert original in source
    mutant = tmp_path / "bias_ctrl.sv"
    mutant.write_text(source.replace(original, broken))
    image = compile_bench(tmp_path, mutant)
    result, figures = run(image, *arguments)
    assert not passes(result, figures)
    assert int(figures[figure]) > 0


@pytest.mark.parametrize("gain, vb0, tau", [(2, 0.1, 1), (5, 0.9, 4), (5, 0.5, 10)])
def test_gate_netlist_settles(gate_bench, gain, vb0, tau):
    result, figures = run(gate_bench, *loop(gain, vb0, tau))
    assert passes(result, figures), result.stdout + result.stderr
    assert clean(figures)
    assert int(figures["settle_clocks"]) <= 160


def test_gate_netlist_size():
    if not SPICE_NETLIST.is_file():
        pytest.fail(f"{SPICE_NETLIST} is missing; make logic first")
    assert 0 < netlist_devices(SPICE_NETLIST) < DEVICE_BUDGET
