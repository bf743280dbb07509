# =============================================================================
# test_loopfit.py                 lock points, gain and band steps of a curve
# =============================================================================
import numpy as np
import pytest

from plurell import loopfit as L


class Line:
    """f = lsb * (P0 + 512*band + code), with band `short` one MSB unit (32 LSB) short."""

    def __init__(self, P0=14000.0, lsb=60e3, short=None, power=1.0):
        self.P0, self.lsb, self.short, self.power = P0, lsb, short, power

    def f_hz(self, band, code):
        p = self.P0 + 512 * band + code
        if self.short is not None and band > self.short:
            p -= 32
        return self.lsb * p ** self.power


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


def test_band_steps_of_a_clean_ladder():
    steps = L.band_steps_lsb(Line())
    assert steps.shape == (31,)
    assert np.allclose(steps, 512.0)


def test_band_steps_find_a_short_band_cell():
    steps = L.band_steps_lsb(Line(short=9))
    assert steps[9] == pytest.approx(480.0)
    assert np.allclose(np.delete(steps, 9), 512.0)


def test_band_steps_of_a_curve_that_falls_fail():
    class Falling(Line):
        def f_hz(self, band, code):
            return 1e9 - code
    with pytest.raises(ValueError):
        L.band_steps_lsb(Falling())


def test_hop_residual_both_curves_and_both_orders():
    clean, short = Line(), Line(short=20)
    assert L.hop_residual_lsb([clean, clean], 4) == pytest.approx(0.0)
    assert L.hop_residual_lsb([clean, short], 4) == pytest.approx(32.0)
    assert L.hop_residual_lsb([short, clean], 4) == pytest.approx(32.0)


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
