import math

TRIM_BASE = 0.88
TRIM_STEP = 0.016
TRIM_CODES = 16
DEFAULT_CODE = 8


def scale(code):
    if not 0 <= code < TRIM_CODES or int(code) != code:
        raise ValueError(f"trim code {code} is outside 0..{TRIM_CODES - 1}")
    return TRIM_BASE + TRIM_STEP * code


def ideal_code(fs_ma, code, target_ma=20.0):
    """Trim code, as a real number, that brings a full scale measured at `code` to the target.

    The full scale is proportional to R_ref, which scales as 0.88 + 0.016 x code."""
    if not isinstance(fs_ma, (int, float)) or not math.isfinite(fs_ma) or fs_ma <= 0:
        raise ValueError(f"full scale {fs_ma!r} mA is not a positive number")
    wanted = scale(code) * target_ma / fs_ma
    return (wanted - TRIM_BASE) / TRIM_STEP


def choose(fs_ma, code, target_ma=20.0):
    """Nearest trim code; beyond the range the end code is the nearest, and the full-scale
    row then judges what that die gives."""
    exact = ideal_code(fs_ma, code, target_ma)
    return int(min(TRIM_CODES - 1, max(0, math.floor(exact + 0.5))))


def nearest(measured, target_ma=20.0):
    """Of {code: full scale in mA}, the code whose full scale lies nearest the target."""
    if not measured:
        raise ValueError("no trim runs to choose from")
    return min(sorted(measured), key=lambda code: abs(measured[code] - target_ma))
