import numpy as np
import pytest

from shodac import plots

TRANSFER_LOG = """trim run
code 0: 0.6500 mA, ripple 0.0100 mA
code 1023: 20.6000 mA, ripple 0.0300 mA
code 512: 10.8000 mA, ripple 0.0200 mA
inl_pct = 0.1
"""


def test_transfer_points_sorted_by_code():
    codes, currents = plots.transfer_points(TRANSFER_LOG)
    assert list(codes) == [0, 512, 1023]
    assert list(currents) == pytest.approx([0.65, 10.8, 20.6])


def test_inl_curve_known_answer():
    codes = np.array([0, 512, 1023])
    currents = np.array([0.65, 10.8, 20.6])
    inl = plots.inl_curve(codes, currents)
    line = 0.65 + 19.95 * 512 / 1023
    assert inl[0] == pytest.approx(0) and inl[-1] == pytest.approx(0)
    assert inl[1] == pytest.approx((10.8 - line) / 20 * 100)
    assert inl[1] > 0


@pytest.mark.parametrize("text", ["", "code 0: 0.65 mA\ncode 1023: 20.6 mA\n", "code x: 1 mA\n"])
def test_transfer_log_too_short_or_garbled(text):
    with pytest.raises(ValueError):
        plots.transfer_points(text)


def test_bit_dnl_known_and_missing():
    lines = [f"bit {bit}: weight {0.78 * 2 ** bit:.5f} mV, dnl {bit / 100:+.4f} LSB" for bit in range(10)]
    assert list(plots.bit_dnl("\n".join(lines))) == pytest.approx([bit / 100 for bit in range(10)])
    with pytest.raises(ValueError):
        plots.bit_dnl("\n".join(lines[:9]))


def test_loop_data_known_and_garbled(tmp_path):
    rows = [f"{f:g} {g:g} {f:g} {-90 - k:g}" for k, (f, g) in enumerate((10.0 ** (3 + k / 4), 1000 / 10 ** (k / 4))
                                                                          for k in range(12))]
    path = tmp_path / "loop.txt"
    path.write_text("\n".join(rows) + "\n")
    frequency, gain_db, phase = plots.loop_data(path)
    assert frequency[0] == pytest.approx(1e3)
    assert gain_db[0] == pytest.approx(60)
    assert phase[3] == pytest.approx(-93)
    path.write_text("1 2\n")
    with pytest.raises(ValueError):
        plots.loop_data(path)
