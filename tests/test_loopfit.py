# =============================================================================
# test_loopfit.py                 lock points, gain and band steps of a curve
# =============================================================================
import numpy as np
import pytest

from plurell import loopfit as L


class Line:
    """f = lsb * (P0 + 512*band + code)**power."""

    def __init__(self, P0=14000.0, lsb=60e3, power=1.0):
        self.P0, self.lsb, self.power = P0, lsb, power

    def f_hz(self, band, code):
        return self.lsb * (self.P0 + 512 * band + code) ** self.power


def test_lock_point_of_a_line():
    # 1.0 GHz at 60 kHz a code: p = 16666.67, so band 4 (p 16048 .. 17071) code 618.67, or band 5
    # code 106.67; band 4 is nearer mid-code
    band, code = L.lock_point(Line(), 16)
    assert band == 4
    assert code == pytest.approx(16666.6667 - 14000 - 2048, abs=1e-3)


def test_lock_point_outside_every_band_fails():
    with pytest.raises(ValueError):
        L.lock_point(Line(lsb=20e3), 16)


def test_linearise_gives_the_line_back():
    lsb, p0 = L.linearise(Line(P0=13000.0, lsb=55e3), 7, 300.0)
    assert lsb == pytest.approx(55e3, rel=1e-9)
    assert p0 == pytest.approx(13000.0, abs=1e-6)


def test_linearise_of_a_compressive_curve_reads_the_local_slope():
    cv = Line(P0=13570.0, lsb=1.0, power=0.88)
    lsb, p0 = L.linearise(cv, 10, 500.0)
    p = 13570.0 + 5120 + 500
    assert lsb == pytest.approx(0.88 * p ** -0.12, rel=1e-4)
    # the tangent line's position is p / gamma, not p
    assert p0 + 5120 + 500 == pytest.approx(p / 0.88, rel=1e-3)


def ladder_vn(short=None):
    """vn of a DAC into a square-law diode, vn = sqrt(p / 1e5) (a slight bend with the code), at
    codes 0 and 512 of every band; band `short` one MSB unit (32 LSB) short."""
    vn = {}
    for b in range(32):
        for k in (0, 512):
            p = 14000 + 512 * b + k - (32 if short is not None and b > short else 0)
            vn[(b, k)] = (p / 1e5) ** 0.5
    return vn


def test_band_steps_from_vn_of_a_clean_ladder():
    steps = L.band_steps_from_vn(ladder_vn())
    assert steps.shape == (31,)
    assert np.allclose(steps, 512.0, atol=0.2)


def test_band_steps_from_vn_find_a_short_band_cell():
    steps = L.band_steps_from_vn(ladder_vn(short=9))
    assert steps[9] == pytest.approx(480.0, abs=0.5)
    assert np.allclose(np.delete(steps, 9), 512.0, atol=0.2)


def test_band_steps_from_vn_that_falls_fail():
    vn = ladder_vn()
    vn[(5, 512)] = vn[(5, 0)] - 0.01
    with pytest.raises(ValueError):
        L.band_steps_from_vn(vn)


def test_band_steps_from_vn_missing_point_fails():
    vn = ladder_vn()
    del vn[(7, 512)]
    with pytest.raises(KeyError):
        L.band_steps_from_vn(vn)


def test_hop_residual_on_either_side_of_the_lock_band():
    clean = L.band_steps_from_vn(ladder_vn())
    assert L.hop_residual_lsb(clean, 4) == pytest.approx(0.0, abs=0.1)
    assert L.hop_residual_lsb(L.band_steps_from_vn(ladder_vn(short=20)), 4) == pytest.approx(32.0, abs=0.5)
    assert L.hop_residual_lsb(L.band_steps_from_vn(ladder_vn(short=2)), 4) == pytest.approx(32.0, abs=0.5)
    # the step is learnt at the lock band: a short cell there makes every other step the odd one
    assert L.hop_residual_lsb(L.band_steps_from_vn(ladder_vn(short=20)), 20) == pytest.approx(32.0, abs=0.5)


def test_worst_outside_in_both_orders():
    assert L.worst_outside([4.2, 5.9], 4, 6) == pytest.approx(5.9)
    assert L.worst_outside([5.9, 4.2], 4, 6) == pytest.approx(5.9)
    assert L.worst_outside([3.5, 5.0], 4, 6) == pytest.approx(3.5)
    assert L.worst_outside([5.0, 3.5], 4, 6) == pytest.approx(3.5)
    assert L.worst_outside([6.6, 3.5], 4, 6) == pytest.approx(6.6)


def test_worst_outside_rejects_bad_input():
    with pytest.raises(ValueError):
        L.worst_outside([], 4, 6)
    with pytest.raises(ValueError):
        L.worst_outside([5.0, float("nan")], 4, 6)
