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


@pytest.mark.parametrize("shift", [0.0, 0.5e-3, -0.5e-3])
def test_offset_is_divided_by_the_gain(shift):
    # unquantised codes of gain 1.5 put the offset exactly on the fitted line
    codes = 1.5 * (INPUTS + shift) / LSB + linearity.MID_CODE
    assert linearity.offset_v(INPUTS, codes) == pytest.approx(shift, abs=1e-9)


@pytest.mark.parametrize("shift", [0.5e-3, -0.5e-3])
def test_offset_at_gain_one_and_a_half(shift):
    found = linearity.offset_v(INPUTS, quantise(INPUTS, offset=shift, gain=1.5))
    assert found == pytest.approx(shift, abs=0.1e-3)


def test_ideal_quantiser_code_error():
    # ideal quantiser at dc points
    codes = quantise(INPUTS)
    assert list(codes) == [code for code, fraction in POINTS]
    assert linearity.endpoint_error_lsb(INPUTS, codes) == pytest.approx(-0.80, abs=0.005)


@pytest.mark.parametrize("shift, error", [(0.5e-3, 0.80), (-0.5e-3, 0.60)])
def test_quantiser_code_error_with_offset(shift, error):
    codes = quantise(INPUTS, offset=shift)
    assert linearity.endpoint_error_lsb(INPUTS, codes) == pytest.approx(error, abs=0.005)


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
@pytest.mark.parametrize("function", [linearity.offset_v, linearity.endpoint_error_lsb])
def test_bad_points_fail(function, inputs, codes):
    with pytest.raises(ValueError):
        function(inputs, codes)


@pytest.mark.parametrize("function", [linearity.offset_v, linearity.endpoint_error_lsb])
@pytest.mark.parametrize("inputs, codes", [
    (None, [1, 2, 3]),
    ([0.1, 0.2, 0.3], None),
    (["0.1", "x", "0.3"], [1, 2, 3]),
    ([0.1, 0.2, 0.3], [1, float("inf"), 3]),
    ([[0.1, 0.2, 0.3]], [[1, 2, 3]]),
])
def test_missing_or_garbled_points_fail(function, inputs, codes):
    with pytest.raises((ValueError, TypeError)):
        function(inputs, codes)


# stuck at one code
@pytest.mark.parametrize("code", [0, 512, 1023])
@pytest.mark.parametrize("function", [linearity.offset_v, linearity.endpoint_error_lsb])
def test_flat_codes_fail(function, code):
    with pytest.raises(ValueError, match="do not rise"):
        function(INPUTS, np.full(len(INPUTS), code))


# codes that rise from end to end with a least-squares slope of exactly zero; the inputs are
# multiples of 2**-10 V, so the zero is exact, and the fit in floating point reads it as 0
# in the first case and as +7.5e-16 in the second
@pytest.mark.parametrize("first", [-2, 2])
def test_zero_slope_fails(first):
    inputs = (np.arange(5) + first) * 2.0 ** -10
    with pytest.raises(ValueError, match="do not rise"):
        linearity.offset_v(inputs, [0, 2, 5, 0, 1])


def test_equal_end_codes_fail():
    with pytest.raises(ValueError, match="do not rise"):
        linearity.endpoint_error_lsb([0.1e-3, 0.2e-3, 0.3e-3], [5, 7, 5])
