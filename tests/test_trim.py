import math

import pytest

from shodac import trim


def test_known_answer():
    # 19 mA at code 8 needs R_ref x 1.008 x 20/19 = 1.0611, which is code 11.3
    assert trim.ideal_code(19.0, 8) == pytest.approx(11.316, abs=1e-3)
    assert trim.choose(19.0, 8) == 11


def test_on_target_keeps_code():
    assert trim.choose(20.0, 8) == 8
    assert trim.choose(20.0, 3) == 3


def test_high_full_scale_lowers_code():
    assert trim.choose(21.0, 8) == 5


def test_nearest_code_at_both_ends():
    low = trim.scale(8) * 20.0 / (trim.TRIM_BASE - 0.4 * trim.TRIM_STEP)
    high = trim.scale(8) * 20.0 / (trim.TRIM_BASE + 15.4 * trim.TRIM_STEP)
    assert trim.choose(low, 8) == 0
    assert trim.choose(high, 8) == 15


def test_beyond_the_range_takes_the_end_code():
    beyond_low = trim.scale(8) * 20.0 / (trim.TRIM_BASE - 3.0 * trim.TRIM_STEP)
    beyond_high = trim.scale(8) * 20.0 / (trim.TRIM_BASE + 18.0 * trim.TRIM_STEP)
    assert trim.choose(beyond_low, 8) == 0
    assert trim.choose(beyond_high, 8) == 15


@pytest.mark.parametrize("garbled", [None, "19.5", math.nan, math.inf, 0.0, -20.0])
def test_missing_or_garbled_measurement_fails(garbled):
    with pytest.raises(ValueError):
        trim.choose(garbled, 8)


@pytest.mark.parametrize("code", [-1, 16, 7.5])
def test_bad_code_fails(code):
    with pytest.raises(ValueError):
        trim.scale(code)


def test_nearest_of_runs_in_both_orders():
    assert trim.nearest({8: 19.2, 11: 20.1}) == 11
    assert trim.nearest({11: 20.1, 8: 19.2}) == 11
    assert trim.nearest({4: 19.9, 5: 20.2}) == 4
    with pytest.raises(ValueError):
        trim.nearest({})
