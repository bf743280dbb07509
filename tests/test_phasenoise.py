# ==============================================================================
# test_phasenoise.py         known answers for plurell.phasenoise and netlist
# ==============================================================================
import math

import numpy as np
import pytest

from plurell import netlist as nl
from plurell import phasenoise as pn
from plurell.measure import MeasureError

T = 1e-9
Q = 0.2e-15


def isf_known(phase):
    return 4e3 * np.sin(2 * math.pi * phase) + 1e3


def kicked_waveform(kicks, h, t_stop=80e-9, dt=2e-12):
    """A differential sine whose phase steps by h(phase) * Q at each kick."""
    t = np.arange(0.0, t_stop, dt)
    delay = np.zeros_like(t)
    for tk in kicks:
        delay += np.where(t > tk, h((tk - delay[np.searchsorted(t, tk)]) / T % 1.0) * Q, 0.0)
    v = np.sin(2 * math.pi * (t - delay) / T)
    return t, v


# ---- kicks -------------------------------------------------------------------

def test_isf_of_a_known_waveform():
    kicks = np.array([5e-9 + 2.5e-9 * i + ((i * 0.37) % 1) * T for i in range(24)])
    t, v = kicked_waveform(kicks, isf_known)
    series = [pn.differential_crossings(t, v, -v, e) for e in ("rising", "falling")]
    steps, period, resid = pn.kick_steps(series, kicks, guard=0.5 * T)
    phases = pn.kick_phases(series[0], kicks)
    assert period == pytest.approx(T, rel=1e-6)
    assert resid < 1e-15
    np.testing.assert_allclose(steps / Q, isf_known(phases), atol=0.01 * 4e3)


def test_kick_steps_sign_and_scale():
    kicks = np.array([5.3e-9 + 3e-9 * i for i in range(6)])
    n = np.arange(40)
    edges = n * T + sum(np.where(n * T > tk, 2e-12, 0.0) for tk in kicks[:3]) \
        - sum(np.where(n * T > tk, 1e-12, 0.0) for tk in kicks[3:])
    steps, _, _ = pn.kick_steps([edges], kicks, guard=0.0, drift_order=1)
    np.testing.assert_allclose(steps, [2e-12] * 3 + [-1e-12] * 3, atol=1e-16)


def test_kick_steps_rejects_missing_crossings_and_garbage():
    n = np.arange(40)
    edges = n * T
    with pytest.raises(MeasureError):
        pn.kick_steps([np.delete(edges, 10)], [5e-9], guard=0.0)
    with pytest.raises(MeasureError):
        pn.kick_steps([np.where(n == 3, np.nan, edges)], [5e-9], guard=0.0)
    with pytest.raises(MeasureError):
        pn.kick_steps([edges], [], guard=0.0)
    with pytest.raises(MeasureError):
        pn.kick_steps([edges], [80e-9], guard=0.0)


def test_kick_phases_and_periodic_interpolation():
    ref = np.arange(10) * T
    np.testing.assert_allclose(pn.kick_phases(ref, [2.25e-9, 5.75e-9]), [0.25, 0.75])
    with pytest.raises(MeasureError):
        pn.kick_phases(ref, [20e-9])
    grid = np.arange(8) / 8
    vals = np.cos(2 * math.pi * grid)
    np.testing.assert_allclose(pn.periodic_interp(grid, vals, [0.0, 0.5, 1.0]), [1, -1, 1])
    np.testing.assert_allclose(pn.shifted(vals, 0.5), -vals, atol=1e-12)


# ---- noise to frequency ------------------------------------------------------

def test_white_and_flicker_upconversion():
    h = np.array([1.0, -1.0, 1.0, -1.0]) * 2e3
    s = np.full(4, 1e-23)
    assert pn.white_fm(h, s) == pytest.approx(4e6 * 1e-23)
    assert pn.flicker_fm(h, s[None, :])[0] == pytest.approx(0.0)
    h2 = np.array([3.0, 1.0, 1.0, 3.0]) * 1e3
    assert pn.flicker_fm(h2, s[None, :])[0] == pytest.approx((2e3) ** 2 * 1e-23)
    assert pn.port_gain(h2, np.array([1e-3, 0, 0, 1e-3])) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        pn.white_fm(h, -s)


def test_period_jitter_and_phase_noise_of_white_fm():
    assert pn.period_jitter(2e-15, 1e-9) == pytest.approx(math.sqrt(1e-24))
    l1m = pn.dbc_per_hz([1e6], [1e-15], 1e9)[0]
    assert l1m == pytest.approx(10 * math.log10(0.5e-9), abs=1e-9)


# ---- spectra and band jitter -------------------------------------------------

def test_integral_of_a_known_spectrum():
    f = np.geomspace(1e3, 1e8, 51)
    s = 1e-10 / f ** 2
    rms = pn.band_rms_from_psd(f, s, 1e5, 3.125e7)
    assert rms == pytest.approx(math.sqrt(1e-10 * (1 / 1e5 - 1 / 3.125e7)), rel=1e-3)
    with pytest.raises(MeasureError):
        pn.band_rms_from_psd(f, s, 1e2, 1e7)


def test_band_rms_of_a_tone_inside_and_outside_the_band():
    fs = 62.5e6
    k = np.arange(16384)
    x = 3.0 * np.sin(2 * math.pi * (1e6 * 16384 / fs // 1) * fs / 16384 * k / fs)
    assert pn.band_rms(x, fs, 1e5, fs / 2) == pytest.approx(3 / math.sqrt(2), rel=0.02)
    assert pn.band_rms(x, fs, 2e6, fs / 2) < 0.05
    with pytest.raises(MeasureError):
        pn.band_rms(np.where(k == 7, np.nan, x), fs, 1e5, fs / 2)
    with pytest.raises(MeasureError):
        pn.band_rms(x[:1000], fs, 1e5, fs / 2)


def test_synthesized_series_has_its_psd():
    rng = np.random.default_rng(3)
    x = pn.synthesize(lambda f: np.full(f.shape, 4e-3), 1 << 16, 2.0, rng)
    assert np.var(x) == pytest.approx(4e-3 * 1.0, rel=0.03)
    y = pn.synthesize(lambda f: 1e-2 / f, 1 << 16, 2.0, rng)
    low = pn.band_rms(y, 2.0, 0.01, 0.1, segment=8192) ** 2
    high = pn.band_rms(y, 2.0, 0.1, 1.0, segment=8192) ** 2
    assert low / high == pytest.approx(1.0, rel=0.25)


def test_loop_shares_in_both_orders_and_missing_input():
    rms = {"none": 1.0, "sigma_delta_open": 0.5, "a": math.sqrt(2.0), "b": math.sqrt(4.0)}
    sh = pn.loop_shares(rms, ["a", "b"])
    assert sh["a"] == pytest.approx(100 * 1 / 5)
    assert sh["b"] == pytest.approx(100 * 3 / 5)
    assert sh["sigma_delta"] == pytest.approx(100 * 0.25 / 5)
    assert sh["bang_bang"] == pytest.approx(100 * 0.75 / 5)
    swapped = pn.loop_shares(dict(rms, a=rms["b"], b=rms["a"]), ["a", "b"])
    assert swapped["a"] == pytest.approx(sh["b"]) and swapped["b"] == pytest.approx(sh["a"])
    with pytest.raises(MeasureError):
        pn.loop_shares({"none": 1.0, "a": 2.0}, ["a"])
    with pytest.raises(MeasureError):
        pn.loop_shares(dict(rms, a=float("nan")), ["a"])


# ---- netlist -----------------------------------------------------------------

def test_netlist_subckt_ports_and_devices(tmp_path):
    p = tmp_path / "x.spice"
    p.write_text("* test\n.subckt ring vdd vss\n+ p1 n1\nXA p1 n1 t1 vss sky130_fd_pr__nfet_01v8 "
                 "W=1 L=0.15 $ note\nXB t1 g vss vss sky130_fd_pr__nfet_01v8 W=2 L=1\n"
                 "Cw p1 vss 1f\n.ends ring\n")
    r = nl.subckt(p, "ring")
    assert r.ports == ["vdd", "vss", "p1", "n1"]
    assert [d.name for d in r.mosfets()] == ["xa", "xb"]
    assert r.instance("XB").nodes == ["t1", "g", "vss", "vss"]
    assert r.mosfets()[0].params == "W=1 L=0.15"
    with pytest.raises(nl.NetlistError):
        nl.subckt(p, "dac")
    p.write_text(".subckt ring a b\nXA a b c d sky130_fd_pr__nfet_01v8 W=1\n")
    with pytest.raises(nl.NetlistError):
        nl.subckt(p, "ring")


def test_accumulated_jitter_of_white_fm():
    f = np.geomspace(1e3, 1e12, 200)
    tau = 16e-9
    got = pn.accumulated_jitter(f, np.full(f.size, 1e-14), tau)
    assert got == pytest.approx(math.sqrt(1e-14 * tau / 2), rel=0.02)
    with pytest.raises(MeasureError):
        pn.accumulated_jitter(f, np.full(f.size, 1e-14), 0.0)


# ---- seeds of the loop model -------------------------------------------------

def seed(rms_all, clean, **alone):
    return {"rms": {"all": rms_all, **alone}, "clean": clean}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_seed_in_both_orders(order):
    seeds = [seed(206.0, False), seed(279.0, False), seed(217.0, False)][::order]
    assert pn.worst_seed(seeds)["rms"]["all"] == 279.0


def test_worst_seed_rejects_none_and_nan():
    with pytest.raises(MeasureError):
        pn.worst_seed([])
    with pytest.raises(MeasureError):
        pn.worst_seed([seed(1.0, False), seed(float("nan"), False)])


def test_clean_shares_use_only_seeds_that_kept_lock():
    quiet = {"none": 0.0, "sigma_delta_open": 0.0, "loss_events": 0}
    kept = seed(5.0, True, a=3.0, b=4.0)
    lost = seed(250.0, False, a=200.0, b=10.0)
    share = pn.clean_shares([lost, kept], quiet, ["a", "b"])
    assert share["a"] == pytest.approx(36.0)
    assert share["b"] == pytest.approx(64.0)
    assert share["_seeds"] == 1
    # two clean seeds: variances averaged, a = (9 + 27) / 2, b = (16 + 16) / 2
    other = seed(6.0, True, a=math.sqrt(27.0), b=4.0)
    share = pn.clean_shares([kept, other], quiet, ["a", "b"])
    assert share["a"] == pytest.approx(100 * 18 / 34)
    assert share["_seeds"] == 2


def test_clean_shares_none_when_every_seed_lost_lock():
    quiet = {"none": 0.5, "sigma_delta_open": 0.1, "loss_events": 0}
    assert pn.clean_shares([seed(250.0, False), seed(220.0, False)], quiet, ["a"]) is None
    lost_quiet = dict(quiet, loss_events=3)
    assert pn.clean_shares([seed(5.0, True, a=3.0)], lost_quiet, ["a"]) is None
