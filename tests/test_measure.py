"""Known-answer tests of plurell.measure and plurell.raw (measurement code of the benches)."""

import math
import shutil
import subprocess

import numpy as np
import pytest

from plurell import measure as m
from plurell import raw


# ---------------------------------------------------------------------------------------------
# measure
# ---------------------------------------------------------------------------------------------

def trapezoid(period, duty, rise, t_stop, delay=0.0, lo=0.0, hi=1.8, n=20001):
    """A clock with linear edges: rising edge centred at delay + k*period, high for duty*period
    (between the edge midpoints)."""
    t = np.linspace(0.0, t_stop, n)
    ph = np.mod(t - delay + rise / 2, period)
    high = duty * period
    v = np.where(ph < rise, ph / rise,
                 np.where(ph < high, 1.0,
                          np.where(ph < high + rise, 1.0 - (ph - high) / rise, 0.0)))
    return t, lo + (hi - lo) * v


def test_crossings_rising_and_falling_known_times():
    t, v = trapezoid(4e-9, 0.3, 100e-12, 20e-9, delay=1e-9)
    rise = m.crossings(t, v, 0.9, "rising")
    fall = m.crossings(t, v, 0.9, "falling")
    np.testing.assert_allclose(rise, 1e-9 + 4e-9 * np.arange(5), atol=1e-13)
    np.testing.assert_allclose(fall, 1e-9 + 1.2e-9 + 4e-9 * np.arange(5), atol=1e-13)


def test_crossings_interpolates_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.2, 1.0, 0.0])
    np.testing.assert_allclose(m.crossings(t, v, 0.6), [1.5])
    np.testing.assert_allclose(m.crossings(t, v, 0.6, "falling"), [2.4])


def test_crossings_hysteresis_rejects_noise_but_keeps_the_edge():
    t = np.arange(12.0)
    v = np.array([0, 0.55, 0.45, 0.55, 0.45, 1, 1, 0.45, 0.55, 0.45, 0, 0])
    assert m.crossings(t, v, 0.5).size == 4
    np.testing.assert_allclose(m.crossings(t, v, 0.5, hysteresis=0.4), [4 + 0.05 / 0.55])
    np.testing.assert_allclose(m.crossings(t, v, 0.5, "falling", hysteresis=0.4), [8.5])


def test_period_frequency_and_minimum_count():
    t, v = trapezoid(4e-9, 0.5, 100e-12, 41e-9)
    assert m.period(t, v, 0.9) == pytest.approx(4e-9, rel=1e-6)
    assert m.frequency(t, v, 0.9) == pytest.approx(250e6, rel=1e-6)
    t, v = trapezoid(4e-9, 0.5, 100e-12, 10e-9, delay=1e-9)   # edges at 1, 5, 9 ns
    with pytest.raises(m.MeasureError):
        m.period(t, v, 0.9, min_periods=4)
    assert m.period(t, v, 0.9, min_periods=2) == pytest.approx(4e-9, rel=1e-6)


def test_duty_cycle_not_its_complement():
    t, v = trapezoid(1e-9, 0.3, 50e-12, 20.3e-9, delay=0.2e-9)
    assert m.duty_cycle(t, v, 0.9) == pytest.approx(0.3, abs=1e-4)
    t, v = trapezoid(1e-9, 0.7, 50e-12, 20.3e-9, delay=0.2e-9)
    assert m.duty_cycle(t, v, 0.9) == pytest.approx(0.7, abs=1e-4)


def test_high_share_running_and_stopped():
    t, v = trapezoid(1e-9, 0.3, 50e-12, 20.3e-9, delay=0.2e-9)
    assert m.high_share(t, v, 0.9, 2.2e-9, 12.2e-9) == pytest.approx(0.3, abs=1e-4)
    t, v = trapezoid(1e-9, 0.7, 50e-12, 20.3e-9, delay=0.2e-9)
    assert m.high_share(t, v, 0.9, 2.2e-9, 12.2e-9) == pytest.approx(0.7, abs=1e-4)
    t = np.linspace(0, 10e-9, 101)
    assert m.high_share(t, np.full(101, 1.8), 0.9, 1e-9, 9e-9) == 1.0
    assert m.high_share(t, np.zeros(101), 0.9, 1e-9, 9e-9) == 0.0


def test_high_share_span_checked():
    t, v = trapezoid(1e-9, 0.5, 50e-12, 10e-9)
    with pytest.raises(m.MeasureError):
        m.high_share(t, v, 0.9, 5e-9, 5e-9)
    with pytest.raises(m.MeasureError):
        m.high_share(t, v, 0.9, 5e-9, 11e-9)
    v = v.copy()
    v[100] = np.nan
    with pytest.raises(m.MeasureError):
        m.high_share(t, v, 0.9, 1e-9, 9e-9)


def test_skew_sign_and_per_edge():
    t, a = trapezoid(4e-9, 0.5, 100e-12, 40e-9, delay=1e-9, n=400001)
    _, b = trapezoid(4e-9, 0.5, 100e-12, 40e-9, delay=1e-9 + 37e-12, n=400001)
    mean, per = m.skew(t, a, b, 0.9)
    assert mean == pytest.approx(37e-12, abs=0.2e-12)           # b late: positive
    mean_ba, _ = m.skew(t, b, a, 0.9)
    assert mean_ba == pytest.approx(-37e-12, abs=0.2e-12)
    assert per.size >= 9
    ta = np.arange(6) * 1e-9
    tb = ta + np.array([10, 20, 30, -5, 0, 7]) * 1e-12
    np.testing.assert_allclose(m.edge_skews(ta, tb), tb - ta, atol=1e-18)


def test_phase_error_series_div_early_is_negative():
    T = 16e-9
    t_ref = np.arange(20) * T
    t_div = t_ref - 20e-12 + np.linspace(0, 10e-12, 20)
    tr, err = m.phase_error(t_ref, t_div)
    np.testing.assert_allclose(err, t_div - t_ref, atol=1e-18)
    # divided edges only in the middle: reference edges outside their span are dropped
    tr, err = m.phase_error(t_ref, t_div[5:15] + 3e-9)
    assert tr[0] == t_ref[5] and tr[-1] == t_ref[14]
    np.testing.assert_allclose(err, 3e-9 - 20e-12 + np.linspace(0, 10e-12, 20)[5:15], atol=1e-18)


def test_recovery_time_exponential_and_ringing():
    T = 16e-9
    t = np.arange(2000) * T
    t_step = 100 * T
    tau = 1e-6
    err = np.where(t >= t_step, -200e-12 * np.exp(-(t - t_step) / tau), 0.0)
    rec = m.recovery_time(t, err, t_step, 50e-12)
    assert rec == pytest.approx(tau * math.log(4), abs=T)
    # ringing: the error comes back out of bound once; recovery is the last entry
    ring = err.copy()
    k = (t >= t_step + 3e-6) & (t < t_step + 3.5e-6)
    ring[k] = 70e-12
    rec2 = m.recovery_time(t, ring, t_step, 50e-12)
    assert rec2 == pytest.approx(3.5e-6, abs=T)
    # baseline: the same step about a 20 ps offset
    rec3 = m.recovery_time(t, err + 20e-12, t_step, 50e-12, baseline=20e-12)
    assert rec3 == pytest.approx(rec, abs=1e-15)
    # a step that never leaves the bound recovers at once
    assert m.recovery_time(t, err * 0.1, t_step, 50e-12) == 0.0


def test_recovery_time_not_settled_raises():
    t = np.arange(500) * 16e-9
    err = np.full(500, 80e-12)
    with pytest.raises(m.MeasureError):
        m.recovery_time(t, err, 0.0, 50e-12)
    err[-3:] = 0.0                                         # in bound for too few samples
    with pytest.raises(m.MeasureError):
        m.recovery_time(t, err, 0.0, 50e-12, min_hold=8)


def test_static_phase_error_window():
    t = np.arange(100) * 16e-9
    err = np.where(t < 50 * 16e-9, -100e-12, 12e-12)
    assert m.static_phase_error(t, err, 50 * 16e-9, t[-1]) == pytest.approx(12e-12)
    with pytest.raises(m.MeasureError):
        m.static_phase_error(t, err, t[-1] - 5 * 16e-9, t[-1], min_edges=16)


def test_worst_abs_both_orders():
    assert m.worst_abs([3.0, -5.0]) == -5.0
    assert m.worst_abs([-5.0, 3.0]) == -5.0
    assert m.worst_abs([5.0, -3.0]) == 5.0
    assert m.worst_abs([-3.0, 5.0]) == 5.0


def test_longest_run_both_orders():
    assert m.longest_run([1, 1, 0, 0, 0, 1]) == 3
    assert m.longest_run([1, 0, 0, 0, 1, 1]) == 3
    assert m.longest_run([0, 1, 1, 1, 1, 0, 0]) == 4
    assert m.longest_run([0, 0, 1, 1, 1, 1, 0]) == 4


@pytest.mark.parametrize("call", [
    lambda t, v: m.crossings(t, v, 0.9),
    lambda t, v: m.period(t, v, 0.9),
    lambda t, v: m.duty_cycle(t, v, 0.9),
    lambda t, v: m.skew(t, v, v, 0.9),
    lambda t, v: m.phase_error(t, v),
    lambda t, v: m.recovery_time(t, v, 0.0, 0.5),
    lambda t, v: m.static_phase_error(t, v, 0.0, 1.0),
    lambda t, v: m.worst_abs(v),
])
def test_nan_input_raises(call):
    t, v = trapezoid(4e-9, 0.5, 100e-12, 41e-9)
    v = v.copy()
    v[len(v) // 2] = np.nan
    with pytest.raises(m.MeasureError):
        call(t, v)


def test_too_few_edges_raise():
    t = np.linspace(0, 1, 100)
    flat = np.zeros(100)
    with pytest.raises(m.MeasureError):
        m.period(t, flat, 0.5)
    with pytest.raises(m.MeasureError):
        m.duty_cycle(t, flat, 0.5)
    with pytest.raises(m.MeasureError):
        m.skew(t, flat, flat, 0.5)
    with pytest.raises(m.MeasureError):
        m.phase_error(np.arange(10.0), np.array([]))


# ---------------------------------------------------------------------------------------------
# raw: files made by ngspice itself, and the same files broken
# ---------------------------------------------------------------------------------------------

DECK = """raw reader known answers
V1 a 0 PWL(0 0 1n 1 2n 0.5 3n 0.5) AC 1
R1 a b 1k
R2 b 0 1k
R3 a c 1k
C3 c 0 1p
.control
set num_threads=1
tran 10p 3n
wrdata {d}/tab.txt v(a) v(b)
set wr_singlescale
set wr_vecnames
wrdata {d}/tab_single.txt v(a) v(b)
write {d}/tran_bin.raw v(a) v(b)
set filetype=ascii
write {d}/tran_asc.raw v(a) v(b)
ac dec 5 1e6 1e10
write {d}/ac_asc.raw v(c)
set filetype=binary
write {d}/ac_bin.raw v(c)
.endc
.end
"""


@pytest.fixture(scope="module")
def spice_out(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the raw readers cannot be checked")
    d = tmp_path_factory.mktemp("ngspice")
    (d / "deck.sp").write_text(DECK.format(d=d))
    subprocess.run(["ngspice", "-b", str(d / "deck.sp")], cwd=d, check=True,
                   capture_output=True, timeout=60)
    return d


def _check_tran(time, va, vb):
    assert np.all(np.diff(time) >= 0) and time[-1] == pytest.approx(3e-9)
    np.testing.assert_allclose(vb, va / 2, atol=1e-9)                  # divider by 2
    assert np.interp(1e-9, time, va) == pytest.approx(1.0, abs=1e-6)
    assert np.interp(2.5e-9, time, va) == pytest.approx(0.5, abs=1e-6)


def test_wrdata_paired_and_single_scale(spice_out):
    tab = raw.read_wrdata(spice_out / "tab.txt", ["v(a)", "v(b)"])
    _check_tran(tab.scale, tab["v(a)"], tab["v(b)"])
    single = raw.read_wrdata(spice_out / "tab_single.txt")
    assert single.scale_name == "time" and list(single.vectors) == ["v(a)", "v(b)"]
    _check_tran(single.scale, single["v(a)"], single["v(b)"])


@pytest.mark.parametrize("name", ["tran_bin.raw", "tran_asc.raw"])
def test_raw_transient(spice_out, name):
    plot = raw.read_plot(spice_out / name, "Transient")
    assert plot.names == ["time", "v(a)", "v(b)"]
    _check_tran(plot.scale, plot["v(a)"], plot["v(b)"])


@pytest.mark.parametrize("name", ["ac_bin.raw", "ac_asc.raw"])
def test_raw_ac_complex(spice_out, name):
    plot = raw.read_plot(spice_out / name)
    f = plot.scale
    h = plot["v(c)"]
    assert np.iscomplexobj(h) and not np.iscomplexobj(f)
    expect = 1 / (1 + 2j * np.pi * f * 1e3 * 1e-12)
    np.testing.assert_allclose(h, expect, rtol=1e-6)


def test_missing_files_raise(tmp_path):
    with pytest.raises(FileNotFoundError):
        raw.read_wrdata(tmp_path / "none.txt")
    with pytest.raises(FileNotFoundError):
        raw.read_raw(tmp_path / "none.raw")


def test_empty_files_raise(tmp_path):
    (tmp_path / "e.txt").write_text("")
    (tmp_path / "e.raw").write_bytes(b"")
    with pytest.raises(raw.RawError):
        raw.read_wrdata(tmp_path / "e.txt")
    with pytest.raises(raw.RawError):
        raw.read_raw(tmp_path / "e.raw")


def test_truncated_binary_raw_raises(spice_out, tmp_path):
    data = (spice_out / "tran_bin.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-100])
    with pytest.raises(raw.RawError):
        raw.read_raw(tmp_path / "cut.raw")
    header_end = data.index(b"Binary:")
    (tmp_path / "head.raw").write_bytes(data[:header_end])
    with pytest.raises(raw.RawError):
        raw.read_raw(tmp_path / "head.raw")


def test_garbled_raw_raises(spice_out, tmp_path):
    data = (spice_out / "tran_bin.raw").read_bytes()
    n = int(data.split(b"No. Points:")[1].split(b"\n")[0])
    more = data.replace(b"No. Points: %d" % n, b"No. Points: %d" % (n + 5))
    (tmp_path / "more.raw").write_bytes(more)
    with pytest.raises(raw.RawError):
        raw.read_raw(tmp_path / "more.raw")
    (tmp_path / "tail.raw").write_bytes(data + b"garbage after the data")
    with pytest.raises(raw.RawError):
        raw.read_raw(tmp_path / "tail.raw")
    (tmp_path / "title.raw").write_bytes(b"Tit1e" + data[5:])
    with pytest.raises(raw.RawError):
        raw.read_raw(tmp_path / "title.raw")


def test_truncated_and_garbled_ascii_raw_raise(spice_out, tmp_path):
    text = (spice_out / "tran_asc.raw").read_text()
    lines = text.splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(lines[:-4]) + "\n")
    with pytest.raises(raw.RawError):
        raw.read_raw(tmp_path / "cut.raw")
    bad = text.replace("\t5.000000000000000e-01", "\t5.0000000x0000000e-01", 1)
    assert bad != text
    (tmp_path / "bad.raw").write_text(bad)
    with pytest.raises(raw.RawError):
        raw.read_raw(tmp_path / "bad.raw")


def test_truncated_and_garbled_wrdata_raise(spice_out, tmp_path):
    text = (spice_out / "tab.txt").read_text()
    (tmp_path / "cut.txt").write_text(text[: len(text) - 30])        # last row cut mid-way
    with pytest.raises(raw.RawError):
        raw.read_wrdata(tmp_path / "cut.txt", ["v(a)", "v(b)"])
    lines = text.splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    (tmp_path / "bad.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(raw.RawError):
        raw.read_wrdata(tmp_path / "bad.txt", ["v(a)", "v(b)"])
    lines = text.splitlines()
    lines[20] = " nan " + " ".join(lines[20].split()[1:])
    (tmp_path / "nan.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(raw.RawError):
        raw.read_wrdata(tmp_path / "nan.txt", ["v(a)", "v(b)"])
    for names in (["v(a)"], ["v(a)", "v(b)", "v(c)"]):                 # wrong vector count
        with pytest.raises(raw.RawError):
            raw.read_wrdata(spice_out / "tab.txt", names)
