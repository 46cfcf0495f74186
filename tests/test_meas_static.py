import numpy as np
import pytest

from cowrie_meas.static import code_to_duty, duty_to_mv, duty_to_pct, inl_pct, offset_mv


def test_conversions():
    assert duty_to_mv([0.25, 0.5, 0.75]) == pytest.approx([-150.0, 0.0, 150.0])
    assert duty_to_mv(0.501) == pytest.approx(0.6)
    assert duty_to_pct(0.501) == pytest.approx(0.2)
    assert code_to_duty([4096, 6144]) == pytest.approx([0.5, 0.75])


def test_offset_sign():
    assert offset_mv(0.505) == pytest.approx(3.0)
    assert offset_mv(0.495) == pytest.approx(-3.0)


# bow in % of full scale, even in the input and with zero sum, so it is exactly the best-line residual
LEVELS_MV = np.linspace(-240.0, 240.0, 9)
SMALL = 0.02 / 6
BOW_PCT = np.array([0.05, SMALL, SMALL, SMALL, -0.12, SMALL, SMALL, SMALL, 0.05])


def test_bow_is_a_residual():
    assert BOW_PCT.sum() == pytest.approx(0.0, abs=1e-12)
    assert BOW_PCT.max() == pytest.approx(0.05) and BOW_PCT.min() == pytest.approx(-0.12)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("gain, offset", [(1.0, 0.0), (0.9, 0.01)])
def test_inl(sign, gain, offset):
    duty = 0.5 + offset + gain * (LEVELS_MV / 600 + sign * BOW_PCT / 200)
    assert inl_pct(LEVELS_MV, duty) == pytest.approx(0.12, abs=1e-9)
    assert inl_pct(LEVELS_MV, 8192 * duty) == pytest.approx(0.12, abs=1e-9)


def test_inl_needs_three_points():
    with pytest.raises(ValueError, match="need at least 3"):
        inl_pct([-100.0, 100.0], [0.3, 0.7])
