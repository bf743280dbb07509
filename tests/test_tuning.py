# ==============================================================================
# test_tuning.py                    tuning curve: parsing and interpolation
# ==============================================================================
"""Known-answer tests of plurell.tuning and of the DCO bench's figures."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from plurell import ngspice as ng
from plurell import tuning as tu

ROOT = Path(__file__).resolve().parent.parent


def load_dco_bench():
    spec = importlib.util.spec_from_file_location("dco_bench", ROOT / "benches" / "dco.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---- synthetic DCO ----------------------------------------------------------------
# vn rises with the DAC's position p = P0 + 512 band + code, f rises with vn, and the high
# supply runs 3 % faster at every point: every figure below has a hand-computed answer.

def vn_law(band, code, vdd):
    p = 13000 + 512 * band + code
    return 0.55 + 0.4 * np.sqrt(p / 29895.0) + 0.01 * (vdd - 1.8)


def f_law(vn, vdd):
    x = vn - vn_law(0, 0, 1.8)
    return 700e6 * (1 + 6.0 * x + 8.0 * x ** 2) * (1 + 0.3 * (vdd - 1.8))


def synthetic_tuning(checks=((1.8, 4, 768),), settles=(0.02,), supplies=(1.8, 1.71, 1.89)):
    vn_at = {}
    ref_grid = {(b, c): vn_law(b, c, 1.8) for b in tu.GRID_BANDS for c in tu.GRID_CODES}
    vn_at[1.8] = tu.vn_table(ref_grid)
    for v in supplies[1:]:
        shift = {(b, c): vn_law(b, c, v) - vn_law(b, c, 1.8) for b in tu.SHIFT_BANDS for c in tu.GRID_CODES}
        vn_at[v] = tu.shifted_table(vn_at[1.8], shift)
    points = []
    for v in supplies:
        for b, c in (tu.ANCHORS_REF if v == 1.8 else tu.ANCHORS_OTHER):
            x = vn_law(b, c, v)
            points.append(tu.Point(v, b, c, x, f_law(x, v), "anchor", "settled"))
    for s, p in zip(settles, points):
        p.settle_pct = s
    for v, b, c in checks:
        x = vn_law(b, c, v)
        points.append(tu.Point(v, b, c, x, f_law(x, v), "check", "settled"))
    tn = tu.Tuning("tt", 25.0, 1.8, supplies, points, 1.0, vn_at, vn_gap_uv=3.0, early_hz=690e6)
    tn.fit()
    return tn


# ---- interpolation ------------------------------------------------------------------

def test_exact_polynomial_reproduces_a_cubic():
    x = np.array([0.0, 1.0, 3.0, 7.0])
    y = 2 - x + 0.5 * x ** 2 - 0.1 * x ** 3
    p = tu.exact_polynomial(x, y)
    z = np.array([0.5, 2.0, 5.0, 6.5])
    np.testing.assert_allclose(p(z), 2 - z + 0.5 * z ** 2 - 0.1 * z ** 3, rtol=1e-9)


def test_exact_polynomial_refuses_repeated_or_short_input():
    with pytest.raises(tu.TuningError):
        tu.exact_polynomial([1.0, 1.0, 2.0], [1.0, 2.0, 3.0])
    with pytest.raises(tu.TuningError):
        tu.exact_polynomial([1.0], [1.0])


def test_vn_table_between_swept_codes_and_bands():
    grid = {(b, c): 0.8 + 0.004 * b + 2e-6 * c for b in tu.GRID_BANDS for c in tu.GRID_CODES}
    at = tu.vn_table(grid)
    assert at(13, 256) == pytest.approx(0.8 + 0.052 + 0.000512, abs=1e-12)
    assert at(31, 1023) == pytest.approx(0.8 + 0.124 + 0.002046, abs=1e-12)
    with pytest.raises(tu.TuningError):
        at(32, 0)
    del grid[(8, 512)]
    with pytest.raises(tu.TuningError):
        tu.vn_table(grid)


def test_f_hz_follows_the_synthetic_dco():
    tn = synthetic_tuning()
    for v in (1.8, 1.71, 1.89):
        for b, c in ((0, 0), (3, 700), (16, 512), (29, 100), (31, 1023)):
            want = f_law(vn_law(b, c, v), v)
            assert tn.f_hz(b, c, v) == pytest.approx(want, rel=5e-4)
    assert tn.f_hz(0, 0) == pytest.approx(700e6, rel=1e-9)
    with pytest.raises(tu.TuningError):
        tn.f_hz(0, 0, 1.62)
    with pytest.raises(tu.TuningError):
        tn.f_hz(0, 1024)


def test_worst_settling_and_interpolation_in_both_orders():
    for settles in ((0.03, 0.08), (0.08, 0.03)):
        assert synthetic_tuning(settles=settles).settle_pct_max == pytest.approx(0.08)
    for errs in ((-0.05, 0.02), (0.02, -0.05)):
        tn = synthetic_tuning(checks=((1.8, 4, 768), (1.8, 26, 256)))
        checks = [p for p in tn.points if p.role == "check"]
        for p, e in zip(checks, errs):
            p.interp_pct = e
        assert tn.interp_pct_max == pytest.approx(0.05)


def test_checks_of_the_synthetic_dco_agree():
    tn = synthetic_tuning(checks=((1.8, 4, 768), (1.8, 26, 256), (1.71, 13, 768)))
    assert 0 < tn.interp_pct_max < 0.05


def test_missing_checks_fail():
    tn = synthetic_tuning(checks=(), settles=())
    with pytest.raises(tu.TuningError):
        tn.settle_pct_max
    with pytest.raises(tu.TuningError):
        tn.interp_pct_max


# ---- the DCO bench's figures -----------------------------------------------------------

def test_dco_figures_on_the_synthetic_dco():
    dco = load_dco_bench()
    fig = dco.figures(synthetic_tuning())
    assert fig["fmin_mhz"] == pytest.approx(700.0, rel=1e-9)
    assert fig["fmax_mhz"] == pytest.approx(f_law(vn_law(31, 1023, 1.8), 1.8) / 1e6, rel=1e-6)
    # supply: f scales by (1 + 0.3 dV) and vn moves by 0.01 dV, so every point reads about the same
    f1 = f_law(vn_law(0, 0, 1.71), 1.71)
    f2 = f_law(vn_law(0, 0, 1.89), 1.89)
    low = abs(f2 - f1) / ((f1 + f2) / 2) / (0.18 / 1.8)
    assert fig["supply_sens"] >= low * (1 - 1e-3)
    assert fig["supply_sens"] < 0.65
    assert 0.3 < fig["overlap_min"] < 0.5
    assert fig["interp_pct_max"] < 0.05
    assert fig["settle_pct_max"] == pytest.approx(0.02)
    # the fine range spans 1023 of the 512 LSB between band centres, bent a little by the curve
    assert 1.95 < fig["fine_range_steps_min"] <= fig["fine_range_steps_max"] < 2.05
    assert fig["fine_gain_rising"] == 1


class LadderStub:
    """f = f0 (1 + 0.04 band + gain(band) (code - 512) / 1023), the same at every supply."""

    settle_pct_max = interp_pct_max = vn_gap_uv = 0.0
    early_hz = 1.0

    def __init__(self, gain):
        self.gain = gain

    def f_hz(self, band, code, vdd=None):
        return 1e9 * (1 + 0.04 * band + self.gain(band) * (code - 512) / 1023)


@pytest.mark.parametrize("order", [(0.06, 0.10), (0.10, 0.06)])
def test_fine_range_in_band_steps_takes_both_ends(order):
    dco = load_dco_bench()
    fig = dco.figures(LadderStub(lambda band: order[0] if band == 7 else order[1]))
    assert fig["fine_range_steps_min"] == pytest.approx(1.5)
    assert fig["fine_range_steps_max"] == pytest.approx(2.5)
    assert fig["fine_gain_rising"] == 1


def test_falling_fine_gain_is_flagged():
    dco = load_dco_bench()
    fig = dco.figures(LadderStub(lambda band: -0.02 if band == 30 else 0.08))
    assert fig["fine_gain_rising"] == 0
    assert fig["fine_range_steps_min"] < 0


# ---- parsing ------------------------------------------------------------------------

START = {n: 1.5 for n in tu.RING_NODES}
JOBS = [tu.Job(1.8, 0, 0, START, 7e8, 14e-9, 40e-9), tu.Job(1.8, 31, 1023, START, 1.5e9, 14e-9)]


def test_parse_timed_known_periods():
    log = "noise\nTIMED 0 1.8 0 0 5.6E-09 5.604E-09\nTIMED 1 1.8 31 1023 2.8E-09\n"
    (a0, b0), (a1, b1) = tu.parse_timed(log, JOBS)
    assert a0 == pytest.approx(1.4e-9) and b0 == pytest.approx(1.401e-9)
    assert a1 == pytest.approx(0.7e-9) and b1 is None


@pytest.mark.parametrize("log", [
    "TIMED 0 1.8 0 0 5.6E-09 5.604E-09\n",                                   # a point missing
    "TIMED 0 1.8 0 0 5.6E-09\nTIMED 1 1.8 31 1023 2.8E-09\n",                # late read missing
    "TIMED 0 1.8 0 0 5.6E-09 $&t0_1\nTIMED 1 1.8 31 1023 2.8E-09\n",        # measure failed
    "TIMED 0 1.8 1 0 5.6E-09 5.6E-09\nTIMED 1 1.8 31 1023 2.8E-09\n",       # wrong point
    "TIMED 0 1.8 0 0 5.6E-09 5.6E-09\nTIMED 1 1.8 31 1023 -2.8E-09\n",      # no oscillation
    "TIMED 0 1.8 0 0 5.6E-09 5.6E-09\nTIMED 0 1.8 0 0 5.6E-09 5.6E-09\n",   # repeated
    "TIMED 0 1.8 0 0 5.6E-09 5.6E-09\nTIMED 1 1.8 31 1023 1.6E-09\n",     # step above T/50
])
def test_parse_timed_refuses_bad_logs(log):
    with pytest.raises(ng.SimulationError):
        tu.parse_timed(log, JOBS)


def test_parse_snapshot():
    log = "SNAP 0 1.7 1.2 1.5 1.6 1.3 1.4\n"
    assert tu.parse_snapshot(log, 0)["n3"] == pytest.approx(1.4)
    with pytest.raises(tu.TuningError):
        tu.parse_snapshot(log, 1)
    with pytest.raises(tu.TuningError):
        tu.parse_snapshot("SNAP 0 1.7 1.2 1.5\n", 0)


# ---- header and sweep table ---------------------------------------------------------------

def corner_with_header(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return ng.Corner("tt", "tt", 1.8, 25.0, "", tmp_path, header, netlist)


def test_corner_header_overrides_the_temperature(tmp_path):
    c = corner_with_header(tmp_path, "* tt\n.temp 25\n.param vdd=1.8\n")
    out = tu.corner_header(c, -40, tmp_path / "h.spice").read_text()
    assert ".temp -40\n" in out and ".temp 25" not in out and ".param vdd=1.8" in out
    assert ".temp 25" in tu.corner_header(c, None, tmp_path / "k.spice").read_text()


@pytest.mark.parametrize("text", ["* no temperature\n", ".temp 25\n.temp 27\n"])
def test_corner_header_needs_one_temp_line(tmp_path, text):
    with pytest.raises(tu.TuningError):
        tu.corner_header(corner_with_header(tmp_path, text), -40, tmp_path / "h.spice")


def write_sweep(path, rows):
    path.write_text("".join(" ".join(f"{x:.8e}" for x in r) + "\n" for r in rows))


def test_read_sweep_known_table_and_its_checks(tmp_path):
    pts = [(0, 0), (0, 512), (31, 1023)]
    table = tmp_path / "s.txt"
    write_sweep(table, [(4, 0.76, 1.08, -40.0, -2.8e-4), (5, 0.77, 1.08, -40.0, -3.0e-4),
                        (6, 0.93, 1.08, -40.0, -9.0e-4)])
    vn, isum, vcmp = tu.read_sweep(table, pts, 4, -40.0)
    assert vn[(31, 1023)] == pytest.approx(0.93) and vcmp == pytest.approx(1.08)
    assert isum[(0, 512)] == pytest.approx(3.0e-4)
    with pytest.raises(tu.TuningError):
        tu.read_sweep(table, pts, 4, 25.0)
    with pytest.raises(tu.TuningError):
        tu.read_sweep(table, pts, 0, -40.0)
    with pytest.raises(tu.TuningError):
        tu.read_sweep(table, pts + [(31, 0)], 4, -40.0)
    write_sweep(table, [(4, 0.76, 1.08, -40.0, -2.8e-4), (5, 0.77, 1.09, -40.0, -3.0e-4),
                        (6, 0.93, 1.08, -40.0, -9.0e-4)])
    with pytest.raises(tu.TuningError):
        tu.read_sweep(table, pts, 4, -40.0)
    write_sweep(table, [(4, 0.76, 1.08, -40.0, -2.8e-4), (5, 0.77, 1.08, -40.0, 0.0),
                        (6, 0.93, 1.08, -40.0, -9.0e-4)])
    with pytest.raises(tu.TuningError):
        tu.read_sweep(table, pts, 4, -40.0)
    table.write_text("0 0.76 1.08\n1 0.77\n")
    with pytest.raises(ValueError):
        tu.read_sweep(table, pts[:2], 0, -40.0)


def test_depth_between_two_snapshots():
    d0 = {n: 0.2 for n in tu.RING_NODES}
    d1 = {n: 0.6 for n in tu.RING_NODES}
    assert tu.depth_between((0.7, d0), (0.9, d1), 0.75)["p2"] == pytest.approx(0.3)


def test_parse_vn_and_the_gap_to_the_sweep():
    log = "VN 0 0.7641\nVN 1 0.9212\n"
    assert tu.parse_vn(log, JOBS) == pytest.approx([0.7641, 0.9212])
    vn_at = {1.8: lambda b, c: 0.7640 if b == 0 else 0.9212}
    assert max(tu.check_vn(log, JOBS, vn_at)) == pytest.approx(1e-4)
    with pytest.raises(tu.TuningError):
        tu.check_vn("VN 0 0.7660\nVN 1 0.9212\n", JOBS, vn_at)
    for bad in ("VN 0 0.7641\n", "VN 0 0.7641\nVN 1 x\n", "VN 0 0.7641\nVN 0 0.7641\n"):
        with pytest.raises(tu.TuningError):
            tu.parse_vn(bad, JOBS)
