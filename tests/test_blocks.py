# =============================================================================
# test_blocks.py                  detector and divider figures from their logs
# =============================================================================
import numpy as np
import pytest

from plurell import blocks as B
from plurell import ngspice as ng
from plurell.ngspice import SimulationError


DET_LOG = """Doing analysis at TEMP = 25.000000
offset_ps = 6.064
decision_ps = 185.818
d_slope_mv_per_ps = 10.1416
noise_ps = 0.206806
"""


def test_detector_figures_from_its_log():
    d = B.parse_detector(DET_LOG)
    assert d.offset_ps == pytest.approx(6.064)
    assert d.noise_ps == pytest.approx(0.206806)
    assert d.slope_v_per_ps == pytest.approx(10.1416e-3)


@pytest.mark.parametrize("drop", ["offset_ps", "noise_ps", "d_slope_mv_per_ps"])
def test_detector_line_missing_fails(drop):
    log = "\n".join(ln for ln in DET_LOG.splitlines() if not ln.startswith(drop))
    with pytest.raises(SimulationError):
        B.parse_detector(log)


@pytest.mark.parametrize("bad", ["offset_ps = ", "offset_ps = six", "noise_ps = -0.2"])
def test_detector_line_garbled_fails(bad):
    name = bad.split()[0]
    log = "\n".join(bad if ln.startswith(name) else ln for ln in DET_LOG.splitlines())
    with pytest.raises(SimulationError):
        B.parse_detector(log)


def test_detector_deck_is_the_bench(tmp_path):
    from plurell.ngspice import Corner
    c = Corner(name="tt", process="tt", vdd=1.8, temp=25.0, seed="1", run_dir=tmp_path,
               header=tmp_path / "h.spice", netlist=tmp_path / "n.spice")
    deck = B.detector_deck(c)
    bench = B.DETECTOR_BENCH.read_text().splitlines()
    lines = deck.splitlines()
    assert lines[0] == bench[0]
    assert lines[1:3] == [f".include {c.header}", f".include {c.netlist}"]
    assert lines[3:] == bench[1:]


def window_log(lat_s: dict[int, list[float]]) -> str:
    return "\n".join(f"WIN {n} {k} {x:.6e}" for n, xs in lat_s.items() for k, x in enumerate(xs))


def test_window_against_the_reference_edge():
    # latency 16.0 ns after the release; the launching reference edge is 0.35 ns earlier and the
    # ideal one T_REF = 16 ns after it, so the landing is +0.35 ns; the ends widen by half a step
    lats = {n: [16.0e-9 - 0.1e-9 * k for k in range(4)] for n in B.RATIOS}
    w = B.parse_windows(window_log(lats), 4, 0.35e-9)
    w16 = w[16]
    assert w16.landing_ps[0] == pytest.approx(350.0, abs=1e-3)
    assert w16.landing_ps[3] == pytest.approx(50.0, abs=1e-3)
    step = 2e12 / 1e9 / 4                      # two 1 GHz periods over four phases: 500 ps
    assert w16.step_ps == pytest.approx(step)
    assert w16.earliest_ps == pytest.approx(50.0 - step / 2)
    assert w16.latest_ps == pytest.approx(350.0 + step / 2)
    assert w16.width_ps == pytest.approx(300.0 + step)
    assert w[14].step_ps == pytest.approx(2e12 / 875e6 / 4)


def test_window_with_a_phase_missing_fails():
    lats = {n: [16e-9] * 4 for n in B.RATIOS}
    lines = window_log(lats).splitlines()
    with pytest.raises(SimulationError):
        B.parse_windows("\n".join(lines[:-1]), 4, 0.35e-9)


@pytest.mark.parametrize("bad", ["WIN 16 2", "WIN 16 2 x", "WIN 15 2 1e-8"])
def test_window_garbled_line_fails(bad):
    lats = {n: [16e-9] * 4 for n in B.RATIOS}
    with pytest.raises(SimulationError):
        B.parse_windows(window_log(lats) + "\n" + bad, 4, 0.35e-9)


def test_window_without_an_edge_fails():
    lats = {n: [16e-9] * 4 for n in B.RATIOS}
    lats[18][1] = -1.0
    with pytest.raises(SimulationError):
        B.parse_windows(window_log(lats), 4, 0.35e-9)


def test_decks_name_their_blocks_and_steps():
    class C:
        name, header, netlist = "tt", "h.spice", "n.spice"
    det = B.detector_deck(C)
    assert "xs vdd 0 ref div pd pdb saff" in det and "xrb vdd 0 ref_in ref refbuf" in det
    assert "noise v(xn.o1,xn.o2)" in det and "set num_threads=1" in det
    win = B.divider_deck(C, phases=5)
    assert "xdiv vdd 0 ck_dv rst_n m0 m1 div divider" in win
    assert win.count("while k < 5") == 3
    assert np.all([f"WIN {n}" in win for n in B.RATIOS])


def test_window_needs_a_known_process(tmp_path):
    from plurell.ngspice import Corner
    c = Corner("x", "nokit", 1.8, 25, "1", tmp_path, tmp_path / "h", tmp_path / "n")
    with pytest.raises(SimulationError):
        B.measure_window(c, 16)


def ladder_log(skip=None, extra=""):
    rows = []
    for k, (b, c) in enumerate(B.ladder_points()):
        if k != skip:
            rows.append(f"LAD {k} {0.5 + 0.001 * (512 * b + c) / 512:.6f}")
    return "\n".join(rows) + "\n" + extra


def test_ladder_points_and_values():
    pts = B.ladder_points()
    assert len(pts) == 64 and len(set(pts)) == 64
    vn = B.parse_ladder(ladder_log())
    assert vn[(0, 0)] == pytest.approx(0.5)
    assert vn[(3, 512)] == pytest.approx(0.5 + 0.001 * (1536 + 512) / 512, abs=1e-6)


@pytest.mark.parametrize("case", ["missing", "repeated", "garbled"])
def test_ladder_bad_lines_fail(case):
    if case == "missing":
        log = ladder_log(skip=40)
    elif case == "repeated":
        log = ladder_log(extra="LAD 5 0.6")
    else:
        log = ladder_log(extra="LAD 5 x")
    with pytest.raises(SimulationError):
        B.parse_ladder(log)


def test_ladder_deck_sweeps_every_point_once():
    import re

    class C:
        name, header, netlist, vdd = "tt", "h.spice", "n.spice", 1.8
    deck = B.ladder_deck(C)
    assert "dc vidx 0 63 1" in deck and "\nop\n" not in deck

    def level(line: str, idx: int) -> int:
        m = re.search(r"pwl\(v\(idx\), ([^)]*)\)", line)
        if m is None:
            return int(line.split("*")[-1])
        knees = [float(x) for x in m.group(1).split(",")]
        pts = dict(zip(knees[0::2], knees[1::2]))
        below = max(k for k in pts if k <= idx)
        return int(pts[below])
    src = {ln.split()[0][1:]: ln for ln in deck.splitlines() if ln.startswith("B")}
    assert set(src) == set(ng.CODE_LINES)
    # band 0 code 0 to band 0 code 512: the 16 lowest thermometer lines rise, nothing else
    rose = {n for n, ln in src.items() if level(ln, 1) != level(ln, 0)}
    assert rose == {f"ft{k}" for k in range(16)}
    # band 1 code 512 (point 2) to band 1 code 0 (point 3): the same lines fall, band line 0 stays up
    assert {n for n, ln in src.items() if level(ln, 3) != level(ln, 2)} == rose
    assert level(src["bt0"], 2) == 1 and level(src["bt0"], 1) == 0


def test_deck_stops_are_not_errors():
    from plurell.ngspice import log_errors
    stopped = "1 : condition met: stop  when v(pd) > 0.9\ndoAnalyses: pause requested\n"
    assert log_errors(stopped * 2 + "tran simulation interrupted\n" * 2) == []
    assert log_errors(stopped + "tran simulation interrupted\n" * 2) == ["tran simulation interrupted"]
    assert log_errors("tran simulation interrupted\n") == ["tran simulation interrupted"]


# ---- detector mismatch samples ----------------------------------------------

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/models_fet.spice
.option seed=1 
.temp 25
.param vdd=1.8
"""


def test_sample_header_switches_mismatch_and_seed():
    h = B.sample_header(HEADER, 7)
    lines = h.splitlines()
    assert ".param MC_MM_SWITCH=1" in lines and ".param MC_MM_SWITCH=0" not in lines
    assert ".option seed=7" in lines and not any(ln.startswith(".option seed=1") for ln in lines)
    assert ".param MC_PR_SWITCH=0" in lines
    assert len(lines) == len(HEADER.splitlines())


@pytest.mark.parametrize("bad", [
    HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
    HEADER.replace(".option seed=1 \n", ""),
    HEADER.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"),
    HEADER + ".option seed=3\n",
], ids=["no-switch", "no-seed", "switch-on", "two-seeds"])
def test_sample_header_unexpected_fails(bad):
    with pytest.raises(SimulationError):
        B.sample_header(bad, 2)


def offsets_with(values: dict[int, float], rest: float = 6.0) -> list[float]:
    x = [rest] * B.DETECTOR_SAMPLES
    for k, v in values.items():
        x[k - 1] = v
    return x


def test_worst_mismatch_negative_sum():
    # skew -10 with a nominal offset of 5: sample 3 moves it by -8, sample 11 by +15
    x = offsets_with({3: -3.0, 11: 20.0})
    assert B.worst_mismatch(-10.0, 5.0, x) == (3, pytest.approx(-18.0))
    assert B.worst_mismatch(-10.0, 5.0, x[::-1]) == (B.DETECTOR_SAMPLES + 1 - 3, pytest.approx(-18.0))


def test_worst_mismatch_positive_sum():
    x = offsets_with({2: 15.0, 17: -10.0}, rest=0.0)
    assert B.worst_mismatch(4.0, 0.0, x) == (2, pytest.approx(19.0))
    assert B.worst_mismatch(4.0, 0.0, x[::-1]) == (B.DETECTOR_SAMPLES + 1 - 2, pytest.approx(19.0))


def test_worst_mismatch_takes_the_shift_from_nominal():
    # every sample at the nominal offset leaves the skew where it is
    assert B.worst_mismatch(-14.6, 6.0, offsets_with({})) == (1, pytest.approx(-14.6))


@pytest.mark.parametrize("bad", [
    offsets_with({})[:-1],
    offsets_with({}) + [1.0],
    offsets_with({5: float("nan")}),
    offsets_with({5: None}),
    offsets_with({5: "six"}),
], ids=["missing", "extra", "nan", "none", "garbled"])
def test_worst_mismatch_missing_or_garbled_fails(bad):
    with pytest.raises(SimulationError):
        B.worst_mismatch(-1.0, 5.0, bad)


def test_detector_sample_run_fails_on_a_garbled_log(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    c = ng.Corner("tt", "tt", 1.8, 25.0, "", tmp_path, header, tmp_path / "cells.spice")
    seen = {}

    def fake_run(deck, name, run_dir, timeout_s=3600.0):
        seen["header"] = (run_dir / "header.spice").read_text()
        return DET_LOG.replace("offset_ps = 6.064", "offset_ps = six"), 1.0

    monkeypatch.setattr(ng, "run", fake_run)
    with pytest.raises(SimulationError):
        B.measure_detector_sample(c, 4)
    assert ".option seed=4" in seen["header"].splitlines()
