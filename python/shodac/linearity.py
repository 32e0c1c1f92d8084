import numpy as np

FULL_SCALE_MA = 20.0
CODES = 1024


def _checked(codes, currents):
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if codes.shape != currents.shape or codes.ndim != 1 or codes.size < 2:
        raise ValueError("codes and currents must be equal-length lists of two or more")
    if not np.all(np.isfinite(currents)):
        raise ValueError("a current is missing or not a number")
    if len(set(codes)) != codes.size:
        raise ValueError("a code is repeated")
    return codes, currents


def inl_pct(codes, currents):
    """Largest deviation from the line through the lowest and highest code, share of the measured span."""
    codes, currents = _checked(codes, currents)
    low, high = np.argmin(codes), np.argmax(codes)
    span = currents[high] - currents[low]
    if span <= 0:
        raise ValueError("the highest code gives no more current than the lowest")
    line = currents[low] + span * (codes - codes[low]) / (codes[high] - codes[low])
    return float(np.max(np.abs(currents - line)) / span * 100.0)


def error_pct(codes, currents, full_scale_ma=FULL_SCALE_MA):
    """Largest deviation from code x full scale / 1024, share of the full scale."""
    codes, currents = _checked(codes, currents)
    ideal = codes * full_scale_ma / CODES
    return float(np.max(np.abs(currents - ideal)) / full_scale_ma * 100.0)


def bit_weights(zero, one_hot):
    """Weights from the output at code 0 and at the ten one-hot codes, LSB first.

    A weight list that does not grow by about two from bit to bit was read in the
    wrong order or is damaged, and is refused."""
    weights = np.asarray(one_hot, dtype=float) - float(zero)
    if weights.shape != (10,) or not np.all(np.isfinite(weights)):
        raise ValueError("ten finite one-hot readings are needed")
    ratios = weights[1:] / weights[:-1]
    if weights[0] <= 0 or np.any(ratios < 1.5) or np.any(ratios > 2.5):
        raise ValueError(f"bit weights are not binary, LSB first: ratios {np.round(ratios, 3)}")
    return weights


def dnl_lsb(weights):
    """DNL of the ten transition types (2^k - 1 to 2^k), in LSB of the endpoint span."""
    weights = np.asarray(weights, dtype=float)
    lsb = weights.sum() / (CODES - 1)
    steps = np.array([weights[k] - weights[:k].sum() for k in range(weights.size)])
    return steps / lsb - 1.0


def worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick from")
    return float(values[np.argmax(np.abs(values))])
