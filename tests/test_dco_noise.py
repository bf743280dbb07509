# ==============================================================================
# test_dco_noise.py          white and flicker FM of the DCO, known answers
# ==============================================================================
import math

import numpy as np
import pytest

from plurell import dco_noise as dn
from plurell.measure import MeasureError

F = np.geomspace(1e3, 3.125e7, 60)


def noise(h0, h1, f=F):
    groups = {g: np.zeros(f.size) for g in dn.GROUPS}
    groups["opamp_replica"] = h0 + h1 / f
    return dn.DcoNoise(h0=h0, h_flicker=h1, offsets=f, s_y=groups, f_hz=1e9, cpu_s=0.0)


# ---- fit ---------------------------------------------------------------------

def test_fit_of_white_plus_flicker():
    h0, h1 = dn.fit_white_flicker(F, 3e-14 + 2.5e-8 / F)
    assert h0 == pytest.approx(3e-14, rel=1e-6)
    assert h1 == pytest.approx(2.5e-8, rel=1e-6)


def test_fit_tells_white_from_flicker():
    # the same level at 1 MHz, split the other way round
    h0, h1 = dn.fit_white_flicker(F, 1e-14 + 4.5e-8 / F)
    assert h0 == pytest.approx(1e-14, rel=1e-6)
    assert h1 == pytest.approx(4.5e-8, rel=1e-6)


def test_fit_of_white_alone_has_no_flicker():
    h0, h1 = dn.fit_white_flicker(F, np.full(F.size, 1e-15))
    assert h0 == pytest.approx(1e-15, rel=1e-9)
    assert h1 == pytest.approx(0.0, abs=1e-15)


def test_fit_reads_the_band_only():
    s = 3e-14 + 2.5e-8 / F
    s[F < dn.FIT_BAND[0]] *= 100
    h0, h1 = dn.fit_white_flicker(F, s)
    assert (h0, h1) == pytest.approx((3e-14, 2.5e-8), rel=1e-6)


@pytest.mark.parametrize("case", ["nan", "negative", "zero", "short", "unsorted", "no_band",
                                  "steep", "matrix"])
def test_fit_rejects_garbled_input(case):
    f, s = F.copy(), 3e-14 + 2.5e-8 / F
    if case == "nan":
        s[40] = np.nan
    elif case == "negative":
        s[40] = -s[40]
    elif case == "zero":
        s[:] = 0.0
    elif case == "short":
        s = s[:-1]
    elif case == "unsorted":
        f = f[::-1]
        s = s[::-1]
    elif case == "no_band":
        f, s = f[:20], s[:20]
    elif case == "steep":
        s = 1e-2 / f ** 3
    elif case == "matrix":
        f, s = np.vstack([f, f]), np.vstack([s, s])
    with pytest.raises(MeasureError):
        dn.fit_white_flicker(f, s)


# ---- sigma_w and the corner --------------------------------------------------

def test_sigma_w_at_minus_93_dbc():
    # white FM at -93 dBc/Hz at 1 MHz from 1.0 GHz: S_y = 2 L (f / f0)^2
    h0 = 2 * 10 ** (-9.3) * (1e6 / 1e9) ** 2
    assert noise(h0, 0.0).sigma_w_ps() == pytest.approx(2.83, abs=0.01)
    assert noise(h0, 0.0).sigma_w_ps(31.25e6) == pytest.approx(2.83 * math.sqrt(2), abs=0.02)


def test_sigma_w_of_the_jitter_bench_floor():
    assert noise(3e-14, 0.0).sigma_w_ps() == pytest.approx(15.49, abs=0.01)


def test_corner():
    assert noise(3e-14, 2.5e-8).f_corner_hz == pytest.approx(2.5e-8 / 3e-14)
    assert noise(1e-15, 1e-10).f_corner_hz == pytest.approx(1e5)


def test_result_is_frozen():
    with pytest.raises(Exception):
        noise(1e-15, 1e-10).h0 = 2e-15


# ---- kick plans --------------------------------------------------------------

class RingStub:
    inner1 = ["t1", "u1"]


@pytest.mark.parametrize("steps", [dn.FULL, dn.QUICK])
def test_kick_plan_counts_and_spacing(steps):
    period = 1e-9
    plan = dn.kick_plan(RingStub(), steps, 5e-9, period)
    assert len(plan) == steps.kicks_output + 2 * steps.kicks_inner
    times = [t for t, _, _ in plan]
    assert all(b - a > 1.4 * period for a, b in zip(times, times[1:]))
    assert {n: sum(1 for _, m, _ in plan if m == n) for n in ("p1", "t1", "u1")} == \
        {"p1": steps.kicks_output, "t1": steps.kicks_inner, "u1": steps.kicks_inner}


def test_quick_kicks_spread_evenly():
    # p1 over the whole cycle; the tail nodes over half of it, since their ISF repeats there
    period = 1e-9
    plan = dn.kick_plan(RingStub(), dn.QUICK, 5e-9, period)
    for node, count, span in (("p1", dn.QUICK.kicks_output, 1.0),
                              ("t1", dn.QUICK.kicks_inner, 0.5)):
        phases = sorted(((t - 5e-9) / period) % span for t, n, _ in plan if n == node)
        expect = [(k + 0.5) / count * span for k in range(count)]
        np.testing.assert_allclose(phases, expect, atol=1e-9)
