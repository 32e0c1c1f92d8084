import math

GAIN_BASE = 0.88
GAIN_STEP = 0.016
GAIN_CODES = 16
DEFAULT_GAIN = 8

OFFSET_CODES = 32
DEFAULT_OFFSET = 16
# 0.7 mV of VCM a step at typical (0.67 to 0.76 mV at the corners) across the 5 ohm sense resistor
OFFSET_STEP_MA = 0.14

FULL_SCALE_MA = 20.0
PEDESTAL_MA = 0.65
LOW_CODE = 128
HIGH_CODE = 1023


def scale(gain_code):
    """R_ref, and with it the full scale, as a share of its nominal value."""
    if not 0 <= gain_code < GAIN_CODES or int(gain_code) != gain_code:
        raise ValueError(f"gain code {gain_code} is outside 0..{GAIN_CODES - 1}")
    return GAIN_BASE + GAIN_STEP * gain_code


def check_offset(offset_code):
    if not 0 <= offset_code < OFFSET_CODES or int(offset_code) != offset_code:
        raise ValueError(f"offset code {offset_code} is outside 0..{OFFSET_CODES - 1}")


def target_ma(code):
    """The trimmed line: the pedestal at code 0 and the full scale at code 1023."""
    return PEDESTAL_MA + code * (FULL_SCALE_MA - PEDESTAL_MA) / HIGH_CODE


def line(readings):
    """Slope in mA a code and pedestal in mA of the straight line through codes 128 and 1023.

    `readings` maps code to current in mA; other codes are ignored."""
    try:
        low, high = readings[LOW_CODE], readings[HIGH_CODE]
    except (KeyError, TypeError):
        raise ValueError(f"readings at codes {LOW_CODE} and {HIGH_CODE} are needed") from None
    for value in (low, high):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"reading {value!r} mA is not a number")
    if high <= low or high <= 0:
        raise ValueError(f"code {HIGH_CODE} gives {high} mA, no more than code {LOW_CODE} ({low} mA)")
    slope = (high - low) / (HIGH_CODE - LOW_CODE)
    return slope, low - LOW_CODE * slope


def ideal_codes(readings, gain_code, offset_code):
    """Gain and offset codes, as real numbers, that bring the line read at the given codes onto
    the target. The slope scales with R_ref; the pedestal moves 0.14 mA an offset step."""
    slope, pedestal = line(readings)
    scale(gain_code)
    check_offset(offset_code)
    wanted_slope = (FULL_SCALE_MA - PEDESTAL_MA) / HIGH_CODE
    gain = (scale(gain_code) * wanted_slope / slope - GAIN_BASE) / GAIN_STEP
    offset = offset_code + (PEDESTAL_MA - pedestal) / OFFSET_STEP_MA
    return gain, offset


def _nearest(value, codes):
    return int(min(codes - 1, max(0, math.floor(value + 0.5))))


def choose(readings, gain_code, offset_code):
    """Nearest codes; beyond a range the end code is the nearest, and the rows then judge
    what that die gives."""
    gain, offset = ideal_codes(readings, gain_code, offset_code)
    return _nearest(gain, GAIN_CODES), _nearest(offset, OFFSET_CODES)


def miss_ma(readings):
    """Largest distance of the readings from the trimmed line, in mA."""
    if not readings:
        raise ValueError("no readings")
    misses = []
    for code, value in readings.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"reading {value!r} mA at code {code} is not a number")
        misses.append(abs(value - target_ma(code)))
    return max(misses)


def best(runs):
    """Of {(gain, offset): readings}, the codes whose readings lie nearest the trimmed line."""
    if not runs:
        raise ValueError("no trim runs to choose from")
    return min(sorted(runs), key=lambda codes: miss_ma(runs[codes]))
