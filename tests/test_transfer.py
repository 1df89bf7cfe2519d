import numpy as np
import pytest

from measure import transfer


def test_code_centres():
    codes = transfer.test_codes()
    assert list(codes[:3]) == [32, 96, 160]
    assert codes[-1] == 992
    assert len(codes) == 16


def test_end_input_share_of_full_scale():
    vdd = 0.35
    assert transfer.code_centre_input(992, vdd) / vdd == pytest.approx(0.93848, abs=1e-5)
    assert transfer.code_centre_input(32, vdd) / vdd == pytest.approx(-0.93652, abs=1e-5)


def test_ideal_code_round_trip():
    vdd = 0.3
    codes = np.arange(1024)
    assert np.array_equal(transfer.ideal_code(transfer.code_centre_input(codes, vdd), vdd), codes)


def test_ideal_code_sign_and_clip():
    assert transfer.ideal_code(0.2, 0.3) > 512
    assert transfer.ideal_code(-0.2, 0.3) < 512
    assert transfer.ideal_code(1.0, 0.3) == 1023
    assert transfer.ideal_code(-1.0, 0.3) == 0


def test_gain_and_offset_are_removed_but_reported():
    ideal = transfer.test_codes()
    codes = np.round(ideal / 2 + 100)
    gain, offset, error = transfer.line_fit(ideal, codes)
    assert gain == pytest.approx(0.5)
    assert offset == pytest.approx(100)
    assert np.max(np.abs(error)) < 1e-9


def test_one_bad_code_shows():
    ideal = transfer.test_codes()
    codes = ideal.copy()
    codes[7] += 4
    worst = transfer.worst_error_lsb(ideal, codes)
    assert 3.0 < worst < 4.0


@pytest.mark.parametrize("first,second", [(3, -1), (-1, 3)])
def test_worst_is_largest_magnitude_in_either_order(first, second):
    ideal = transfer.test_codes().astype(float)
    codes = ideal.copy()
    codes[2] += first
    codes[12] += second
    _, _, error = transfer.line_fit(ideal, codes)
    assert transfer.worst_error_lsb(ideal, codes) == pytest.approx(np.max(np.abs(error)))
    assert transfer.worst_error_lsb(ideal, codes) > 2.5


def test_inverted_transfer_fails():
    ideal = transfer.test_codes()
    with pytest.raises(ValueError):
        transfer.line_fit(ideal, 1023 - ideal)


def test_short_or_mismatched_input_fails():
    with pytest.raises(ValueError):
        transfer.line_fit([1, 2], [1, 2])
    with pytest.raises(ValueError):
        transfer.line_fit([1, 2, 3, 4], [1, 2, 3])


def test_nonmonotonic_steps_in_both_orders():
    assert transfer.nonmonotonic_steps([1, 5, 4, 8]) == 1
    assert transfer.nonmonotonic_steps([8, 4, 5, 1]) == 2
    assert transfer.nonmonotonic_steps([1, 1, 2]) == 0


def test_end_codes():
    assert transfer.end_codes([0, 5, 1023, 1022, 1]) == 2
