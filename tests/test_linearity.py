import numpy as np
import pytest

from argot import linearity

LSB = linearity.LSB_V
POINTS = [(40, 0.03125), (103, 0.46875), (166, 0.90625), (229, 0.34375), (292, 0.78125), (355, 0.21875),
          (418, 0.65625), (481, 0.09375), (543, 0.53125), (606, 0.96875), (669, 0.40625), (732, 0.84375),
          (795, 0.28125), (858, 0.71875), (921, 0.15625), (984, 0.59375)]
INPUTS = np.array([(code + fraction - 512) * LSB for code, fraction in POINTS])


def quantise(inputs, offset=0.0, gain=1.0):
    return np.floor(gain * (inputs + offset) / LSB + 512)


def test_ideal_converter_has_no_offset():
    assert abs(linearity.offset_v(INPUTS, quantise(INPUTS))) < 0.05e-3


@pytest.mark.parametrize("shift", [0.5e-3, -0.5e-3])
def test_offset_sees_half_millivolt_with_its_sign(shift):
    found = linearity.offset_v(INPUTS, quantise(INPUTS, offset=shift))
    assert found == pytest.approx(shift, abs=0.05e-3)


def test_offset_of_gain_error_alone_is_small():
    found = linearity.offset_v(INPUTS, quantise(INPUTS, gain=1.01))
    assert abs(found) < 0.1e-3


def test_endpoint_error_known_bow():
    codes = INPUTS / LSB + 512
    codes[7] += 1.5
    assert linearity.endpoint_error_lsb(INPUTS, codes) == pytest.approx(1.5, abs=1e-9)
    codes[7] -= 3.0
    assert linearity.endpoint_error_lsb(INPUTS, codes) == pytest.approx(-1.5, abs=1e-9)


def test_endpoint_error_ignores_gain_and_offset():
    codes = 1.03 * INPUTS / LSB + 500.25
    assert linearity.endpoint_error_lsb(INPUTS, codes) == pytest.approx(0.0, abs=1e-9)


def test_endpoint_error_picks_the_worst_in_either_order():
    codes = INPUTS / LSB + 512
    codes[3] += 0.7
    codes[11] -= 1.2
    assert linearity.endpoint_error_lsb(INPUTS, codes) == pytest.approx(-1.2, abs=1e-9)
    codes[3] += 1.0
    assert linearity.endpoint_error_lsb(INPUTS, codes) == pytest.approx(1.7, abs=1e-9)
    assert linearity.endpoint_error_lsb(INPUTS[::-1], codes[::-1]) == pytest.approx(1.7, abs=1e-9)


@pytest.mark.parametrize("inputs, codes", [
    ([], []),
    ([0.1, 0.2], [1, 2]),
    ([0.1, 0.2, 0.3], [1, 2]),
    ([0.1, 0.1, 0.3], [1, 2, 3]),
    ([0.1, float("nan"), 0.3], [1, 2, 3]),
    ([0.1, 0.2, 0.3], [3, 2, 1]),
])
def test_bad_points_fail(inputs, codes):
    with pytest.raises(ValueError):
        linearity.offset_v(inputs, codes)
