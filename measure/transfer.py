"""DC transfer of the converter: test inputs, ideal codes and the error from a least-squares line after offset and gain removal."""

import numpy as np

BITS = 10
CODES = 1 << BITS


def test_codes(count=16):
    step = CODES // count
    return np.arange(step // 2, CODES, step)


def code_centre_input(code, vdd):
    # full scale is plus or minus vdd differential
    return vdd * ((np.asarray(code, dtype=float) + 0.5) / (CODES / 2) - 1.0)


def ideal_code(vdiff, vdd):
    code = np.floor((np.asarray(vdiff, dtype=float) / vdd + 1.0) * (CODES / 2))
    return np.clip(code, 0, CODES - 1).astype(int)


def line_fit(ideal, codes):
    ideal = np.asarray(ideal, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if ideal.shape != codes.shape or ideal.size < 3:
        raise ValueError("line fit needs matching sets of three or more codes")
    gain, offset = np.polyfit(ideal, codes, 1)
    if gain <= 0:
        raise ValueError(f"transfer gain {gain:.3g} is not positive")
    error = (codes - offset) / gain - ideal
    return gain, offset, error


def worst_error_lsb(ideal, codes):
    _, _, error = line_fit(ideal, codes)
    return float(np.max(np.abs(error)))


def nonmonotonic_steps(codes):
    codes = np.asarray(codes)
    return int(np.sum(np.diff(codes) < 0))


def end_codes(codes):
    codes = np.asarray(codes)
    return int(np.sum((codes == 0) | (codes == CODES - 1)))
