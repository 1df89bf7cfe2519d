import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.rawfile import RawFileError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("bias_startup", ROOT / "bench" / "bias_startup.py")
bias_startup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias_startup)

VDDL = 1.2
FRAME = 200e-6
PHASE = 6.1e-6
STARTS = [18.75e-6 + index * FRAME for index in range(4)]


def refresh_waves(levels_mv, starts=STARTS):
    """VMID holds each level between refreshes and moves to the next one within each MID_TRACK phase."""
    time = np.arange(0.0, 700e-6, 20e-9)
    track = np.zeros(time.size)
    for start in starts:
        track[(time >= start) & (time < start + PHASE)] = VDDL
    corners_t, corners_v = [0.0], [levels_mv[0]]
    for start, before, after in zip(starts, levels_mv, levels_mv[1:]):
        corners_t += [start + 0.2e-6, start + 3e-6]
        corners_v += [before, after]
    vmid = 1e-3 * np.interp(time, corners_t + [time[-1]], corners_v + [corners_v[-1]])
    return {"time": time, "v(vmid)": vmid, "v(mid_track)": track}


def test_steps_known_before_and_after():
    refreshes = bias_startup.vmid_refreshes(refresh_waves([150.0, 175.0, 174.6, 175.3, 175.2]), VDDL)
    assert [refresh["start"] for refresh in refreshes] == pytest.approx(STARTS, abs=30e-9)
    assert [refresh["before_mv"] for refresh in refreshes] == pytest.approx([150.0, 175.0, 174.6, 175.3])
    assert [refresh["after_mv"] for refresh in refreshes] == pytest.approx([175.0, 174.6, 175.3, 175.2])
    assert [refresh["step_mv"] for refresh in refreshes] == pytest.approx([25.0, -0.4, 0.7, -0.1])


def test_largest_step_after_the_start_either_order():
    rising = bias_startup.vmid_refreshes(refresh_waves([150.0, 175.0, 174.6, 175.3, 175.2]), VDDL)
    falling = bias_startup.vmid_refreshes(refresh_waves([150.0, 175.0, 175.7, 175.0, 175.1]), VDDL)
    assert bias_startup.largest_step(rising, STARTS[1]) == pytest.approx(0.7)
    assert bias_startup.largest_step(falling, STARTS[1]) == pytest.approx(0.7)
    assert bias_startup.largest_step(rising, 0.0) == pytest.approx(25.0)


def test_refresh_cut_by_the_end_is_left_out():
    waves = refresh_waves([150.0, 175.0, 174.6, 175.3, 175.2], STARTS + [695e-6])
    assert len(bias_startup.vmid_refreshes(waves, VDDL)) == 4


def test_no_refresh_after_the_start_fails():
    refreshes = bias_startup.vmid_refreshes(refresh_waves([150.0, 175.0, 174.6, 175.3, 175.2]), VDDL)
    with pytest.raises(ValueError):
        bias_startup.largest_step(refreshes, STARTS[-1] + 1e-6)


def test_missing_mid_track_fails():
    waves = refresh_waves([150.0, 175.0, 174.6, 175.3, 175.2])
    del waves["v(mid_track)"]
    with pytest.raises(RawFileError):
        bias_startup.vmid_refreshes(waves, VDDL)


def test_no_refresh_fails():
    waves = refresh_waves([150.0, 175.0, 174.6, 175.3, 175.2])
    waves["v(mid_track)"] = np.zeros(waves["time"].size)
    with pytest.raises(ValueError):
        bias_startup.vmid_refreshes(waves, VDDL)
