# =============================================================================
# test_model_noise.py          the DCO's noise in the loop model
# =============================================================================
import math

import numpy as np
import pytest

from plurell import model as M
from plurell import phasenoise as pn

T = 16e-9
F_REF = 62.5e6


# ---- the series --------------------------------------------------------------

def test_h0_of_sigma_w_by_hand():
    # 2.8 ps: h0 = 2 * (2.8e-12)^2 / 16e-9 = 9.8e-16 /Hz, -93.1 dBc/Hz at 1 MHz from 1.0 GHz
    h0 = M.h0_from_sigma_w(2.8)
    assert h0 == pytest.approx(9.8e-16, rel=1e-12)
    assert pn.dbc_per_hz([1e6], [h0], 1e9)[0] == pytest.approx(-93.1, abs=0.05)
    assert M.h0_from_sigma_w(0.0) == 0.0
    for bad in (-1.0, math.nan, math.inf):
        with pytest.raises(ValueError):
            M.h0_from_sigma_w(bad)


@pytest.mark.parametrize("sigma_w", [2.8, 17.5])
def test_white_series_moves_the_timing_sigma_w_a_cycle(sigma_w):
    h0 = M.h0_from_sigma_w(sigma_w)
    y = M.dco_noise_series(h0, 0.0, 200_000, 3)
    rms_ps = 1e12 * T * float(np.std(y))
    assert rms_ps == pytest.approx(sigma_w, rel=0.02)
    double = M.dco_noise_series(2 * h0, 0.0, 200_000, 3)
    assert 1e12 * T * float(np.std(double)) == pytest.approx(math.sqrt(2) * sigma_w, rel=0.02)
    # independent cycles: white FM is a random walk of the timing
    assert abs(np.corrcoef(y[1:], y[:-1])[0, 1]) < 0.01


def test_flicker_part_has_its_level_in_every_decade():
    # S_y = h / f holds h * ln 10 of power in every decade
    h = 1e-9
    y = M.dco_noise_series(0.0, h, 1 << 19, 5)
    for lo in (1e4, 1e5, 1e6):
        power = pn.band_rms(y, F_REF, lo, 10 * lo, segment=1 << 15) ** 2
        assert power == pytest.approx(h * math.log(10), rel=0.25), lo
    low = pn.band_rms(y, F_REF, 1e4, 1e5, segment=1 << 15) ** 2
    high = pn.band_rms(y, F_REF, 1e6, 1e7, segment=1 << 15) ** 2
    assert low / high == pytest.approx(1.0, rel=0.3)        # white FM would give 1/1000


def test_same_seed_same_series_and_other_seeds_differ():
    h0 = M.h0_from_sigma_w(5.0)
    a = M.dco_noise_series(h0, 1e5 * h0, 4096, (2, 16))
    assert np.array_equal(a, M.dco_noise_series(h0, 1e5 * h0, 4096, (2, 16)))
    assert not np.allclose(a, M.dco_noise_series(h0, 1e5 * h0, 4096, (3, 16)))
    assert not np.allclose(a, M.dco_noise_series(h0, 1e5 * h0, 4096, (2, 14)))


@pytest.mark.parametrize("h0,h_flicker,n", [(-1e-15, 0.0, 100), (1e-15, -1.0, 100),
                                            (math.nan, 0.0, 100), (1e-15, 0.0, 3)])
def test_garbled_noise_levels_fail(h0, h_flicker, n):
    with pytest.raises(ValueError):
        M.dco_noise_series(h0, h_flicker, n, 1)


# ---- the plant runs the DCO at f * (1 + y_k) ------------------------------------

@pytest.mark.parametrize("y", [1e-3, -1e-3])
def test_plant_runs_the_dco_at_its_noisy_frequency(y):
    dco = M.PowerLawDco.through(12000, 1.0, 1.0e9, band=16, code=512)
    pl = M.Plant(dco, 16, window_ns=(0.0, 0.0), dco_y=np.full(200, y))
    pl.edge_times = []
    for k in range(150):
        pl.samples(k)
        pl.half(k, 1)
        pl.finish(k, 16, 512)
    period = np.diff(pl.edge_times[20:])
    np.testing.assert_allclose(period, T / (1 + y), rtol=1e-9)
    with pytest.raises(ValueError):
        M.Plant(dco, 16, dco_y=np.zeros(3)).samples(3)


def test_droop_profile_by_hand():
    # 1% in 100 ns (6.25 cycles) from the start of cycle 0: cycle 0 holds the ramp's mean over
    # 0..16 ns, 0.01 * 8/100; the step is reached at 100 ns, half a ramp's area short of a step
    d = M.droop_profile(0.01, 20, 0.0)
    assert d[0] == pytest.approx(0.0008, rel=1e-12)
    assert d[7] == pytest.approx(0.01) and d[-1] == pytest.approx(0.01)
    assert np.sum(0.01 - d) / 0.01 == pytest.approx(3.125, rel=1e-12)
    late = M.droop_profile(-0.01, 20, 2.5)
    assert np.all(late[:2] == 0.0) and late[-1] == pytest.approx(-0.01)
    assert np.sum(-0.01 - late) / -0.01 == pytest.approx(3.125 + 2.5, rel=1e-12)


# ---- losses, hops ----------------------------------------------------------------

L, H, A = M.S_LOCKED, M.S_HOP, M.S_PHASE_ACQ


def test_falls_of_locked_count_each_loss():
    st = np.array([A, A, L, L, A, L, H, L, A, A, L])
    assert M.falls_of_locked(st) == 2
    assert M.falls_of_locked(st, 5) == 1
    assert M.falls_of_locked(np.array([L, H, L])) == 0


@pytest.mark.parametrize("order", [(30.0, 50.0), (50.0, 30.0)])
def test_hop_excursions_one_a_hop_in_order(order):
    st = np.array([L] * 10 + [H] * 5 + [L] * 100 + [H] * 5 + [L] * 100)
    e = np.zeros(st.size)
    e[12], e[122] = order[0], -order[1]
    e[12 + 5 + M.HOP_TAIL + 3] = 99.0                  # after the first hop's tail: not its own
    assert M.hop_excursions(st, e) == [order[0], order[1]]


def test_lock_that_falls_within_the_hold_is_no_lock():
    dco = M.LadderDco(TT_25["f_mhz"], TT_25["band_step"])
    held = M.lock_run(dco, 16, 2)
    assert held.lock_time_us == held.first_lock_us and not held.lost
    k = int(round(held.first_lock_us * 1e-6 * F_REF)) - 1
    # the DCO steps 1% up over 10 cycles: the tracking gear slips
    fast = M.BlendDco(dco, M.LadderDco(TT_25["f_mhz"], TT_25["band_step"], 1.01))
    lost = M.lock_run(fast, 16, 2, ramp=(k + 200, k + 210))
    assert lost.first_lock_us == held.first_lock_us
    assert lost.lost and lost.lock_time_us is None
    late = M.lock_run(fast, 16, 2, ramp=(k + M.LOCK_HOLD_CYCLES + 10, k + M.LOCK_HOLD_CYCLES + 20))
    assert not late.lost and late.lock_time_us == held.first_lock_us


def _fits():
    import tomllib
    from pathlib import Path
    return tomllib.loads((Path(__file__).parent / "cases" / "dco_fits.toml").read_text())


TT_25 = _fits()["tt_25"]
