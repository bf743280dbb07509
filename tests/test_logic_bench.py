# ==============================================================================
# test_logic_bench.py            helpers of the logic bench
# ==============================================================================
import importlib.util
import math
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic_plant as lp  # noqa: E402


def load_runner():
    spec = importlib.util.spec_from_file_location("logic_runner", ROOT / "benches" / "logic.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


# ---- fits --------------------------------------------------------------------

def test_committed_fits_load():
    fits = lp.load_fits()
    for corner in ("tt", "ss", "ff"):
        for temp in ("m40", "105"):
            assert f"{corner}_{temp}" in fits
    for row in fits.values():
        dco = lp.curve(row)
        assert dco.f_hz(0, 0) < dco.f_hz(0, 1023) < dco.f_hz(31, 1023)


LADDER = "[" + ", ".join(str(700.0 + 10 * k) for k in range(34)) + "]"


@pytest.mark.parametrize("text, what", [
    (f'[a]\ncorner = "tt"\ntemp = 25\nband_step = 512.0\nf_mhz = {LADDER}\n', "has no source"),
    (f'[a]\ncorner = "tt"\ntemp = 25\nband_step = 512.0\nsource = "x"\n', "has no f_mhz"),
    ('[a]\ncorner = "tt"\ntemp = 25\nband_step = 512.0\nf_mhz = [700.0, 800.0]\nsource = "x"\n',
     "not a rising ladder"),
    (f'[a]\ncorner = "tt"\ntemp = 25\nband_step = 600.0\nf_mhz = {LADDER}\nsource = "x"\n',
     "not a rising ladder"),
    ("", "no fit"),
    ("a = 1\n", "not a table"),
])
def test_bad_fits_raise(tmp_path, text, what):
    path = tmp_path / "fits.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=what):
        lp.load_fits(path)


def test_garbled_fits_raise(tmp_path):
    path = tmp_path / "fits.toml"
    path.write_text("[a\ncorner = ")
    with pytest.raises(Exception):
        lp.load_fits(path)
    with pytest.raises(FileNotFoundError):
        lp.load_fits(tmp_path / "none.toml")


def test_position_and_lsb_of_a_known_curve():
    from plurell.model import PowerLawDco
    line = PowerLawDco(0.0, 1.0, 1.0)
    assert lp.position(line, 1000.5) == pytest.approx(1000.5, abs=1e-6)
    root = PowerLawDco(100.0, 2.0, 0.5)
    assert lp.position(root, 2.0 * math.sqrt(100.0 + 2600.0)) == pytest.approx(2600.0, abs=1e-6)
    assert lp.lsb_rel(line, 1, 488) == pytest.approx(math.log(1001 / 1000))
    with pytest.raises(ValueError, match="off the curve"):
        lp.position(line, 1e9)
    with pytest.raises(ValueError, match="off the curve"):
        lp.position(line, -1.0)


# ---- code lines --------------------------------------------------------------

def test_thermometer():
    assert lp.thermometer(0) == 0
    assert lp.thermometer(0b111) == 3
    assert lp.thermometer((1 << 31) - 1) == 31
    with pytest.raises(ValueError, match="gap"):
        lp.thermometer(0b101)
    with pytest.raises(ValueError, match="wider"):
        lp.thermometer(1 << 31)


def test_decode():
    assert lp.decode(0xFFFF, 0xFF, 5, 1) == (16, 261, 16)
    assert lp.decode(0, 0, 0, 0) == (0, 0, 14)
    assert lp.decode((1 << 31) - 1, (1 << 31) - 1, 31, 2) == (31, 1023, 18)
    with pytest.raises(ValueError, match="no divide ratio"):
        lp.decode(0, 0, 0, 3)
    with pytest.raises(ValueError, match="gap"):
        lp.decode(0b110, 0, 0, 1)


# ---- divided clock -----------------------------------------------------------

def test_transitions_at_a_known_frequency():
    f = 62.5e6                                   # 16 ns a divided cycle
    got = lp.transitions(-0.5, 2.0, 0.0, f)
    want = [(8e-9, 1), (16e-9, 0), (24e-9, 1), (32e-9, 0), (40e-9, 1)]
    assert [lvl for _, lvl in got] == [lvl for _, lvl in want]
    assert [t for t, _ in got] == pytest.approx([t for t, _ in want], abs=1e-15)


def test_transitions_duty_and_interval_ends():
    got = lp.transitions(0.0, 1.0, 1e-6, 1e8, duty=0.25)
    assert [lvl for _, lvl in got] == [0, 1]     # no rise at theta0 itself, one at theta1
    assert [t for t, _ in got] == pytest.approx([1e-6 + 2.5e-9, 1e-6 + 10e-9])
    assert lp.transitions(0.2, 0.2, 0.0, 1e8) == []
    assert lp.transitions(0.0, 3.0, 0.0, 0.0) == []


def test_edge_kept_off_reference_edges():
    assert lp.edge_ps(16000.4e-12, (16000,)) == 16001
    assert lp.edge_ps(15999.6e-12, (16000,)) == 15999
    assert lp.edge_ps(16000.0e-12, (16000,)) == 15999
    assert lp.edge_ps(16000.6e-12, (16000,)) == 16001
    assert lp.edge_ps(12345.4e-12, (16000,)) == 12345


# ---- results of a run --------------------------------------------------------

def test_results_of_a_run(tmp_path):
    runner = load_runner()
    xml = tmp_path / "results.xml"
    xml.write_text('<testsuites><testsuite name="all">'
                   '<testcase name="b"/>'
                   '<testcase name="a"><failure message="x"/></testcase>'
                   '<testcase name="c"><error message="y"/></testcase>'
                   '<testcase name="d"/>'
                   '</testsuite></testsuites>')
    assert runner.results(xml) == [("b", True), ("a", False), ("c", False), ("d", True)]


def test_results_missing_empty_or_garbled(tmp_path):
    runner = load_runner()
    with pytest.raises(RuntimeError, match="no results file"):
        runner.results(tmp_path / "none.xml")
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites><testsuite/></testsuites>")
    with pytest.raises(RuntimeError, match="no case"):
        runner.results(empty)
    bad = tmp_path / "bad.xml"
    bad.write_text("<testsuites><testsuite>")
    with pytest.raises(ET.ParseError):
        runner.results(bad)


# ---- fitting a DCO bench run -------------------------------------------------

def power_law_points(step=512.0):
    band = [b for b in range(32) for _ in (0, 512, 1023)]
    code = [c for _ in range(32) for c in (0, 512, 1023)]
    f = [2.3e7 * (3800.0 + step * b + c) ** 0.42 for b, c in zip(band, code)]
    return band, code, f


@pytest.mark.parametrize("step", [512.0, 509.0, 515.5])
def test_ladder_fit_recovers_a_known_curve(step):
    band, code, f = power_law_points(step)
    got, nodes, worst, _ = lp.fit_ladder(band, code, f)
    assert got == pytest.approx(step, abs=0.05)
    assert worst < 1e-3
    dco = lp.curve({"f_mhz": nodes, "band_step": got}, 1.01)
    for b, c in ((0, 0), (7, 300), (19, 1000), (31, 1023)):
        assert dco.f_hz(b, c) == pytest.approx(1.01 * 2.3e7 * (3800.0 + step * b + c) ** 0.42,
                                               rel=1e-5)


def test_ladder_fit_rejects_bad_points():
    band, code, f = power_law_points()
    with pytest.raises(ValueError, match="no point at band 31, code 1023"):
        lp.fit_ladder(band[:-1], code[:-1], f[:-1])
    falling = list(f)
    falling[4] = falling[1]
    with pytest.raises(ValueError, match="does not rise"):
        lp.fit_ladder(band, code, falling)
    nodes_only = [(b, c, x) for b, c, x in zip(band, code, f) if c == 512 or (b, c) in
                  ((0, 0), (31, 1023))]
    with pytest.raises(ValueError, match="off the nodes"):
        lp.fit_ladder(*zip(*nodes_only))


def test_read_points(tmp_path):
    good = tmp_path / "dco_points.csv"
    good.write_text("vdd,band,code,f_hz\n1.71,0,0,7.0e8\n1.8,0,0,7.3e8\n1.8,31,1023,1.49e9\n")
    assert lp.read_points(good, 1.8) == ([0, 31], [0, 1023], [7.3e8, 1.49e9])
    with pytest.raises(ValueError, match="no point"):
        lp.read_points(good, 1.89)
    bad = tmp_path / "bad.csv"
    bad.write_text("band,f\n0,1\n")
    with pytest.raises(ValueError, match="not a table"):
        lp.read_points(bad, 1.8)


# ---- reference steps and the RTL's constants -----------------------------------

def test_rewind_moves_phase_and_edges_back():
    from plurell.model import PowerLawDco, Plant
    pl = Plant(PowerLawDco(0.0, 1e9 / 1000.0, 1.0, 512.0), 16, window_ns=(0.0, 0.0))
    pl.running, pl.theta, pl.f, pl.t, pl.edges = True, 10.25, 62.5e6, 1e-6, 26
    lp.rewind(pl, 1e-6 - 8e-9)                   # half a divided period back
    assert pl.theta == pytest.approx(9.75) and pl.edges == 25 and pl.t == pytest.approx(1e-6 - 8e-9)
    lp.rewind(pl, 1e-6 - 4e-9)                   # later than the plant: no change
    assert pl.theta == pytest.approx(9.75) and pl.edges == 25
    pl.running = False
    lp.rewind(pl, 0.5e-6)
    assert pl.theta == pytest.approx(9.75) and pl.t == pytest.approx(0.5e-6)


def test_watchdog_bound_from_the_rtl(tmp_path):
    assert lp.watchdog_bound() == 16
    src = tmp_path / "ctrl.sv"
    src.write_text("  localparam int          REF_WATCH_CYCLES = 24;    // bound\n")
    assert lp.watchdog_bound(src) == 24
    src.write_text("  localparam int LOSS_RUN = 512;\n")
    with pytest.raises(ValueError, match="REF_WATCH_CYCLES"):
        lp.watchdog_bound(src)
    src.write_text("  localparam int REF_WATCH_CYCLES = x;\n")
    with pytest.raises(ValueError, match="REF_WATCH_CYCLES"):
        lp.watchdog_bound(src)
    with pytest.raises(FileNotFoundError):
        lp.watchdog_bound(tmp_path / "none.sv")
