# =============================================================================
# test_fclk_start.py           figures of the forwarded-clock start bench
# =============================================================================
import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("fclk_start", ROOT / "benches" / "fclk_start.py")
fs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fs)

VDD = 1.71
STOP = 200e-9


def clock(period, duty, t, delay=0.0, rise=40e-12):
    """A clock with linear edges between 0 and VDD, rising edges centred at delay + k*period."""
    ph = np.mod(t - delay + rise / 2, period)
    high = duty * period
    v = np.where(ph < rise, ph / rise,
                 np.where(ph < high, 1.0,
                          np.where(ph < high + rise, 1.0 - (ph - high) / rise, 0.0)))
    return VDD * v


T = np.linspace(0.0, STOP, 400001)
RING = clock(1e-9, 0.5, T, delay=0.31e-9)


# ---- running clock ----------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_running_clock_reads_its_duty_both_ways(duty):
    fig = fs.figures(T, clock(1e-9, duty, T, delay=0.12e-9), RING, VDD)
    assert fig["duty_pct"] == pytest.approx(100 * duty, abs=0.02)
    assert fig["edge_ratio"] == pytest.approx(1.0, abs=0.011)
    assert fig["duty_settle_pct"] < 0.02
    assert fig["f_mhz"] == pytest.approx(1000.0, rel=1e-3)


def test_half_rate_clock_reads_half_the_edges():
    fig = fs.figures(T, clock(2e-9, 0.5, T, delay=0.12e-9), RING, VDD)
    assert fig["edge_ratio"] == pytest.approx(0.5, abs=0.011)


def test_duty_drifting_in_the_read_is_seen():
    early = clock(1e-9, 0.49, T, delay=0.12e-9)
    late = clock(1e-9, 0.51, T, delay=0.12e-9)
    fig = fs.figures(T, np.where(T < STOP - 25e-9, early, late), RING, VDD)
    assert fig["duty_settle_pct"] == pytest.approx(2.0, abs=0.1)


# ---- stopped clock -------------------------------------------------------------------

@pytest.mark.parametrize("level, duty", [(VDD, 100.0), (0.0, 0.0)])
def test_stopped_clock_reads_no_edges_and_full_or_empty_duty(level, duty):
    stuck = np.where(T < 3e-9, clock(1e-9, 0.5, T), level)
    fig = fs.figures(T, stuck, RING, VDD)
    assert fig["edge_ratio"] == 0.0
    assert fig["duty_pct"] == duty


# ---- inputs that must fail -------------------------------------------------------------

def test_stopped_ring_fails():
    with pytest.raises(fs.ms.MeasureError):
        fs.figures(T, RING, np.where(T < 150e-9, RING, 0.0), VDD)


def test_nan_in_the_record_fails():
    bad = clock(1e-9, 0.5, T).copy()
    bad[-1000] = np.nan
    with pytest.raises(fs.ms.MeasureError):
        fs.figures(T, bad, RING, VDD)


def test_deck_holds_no_ic_and_no_switch():
    c = fs.ng.Corner("ss", "ss", VDD, 105.0, "1", pathlib.Path("/tmp/run"), pathlib.Path("/tmp/h.spice"),
                     pathlib.Path("/tmp/cells.spice"))
    deck = fs.deck(c, 13, 684, 620e-6).lower()
    netlist = deck.split(".control")[0].splitlines()
    assert ".ic " not in deck and ".nodeset" not in deck
    assert not any(line.split()[0].startswith("s") for line in netlist if line.split())
    assert "isum=6.2" in deck and "dco_core_fed" in deck
