import math

import pytest

from shodac import trim


def straight(slope, pedestal, codes=(0, trim.LOW_CODE, trim.HIGH_CODE)):
    return {code: pedestal + slope * code for code in codes}


def on_target():
    return straight((trim.FULL_SCALE_MA - trim.PEDESTAL_MA) / trim.HIGH_CODE, trim.PEDESTAL_MA)


def test_line_known_answer():
    slope, pedestal = trim.line({trim.LOW_CODE: 3.0, trim.HIGH_CODE: 20.9})
    assert slope == pytest.approx(17.9 / 895, rel=1e-12)
    assert pedestal == pytest.approx(3.0 - 128 * 17.9 / 895, rel=1e-12)


def test_on_target_keeps_codes():
    assert trim.choose(on_target(), 8, 16) == (8, 16)
    assert trim.choose(on_target(), 3, 29) == (3, 29)


def test_known_answer_gain():
    # 5 % too steep at code 8 (scale 1.008) wants scale 0.96, which is code 5.0
    readings = straight(1.05 * (trim.FULL_SCALE_MA - trim.PEDESTAL_MA) / trim.HIGH_CODE, trim.PEDESTAL_MA)
    gain, offset = trim.ideal_codes(readings, 8, 16)
    assert gain == pytest.approx((1.008 / 1.05 - 0.88) / 0.016, rel=1e-9)
    assert offset == pytest.approx(16.0, abs=1e-9)
    assert trim.choose(readings, 8, 16) == (5, 16)


def test_known_answer_offset_and_its_sign():
    slope = (trim.FULL_SCALE_MA - trim.PEDESTAL_MA) / trim.HIGH_CODE
    # steps of 0.14 mA: a pedestal 0.56 mA high needs four steps down, one 0.42 mA low three steps up
    assert trim.choose(straight(slope, trim.PEDESTAL_MA + 0.56), 8, 16) == (8, 12)
    assert trim.choose(straight(slope, trim.PEDESTAL_MA - 0.42), 8, 16) == (8, 19)


def test_nearest_code_at_both_ends_of_each_range():
    slope = (trim.FULL_SCALE_MA - trim.PEDESTAL_MA) / trim.HIGH_CODE
    low_gain = trim.scale(8) / (trim.GAIN_BASE - 0.4 * trim.GAIN_STEP)
    high_gain = trim.scale(8) / (trim.GAIN_BASE + 15.4 * trim.GAIN_STEP)
    assert trim.choose(straight(slope * low_gain, trim.PEDESTAL_MA), 8, 16)[0] == 0
    assert trim.choose(straight(slope * high_gain, trim.PEDESTAL_MA), 8, 16)[0] == 15
    # 16.4 steps of 0.14 mA down and 15.4 up round to the end codes
    assert trim.choose(straight(slope, trim.PEDESTAL_MA + 2.296), 8, 16)[1] == 0
    assert trim.choose(straight(slope, trim.PEDESTAL_MA - 2.156), 8, 16)[1] == 31


def test_beyond_the_ranges_takes_the_end_codes():
    slope = (trim.FULL_SCALE_MA - trim.PEDESTAL_MA) / trim.HIGH_CODE
    assert trim.choose(straight(slope * 1.3, trim.PEDESTAL_MA + 3.0), 8, 16) == (0, 0)
    assert trim.choose(straight(slope * 0.7, trim.PEDESTAL_MA - 3.0), 8, 16) == (15, 31)


def test_readings_in_either_order():
    readings = {trim.HIGH_CODE: 20.9, trim.LOW_CODE: 3.1}
    assert trim.choose(readings, 8, 16) == trim.choose(dict(reversed(list(readings.items()))), 8, 16)


def test_swapped_readings_fail():
    with pytest.raises(ValueError):
        trim.choose({trim.LOW_CODE: 20.9, trim.HIGH_CODE: 3.1}, 8, 16)


@pytest.mark.parametrize("garbled", [None, "19.5", math.nan, math.inf, True])
def test_garbled_reading_fails(garbled):
    with pytest.raises(ValueError):
        trim.choose({trim.LOW_CODE: 3.0, trim.HIGH_CODE: garbled}, 8, 16)


@pytest.mark.parametrize("readings", [{}, {trim.LOW_CODE: 3.0}, {trim.HIGH_CODE: 20.0}, None])
def test_missing_reading_fails(readings):
    with pytest.raises(ValueError):
        trim.choose(readings, 8, 16)


@pytest.mark.parametrize("codes", [(-1, 16), (16, 16), (7.5, 16), (8, -1), (8, 32), (8, 2.5)])
def test_bad_codes_fail(codes):
    with pytest.raises(ValueError):
        trim.choose(on_target(), *codes)


def test_best_run_in_both_orders():
    good = on_target()
    worse = dict(good)
    worse[0] += 0.2
    assert trim.best({(8, 16): worse, (8, 17): good}) == (8, 17)
    assert trim.best({(8, 17): good, (8, 16): worse}) == (8, 17)
    with pytest.raises(ValueError):
        trim.best({})
