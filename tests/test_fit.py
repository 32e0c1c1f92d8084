import numpy as np
import pytest

from shodac import fit


def integrator_steps(pole, gain, offset, vdac, start=0.0):
    before, after, level = [], [], start
    for value in vdac:
        before.append(level)
        level = pole * level + (1 - pole) * (gain * value + offset)
        after.append(level)
    return np.array(before), np.array(vdac, dtype=float), np.array(after)


STEP = [0.0, 0.0, 0.8, 0.8, 0.8, 0.1, 0.2, 0.4, 0.0]


def test_integrator_known_answer():
    pole, gain, offset = fit.integrator(*integrator_steps(0.2, 0.125, 1.5e-3, STEP))
    assert pole == pytest.approx(0.2, abs=1e-9)
    assert gain == pytest.approx(0.125, abs=1e-9)
    assert offset == pytest.approx(1.5e-3, abs=1e-9)


@pytest.mark.parametrize("pole", [0.04, 0.2, 0.8])
def test_integrator_tells_poles_apart(pole):
    assert fit.integrator(*integrator_steps(pole, 0.125, 0.0, STEP))[0] == pytest.approx(pole, abs=1e-9)


def test_integrator_offset_keeps_its_sign():
    assert fit.integrator(*integrator_steps(0.2, 0.125, -2e-3, STEP))[2] == pytest.approx(-2e-3, abs=1e-9)


def test_integrator_swapped_before_and_after_is_not_read_as_the_same_pole():
    before, vdac, after = integrator_steps(0.2, 0.125, 0.0, STEP)
    with pytest.raises(ValueError):
        fit.integrator(after, vdac, before)


def test_integrator_without_a_step_fails():
    # a held code settles to a fixed point, which cannot separate the pole from the gain
    level = 0.125 * 0.4
    with pytest.raises(ValueError):
        fit.integrator([level] * 5, [0.4] * 5, [level] * 5)


@pytest.mark.parametrize("cut", [lambda x: x[:3], lambda x: [], lambda x: np.where(np.arange(len(x)) == 2, np.nan, x)])
def test_integrator_missing_or_garbled_readings_fail(cut):
    before, vdac, after = integrator_steps(0.2, 0.125, 0.0, STEP)
    with pytest.raises(ValueError):
        fit.integrator(cut(before), cut(vdac), cut(after))


def test_integrator_unequal_lengths_fail():
    before, vdac, after = integrator_steps(0.2, 0.125, 0.0, STEP)
    with pytest.raises(ValueError):
        fit.integrator(before, vdac, after[:-1])


def test_line_known_slope_and_zero():
    vout = np.linspace(0.30, 0.40, 21)
    slope, zero = fit.line(vout, 0.198 * (vout - 0.3021))
    assert slope == pytest.approx(0.198, rel=1e-9)
    assert zero == pytest.approx(0.3021, rel=1e-9)


def test_line_falling_slope_keeps_its_sign():
    slope, zero = fit.line([0.0, 1.0, 2.0], [2.0, 1.0, 0.0])
    assert slope == pytest.approx(-1.0)
    assert zero == pytest.approx(2.0)


@pytest.mark.parametrize("x, y", [([0.3], [1e-3]), ([], []), ([0.3, np.nan], [0.0, 1e-3]),
                                  ([0.3, 0.3], [0.0, 1e-3]), ([0.3, 0.4], [1e-3, 1e-3]), ([0.3, 0.4, 0.5], [0, 1])])
def test_line_missing_or_garbled_input_fails(x, y):
    with pytest.raises(ValueError):
        fit.line(x, y)


def test_offset_step_from_two_codes_either_order():
    assert fit.offset_step([16, 24], [0.3000, 0.3040]) == pytest.approx(0.5e-3)
    assert fit.offset_step([24, 16], [0.3040, 0.3000]) == pytest.approx(0.5e-3)


def test_offset_step_from_one_code_fails():
    with pytest.raises(ValueError):
        fit.offset_step([16, 16], [0.3, 0.3])


def one_hot(vref=0.8, zero=1e-3, growth=2.0):
    weights = vref / 1024 * growth ** np.arange(10)
    return zero, zero + weights, weights


def test_dac_weights_from_synthetic_readings():
    zero, readings, weights = one_hot(growth=2.01)
    dac_zero, fractions = fit.dac(zero, readings, 0.8)
    assert dac_zero == pytest.approx(1e-3 / 0.8)
    assert np.allclose(fractions, weights / 0.8, rtol=1e-12)
    assert fractions[9] == pytest.approx(2.01 ** 9 / 1024)


def test_dac_weights_in_swapped_bit_order_fail():
    zero, readings, _ = one_hot()
    swapped = readings.copy()
    swapped[[3, 4]] = swapped[[4, 3]]
    with pytest.raises(ValueError):
        fit.dac(zero, swapped, 0.8)
    with pytest.raises(ValueError):
        fit.dac(zero, readings[::-1], 0.8)


@pytest.mark.parametrize("vref", [0.0, -0.8, np.nan])
def test_dac_without_a_reference_fails(vref):
    zero, readings, _ = one_hot()
    with pytest.raises(ValueError):
        fit.dac(zero, readings, vref)


def test_dac_with_a_missing_bit_fails():
    zero, readings, _ = one_hot()
    with pytest.raises(ValueError):
        fit.dac(zero, readings[:9], 0.8)
    readings[5] = np.nan
    with pytest.raises(ValueError):
        fit.dac(zero, readings, 0.8)


def test_hold_offset_at_no_step():
    previous = np.array([0.311, 0.311, 0.353, 0.320, 0.334])
    tracking = np.array([0.311, 0.353, 0.320, 0.334, 0.316])
    held = tracking - 0.08e-3 - 3.4e-3 * (tracking - previous)
    assert fit.hold_offset(held, tracking, previous) == pytest.approx(-0.08e-3, abs=1e-12)
    assert fit.hold_offset(2 * tracking - held, tracking, previous) == pytest.approx(0.08e-3, abs=1e-12)


def test_hold_offset_without_steps_or_readings_fails():
    with pytest.raises(ValueError):
        fit.hold_offset([0.3] * 4, [0.3001] * 4, [0.3001] * 4)
    with pytest.raises(ValueError):
        fit.hold_offset([], [], [])
    with pytest.raises(ValueError):
        fit.hold_offset([0.31, np.nan, 0.33], [0.31, 0.32, 0.33], [0.30, 0.31, 0.35])


def test_error_picks_the_worst_in_either_order():
    model = [2.0, 6.0, 10.0, 14.0, 20.0]
    transistors = [2.1, 6.0, 9.7, 14.0, 20.05]
    assert fit.error_pct(model, transistors, 20.0) == (pytest.approx(1.5), 2)
    assert fit.error_pct(model[::-1], transistors[::-1], 20.0) == (pytest.approx(1.5), 2)
    assert fit.error_pct(transistors, model, 20.0)[0] == pytest.approx(1.5)


@pytest.mark.parametrize("model, transistors", [([], []), ([1.0, np.nan], [1.0, 1.0]), ([1.0, 2.0], [1.0])])
def test_error_missing_or_garbled_readings_fail(model, transistors):
    with pytest.raises(ValueError):
        fit.error_pct(model, transistors, 20.0)


def test_tone_codes_are_coherent_and_in_range():
    codes = fit.tone_codes(1024, 127, warmup=32)
    assert codes.size == 1056
    assert codes.min() == 1 and codes.max() == 1023
    assert np.array_equal(codes[:32], codes[1024:1056])


@pytest.mark.parametrize("updates, periods", [(1024, 128), (1024, 512), (1024, 0), (4, 1)])
def test_tone_that_repeats_its_phases_or_aliases_fails(updates, periods):
    with pytest.raises(ValueError):
        fit.tone_codes(updates, periods)


def tone_with_spur(spur_bin, spur, count=1024, tone_bin=127):
    index = np.arange(count)
    return 10e-3 + 9.5e-3 * np.sin(2 * np.pi * tone_bin * index / count) + spur * np.cos(2 * np.pi * spur_bin * index / count)


def test_sfdr_known_spur():
    assert fit.sfdr_db(tone_with_spur(381, 9.5e-6), 127) == pytest.approx(60.0, abs=1e-6)


def test_sfdr_picks_the_largest_spur_in_either_order():
    record = tone_with_spur(254, 9.5e-5) + 9.5e-6 * np.sin(2 * np.pi * 381 * np.arange(1024) / 1024)
    other = tone_with_spur(381, 9.5e-5) + 9.5e-6 * np.sin(2 * np.pi * 254 * np.arange(1024) / 1024)
    assert fit.sfdr_db(record, 127) == pytest.approx(40.0, abs=1e-6)
    assert fit.sfdr_db(other, 127) == pytest.approx(40.0, abs=1e-6)


def test_sfdr_ignores_spurs_above_the_top_bin():
    record = tone_with_spur(500, 9.5e-4) + 9.5e-6 * np.sin(2 * np.pi * 254 * np.arange(1024) / 1024)
    assert fit.sfdr_db(record, 127, top_bin=400) == pytest.approx(60.0, abs=1e-6)
    assert fit.sfdr_db(record, 127) == pytest.approx(20.0, abs=1e-6)


def test_sfdr_of_the_wrong_bin_fails():
    with pytest.raises(ValueError):
        fit.sfdr_db(tone_with_spur(381, 9.5e-6), 128)


@pytest.mark.parametrize("record", [[], [1.0, 2.0], np.where(np.arange(1024) == 9, np.nan, 1.0)])
def test_sfdr_missing_or_garbled_record_fails(record):
    with pytest.raises(ValueError):
        fit.sfdr_db(record, 1)


def test_code_linearity_known_step():
    currents = np.arange(1024.0)
    currents[512:] += 0.5
    lsb = 1023.5 / 1023
    inl, dnl = fit.code_linearity(2e-5 * currents)
    assert dnl[511] == pytest.approx(1.5 / lsb - 1)
    assert dnl[0] == pytest.approx(1 / lsb - 1)
    assert inl[511] == pytest.approx(511 / lsb - 511)
    assert inl[0] == 0 and inl[-1] == pytest.approx(0.0, abs=1e-9)


def test_code_linearity_needs_every_code():
    with pytest.raises(ValueError):
        fit.code_linearity(np.arange(1023.0))
    with pytest.raises(ValueError):
        fit.code_linearity(np.arange(1024.0)[::-1])
