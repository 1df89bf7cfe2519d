import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

from measure.rawfile import RawFileError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("dc_sweep", ROOT / "bench" / "dc_sweep.py")
dc_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dc_sweep)

PERIOD = 12.5e-6
FRAME = 16 * PERIOD
VDD = 0.35
VDDL = 1.2
VB0 = 0.19


def pulses(time, starts, width):
    value = np.zeros_like(time)
    for start in starts:
        value[(time >= start) & (time < start + width)] = VDDL
    return value


def run(codes, delay=1e-6, core_current=-100e-9, logic_current=-10e-9):
    """One frame for each code from the release of reset, with ideal logic waveforms."""
    time = np.linspace(0, 5e-6 + len(codes) * FRAME + 1e-6, 200001)
    starts = [-7.5e-6 + index * FRAME for index in range(len(codes))]
    clock_rises = [5e-6 + k * PERIOD for k in range(16 * len(codes) + 1)]
    compares = [start + (4 + k) * PERIOD for start in starts for k in range(10)]
    dones = [start + 14 * PERIOD for start in starts]
    waves = {
        "time": time,
        "v(clk)": pulses(time, clock_rises, PERIOD / 2),
        "v(rst_n)": np.where(time < 2e-6, 0.0, VDDL),
        "v(xadc.gear)": np.where(time < 24e-6, VDDL, 0.0),
        "v(xadc.sample)": pulses(time, starts, 4 * PERIOD),
        "v(xadc.ck_cmp)": pulses(time, compares, PERIOD / 2),
        "v(xadc.cmp_p)": pulses(time, [c + delay for c in compares[::2]], 1e-6),
        "v(xadc.cmp_n)": pulses(time, [c + delay for c in compares[1::2]], 1e-6),
        "v(done)": pulses(time, dones, PERIOD),
        "v(vdd)": np.full_like(time, VDD),
        "i(vdd)": np.full_like(time, core_current),
        "v(vddl)": np.full_like(time, VDDL),
        "i(vddl)": np.full_like(time, logic_current),
        "v(clks)": np.full_like(time, 0.0),
        "i(vclk)": np.zeros_like(time),
        "v(xadc.vrep)": np.full_like(time, 0.54 * VDD),
        "v(xadc.vb)": np.full_like(time, VB0),
    }
    for bit in range(10):
        level = np.zeros_like(time)
        for done, code in zip(dones, codes):
            level[time > done + 1e-9] = VDDL if (code >> bit) & 1 else 0.0
        waves[f"v(dout_{bit})"] = level
    for side in "pn":
        for bit in range(9):
            waves[f"v(xadc.dac_{side}_{bit})"] = np.zeros_like(time)
    return waves


def test_codes_power_and_decisions_of_known_frames():
    waves = run([0b1000000001, 7])
    dc_sweep.run_checks(waves, VDDL, VB0)
    leakage = dc_sweep.reset_leakage(waves, VDD, VDDL)
    first = dc_sweep.frame_figures(waves, VDD, VDDL, 0, leakage)
    second = dc_sweep.frame_figures(waves, VDD, VDDL, 1, leakage)
    assert first["code"] == 513
    assert second["code"] == 7
    assert first["delays"] == pytest.approx([1e-6] * 10, abs=1e-8)
    assert first["core"] == pytest.approx(35e-9)
    assert first["logic"] == pytest.approx(12e-9)
    assert first["replica_pct"] == pytest.approx(4.0)
    assert first["quiet"] == pytest.approx(10e-9)


def test_bit_order_is_most_significant_first():
    assert dc_sweep.frame_figures(run([1]), VDD, VDDL, 0, 0.0)["code"] == 1
    assert dc_sweep.frame_figures(run([512]), VDD, VDDL, 0, 0.0)["code"] == 512


def test_slow_decision_is_reported_not_hidden():
    figures = dc_sweep.frame_figures(run([100], delay=5e-6), VDD, VDDL, 0, 0.0)
    assert figures["delays"] == pytest.approx([5e-6] * 10, abs=1e-8)


def test_missing_vector_fails():
    waves = run([100])
    del waves["v(done)"]
    with pytest.raises(RawFileError):
        dc_sweep.frame_figures(waves, VDD, VDDL, 0, 10e-9)


def test_frame_without_done_strobe_fails():
    waves = run([100])
    waves["v(done)"] = np.zeros_like(waves["time"])
    with pytest.raises(dc_sweep.FrameError):
        dc_sweep.frame_figures(waves, VDD, VDDL, 0, 10e-9)


def test_replica_out_of_band_fails_the_frame():
    waves = run([100])
    waves["v(xadc.vrep)"] = np.full_like(waves["time"], 0.6 * VDD)
    with pytest.raises(dc_sweep.FrameError, match="replica"):
        dc_sweep.frame_figures(waves, VDD, VDDL, 0, 10e-9)


def test_logic_current_between_edges_fails_the_frame():
    waves = run([100])
    time = waves["time"]
    waves["i(vddl)"] = np.where((time > 99e-6) & (time < 102e-6), -2e-6, -10e-9)
    with pytest.raises(dc_sweep.FrameError, match="logic rail"):
        dc_sweep.frame_figures(waves, VDD, VDDL, 0, 10e-9)


def test_leakage_is_the_logic_current_in_reset():
    waves = run([100], logic_current=-1e-6)
    time = waves["time"]
    # the rail's charging current and the clocked frames lie outside the reset window
    waves["i(vddl)"] = np.where(time < 0.5e-6, -50e-6, np.where(time > 5e-6, -3e-6, -1e-6))
    assert dc_sweep.reset_leakage(waves, VDD, VDDL) == pytest.approx(1e-6, rel=1e-3)


def bumped(excess, frame):
    """Leakage of 1 uA, and a 2 us step of the given excess between two clock edges of one frame."""
    waves = run([100, 200], logic_current=-1e-6)
    time = waves["time"]
    bump = 99e-6 + frame * FRAME
    waves["i(vddl)"] = np.where((time > bump) & (time < bump + 2e-6), -1e-6 - excess, -1e-6)
    return waves


def test_quiet_current_within_its_margin_of_leakage_passes():
    waves = bumped(0.9e-6, 0)
    leakage = dc_sweep.reset_leakage(waves, VDD, VDDL)
    figures = dc_sweep.frame_figures(waves, VDD, VDDL, 0, leakage)
    assert figures["leakage"] == pytest.approx(1e-6, rel=1e-3)
    assert figures["quiet"] == pytest.approx(1.9e-6, rel=1e-3)


def test_quiet_current_beyond_its_margin_of_leakage_fails():
    waves = bumped(1.1e-6, 0)
    leakage = dc_sweep.reset_leakage(waves, VDD, VDDL)
    with pytest.raises(dc_sweep.FrameError, match="1.100 uA above its 1.000 uA in reset"):
        dc_sweep.frame_figures(waves, VDD, VDDL, 0, leakage)


@pytest.mark.parametrize("frame", [0, 1])
def test_each_frame_is_judged_against_the_leakage(frame):
    waves = run([100, 200], logic_current=-1e-6)
    time = waves["time"]
    high = 99e-6 + frame * FRAME
    low = 99e-6 + (1 - frame) * FRAME
    waves["i(vddl)"] = np.where((time > high) & (time < high + 2e-6), -2.1e-6,
                                np.where((time > low) & (time < low + 2e-6), -1.9e-6, -1e-6))
    leakage = dc_sweep.reset_leakage(waves, VDD, VDDL)
    passing = dc_sweep.frame_figures(waves, VDD, VDDL, 1 - frame, leakage)
    with pytest.raises(dc_sweep.FrameError, match="above its"):
        dc_sweep.frame_figures(waves, VDD, VDDL, frame, leakage)
    failing = dict(passing, quiet=2.1e-6)
    for frames in ([passing, failing], [failing, passing]):
        assert dc_sweep.quiet_excess(frames) == pytest.approx(1.1e-6, rel=1e-3)


def test_run_without_its_reset_window_fails():
    waves = run([100])
    late = waves["time"] > 3e-6
    cut = {name: value[late] for name, value in waves.items()}
    with pytest.raises(dc_sweep.FrameError, match="reset window"):
        dc_sweep.reset_leakage(cut, VDD, VDDL)


def test_reset_window_without_reset_fails():
    waves = run([100])
    waves["v(rst_n)"] = np.where(waves["time"] < 1.7e-6, 0.0, VDDL)
    with pytest.raises(dc_sweep.FrameError, match="reset"):
        dc_sweep.reset_leakage(waves, VDD, VDDL)


def test_reset_window_before_the_rails_are_up_fails():
    waves = run([100])
    waves["v(vdd)"] = np.where(waves["time"] < 1.8e-6, 0.0, VDD)
    with pytest.raises(dc_sweep.FrameError, match="v\\(vdd\\)"):
        dc_sweep.reset_leakage(waves, VDD, VDDL)


def test_unsettled_reset_current_fails():
    waves = run([100])
    time = waves["time"]
    waves["i(vddl)"] = np.where(time < 1.7e-6, -1.3e-6, -1e-6)
    with pytest.raises(dc_sweep.FrameError, match="moves"):
        dc_sweep.reset_leakage(waves, VDD, VDDL)


def test_reset_window_without_the_reset_vector_fails():
    waves = run([100])
    del waves["v(rst_n)"]
    with pytest.raises(RawFileError):
        dc_sweep.reset_leakage(waves, VDD, VDDL)


def test_coarse_gear_at_the_first_compare_fails_the_frame():
    waves = run([100])
    waves["v(xadc.gear)"] = np.where(waves["time"] < 50e-6, VDDL, 0.0)
    with pytest.raises(dc_sweep.FrameError, match="coarse gear"):
        dc_sweep.frame_figures(waves, VDD, VDDL, 0, 10e-9)


def test_output_moving_between_edges_fails_the_run():
    waves = run([100])
    time = waves["time"]
    waves["v(xadc.dac_p_3)"] = np.where(time > 101.3e-6, VDDL, 0.0)
    with pytest.raises(dc_sweep.FrameError, match="dac_p_3"):
        dc_sweep.run_checks(waves, VDDL, VB0)


def test_outputs_rising_with_the_rails_before_the_first_edge_stand():
    waves = run([100])
    time = waves["time"]
    # SAMPLE comes up with VDDL during reset, 0.3 us into the run
    waves["v(xadc.sample)"] = np.where(time < 0.3e-6, 0.0, waves["v(xadc.sample)"])
    dc_sweep.run_checks(waves, VDDL, VB0)
    # the same move one clock later is a stray edge
    waves["v(xadc.sample)"] = np.where((time > 10e-6) & (time < 10.3e-6), 0.0, waves["v(xadc.sample)"])
    with pytest.raises(dc_sweep.FrameError, match="sample"):
        dc_sweep.run_checks(waves, VDDL, VB0)


def test_vb_away_from_its_start_fails_the_run():
    waves = run([100])
    with pytest.raises(dc_sweep.FrameError, match="first clock edge"):
        dc_sweep.run_checks(waves, VDDL, VB0 + 0.01)


def test_vb_is_judged_at_the_first_clock_edge():
    # held at the balance point up to the first edge, then free: the run stands
    waves = run([100])
    time = waves["time"]
    waves["v(xadc.vb)"] = np.where(time < 5.5e-6, VB0, VB0 + 0.01)
    dc_sweep.run_checks(waves, VDDL, VB0)
    # right at t = 0 but 2 mV off by the first edge: the run fails
    waves["v(xadc.vb)"] = np.where(time < 4.5e-6, VB0, VB0 - 0.002)
    with pytest.raises(dc_sweep.FrameError, match="first clock edge"):
        dc_sweep.run_checks(waves, VDDL, VB0)


def test_input_sources_step_at_each_frame():
    line = dc_sweep.input_source("vinps", [32, 96], VDD, 1)
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    assert levels[0] == pytest.approx(VDD / 2 + (32 - 511.5) * VDD / 1024)
    assert levels[-1] == pytest.approx(VDD / 2 + (96 - 511.5) * VDD / 1024)
    assert len(levels) == 4
    assert times[1] == pytest.approx(-7.5e-6 + FRAME)


def test_run_stopped_at_its_point_limit_fails(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    simulator = tools / "ngspice"
    simulator.write_text("#!/bin/sh\necho 'point limit: 1000 time points before the end of the run'\nexit 1\n")
    simulator.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    with pytest.raises(dc_sweep.FrameError, match="point limit: 1000"):
        dc_sweep.Runner().run("frame.sp", tmp_path)


def test_frame_deck_limits_its_points_by_its_length(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    deck = dc_sweep.frame_deck([32, 96], VB0, VDD)
    stop = 5e-6 + 2 * FRAME + 1e-6
    assert f"point_limit={int(dc_sweep.POINTS_PER_US * stop * 1e6)}" in deck
    assert "stop after $&point_limit" in deck
