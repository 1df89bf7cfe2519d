import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.rawfile import RawFileError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_power", ROOT / "bench" / "logic_power.py")
logic_power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_power)

VDDL = 1.2
PERIOD = logic_power.PERIOD
FIRST = logic_power.FIRST_EDGE


def pulses(time, starts, width):
    value = np.zeros(time.size)
    for start in starts:
        value[(time >= start) & (time < start + width)] = VDDL
    return value


def frame(code=logic_power.CODE, compares=10, divider_clock=1, sar_na=10.0, bias_na=5.0, divider_late=False):
    """A frame as the bench records it, with constant rail currents."""
    time = np.arange(0.0, 206e-6, 5e-9)
    rises = FIRST + PERIOD * np.arange(-1, 16)
    waves = {"time": time, "v(clk)": pulses(time, rises, PERIOD / 2)}
    waves["v(ck_cmp)"] = pulses(time, rises[4:4 + compares], PERIOD / 2)
    done = rises[14]
    waves["v(done)"] = pulses(time, [done], PERIOD)
    for bit in range(10):
        level = VDDL if code >> bit & 1 else 0.0
        waves[f"v(dout_{bit})"] = np.where(time > done, level, 0.0)
    waves["v(mid_track)"] = pulses(time, [rises[divider_clock] + 1e-9], PERIOD / 2 - 2e-9)
    divider = pulses(time, [0.0], rises[divider_clock] + PERIOD / 2 + 2e-9)
    waves["v(div_en)"] = np.maximum(divider, pulses(time, [rises[divider_clock] + 15.5 * PERIOD + 2e-9], PERIOD))
    if divider_late:
        waves["v(div_en)"] = pulses(time, [rises[divider_clock] - 1e-9], PERIOD / 2 + 3e-9)
    for name in logic_power.OUTPUTS:
        waves.setdefault(name, np.zeros(time.size))
    waves["i(vsar)"] = np.full(time.size, -sar_na * 1e-9)
    waves["i(vbias)"] = np.full(time.size, -bias_na * 1e-9)
    return waves


def test_constant_currents_give_their_power_per_block():
    values = logic_power.figures(frame(), VDDL)
    assert values["sar_logic_nw"] == pytest.approx(12.0, rel=1e-6)
    assert values["bias_ctrl_nw"] == pytest.approx(6.0, rel=1e-6)
    assert values["logic_nw"] == pytest.approx(18.0, rel=1e-6)
    assert values["sar_logic_leakage_nw"] == pytest.approx(12.0, rel=1e-6)


def test_blocks_keep_their_own_sources():
    values = logic_power.figures(frame(sar_na=3.0, bias_na=7.0), VDDL)
    assert values["sar_logic_nw"] == pytest.approx(3.6, rel=1e-6)
    assert values["bias_ctrl_nw"] == pytest.approx(8.4, rel=1e-6)


def test_leakage_is_taken_in_the_quiet_low_phase():
    waves = frame()
    time = waves["time"]
    quiet = (time > 28.7e-6) & (time < 29.8e-6)
    waves["i(vsar)"] = np.where(quiet, -10e-9, -1e-6)
    values = logic_power.figures(waves, VDDL)
    assert values["sar_logic_leakage_nw"] == pytest.approx(12.0, rel=1e-6)
    assert values["sar_logic_nw"] > 1000.0


@pytest.mark.parametrize("change, message", [
    ({"compares": 9}, "comparator clocks"),
    ({"code": 716}, "converted"),
    ({"divider_clock": 2}, "mid_track"),
    ({"divider_late": True}, "div_en"),
])
def test_a_broken_sequence_fails(change, message):
    with pytest.raises(logic_power.LogicPowerError, match=message):
        logic_power.figures(frame(**change), VDDL)


def test_an_output_moving_between_clock_edges_fails():
    waves = frame()
    waves["v(dac_p_3)"] = np.where(waves["time"] > 74.006e-6, VDDL, 0.0)
    with pytest.raises(logic_power.LogicPowerError, match="dac_p_3"):
        logic_power.figures(waves, VDDL)


def test_missing_vector_fails():
    waves = frame()
    del waves["i(vbias)"]
    with pytest.raises(RawFileError):
        logic_power.figures(waves, VDDL)


def test_short_run_fails():
    waves = {name: value[:20000] for name, value in frame().items()}
    with pytest.raises(logic_power.LogicPowerError, match="ends"):
        logic_power.figures(waves, VDDL)
