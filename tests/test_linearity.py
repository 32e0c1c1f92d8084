import numpy as np
import pytest

from shodac import linearity

CODES = [0, 128, 320, 512, 704, 1023]


def ideal(codes, gain=1.0, offset=0.0):
    return [gain * code * 20.0 / 1024 + offset for code in codes]


def test_inl_of_a_straight_line_is_zero():
    assert linearity.inl_pct(CODES, ideal(CODES, 1.03, 0.2)) == pytest.approx(0.0, abs=1e-12)


def test_inl_known_bow():
    currents = ideal(CODES)
    currents[3] += 0.1
    span = currents[-1] - currents[0]
    assert linearity.inl_pct(CODES, currents) == pytest.approx(0.1 / span * 100, rel=1e-9)


def test_inl_sign_of_bow_does_not_matter():
    up, down = ideal(CODES), ideal(CODES)
    up[2] += 0.05
    down[2] -= 0.05
    assert linearity.inl_pct(CODES, up) == pytest.approx(linearity.inl_pct(CODES, down))


def test_error_against_ideal_code_line():
    assert linearity.error_pct(CODES, ideal(CODES, 1.01)) == pytest.approx(1.0 * 1023 / 1024, rel=1e-9)
    assert linearity.error_pct(CODES, ideal(CODES, 1.0, -0.3)) == pytest.approx(1.5, rel=1e-9)


def test_error_takes_the_worst_in_either_order():
    currents = ideal(CODES)
    currents[1] += 0.2
    currents[4] -= 0.4
    assert linearity.error_pct(CODES, currents) == pytest.approx(2.0)
    assert linearity.error_pct(CODES[::-1], currents[::-1]) == pytest.approx(2.0)


@pytest.mark.parametrize("currents", [[1.0] * 5, [1.0, 2.0, np.nan, 4.0, 5.0, 6.0], [0.0] * 6])
def test_missing_or_garbled_currents_fail(currents):
    with pytest.raises(ValueError):
        linearity.inl_pct(CODES, currents)


def binary(lsb=0.78125e-3):
    return [lsb * (1 << bit) for bit in range(10)]


def test_binary_weights_give_zero_dnl():
    dnl = linearity.dnl_lsb(linearity.bit_weights(0.01, [0.01 + w for w in binary()]))
    assert np.allclose(dnl, 0.0, atol=1e-12)


def test_heavy_msb_known_dnl():
    weights = binary()
    weights[9] += weights[0]
    dnl = linearity.dnl_lsb(weights)
    # the MSB step is two LSB of the true weight against an average step of 1024/1023 of it
    assert dnl[9] == pytest.approx(2 * 1023 / 1024 - 1, rel=1e-9)
    assert dnl[0] == pytest.approx(1023 / 1024 - 1, rel=1e-9)


def test_swapped_bit_order_is_refused():
    with pytest.raises(ValueError):
        linearity.bit_weights(0.0, binary()[::-1])
    swapped = binary()
    swapped[3], swapped[4] = swapped[4], swapped[3]
    with pytest.raises(ValueError):
        linearity.bit_weights(0.0, swapped)


@pytest.mark.parametrize("readings", [binary()[:9], binary() + [1.0], [np.nan] + binary()[1:]])
def test_missing_or_garbled_readings_fail(readings):
    with pytest.raises(ValueError):
        linearity.bit_weights(0.0, readings)


def test_worst_keeps_sign_in_both_orders():
    assert linearity.worst([0.2, -0.5]) == -0.5
    assert linearity.worst([-0.5, 0.2]) == -0.5
    assert linearity.worst([0.5, -0.2]) == 0.5
    assert linearity.worst([-0.2, 0.5]) == 0.5
    with pytest.raises(ValueError):
        linearity.worst([])
