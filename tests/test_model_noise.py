# =============================================================================
# test_model_noise.py          the DCO's noise in the loop model
# =============================================================================
import functools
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


# ---- the loop in the DCO's noise, on the committed fits ------------------------------
# The 15 ms ramp moves the DCO from its -40 C to its 105 C curve by 1/937,500 of the way a
# cycle; the test ramp keeps that rate per cycle over its first 250,000 cycles (27 % of the way,
# 4 ms), so it takes a hop at every corner at a quarter of the cost.

FLICKER_CORNER = 100e3
TEST_RAMP = 250_000
FULL_RAMP = 937_500
SEEDS = range(4)
PLANT = {"window_ns": (-0.6, 0.6), "offset_ps": 6.0, "noise_ps": 0.3, "window_ps": M.WINDOW_PS}
DROOP_STEPS = {"tt": (-0.0049, 0.0043), "ss": (-0.0061, 0.0054), "ff": (-0.0035, 0.0036)}
STEP_RECOVERY = 600                # cycles of the tracking gear's recovery from a 300 ps step


def _curve(name):
    f = _fits()[name]
    return M.LadderDco(f["f_mhz"], f["band_step"])


@functools.lru_cache(maxsize=None)
def loop_in_noise(sigma_w: float) -> dict:
    """Worst lock time (a loss within the hold counts as no lock), the test ramp at every corner
    and half-period reference jumps of both signs at each corner's temperature."""
    h0 = M.h0_from_sigma_w(sigma_w)
    noise = {"h0": h0, "h_flicker": FLICKER_CORNER * h0}
    out = {"lock_us": 0.0, "lock_losses": 0, "ramp_unlocked": 0, "ramp_hops": [], "ramp_ps": 0.0,
           "relock_us": 0.0, "jump_fall_cycles": 0, "droop_unlocked": 0, "droop_ps": 0.0,
           "step_droop_gear": 0}
    for name in _fits():
        for N in (14, 16, 18):
            for seed in SEEDS:
                r = M.lock_run(_curve(name), N, seed, **noise, **PLANT)
                out["lock_losses"] += r.lost
                out["lock_us"] = max(out["lock_us"], math.inf if r.lock_time_us is None
                                     else r.lock_time_us)
    for corner in ("tt", "ss", "ff"):
        cold = _curve(f"{corner}_m40")
        hot = M.BlendDco(cold, _curve(f"{corner}_105"), TEST_RAMP / FULL_RAMP)
        r = M.temperature_ramp(cold, hot, 16, TEST_RAMP, 2500, seed=1, **noise, **PLANT)
        out["ramp_unlocked"] += r.unlocked_cycles
        out["ramp_hops"].append(r.hops)
        out["ramp_ps"] = max(out["ramp_ps"], r.phase_error_ps)
    for name in ("tt_25", "ss_105", "ff_m40"):
        for sign in (1, -1):
            for seed in SEEDS:
                r = M.relock_run(_curve(name), 16, seed, sign * 8000.0, **noise, **PLANT)
                out["relock_us"] = max(out["relock_us"], math.inf if r.relock_us is None
                                       else r.relock_us)
                # a run that never locked before the jump has no fall of `locked` to count
                if r.run is None:
                    fall = math.inf
                else:
                    up = np.isin(r.run.state[r.k_event:], M.LOCKED_STATES)
                    fall = int(np.argmin(up)) if not up.all() else math.inf
                out["jump_fall_cycles"] = max(out["jump_fall_cycles"], fall)
    for name in _fits():
        for step in DROOP_STEPS[name[:2]]:
            for seed in SEEDS:
                r = M.droop_run(_curve(name), 16, seed, step, seed / len(SEEDS), **noise, **PLANT)
                out["droop_unlocked"] += r.unlocked_cycles
                out["droop_ps"] = max(out["droop_ps"], r.phase_error_ps)
    for name in ("tt_25", "ss_105", "ff_m40"):
        for step in (200.0, -200.0, 300.0, -300.0):
            for seed in SEEDS[:2]:
                r = M.relock_run(_curve(name), 16, seed, step, **noise, **PLANT)
                first = math.inf if r.droop_first is None else r.droop_first
                out["step_droop_gear"] += first < STEP_RECOVERY or r.unlocked_cycles > 0
    return out


def test_quiet_dco_holds_lock_time():
    fig = loop_in_noise(2.8)
    assert fig["lock_us"] <= 20.0 and fig["lock_losses"] == 0, fig


def test_quiet_dco_relocks_within_20_us():
    fig = loop_in_noise(2.8)
    assert fig["relock_us"] <= 20.0, fig


def test_quiet_dco_drops_locked_after_a_half_period_jump():
    fig = loop_in_noise(2.8)
    assert fig["jump_fall_cycles"] <= M.DROOP_LOSS_CYCLES, fig


def test_quiet_dco_holds_lock_through_the_droop():
    fig = loop_in_noise(2.8)
    assert fig["droop_unlocked"] == 0 and fig["droop_ps"] < 2000.0, fig


def test_quiet_dco_steps_stay_in_the_tracking_gear():
    fig = loop_in_noise(2.8)
    assert fig["step_droop_gear"] == 0, fig


@pytest.mark.xfail(strict=True, reason="F190, F195, F196, F361, F252: at sigma_w 2.8 ps with a "
                   "100 kHz flicker corner the tracking gear (KP_TRK 180, 0.7 ps a cycle) lets the "
                   "test ramp reach over 100 ps; KP_TRK 320 reads 102.7 ps at ss and waits on the "
                   "model's agreement with the transistor loop")
def test_quiet_dco_holds_the_ramp():
    fig = loop_in_noise(2.8)
    assert fig["ramp_unlocked"] == 0 and min(fig["ramp_hops"]) >= 1, fig
    assert fig["ramp_ps"] <= 100.0, fig


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="R18, R19: today's DCO moves about 16 ps in a reference "
                   "cycle against the tracking gear's 0.7 ps, so the loop slips and searches again")
@pytest.mark.parametrize("row", ["lock_time", "ramp", "relock"])
def test_todays_dco_noise_misses(row):
    fig = loop_in_noise(17.5)
    if row == "lock_time":
        assert fig["lock_us"] <= 20.0 and fig["lock_losses"] == 0, fig
    elif row == "ramp":
        assert fig["ramp_unlocked"] == 0 and min(fig["ramp_hops"]) >= 1, fig
        assert fig["ramp_ps"] <= 100.0, fig
    else:
        assert fig["relock_us"] <= 20.0, fig
