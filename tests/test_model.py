"""Tests of the loop model: filter arithmetic by hand, signs, latency, gains and bandwidths."""

import numpy as np
import pytest

from plurell import model as M


# ---------------------------------------------------------------------------------------------
# The filter, bit-exact against cycles computed by hand
# ---------------------------------------------------------------------------------------------

def test_filter_two_cycles_by_hand():
    # P0 = 14000, band 3, I = 32773 (511.99 LSB), r = 37, KP = 760, KI = 48
    s = M.FilterState(I=32773, r=37, code=32773, y=512)
    # cycle 1, pd = 1 (e = -1): p = 14000 + 1536 + (32773 >> 6 = 512) = 16048
    #   kp = 760*16048 >> 16 = 12196480 >> 16 = 186;  ki = 48*16048 >> 16 = 770304 >> 16 = 11
    #   I = 32773 - 11 = 32762;  code = 32762 - 186 = 32576;  s = 32576 + 37 = 32613
    #   y = 32613 >> 6 = 509;  r = 32613 & 63 = 37
    s = M.filter_step(s, 1, 760, 48, 14000, 3)
    assert (s.I, s.code, s.y, s.r) == (32762, 32576, 509, 37)
    # cycle 2, pd = 0 (e = +1): p = 14000 + 1536 + (32762 >> 6 = 511) = 16047
    #   kp = 760*16047 >> 16 = 12195720 >> 16 = 186;  ki = 48*16047 >> 16 = 770256 >> 16 = 11
    #   I = 32762 + 11 = 32773;  code = 32773 + 186 = 32959;  s = 32959 + 37 = 32996
    #   y = 32996 >> 6 = 515;  r = 32996 & 63 = 36
    s = M.filter_step(s, 0, 760, 48, 14000, 3)
    assert (s.I, s.code, s.y, s.r) == (32773, 32959, 515, 36)


def test_filter_saturates_at_both_ends_and_clamps_the_fine_code():
    # bottom: I = 5, pd = 1, p = 14000: ki = 48*14000 >> 16 = 10, kp = 162: I and code stop at 0
    s = M.filter_step(M.FilterState(I=5, r=0), 1, 760, 48, 14000, 0)
    assert (s.I, s.code, s.y, s.r) == (0, 0, 0, 0)
    # top: I = 65530, pd = 0: I, code = 65535; s = 65535 + 63 = 65598 -> y = 1024 -> 1023,
    # r = 65598 & 63 = 62
    s = M.filter_step(M.FilterState(I=65530, r=63), 0, 760, 48, 14000, 0)
    assert (s.I, s.code, s.y, s.r) == (65535, 65535, 1023, 62)


def test_scaled_gains_by_hand():
    # p = 8000 + 0 + 0: kp = 180*8000 >> 16 = 1440000 >> 16 = 21; ki = 11*8000 >> 16 = 1
    assert M.scaled_gains(180, 11, 8000, 0, 0) == (21, 1)
    # p = 14000 + 31*512 + 1023 = 30895: kp = 180*30895 >> 16 = 84; ki = 11*30895 >> 16 = 5
    assert M.scaled_gains(180, 11, 14000, 31, 1023 * 64 + 63) == (84, 5)


def test_sigma_delta_mean_is_the_fraction():
    s = M.FilterState(I=512 * 64 + 21, r=0, code=0, y=0)
    ys = []
    for _ in range(64):
        s = M.filter_step(s, 0, 0, 0, 14000, 0)     # no gain: code = I, constant
        ys.append(s.y)
    assert sum(ys) == 64 * 512 + 21                   # 21/64 of an LSB, exactly over 64 cycles
    assert set(ys) == {512, 513}


def test_decoders():
    assert M.decode_fine(0) == (0, 0)
    assert M.decode_fine(37) == (0b1, 5)
    assert M.decode_fine(1023) == ((1 << 31) - 1, 31)
    assert M.decode_band(3) == 0b111
    with pytest.raises(ValueError):
        M.decode_fine(1024)


def test_fit_dco_known_answer():
    band = np.array([0, 0, 5, 5, 10])
    code = np.array([0, 1000, 100, 900, 512])
    P0, lsb = 12345.0, 47.5e3
    f = lsb * (P0 + 512 * band + code)
    P0_fit, lsb_fit = M.fit_dco(band, code, f)
    assert P0_fit == pytest.approx(P0, rel=1e-9)
    assert lsb_fit == pytest.approx(lsb, rel=1e-9)


# ---------------------------------------------------------------------------------------------
# The loop: zero gain, signs, latency, offset, gear switch, slips
# ---------------------------------------------------------------------------------------------

def test_zero_gain_nothing_moves():
    p = M.params_for(16000, KP_acq=0, KI_acq=0, KP_trk=0, KI_trk=0, noise_ps=1.0)
    for gear in ("acq", "trk"):
        r = M.simulate(p, 300, gear=gear, e0_ps=-40.0)
        assert np.all(r.I == r.I[0]) and np.all(r.y == 512) and np.all(r.code == r.I[0])
        np.testing.assert_allclose(r.phase_error_ps, -40.0, atol=1e-6)


def test_sign_of_correction():
    p = M.params_for(16000)
    early = M.simulate(p, 40, e0_ps=-100.0)             # divided clock early: pd = 1, code down
    assert np.all(early.pd[:20] == 1)
    assert early.I[19] < early.I[0] and early.y[19] < 512
    assert early.phase_error_ps[30] > -100.0 + 5
    late = M.simulate(p, 40, e0_ps=+100.0)
    assert np.all(late.pd[:20] == 0)
    assert late.I[19] > late.I[0] and late.y[19] > 512
    assert late.phase_error_ps[30] < 100.0 - 5


def test_reference_step_moves_the_error_the_right_way():
    p = M.params_for(16000, noise_ps=0.3)
    s = M.phase_step(p, 200.0)
    e = s.result.phase_error_ps
    assert e[s.k_step] == pytest.approx(s.baseline_ps - 200.0, abs=5.0)   # reference later
    assert np.all(s.result.pd[s.k_step + 2:s.k_step + 50] == 1)           # so div is early


def test_latency_one_and_a_half_cycles():
    # KI = 0 and kp = 640 (10 LSB): pd stays 1, the code drops 10 LSB from the first decision on.
    # Decided at t_0, it acts from t_0 + 1.5 T = t_1 + T/2: e_1 is untouched, the divided period
    # from edge 1 (at t_1 + e_1) to edge 2 runs its last (T/2 + e_1)/T at the lower code.
    p = M.params_for(16000, KP_trk=2622, KI_trk=0)
    b, _ = p.lock_point()
    assert M.scaled_gains(2622, 0, p.p0_register, b, 512 * 64)[0] == 640
    r = M.simulate(p, 6, e0_ps=-100.0)
    e = r.phase_error_ps
    T_ps = 1e12 * p.T
    assert np.all(r.pd == 1) and np.all(r.y == 502)
    assert e[1] == pytest.approx(e[0], abs=1e-6)
    full = T_ps * (p.p_lock / (p.p_lock - 10) - 1)         # longer period at the lower code
    assert e[2] - e[1] == pytest.approx(full * (T_ps / 2 + e[1]) / T_ps, rel=1e-6)
    assert e[3] - e[2] == pytest.approx(full, rel=1e-6)


def test_detector_offset_sets_the_static_phase_error():
    for offset in (15.0, -15.0):
        p = M.params_for(16000, offset_ps=offset, noise_ps=0.5)
        r = M.simulate(p, 3000, e0_ps=0.0)
        assert np.mean(r.phase_error_ps[1000:]) == pytest.approx(offset, abs=2.0)


def test_gear_switch_keeps_the_integral():
    p = M.params_for(16000, noise_ps=0.5)
    r = M.simulate(p, 400, gear=["acq"] * 200 + ["trk"] * 200)
    assert r.kp[199] / r.kp[200] == pytest.approx(p.KP_acq / p.KP_trk, rel=0.02)
    assert abs(int(r.I[200]) - int(r.I[199])) == r.ki[200]


def test_auto_gear_locks_then_tracks():
    p = M.params_for(16000, noise_ps=0.5)
    b, c = p.lock_point()
    r = M.simulate(p, 2000, gear="auto", I0=int((c + 8) * 64), e0_ps=-200.0)
    assert r.locked_at is not None and r.locked_at < 1500
    # the slew gear (2) for SLEW cycles, then acquisition (0) until lock, then tracking (1)
    assert np.all(r.gear[:p.slew_cycles] == 2)
    assert np.all(r.gear[p.slew_cycles:r.locked_at] == 0) and np.all(r.gear[r.locked_at + 1:] == 1)
    assert not r.lost_at


def test_large_frequency_error_slips_and_is_lost():
    p = M.params_for(16000)
    b, c = p.lock_point()
    r = M.simulate(p, 3000, I0=int((c + 200) * 64))
    assert r.slip.any() and r.lost_at


def test_lock_detector_rules():
    det = M.LockDetector()
    locks = [det.update(k % 2, 1000, 10, False) for k in range(64)]
    assert locks == [False] * 63 + [True]
    det = M.LockDetector()
    assert not any(det.update(1, 1000, 10, False) for _ in range(64))      # density 100 %
    det = M.LockDetector()
    assert not any(det.update(k % 2, 1000 + 2 * k, 10, False) for k in range(64))  # I moves


# ---------------------------------------------------------------------------------------------
# Bandwidth, step and ramp
# ---------------------------------------------------------------------------------------------

def test_jitter_transfer_passes_low_and_rejects_high():
    p = M.params_for(16000, noise_ps=0.5)
    assert M.jitter_transfer(p, "trk", 0.1e6) == pytest.approx(1.0, abs=0.05)
    assert M.jitter_transfer(p, "trk", 10e6) < 0.3


def test_doubling_kp_roughly_doubles_bandwidth():
    p1 = M.params_for(16000, KP_trk=100, KI_trk=0, noise_ps=0.5)
    p2 = M.params_for(16000, KP_trk=200, KI_trk=0, noise_ps=0.5)
    ratio = M.jitter_transfer_bw_mhz(p2, "trk") / M.jitter_transfer_bw_mhz(p1, "trk")
    assert 1.6 < ratio < 2.4


@pytest.mark.parametrize("p_lock", [8000, 32000])
def test_chosen_gains_meet_the_bandwidths_in_the_quiet_dco_noise(p_lock):
    # Judged in the DCO's own noise at its quietest expected level (sigma_w 2.8 ps, 100 kHz
    # flicker corner), where both gears are widest. The noise-free bandwidth gates nothing.
    h0 = M.h0_from_sigma_w(2.8)
    for sigma in (0.3, 1.0):
        p = M.params_for(p_lock, noise_ps=sigma)
        acq = M.transfer_bandwidth(p, "acq", h0=h0, h_flicker=1e5 * h0)
        trk = M.transfer_bandwidth(p, "trk", h0=h0, h_flicker=1e5 * h0)
        assert 4.0 <= acq.mhz <= 6.0 and acq.losses == 0, acq.mhz
        assert trk.mhz <= 1.5 and trk.losses == 0, trk.mhz


@pytest.mark.parametrize("p_lock", [8000, 11915, 32000])
def test_step_of_200_ps_never_makes_512_equal_decisions(p_lock):
    p = M.params_for(p_lock, noise_ps=0.3)
    for step in (200.0, -200.0):
        s = M.phase_step(p, step)
        assert s.equal_run < 256 and not s.lost
        assert 1000 < s.recovery_ns < 6000


def test_integral_follows_the_temperature_ramp():
    # 430 Hz a cycle at 1 GHz is 4.3e-7 a cycle; KI_trk gives >= 3x that at every p from 8000
    # to 32000, the worst just below p = 2*65536/11 = 11915 where ki = 1/64 LSB
    for p_lock in (8000, 11914, 32000):
        p = M.params_for(p_lock, noise_ps=0.5)
        r = M.ramp(p, 430.0, 12000)
        e = r.phase_error_ps[2000:]
        assert np.max(np.abs(e)) < 15.0 and not r.lost_at
        slope = np.polyfit(np.arange(2000, 12000), r.I[2000:] / 64.0, 1)[0]   # LSB a cycle
        assert slope == pytest.approx(-4.3e-7 * p.p_lock, rel=0.05)
        b, c = p.lock_point()
        ki = M.scaled_gains(p.KP_trk, p.KI_trk, p.p0_register, b, int(c * 64))[1]
        assert ki / 64 >= 3 * 4.3e-7 * p.p_lock
