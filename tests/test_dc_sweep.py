import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.rawfile import RawFileError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("dc_sweep", ROOT / "bench" / "dc_sweep.py")
dc_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dc_sweep)

PERIOD = 12.5e-6
VDD = 0.35
VDDL = 1.2


def pulses(time, starts, width):
    value = np.zeros_like(time)
    for start in starts:
        value[(time >= start) & (time < start + width)] = VDDL
    return value


def frame(code, delay=1e-6, missing=None, core_current=-100e-9):
    time = np.linspace(0, 232e-6, 232001)
    start = 17.5e-6
    clocks = [start + (4 + k) * PERIOD for k in range(10)]
    done = start + 14 * PERIOD
    waves = {
        "time": time,
        "v(xadc.sample)": np.where(time < start + 4 * PERIOD, VDDL, 0.0),
        "v(xadc.ck_cmp)": pulses(time, clocks, PERIOD / 2),
        "v(xadc.cmp_p)": pulses(time, [c + delay for c in clocks[::2]], 1e-6),
        "v(xadc.cmp_n)": pulses(time, [c + delay for c in clocks[1::2]], 1e-6),
        "v(done)": pulses(time, [done], PERIOD),
        "v(vdd)": np.full_like(time, VDD),
        "i(vdd)": np.full_like(time, core_current),
        "v(vddl)": np.full_like(time, VDDL),
        "i(vddl)": np.full_like(time, -10e-9),
        "v(clks)": np.full_like(time, 0.0),
        "i(vclk)": np.zeros_like(time),
        "v(xadc.vrep)": np.full_like(time, 0.6 * VDD),
    }
    for bit in range(10):
        level = VDDL if (code >> bit) & 1 else 0.0
        waves[f"v(dout_{bit})"] = np.where(time > done - 1e-9, level, 0.0)
    if missing:
        del waves[missing]
    return waves


def test_code_power_and_decisions_of_a_known_frame():
    figures = dc_sweep.frame_figures(frame(0b1000000001), VDD, VDDL)
    assert figures["code"] == 513
    assert figures["delays"] == pytest.approx([1e-6] * 10, abs=1e-8)
    assert figures["core"] == pytest.approx(35e-9)
    assert figures["logic"] == pytest.approx(12e-9)
    assert figures["replica_pct"] == pytest.approx(10.0)


def test_bit_order_is_most_significant_first():
    assert dc_sweep.frame_figures(frame(1), VDD, VDDL)["code"] == 1
    assert dc_sweep.frame_figures(frame(512), VDD, VDDL)["code"] == 512


def test_slow_decision_is_reported_not_hidden():
    figures = dc_sweep.frame_figures(frame(100, delay=5e-6), VDD, VDDL)
    assert figures["delays"] == pytest.approx([5e-6] * 10, abs=1e-8)


def test_missing_vector_fails():
    with pytest.raises(RawFileError):
        dc_sweep.frame_figures(frame(100, missing="v(done)"), VDD, VDDL)


def test_frame_without_done_strobe_fails():
    waves = frame(100)
    waves["v(done)"] = np.zeros_like(waves["time"])
    with pytest.raises(RawFileError):
        dc_sweep.frame_figures(waves, VDD, VDDL)
