# =============================================================================
# test_sequencer.py                 the twin around the plant, from reset
# =============================================================================
"""Model tests of the cold start: frequency detection over the restart window, landing and
measured gain, the hand-off to the slew gear, FAIL outside every band, drift hops and their
limit, and an n_sel change."""
import math

import numpy as np
import pytest

from plurell import model as M

T = 16e-9


def linear_dco(p_at_target, target_pos, N=16):
    """A straight tuning line whose lock position at target_pos is p_at_target."""
    P0 = p_at_target - target_pos
    return M.PowerLawDco(P0, N * 62.5e6 / (P0 + target_pos), 1.0)


def first_decision(dco, d0_ns, N=16):
    """The first band-search probe (band 16, code 512): True when it reads 'slow'."""
    tw = M.Twin()
    pl = M.Plant(dco, N, window_ns=(d0_ns, d0_ns), noise_ps=0.0, seed=1)
    for k in range(600):
        n_rise, pd = pl.samples(k)
        tw.rise(n_rise)
        n_fall = pl.half(k, tw.div_rst_n)
        tw.fall(pd, n_fall)
        pl.finish(k, tw.band_out, tw.fine_out)
        if tw.state == M.S_BAND_SEARCH and tw.sbit == 3:
            return bool(tw.sar & 16)
    raise AssertionError("the first probe never ended")


WINDOW = np.round(np.arange(-2.2, 1.1001, 0.1), 3)


@pytest.mark.parametrize("p", [8000, 24000, 40000])
@pytest.mark.parametrize("delta", [256, -256, 600, -3000])
def test_sign_right_beyond_a_quarter_band_over_the_window(p, delta):
    # target delta LSB from the tested point (band 16, code 512 = position 8704)
    dco = linear_dco(p, 8704 + delta)
    for d0 in WINDOW:
        assert first_decision(dco, d0) == (delta > 0), (p, delta, d0)


def test_sign_probe_known_answers_both_ways():
    assert first_decision(linear_dco(20000, 8704 + 1000), 0.0) is True
    assert first_decision(linear_dco(20000, 8704 - 1000), 0.0) is False


CURVES = [(14000, 0.8, 1.0e9), (6000, 0.7, 0.93e9), (20000, 0.9, 1.07e9), (3000, 0.75, 1.0e9)]


@pytest.mark.parametrize("P0,gamma,f16", CURVES)
def test_cold_start_lands_measures_and_locks(P0, gamma, f16):
    dco = M.PowerLawDco.through(P0, gamma, f16)
    windows = [(-2.2, 0.0), (-1.1, 1.1), (-0.5, 0.5), (-2.0, 0.2)]
    for N in (14, 16, 18):
        pos = (N * 62.5e6 / dco.A) ** (1 / gamma) - P0
        for seed in range(16):
            r = M.run_from_reset(dco, N, 1400, seed=seed, window_ns=windows[seed % 4],
                                 noise_ps=0.5, offset_ps=[0, 10, -10, 5][seed % 4],
                                 stop_at_lock=True)
            assert r.lock_cycle is not None and not r.fail, (N, seed)
            assert r.lock_time_us <= 20.0, (N, seed, r.lock_time_us)
            k = int(np.flatnonzero(r.state == M.S_PHASE_ACQ)[0])
            land = 512 * int(r.band[k]) + int(r.fine[k])
            assert abs(land - pos) <= 32, (N, seed, land, pos)
            assert r.twin.pmeas / dco.p_eff(0, pos) == pytest.approx(1.0, abs=0.04)


@pytest.mark.parametrize("p", [15000, 26000])
def test_hand_off_locks_within_the_slew_window(p):
    # the search's worst landing is 17 LSB (model, 720 cold starts); 24 here
    prm = M.params_for(p, noise_ps=0.5)
    b, c = prm.lock_point()
    for d in (-24, 24):
        for e0 in np.arange(-2200.0, 1101.0, 275.0):
            r = M.simulate(prm, 600, gear="auto", I0=int((c + d) * 64), e0_ps=float(e0))
            assert r.locked_at is not None and r.locked_at <= prm.slew_cycles + 128, (d, e0)
            assert not r.slip.any() and not r.lost_at


@pytest.mark.parametrize("where", ["above", "below"])
def test_reference_outside_every_band_fails_within_the_bound(where):
    P0, gamma = 14000, 0.8
    top = M.PowerLawDco(P0, 1.0, gamma).f_hz(31, 1023)
    bottom = M.PowerLawDco(P0, 1.0, gamma).f_hz(0, 0)
    A = 1e9 / (top * 1.01) if where == "above" else 1e9 / (bottom * 0.99)
    dco = M.PowerLawDco(P0, A, gamma)
    r = M.run_from_reset(dco, 16, M.FAIL_BOUND_CYCLES + 50, seed=3)
    k_fail = int(np.flatnonzero(r.state == M.S_FAIL)[0])
    assert r.fail and k_fail < M.FAIL_BOUND_CYCLES
    assert np.all(r.state[k_fail:] == M.S_FAIL)
    assert r.twin.status() >> 6 & 1
    assert int(r.band[-1]) == 0 and int(r.fine[-1]) == 0 and r.twin.div_rst_n == 0


def test_drift_hops_learn_and_keep_lock():
    # 6% in 80000 cycles: 1.75 times the rate of the -40 to 105 C ramp
    cold = M.PowerLawDco.through(14000, 0.8, 1.03e9)
    hot = M.PowerLawDco.through(14000, 0.8, 0.97e9)
    dco = M.BlendDco(cold, hot)
    r = M.run_from_reset(dco, 16, 82000, ramp=(2000, 82000), seed=4)
    assert r.lock_cycle is not None and not r.fail
    assert r.hops >= 3 and r.unlocked_after_lock == 0
    assert np.nanmax(np.abs(r.phase_error_ps[r.lock_cycle:])) < 100.0
    bands = r.band[r.lock_cycle:]
    assert np.all(np.abs(np.diff(bands.astype(int))) <= 1)        # one band a hop
    assert abs(r.twin.hop_offset / 64 - 512) < 4


def test_hop_limit_at_band_31_sets_fail():
    # the target runs above band 31 code 1023: hops stop at 31, the code rails, FAIL
    cold = M.PowerLawDco.through(14000, 0.8, 1.0e9, band=28, code=512)
    hot = M.PowerLawDco.through(14000, 0.8, 1.0e9, band=33, code=512)
    dco = M.BlendDco(cold, hot)
    r = M.run_from_reset(dco, 16, 60000, ramp=(2000, 50000), seed=5)
    assert r.lock_cycle is not None and r.fail
    assert int(r.band[r.lock_cycle:].max()) == 31
    k_fail = int(np.flatnonzero(r.state == M.S_FAIL)[0])
    assert r.state[k_fail - 1] in (M.S_LOCKED, M.S_HOP)


def test_nsel_change_searches_again():
    dco = M.PowerLawDco.through(14000, 0.8, 1.0e9)
    r = M.run_from_reset(dco, 16, 3000, seed=6, writes={1500: (M.R_CTRL, 1 | (2 << 1))})
    assert r.lock_cycle is not None and r.lock_cycle < 1500
    assert r.state[1501] == M.S_BIAS_WAIT
    assert r.twin.state == M.S_LOCKED and r.twin.m == 2
    pos = (18 * 62.5e6 / dco.A) ** (1 / 0.8) - 14000
    assert abs(512 * r.twin.band + (r.twin.integ >> 6) - pos) < 8


def test_twin_reset_values_and_reads():
    tw = M.Twin()
    assert tw.read(M.R_CTRL) == 0x3 and tw.read(M.R_BAND) == 16 and tw.read(M.R_FINE) == 0
    assert tw.read(M.R_P0) == 14000 and tw.read(M.R_HOP_OFFSET) == 32768
    assert tw.read(M.R_SLEW) == 128 and tw.read(M.R_PMEAS) == 0 and tw.read(15) == 0
    tw.step(0, 0, 0)
    assert tw.state == M.S_BIAS_WAIT and tw.en_bias == 1 and tw.div_rst_n == 0


def test_lock_time_on_the_dco_fits():
    import pathlib
    import tomllib
    path = pathlib.Path(__file__).parent / "cases" / "dco_fits.toml"
    fits = tomllib.loads(path.read_text())
    assert len(fits) >= 7
    for name, f in fits.items():
        dco = M.LadderDco(f["f_mhz"], f["band_step"])
        worst, rows = M.lock_time_worst_us(dco, seeds=range(16))
        assert worst <= 20.0, (name, worst)


@pytest.mark.parametrize("band_step", [522.0, 502.0])
def test_first_hop_unlearnt_with_a_two_percent_band_step(band_step):
    # the lock lands at code 512, where no calibration hop fits, so the first hop after lock
    # calibrates with HOP_OFFSET still at 512 LSB, 2% off the band step
    cold = M.PowerLawDco.through(3777, 0.42, 1.0e9, band=4, code=512, band_step=band_step)
    hot = M.PowerLawDco(3777, cold.A * 0.96, 0.42, band_step)
    r = M.temperature_ramp(cold, hot, 16, ramp_cycles=120_000, seed=3)
    states = r.run.state
    k_lock = r.run.lock_cycle
    assert not (states[:k_lock] == M.S_CAL_HOP).any()
    assert (states[k_lock:] == M.S_CAL_HOP).any() and r.hops >= 1
    assert r.unlocked_cycles == 0 and not r.fail
    assert r.phase_error_ps < 60.0
    assert abs(r.hop_offset_lsb - band_step) < 2.0


@pytest.mark.parametrize("seed", [1, 2, 3, 4])
def test_calibration_hop_from_phase_acq_with_an_unlearnt_step(seed):
    # the lock lands in band 0 at code 570 and a low position, so the calibration hop leaves
    # PHASE_ACQ with HOP_OFFSET at 512 LSB against a band step of 505
    dco = M.PowerLawDco.through(4700, 1.0, 1.0e9, band=0, code=570, band_step=505.0)
    r = M.run_from_reset(dco, 16, 4000, seed=seed)
    k_cal = int(np.flatnonzero(r.state == M.S_CAL_HOP)[0])
    assert r.state[k_cal - 1] == M.S_PHASE_ACQ
    assert r.lock_cycle is not None and not r.fail
    assert r.lock_time_us < 20.0


def test_long_run_in_locked_doubles_ki_then_loses_lock():
    tw = M.Twin()
    for k in range(-8, 0):                       # fill the counter synchronisers first
        tw.fall(0, k & 15)
    tw.state, tw.cal_done, tw.integ, tw.code = M.S_LOCKED, 1, 512 * 64, 512 * 64
    tw.gap_q0 = tw.gap_q1 = 0                    # the reset's gap has passed
    tw.kp_gain, tw.ki_gain = tw.kp_trk, tw.ki_trk
    gains = []
    for k in range(600):
        tw.rise(k & 15)
        gains.append((tw.run_len, tw.ki_gain, tw.state))
        if tw.state != M.S_LOCKED:
            break
        tw.fall(0, k & 15)
    runs = {run: gain for run, gain, st in gains if st == M.S_LOCKED}
    assert runs[255] == M.KI_TRK and runs[256] == 2 * M.KI_TRK and runs[511] == 2 * M.KI_TRK
    assert gains[-1][2] != M.S_LOCKED and len(gains) == 512


def warm_hop(p, off_lsb, seed, up=True):
    """Warm start at band 8 on a straight line whose lock position there is p, HOP_OFFSET written
    off_lsb wrong once locked, then a drift of 200 LSB in 20000 cycles into a hop."""
    code = 800 if up else 224
    pos = 512 * 8 + code
    P0 = p - pos
    d = 200.0 if up else -200.0
    dco = M.BlendDco(M.PowerLawDco(P0, 1e9 / (P0 + pos), 1.0),
                     M.PowerLawDco(P0, 1e9 / (P0 + pos + d), 1.0))
    tw = M.Twin()
    pl = M.Plant(dco, 16, window_ns=(-2.0, 0.2), offset_ps=2.3, noise_ps=1.0, seed=seed)
    writes = {3: (M.R_BAND, 8), 6: (M.R_FINE, code * 64), 9: (M.R_CTRL, 0x1 | 2 | 8)}
    k0 = k_hop = None
    worst, locked, p_logic = 0.0, True, None
    for k in range(30000):
        if k0 is not None:
            dco.x = min(1.0, (k - k0) / 20000)
        n_rise, pd = pl.samples(k)
        tw.rise(n_rise, writes.get(k))
        tw.fall(pd, pl.half(k, tw.div_rst_n))
        pl.finish(k, tw.band_out, tw.fine_out)
        if k0 is None and tw.state == M.S_LOCKED and k > 10:
            p_logic = tw.p0 + 512 * tw.band + (tw.integ >> 6)
            writes[k + 3] = (M.R_HOP_OFFSET, (512 + off_lsb) * 64)
            k0 = k + 4
        elif k0 is not None and k > k0:
            worst = max(worst, abs(pl.error) * 1e12)
            locked = locked and tw.state in M.LOCKED_STATES
            if k_hop is None and tw.hops:
                k_hop = k
            if k_hop is not None and k > k_hop + 500:
                break
    return p_logic, worst, locked, tw.hops


@pytest.mark.parametrize("p,off,up", [(7000, 16, True), (7000, -16, False), (12000, 16, False),
                                      (24000, -16, True)])
def test_warm_start_measures_p_and_a_wrong_hop_offset_stays_within_100_ps(p, off, up):
    p_logic, worst, locked, n_hops = warm_hop(p, off, seed=1, up=up)
    assert p_logic / p == pytest.approx(1.0, abs=0.04)
    assert locked and n_hops == 1 and worst < 100.0, (worst, n_hops)


# ---- warm start is one-shot; relock from the logic's own band and code -------------------

def ladder(name):
    import pathlib
    import tomllib
    path = pathlib.Path(__file__).parent / "cases" / "dco_fits.toml"
    f = tomllib.loads(path.read_text())[name]
    return M.LadderDco(f["f_mhz"], f["band_step"])


def warm_writes(dco, N=16, band_off=0):
    """Writes of a warm start at the lock point of N (band_off bands from the nearest)."""
    target = N * 62.5e6
    lo, hi = 0.0, 31 * 512 + 1023.0
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        b = min(31, int(mid // 512))
        lo, hi = (mid, hi) if dco.f_hz(b, mid - 512 * b) < target else (lo, mid)
    band = int(round((lo - 512) / 512)) + band_off
    return band, {3: (M.R_BAND, band), 6: (M.R_FINE, int((lo - 512 * band) * 64) & 0xFFFF
                                        if 0 <= lo - 512 * band <= 1023 else 512 * 64),
                  9: (M.R_CTRL, 1 | ({14: 0, 16: 1, 18: 2}[N] << 1) | 8)}


@pytest.mark.parametrize("ctrl", [1 | (2 << 1) | 8, 1 | (2 << 1)])
def test_warm_start_then_n_sel_change_reaches_lock(ctrl):
    # warm start at the N = 16 lock point; once locked, CTRL is written with n_sel = 18, with
    # warm set again or not: the logic locks at N = 18 (no warm PHASE_ACQ without exits)
    dco = ladder("tt_25")
    _, writes = warm_writes(dco)
    first = M.run_from_reset(dco, 16, 3000, writes=writes, seed=2, stop_at_lock=True)
    assert first.lock_cycle is not None and first.twin.warm == 0
    k = first.lock_cycle + 100
    writes[k] = (M.R_CTRL, ctrl)
    r = M.run_from_reset(dco, 16, k + 2 * M.FAIL_BOUND_CYCLES, writes=writes, seed=2)
    s = r.state[k + 1:]
    assert s[0] == M.S_BIAS_WAIT and not r.fail
    k_lock = int(np.flatnonzero(s == M.S_LOCKED)[0])
    assert k_lock * T < 40e-6 and r.twin.m == 2                # a missed warm pass, a search
    assert r.twin.state == M.S_LOCKED and r.unlocked_after_lock > 0


def test_warm_is_one_shot_and_restart_clears_a_pending_one():
    tw = M.Twin()
    tw.step(0, 0, 0, (M.R_CTRL, 1 | 2 | 8))
    assert tw.warm == 1 and tw.state == M.S_BIAS_WAIT
    tw.step(0, 0, 0, (M.R_CTRL, 1 | 2 | 8 | 16))              # restart: the pending one goes
    assert tw.warm == 0
    tw.step(0, 0, 0, (M.R_CTRL, 1 | 2 | 8 | 16))              # a restart that asks for one
    assert tw.warm == 1
    tw.step(0, 0, 0, (M.R_CTRL, 1 | 4 | 8))                   # n_sel change: cancelled
    assert tw.warm == 0
    dco = ladder("tt_25")
    _, writes = warm_writes(dco)
    r = M.run_from_reset(dco, 16, 1500, writes=writes, seed=3)
    k_acq = int(np.flatnonzero(r.state == M.S_PHASE_ACQ)[0])
    assert r.twin.warm == 0 and r.twin.read(M.R_CTRL) >> 3 & 1 == 0
    assert int(np.flatnonzero(r.state == M.S_FINE_SEARCH)[0]) < k_acq     # the warm chord
    assert M.S_BAND_SEARCH not in r.state[:k_acq]
    # a write of warm while the loop runs is not taken
    writes2 = dict(writes)
    writes2[1400] = (M.R_CTRL, 1 | 2 | 8)
    r2 = M.run_from_reset(dco, 16, 1405, writes=writes2, seed=3)
    assert r2.twin.warm == 0


@pytest.mark.parametrize("off", [1, -1])
def test_warm_start_from_a_preset_one_band_off(off):
    # the preset names the wrong band: the warm chord misses or measures there, the warm
    # PHASE_ACQ slips or rails, and the cold exits search and lock
    dco = ladder("tt_25")
    band, writes = warm_writes(dco, band_off=off)
    writes[6] = (M.R_FINE, 512 * 64)
    r = M.run_from_reset(dco, 16, 2 * M.FAIL_BOUND_CYCLES, writes=writes, seed=4)
    assert r.lock_cycle is not None and not r.fail
    assert r.lock_time_us < 40.0
    target = 16 * 62.5e6
    f = dco.f_hz(int(r.twin.band), r.twin.integ / 64)
    assert abs(f / target - 1) < 2e-3


def jump_relock_cycles(dco, N, seed, jump_ps, delay, noise_ps=1.0, after=2500, window_ps=None):
    """(cycles from a reference jump to the last cycle out of LOCKED or 50 ps or more off,
    states seen after the jump)."""
    r0 = M.run_from_reset(dco, N, 2 * M.FAIL_BOUND_CYCLES, seed=seed, noise_ps=noise_ps,
                          stop_at_lock=True, record=False, window_ps=window_ps)
    assert r0.lock_cycle is not None
    kj = r0.lock_cycle + 400 + delay
    r = M.run_from_reset(dco, N, kj + after, seed=seed, noise_ps=noise_ps, window_ps=window_ps,
                         ref_phase_ps=lambda k: jump_ps if k >= kj else 0.0)
    r.k_jump = kj
    s, e = r.state[kj:], r.phase_error_ps[kj:]
    off = (s != M.S_LOCKED) | ~(np.abs(np.nan_to_num(e, nan=1e9)) < 50.0)
    bad = np.flatnonzero(off)
    return (int(bad[-1]) + 1 if len(bad) else 0), set(s.tolist()), r


@pytest.mark.parametrize("N", [14, 16, 18])
@pytest.mark.parametrize("sign", [1, -1])
def test_half_period_jump_relocks_within_20_us_without_a_search(N, sign):
    # the jump lands at 16 successive points of the loop's dither; either detection (a slip
    # at once, or 512 equal decisions) re-acquires from the band and code it holds
    dco = ladder("tt_25")
    worst, relocks = 0, 0
    for delay in range(16):
        cycles, seen, r = jump_relock_cycles(dco, N, 5 + delay, sign * 8000.0, delay)
        worst = max(worst, cycles)
        assert not seen & {M.S_BAND_SEARCH, M.S_FINE_SEARCH, M.S_FAIL}, (delay, seen)
        relocks += M.S_PHASE_ACQ in seen
        assert r.twin.status() >> 5 & 1 == (M.S_PHASE_ACQ in seen)
    assert worst * T <= 20e-6, worst
    assert relocks > 0


@pytest.mark.parametrize("N", [14, 16, 18])
@pytest.mark.parametrize("sign", [1, -1])
def test_half_period_jump_in_the_droop_gear_drops_locked(N, sign):
    # with the window detector some jumps take the droop gear instead of a slip; the window
    # run or the gear's time must call the loss, and the relock comes from the band and code
    dco = ladder("tt_25")
    worst, in_gear = 0, 0
    for delay in range(16):
        cycles, seen, r = jump_relock_cycles(dco, N, 5 + delay, sign * 8000.0, delay,
                                             window_ps=M.WINDOW_PS)
        up = np.isin(r.state[r.k_jump:], M.LOCKED_STATES)
        fall = int(np.argmin(up))
        assert not up[fall] and fall <= M.DROOP_LOSS_CYCLES, (delay, fall)
        in_gear += fall >= M.WINDOW_LOSS_RUN
        assert not seen & {M.S_BAND_SEARCH, M.S_FINE_SEARCH, M.S_FAIL}, (delay, seen)
        assert r.twin.status() >> 5 & 1 == 1
        worst = max(worst, cycles)
    assert worst * T <= 20e-6, worst
    assert in_gear > 0


def test_half_period_jump_on_a_straight_line():
    dco = linear_dco(9000, 512 * 12 + 600)
    for sign in (1, -1):
        for delay in range(0, 16, 3):
            cycles, seen, _ = jump_relock_cycles(dco, 16, 40 + delay, sign * 8000.0, delay)
            assert cycles * T <= 20e-6 and M.S_BAND_SEARCH not in seen, (sign, delay, cycles)


def test_drift_hops_at_ff_m40_n14_stay_within_the_hop_budget():
    # the ramp from the ff, -40 C fit toward 105 C at N = 14, noise-free: the first hops sit
    # near p = 6000, where a boost at a fixed p of 16384 swung the phase by 95 ps
    dco = M.BlendDco(ladder("ff_m40"), ladder("ff_105"))
    r = M.run_from_reset(dco, 14, 3000 + 937_500, ramp=(3000, 3000 + 937_500), noise_ps=0.0,
                         seed=1)
    assert r.lock_cycle is not None and not r.fail and r.unlocked_after_lock == 0
    s, e = r.state, np.abs(r.phase_error_ps)
    starts = np.flatnonzero((s[1:] == M.S_HOP) & (s[:-1] != M.S_HOP)) + 1
    assert len(starts) >= 3
    for k in starts:
        end = k + int(np.argmax(s[k:] != M.S_HOP))
        worst = float(np.nanmax(e[k:end + 100]))
        assert worst <= 60.0, (int(r.band[k - 1]), int(r.band[k]), worst)


def test_reference_gap_relocks_a_running_loop_and_retakes_a_probe():
    # the watchdog's flag at the first reference edge after an outage (the plant has no gap:
    # the flag is handed to the twin as the RTL's watchdog would)
    dco = ladder("tt_25")
    tw = M.Twin()
    pl = M.Plant(dco, 16, noise_ps=0.5, seed=8)
    seen_probe, k_gap = False, None
    for k in range(3000):
        n_rise, pd = pl.samples(k)
        gap = 0
        if tw.state == M.S_BAND_SEARCH and tw.ph and tw.tmr == 5 and not seen_probe:
            gap, seen_probe, k_probe = 1, True, k
        if tw.state == M.S_LOCKED and k > 1500 and k_gap is None:
            gap, k_gap = 1, k
        tw.rise(n_rise, None, gap)
        if gap and tw.state == M.S_BAND_SEARCH:
            assert tw.ph == 0 and tw.tmr == 0 and tw.div_rst_n == 0      # probe settles again
        if gap and k > 1500:
            assert tw.state == M.S_PHASE_ACQ and tw.div_rst_n == 0 and tw.locked == 0
            assert tw.status() >> 7 & 1
        tw.fall(pd, pl.half(k, tw.div_rst_n))
        pl.finish(k, tw.band_out, tw.fine_out)
    assert seen_probe and k_gap is not None
    assert tw.state == M.S_LOCKED and tw.ref_gap == 1
    tw.rise(0, (M.R_STATUS, 1 << 7))
    tw.fall(0, 0)
    tw.rise(0)
    assert tw.ref_gap == 0


# ---- supply droop: the window detector and the droop gear -----------------------------------
# The DCO's settled step for 5 % of the supply, down and up, read by the model bench at each
# corner (schematic, today's DCO), applied in 100 ns.

DROOP_STEPS = {"tt": (-0.0049, 0.0043), "ss": (-0.0061, 0.0054), "ff": (-0.0035, 0.0036)}
DROOP_FITS = ("tt_25", "tt_m40", "tt_105", "ss_m40", "ss_105", "ff_m40", "ff_105")


@pytest.mark.parametrize("name", DROOP_FITS)
def test_droop_holds_lock_in_the_droop_gear(name):
    dco = ladder(name)
    for step in DROOP_STEPS[name[:2]]:
        for N in (14, 16, 18):
            for seed in range(4):
                r = M.droop_run(dco, N, seed, step, seed / 4, window_ps=M.WINDOW_PS)
                assert r.first_lock is not None, (step, N, seed)
                assert r.unlocked_cycles == 0, (step, N, seed, r.phase_error_ps)
                assert r.droop_cycles > 0 and r.phase_error_ps < 2000.0, (step, N, seed)
                assert r.run.droop[-1] == 0 and r.run.twin.droops == 1, (step, N, seed)


# a droop from the first cycle of a calibration hop or a drift hop + these many cycles
HOP_DROOP_STARTS = {M.S_HOP: (1, 2, 10, 20), M.S_CAL_HOP: (1, 10)}


@pytest.mark.parametrize("name", DROOP_FITS)
def test_droop_in_a_hop_ends_the_hop_in_the_droop_gear(name):
    # from reset at N = 16, the spec's ramp to the first drift hop; a window decision ends
    # the hop into the droop gear, with `locked` held and no search
    runs = M.hop_droop_runs(ladder(name), DROOP_STEPS[name[:2]], HOP_DROOP_STARTS)
    for r in runs:
        print(f"{name} {100 * r.step:+.2f}% from {M.STATE_NAMES[r.state]} + {r.delay}: peak "
              f"{r.phase_error_ps:.0f} ps, {r.unlocked_cycles} unlocked, back to tracking after "
              f"{r.tracking_cycles} cycles")
    for r in runs:
        what = (M.STATE_NAMES[r.state], r.delay, r.step)
        assert r.unlocked_cycles == 0 and not r.searched, what
        assert r.droops >= 1 and r.tracking_cycles is not None, what
        assert r.phase_error_ps < 2000.0, what
        if r.state == M.S_HOP:                       # the new band kept, HOP_OFFSET not refined
            assert abs(r.bands[1] - r.bands[0]) == 1, what
            assert r.hop_offset_lsb[1] == r.hop_offset_lsb[0], what


@pytest.mark.parametrize("name", DROOP_FITS)
def test_droop_without_a_window_detector_loses_lock(name):
    r = M.droop_run(ladder(name), 16, 1, DROOP_STEPS[name[:2]][0], 0.25)
    assert r.unlocked_cycles > 0 and r.droop_cycles == 0


@pytest.mark.parametrize("step", [200.0, -200.0, 300.0, -300.0])
def test_phase_steps_stay_in_the_tracking_gear(step):
    for name in ("tt_25", "ss_105", "ff_m40"):
        for N in (14, 16, 18):
            for seed in range(2):
                r = M.relock_run(ladder(name), N, seed, step, window_ps=M.WINDOW_PS)
                assert r.droop_cycles == 0 and r.unlocked_cycles == 0, (name, N, seed)
                assert r.relock_us == 0.0 and r.phase_error_ps < abs(step) + 30.0


def test_window_of_two_ring_phases_trips_on_the_300_ps_step():
    # two ring phases at 1125 MHz are 296 ps, inside the 300 ps step
    r = M.relock_run(ladder("tt_25"), 16, 0, 300.0, window_ps=296.0)
    assert r.droop_cycles > 0 and r.droop_first < 4


def test_droop_register_counts_entries_and_shows_the_step():
    r = M.droop_run(ladder("ss_m40"), 16, 2, -0.0061, 0.5, window_ps=M.WINDOW_PS)
    d = r.run.droop[r.k_event:]
    k1 = int(np.argmax(d != 0))
    steps = [int(x) for i, x in enumerate(d[k1:]) if i == 0 or x != d[k1 + i - 1]]
    assert steps[:4] == [1, 2, 3, 0]
    assert r.run.twin.read(M.R_DROOP) == 1 and M.Twin().read(M.R_DROOP) == 0


def plant_window(e_ps, window_ps=500.0):
    """The plant's window decision with the divided clock e_ps from the reference edge."""
    dco = M.PowerLawDco.through(12000, 1.0, 1.0e9)
    pl = M.Plant(dco, 16, window_ns=(0.0, 0.0), window_ps=window_ps)
    for k in range(40):                      # released at cycle 1, its edges then on t_k
        pl.samples(k)
        pl.half(k, 1 if k else 0)
        pl.finish(k, 16, 512)
    pl.theta -= 1e-12 * e_ps * pl.f          # the divided clock moved e_ps later
    _, pd = pl.samples(40)
    return pd, pl.outside


@pytest.mark.parametrize("e_ps,want", [(-20.0, (1, 0)), (20.0, (0, 0)), (450.0, (0, 0)), (550.0, (0, 1)),
                                        (-450.0, (1, 0)), (-550.0, (1, 1)), (7000.0, (0, 1)),
                                        (-7000.0, (1, 1))])
def test_plant_window_decision_by_hand(e_ps, want):
    assert plant_window(e_ps) == want
    assert plant_window(e_ps, None)[1] == 0
