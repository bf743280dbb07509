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


# ---- agreement of two measurements -------------------------------------------

def test_agreement_reads_dB_and_the_worst_of_either_sign():
    full = noise(3e-14, 2.5e-8)
    up = noise(2 * 3e-14, 2.5e-8)                          # white twice as high
    a = dn.agreement(full, up)
    assert a["white_db"] == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert a["max_db"] == pytest.approx(10 * math.log10(2 * 3e-14 / 3e-14), abs=0.2)
    b = dn.agreement(up, full)
    assert b["white_db"] == pytest.approx(-10 * math.log10(2), abs=1e-9)
    assert b["max_db"] == pytest.approx(a["max_db"], abs=1e-9)
    assert a["at_1mhz_db"] > 0 > b["at_1mhz_db"]


def test_agreement_rejects_other_offsets_and_empty_spectra():
    with pytest.raises(MeasureError):
        dn.agreement(noise(3e-14, 0.0), noise(3e-14, 0.0, f=F[:-1]))
    zero = dn.DcoNoise(h0=3e-14, h_flicker=0.0, offsets=F,
                       s_y={g: np.zeros(F.size) for g in dn.GROUPS}, f_hz=1e9, cpu_s=0.0)
    with pytest.raises(MeasureError):
        dn.agreement(noise(3e-14, 0.0), zero)


# ---- frequency reads ---------------------------------------------------------

class PlotStub:
    def __init__(self, t, p1, n1):
        self.data = {"time": t, "v(xp.p1)": p1, "v(xp.n1)": n1}


def ringing_plot(f0, ring=0.0, ring_period=17e-9, t_stop=40e-9, dt=2e-12):
    t = np.arange(0.0, t_stop, dt)
    f = f0 * (1 + ring * np.sin(2 * math.pi * t / ring_period))
    phase = 2 * math.pi * np.cumsum(f) * dt
    return PlotStub(t, np.sin(phase), -np.sin(phase))


def test_read_frequency_of_a_steady_ring():
    f, change, spread = dn.read_frequency(ringing_plot(996e6), 10e-9)
    assert f == pytest.approx(996e6, rel=1e-4)
    assert change < 0.005 and spread < 0.005


def test_read_frequency_spread_sees_ringing():
    # +-0.1 % ringing over more than a cycle: single periods spread by about 0.2 %
    _, _, spread = dn.read_frequency(ringing_plot(996e6, ring=1e-3), 10e-9)
    assert spread == pytest.approx(0.2, abs=0.02)
    assert spread > dn.HOLD_SPREAD


def test_read_frequency_spread_passes_alternate_periods():
    # the time step's pattern: odd and even periods 0.02 % apart, the ring's state steady
    t = np.arange(0.0, 40e-9, 1e-12)
    f = 996e6 * (1 + 1e-4 * np.sign(np.sin(math.pi * 996e6 * t)))
    phase = 2 * math.pi * np.cumsum(f) * 1e-12
    fm, _, spread = dn.read_frequency(PlotStub(t, np.sin(phase), -np.sin(phase)), 10e-9)
    assert fm == pytest.approx(996e6, rel=2e-4)
    assert spread < dn.HOLD_SPREAD / 2


def test_read_frequency_needs_rises():
    with pytest.raises(Exception):
        dn.read_frequency(ringing_plot(996e6, t_stop=12e-9), 10e-9)


# ---- code search: pure steps -------------------------------------------------

def test_probe_position_between_two_of_three_points():
    pts = [(1536, 905e6), (3584, 1121.7e6), (7680, 1465e6)]
    p, slope = dn.probe_position(pts, 1e9)
    assert slope == pytest.approx(216.7e6 / 2048)
    assert p == pytest.approx(1536 + 95e6 / slope)
    # above the last point the end line extends
    p, slope = dn.probe_position(pts, 1.5e9)
    assert slope == pytest.approx(343.3e6 / 4096)
    assert p > 7680


@pytest.mark.parametrize("pts", [
    [(1536, 905e6)],                                     # one point
    [(1536, 905e6), (3584, np.nan)],                     # not finite
    [(3584, 1121.7e6), (1536, 905e6)],                   # positions fall
    [(1536, 1121.7e6), (3584, 905e6)],                   # frequency falls
    [(1536, 905e6), (3584, 905e6)],                      # flat
], ids=["one", "nan", "unsorted", "falling", "flat"])
def test_probe_position_rejects_garbled_points(pts):
    with pytest.raises(dn.ng.SimulationError):
        dn.probe_position(pts, 1e9)


def test_next_code_uses_the_fine_step_within_a_band():
    # two reads 100 LSB apart in band 3: 84 kHz a LSB, so 1.6 MHz more is 19 LSB on
    reads = [(3, 400, 990.0e6), (3, 500, 998.4e6)]
    assert dn.next_code(reads, slope=1e6) == (3, 519)
    # the same reads the other way round give the same line, now through code 400
    assert dn.next_code(reads[::-1], slope=1e6) == (3, 519)


def test_next_code_falls_back_to_the_probe_slope():
    # a falling secant (a ringing read) is no slope; the probe's 0.1 MHz a position is used
    reads = [(3, 400, 999.0e6), (3, 500, 990.0e6)]
    assert dn.next_code(reads, slope=0.1e6) == (3, 600)
    # a read alone takes the probe slope too
    assert dn.next_code([(3, 500, 990.0e6)], slope=0.1e6) == (3, 600)


def test_next_code_moves_band_past_the_fine_range():
    # 4.8 % high at band 4, code 386 with 0.106 MHz a position: 453 positions down
    band, code = dn.next_code([(4, 386, 1048e6)], slope=0.106e6)
    assert BAND(band, code) == pytest.approx(2048 + 386 - 48e6 / 0.106e6, abs=1)
    assert band == 3 and 0 <= code <= dn.FINE_MAX


def BAND(band, code):
    return dn.BAND_STEP * band + code


@pytest.mark.parametrize("read, slope", [
    ((0, 0, 1.05e9), 0.1e6),                              # above 1.0 GHz at the lowest code
    ((dn.N_BANDS - 1, dn.FINE_MAX, 0.95e9), 0.1e6),       # below it at the highest
], ids=["bottom", "top"])
def test_next_code_at_a_ladder_rail_fails(read, slope):
    with pytest.raises(dn.ng.SimulationError, match="beyond the ladder"):
        dn.next_code([read], slope)


@pytest.mark.parametrize("reads, slope", [
    ([(3, 500, np.nan)], 0.1e6),
    ([(3, 500, 990e6)], np.nan),
    ([(3, 500, 990e6)], -0.1e6),
    ([(3, 500, 990e6)], 1e12),                            # no other code comes out
], ids=["nan-read", "nan-slope", "falling-slope", "same-code"])
def test_next_code_rejects_garbled_input(reads, slope):
    with pytest.raises(dn.ng.SimulationError):
        dn.next_code(reads, slope)


@pytest.mark.parametrize("code, f, want", [
    (439, 996e6, 439 + 64),                 # near 1.0 GHz: 64 up, towards it
    (439, 1004e6, 439 - 64),
    (439, 980e6, 439 + 200),                # along the slope, 0.1 MHz a LSB
    (1023, 937e6, 1023 - 64),               # the fine rail: away from it (F205)
    (1000, 990e6, 1000 - 64),
    (0, 1050e6, 64),
], ids=["up", "down", "slope", "top-rail", "near-top", "bottom-rail"])
def test_fine_partner(code, f, want):
    assert dn.fine_partner(code, f, 0.1e6, 1e9) == want


def test_fine_partner_rejects_garbled_input():
    for f, slope in ((np.nan, 0.1e6), (990e6, np.nan), (990e6, 0.0), (990e6, -0.1e6)):
        with pytest.raises(dn.ng.SimulationError):
            dn.fine_partner(500, f, slope, 1e9)


def test_fine_step():
    assert dn.fine_step_of(439, 996.1e6, 503, 1001.46e6) == pytest.approx(83.75e3)
    assert dn.fine_step_of(503, 1001.46e6, 439, 996.1e6) == pytest.approx(83.75e3)
    for args in ((1023, 937e6, 1023, 937e6),      # both reads at the rail: 0/0 (F205)
                 (439, 996e6, 503, 990e6),        # falls
                 (439, 996e6, 503, np.nan)):
        with pytest.raises(dn.ng.SimulationError):
            dn.fine_step_of(*args)


# ---- code search against a stand-in DCO --------------------------------------

class StandIn:
    """A DCO whose frequency is per_band a band and fine a code, ringing after every code change
    or start kick with amplitude ring (fraction) and time constant tau; the probe reads low."""

    def __init__(self, f_band0=845e6, per_band=58e6, fine=84e3, ring=3e-3, tau=11e-9,
                 probe_low=0.04, bands=dn.N_BANDS):
        self.f_band0, self.per_band, self.fine = f_band0, per_band, fine
        self.ring, self.tau, self.probe_low, self.bands = ring, tau, probe_low, bands
        self.reads = []

    def f(self, band, code):
        return self.f_band0 + self.per_band * band + self.fine * (code - 512)

    def probe_read(self, c, cost, index, band):
        return self.f(band, dn.PROBE_CODE) * (1 - self.probe_low)

    def settled_run(self, c, cost, name, band, code, ics, settle, f_est, extra=(),
                    periods=dn.READ_PERIODS):
        state = {}
        for line in ics:
            if line.startswith(".ic v(age)"):
                state["age"] = float(line.split("=")[1])
            if line.startswith(".ic v(band)"):
                state["band"] = float(line.split("=")[1])
            if line.startswith(".ic v(code)"):
                state["code"] = float(line.split("=")[1])
        kicked = "age" not in state
        changed = not kicked and (state["band"], state["code"]) != (band, code)
        age = settle if kicked or changed else state["age"] + settle
        amp = self.ring * (1.0 if kicked else 0.3 if changed else 1.0)
        dev = amp * math.exp(-age / self.tau)
        self.reads.append((name, band, code, settle))
        snap = {"age": age + periods * 1e-9, "band": band, "code": code}
        return dn.Read(band, code, self.f(band, code) * (1 - dev), dev * 50, 2 * dev * 100,
                       snap, None)


def corner(tmp_path):
    return dn.ng.Corner(name="tt", process="", vdd=1.8, temp=25.0, seed="", run_dir=tmp_path,
                        header=tmp_path / "h", netlist=tmp_path / "n")


def stand_in(monkeypatch, **kw):
    dco = StandIn(**kw)
    monkeypatch.setattr(dn, "probe_read", dco.probe_read)
    monkeypatch.setattr(dn, "settled_run", dco.settled_run)
    return dco


@pytest.mark.parametrize("kw", [
    {"fine": 115e3},                                      # the eight-times ring at typical
    {"f_band0": 710e6, "per_band": 54e6, "ring": 3e-4},   # today's ring
    {"f_band0": 500e6, "per_band": 38e6},                 # 1.0 GHz near band 13, as at ss
    {"f_band0": 905e6, "per_band": 45e6, "probe_low": 0.0},   # near band 2, as at ff
], ids=["wide", "today", "slow", "fast"])
def test_probe_code_finds_a_settled_code(monkeypatch, tmp_path, kw):
    dco = stand_in(monkeypatch, **kw)
    op = dn.probe_code(corner(tmp_path), dn.Cost())
    assert abs(op["f"] / 1e9 - 1) <= dn.CODE_MISS
    assert abs(dco.f(op["band"], op["code"]) / 1e9 - 1) <= dn.CODE_MISS
    assert op["spread_pct"] <= dn.HOLD_SPREAD
    assert len(dco.reads) <= dn.CODE_READS


def test_probe_code_reads_a_ringing_code_again(monkeypatch, tmp_path):
    dco = stand_in(monkeypatch, ring=3e-2)
    op = dn.probe_code(corner(tmp_path), dn.Cost())
    assert op["spread_pct"] <= dn.HOLD_SPREAD
    assert [s for *_, s in dco.reads].count(dn.RESETTLE) >= 1


def test_probe_code_above_the_ladder_fails_clearly(monkeypatch, tmp_path):
    # the highest code reads 0.95 GHz
    stand_in(monkeypatch, f_band0=300e6, per_band=20e6)
    with pytest.raises(dn.ng.SimulationError, match="beyond the ladder|no settled code"):
        dn.probe_code(corner(tmp_path), dn.Cost())


def test_probe_code_that_never_settles_fails(monkeypatch, tmp_path):
    stand_in(monkeypatch, tau=1e-3)
    with pytest.raises(dn.ng.SimulationError, match="no settled code"):
        dn.probe_code(corner(tmp_path), dn.Cost())


def test_hold_reads_on_until_settled(monkeypatch, tmp_path):
    dco = stand_in(monkeypatch, ring=3e-2)
    r = dn.hold(corner(tmp_path), dn.Cost(), "start", 3, 439, dn.start_kick(corner(tmp_path)))
    assert r.spread_pct <= dn.HOLD_SPREAD
    assert [s for *_, s in dco.reads] == [dn.SETTLE] + [dn.RESETTLE] * (len(dco.reads) - 1)
    assert r.f == pytest.approx(dco.f(3, 439), rel=dn.HOLD_SPREAD / 100)


def test_hold_that_never_settles_fails(monkeypatch, tmp_path):
    dco = stand_in(monkeypatch, tau=1e-3)
    with pytest.raises(dn.ng.SimulationError, match="does not settle"):
        dn.hold(corner(tmp_path), dn.Cost(), "start", 3, 439, dn.start_kick(corner(tmp_path)))
    assert len(dco.reads) == dn.HOLD_READS


@pytest.mark.parametrize("band, code", [(-1, 500), (dn.N_BANDS, 500), (3, -1), (3, 1024)])
def test_code_start_outside_the_ladder_fails(monkeypatch, tmp_path, band, code):
    stand_in(monkeypatch)
    with pytest.raises(dn.ng.SimulationError, match="outside the ladder"):
        dn.code_start(corner(tmp_path), dn.Cost(), band, code)


def test_find_code_steps_off_the_fine_rail(monkeypatch, tmp_path):
    # F205: the probe's line lands on band 1, code 1023, which reads 0.937 GHz; 1.0 GHz is
    # band 3, code 583
    dco = stand_in(monkeypatch, f_band0=844.04e6, per_band=50e6, ring=3e-4)
    monkeypatch.setattr(dn, "probe", lambda c, cost: (1, 1023, 0.1e6))
    op = dn.find_code(corner(tmp_path), dn.Cost())
    assert ("run_b", 1, 1023 - dn.FINE_APART, dn.RESETTLE) in dco.reads
    assert op["fine_step_hz"] == pytest.approx(84e3, rel=0.02)
    assert (op["band"], op["code"]) == (3, pytest.approx(583, abs=2))
    assert abs(op["f"] / 1e9 - 1) < 2e-4


def test_find_code_beyond_the_ladder_fails(monkeypatch, tmp_path):
    stand_in(monkeypatch, f_band0=1.2e9, ring=3e-4)
    monkeypatch.setattr(dn, "probe", lambda c, cost: (0, 100, 0.1e6))
    with pytest.raises(dn.ng.SimulationError, match="beyond the ladder"):
        dn.find_code(corner(tmp_path), dn.Cost())


# ---- the model bench's own fallback (F194) -----------------------------------

def loop_bench():
    import importlib.util
    import pathlib
    path = pathlib.Path(__file__).resolve().parents[1] / "benches" / "loop.py"
    spec = importlib.util.spec_from_file_location("loop_bench_for_noise", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_model_bench_measures_again_at_the_curve_code(monkeypatch, tmp_path):
    calls = []

    def measure(c, band=None, code=None):
        calls.append((band, code))
        if band is None:
            raise dn.ng.SimulationError("no settled code near 1.0 GHz in 6 reads")
        return noise(3e-14, 2.5e-8)

    monkeypatch.setattr(dn, "measure", measure)
    got = loop_bench().measure_noise(corner(tmp_path), lambda: (3, 439))
    assert calls == [(None, None), (3, 439)]
    assert got.h0 == 3e-14


def test_model_bench_without_a_curve_code_fails(monkeypatch, tmp_path):
    def measure(c, band=None, code=None):
        raise dn.ng.SimulationError("no settled code near 1.0 GHz in 6 reads")

    monkeypatch.setattr(dn, "measure", measure)
    with pytest.raises(dn.ng.SimulationError, match="no settled code"):
        loop_bench().measure_noise(corner(tmp_path))


def test_find_code_reads_the_fine_step_settled(monkeypatch, tmp_path):
    # F226: with the ring still ringing 45 ns after the kick the step read 23 % high
    stand_in(monkeypatch, ring=3e-2)
    monkeypatch.setattr(dn, "probe", lambda c, cost: (3, 350, 0.106e6))
    op = dn.find_code(corner(tmp_path), dn.Cost())
    assert op["fine_step_hz"] == pytest.approx(84e3, rel=0.01)
    assert abs(op["f"] / 1e9 - 1) < 2e-4
    assert op["spread_pct"] <= dn.HOLD_SPREAD


# ---- the probe's own transient -----------------------------------------------

@pytest.mark.parametrize("f0", [0.45e9, 0.6e9, 1.0e9, 1.5e9])
def test_probe_reads_a_slow_ring(monkeypatch, tmp_path, f0):
    # F227: band 2 at ss runs near 0.6 GHz; the probe's own deck must hold enough rises
    def run(self, deck, name, c):
        stop = next(line.split()[2] for line in deck.splitlines() if line.startswith("tran"))
        self.stop = float(stop)
        return ""

    cost = dn.Cost()
    monkeypatch.setattr(dn.Cost, "run", run)
    monkeypatch.setattr(dn, "dco_head", lambda c, title, band, code: [title])
    monkeypatch.setattr(dn.raw, "read_plot",
                        lambda path, kind: ringing_plot(f0, t_stop=cost.stop, dt=1e-12))
    assert dn.probe_read(corner(tmp_path), cost, 0, 2) == pytest.approx(f0, rel=1e-3)
