import numpy as np
import pytest

from measure import MeasureError
from measure.intercept import cubic_check, cubic_fit

A1 = 7.5 * np.exp(-1j * np.radians(100))
GAIN_DB = 20 * np.log10(7.5)
IIP3_DBM = -9.0
# |a3| that puts the intercept at -9 dBm: A^2 = (4/3) |a1/a3| and P = A^2 / 100 ohm
A3_MAGNITUDE = (4 / 3) * 7.5 / (10 ** (IIP3_DBM / 10) * 1e-3 * 100)
A3 = A3_MAGNITUDE * np.exp(1j * (np.angle(A1) + np.radians(56)))
LEVELS = np.array([0.02, 0.005, 0.012])


def amplifier(incident, a1=A1, a3=A3, a5=0.0):
    incident = np.asarray(incident)
    return incident * (a1 + 0.75 * a3 * incident**2 + 0.625 * a5 * incident**4)


# KNOWN CUBIC

def test_cubic_with_phase():
    fit = cubic_fit(LEVELS, amplifier(LEVELS))
    assert fit.a1 == pytest.approx(A1, rel=1e-9)
    assert fit.a3 == pytest.approx(A3, rel=1e-9)
    assert fit.phase_deg == pytest.approx(56.0, abs=1e-6)
    assert fit.gain_db == pytest.approx(17.501, abs=0.001)
    assert fit.gain_db == pytest.approx(GAIN_DB, abs=0.01)
    assert fit.iip3_dbm == pytest.approx(IIP3_DBM, abs=0.01)
    assert len(fit.a3_pairs) == 2
    assert np.allclose(fit.a3_pairs, A3, rtol=1e-9)
    assert fit.spread == pytest.approx(0, abs=1e-9)


def test_compressive_cubic_in_list_order():
    a3 = -50.0 * np.exp(1j * np.angle(A1))
    fit = cubic_fit(list(LEVELS), list(amplifier(LEVELS, a3=a3)))
    assert fit.phase_deg == pytest.approx(180.0, abs=1e-6) or fit.phase_deg == pytest.approx(-180.0, abs=1e-6)
    assert fit.iip3_dbm == pytest.approx(10 * np.log10((4 / 3) * 7.5 / 50 / 100 / 1e-3), abs=0.01)


def test_fifth_order_spreads_the_pairs():
    a5 = -0.3 * A3 / LEVELS.max() ** 2
    fit = cubic_fit(LEVELS, amplifier(LEVELS, a5=a5))
    magnitudes = np.abs(fit.a3_pairs)
    assert fit.spread == pytest.approx(0.3552, abs=1e-4)
    assert fit.spread == pytest.approx((magnitudes.max() - magnitudes.min()) / magnitudes.min())

    # A pair (x, y) reads a3 + (5/6) a5 (x^2 + y^2), so pairs come in increasing level.
    ordered = np.sort(LEVELS)
    expected = A3 + (5 / 6) * a5 * (ordered[:-1] ** 2 + ordered[1:] ** 2)
    assert np.allclose(fit.a3_pairs, expected, rtol=1e-9)


# TWO LEVELS AND A CHECK LEVEL

def test_two_levels_fit_exactly():
    fit = cubic_fit(LEVELS[[0, 1]], amplifier(LEVELS[[0, 1]]))
    assert fit.a1 == pytest.approx(A1, rel=1e-9)
    assert fit.a3 == pytest.approx(A3, rel=1e-9)
    assert fit.spread == 0
    assert cubic_check(fit, 0.012, amplifier(0.012)) == pytest.approx(0, abs=1e-6)


def test_check_of_a_fifth_order_term():
    # A gain a1 + b s + c s^2 in s = A^2, fitted through s1 and s2, misses by c (s - s1)(s - s2)
    # at s and predicts a compression of (b + c (s1 + s2)) s there.
    low, middle, high = 0.005, 0.008, 0.012
    a5 = -0.3 * A3 / high**2
    fit = cubic_fit([low, high], amplifier([low, high], a5=a5))
    b, c = 0.75 * A3, 0.625 * a5
    expected = abs(c * (middle**2 - low**2) * (middle**2 - high**2)) / abs((b + c * (low**2 + high**2)) * middle**2)
    assert expected == pytest.approx(0.1198, abs=1e-4)
    assert cubic_check(fit, middle, amplifier(middle, a5=a5)) == pytest.approx(expected, rel=1e-6)
    assert fit.gain(middle) == pytest.approx(fit.a1 + 0.75 * fit.a3 * middle**2)


@pytest.mark.parametrize("incident", [0.0, -0.008, np.nan])
def test_bad_check_level_fails(incident):
    fit = cubic_fit(LEVELS, amplifier(LEVELS))
    with pytest.raises(MeasureError):
        cubic_check(fit, incident, amplifier(0.008))


# BAD LEVELS

@pytest.mark.parametrize(
    "incident",
    [[0.005], [0.005, 0.012, 0.012], [0.0, 0.005, 0.012], [-0.005, 0.005, 0.012], [np.nan, 0.005, 0.012]],
    ids=["one-level", "repeated", "zero", "negative", "not-finite"],
)
def test_bad_levels_fail(incident):
    with pytest.raises(MeasureError):
        cubic_fit(incident, amplifier(np.abs(np.nan_to_num(incident))))


def test_linear_output_fails():
    with pytest.raises(MeasureError):
        cubic_fit(LEVELS, LEVELS * A1)


def test_lengths_differ_fails():
    with pytest.raises(MeasureError):
        cubic_fit(LEVELS, amplifier(LEVELS)[:2])
