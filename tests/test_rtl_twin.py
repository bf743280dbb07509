# =============================================================================
# test_rtl_twin.py                 the RTL against the twin, fixed vectors
# =============================================================================
"""plurell_ctrl and model.Twin agree cycle by cycle on vectors that the twin made around the
plant: a cold start at N = 16, an n_sel change to 18, a warm start that drifts into a hop,
a reference above every band, relocks after DCO steps, DCO steps held by the droop gear,
half-period jumps that the window run calls a loss, and DCO steps in both legs of a calibration
hop and in a drift hop."""
import pathlib
import re

import pytest

from plurell import model as M
from test_rtl import RTL, TBDIR, bench_result, run_bench


def make_vectors(events, n_cycles, dco, N=16, seed=5, window_ps=None):
    """Lines of twin.vec. events: {cycle: ('write', addr, data) | ('dco', curve) | ('jump', ps)};
    a jump moves every reference edge from the next one on by ps."""
    tw = M.Twin()
    jumps = []
    pl = M.Plant(dco, N, window_ns=(-2.2, 0.0), noise_ps=0.5, seed=seed, window_ps=window_ps,
                 ref_phase_ps=lambda k: sum(ps for kj, ps in jumps if k >= kj))
    lines, log = [], []
    for k in range(n_cycles):
        ev = events.get(k)
        wr = None
        if ev and ev[0] == "write":
            wr = ev[1:]
        elif ev and ev[0] == "dco":
            pl.set_dco(ev[1])
        elif ev and ev[0] == "jump":
            jumps.append((k + 1, ev[1]))
        pl.N = M.N_OF_M[tw.n_sel]
        e0 = pl.edges
        _, pd = pl.samples(k)
        tw.rise(pl.edges % 16, wr)
        pl.half(k, tw.div_rst_n)
        e1 = pl.edges
        tw.fall(pd, e1 % 16, pl.outside)
        pl.finish(k, tw.band_out, tw.fine_out)
        lines.append((e0, e1, pd, wr, tw))
        log.append(tw.state)
        # one line: pulses after the rise, pulses after the fall (filled below)
        lines[-1] = [None, e1 - e0, pd, pl.outside, 1 if wr else 0, wr[0] if wr else 0,
                     wr[1] if wr else 0, tw.state, tw.band, tw.integ, tw.fine_out, tw.band_out,
                     tw.div_rst_n, tw.locked, tw.status(), tw.p0, tw.hop_offset, tw.pmeas,
                     tw.lock_time, tw.read(M.R_DROOP)]
        lines[-1][0] = e0                      # count at the rise, for the previous fall
    out = []
    for k, row in enumerate(lines):
        count_rise = row[0]
        prev_fall_gap = count_rise - (lines[k - 1][0] + lines[k - 1][1]) if k else count_rise
        out.append(prev_fall_gap)
    text = []
    for k, row in enumerate(lines):
        after_fall = out[k + 1] if k + 1 < len(lines) else 0
        text.append(" ".join(str(int(v)) for v in [row[1], after_fall] + row[2:]))
    return "\n".join(text) + "\n", log


def scenario():
    # N = 16 lands at code 470 of band 15 (a calibration hop down), N = 18 at code 400 of
    # band 22, which is code 912 of band 21, above the drift window
    dco = M.PowerLawDco(14000, 1.125e9 / (14000 + 11664) ** 0.8, 0.8)
    high = M.PowerLawDco.through(14000, 0.8, 0.7e9)            # 1.0 GHz above band 31
    events = {
        1300: ("write", M.R_CTRL, 1 | (2 << 1)),                   # N = 18: a new search
        2700: ("write", M.R_BAND, 21),
        2703: ("write", M.R_FINE, 905 * 64),
        2706: ("write", M.R_CTRL, 1 | (2 << 1) | 8 | 16),           # warm start, restart
        3500: ("write", M.R_CTRL, 1 | (1 << 1) | 16),               # cold, N = 16, restart
        3501: ("dco", high),
    }
    return events, 4900, dco


def scenario_low_p():
    """A strongly bent curve (the shape of the DCO bench's fit at tt, -40 C): the fine search
    takes its second chord at N = 14 and 16, and a warm start 60 LSB off runs the slew gear
    past SLEW."""
    dco = M.PowerLawDco(3777.0, 2.57323e7, 0.41874)
    events = {
        1400: ("write", M.R_CTRL, 1 | (0 << 1)),                   # N = 14, lock at 767
        2800: ("write", M.R_BAND, 1),
        2803: ("write", M.R_FINE, (255 + 60) * 64),                # warm start 60 LSB fast
        2806: ("write", M.R_CTRL, 1 | (0 << 1) | 8 | 16),
    }
    return events, 3800, dco


def scenario_late_cal():
    """A lock at code 512, where no calibration hop fits, then a slow drift that takes the code
    out of that window: the calibration hop comes from LOCKED."""
    base = M.PowerLawDco.through(3777, 0.42, 1.0e9, band=4, code=512)
    events = {}
    for i, k in enumerate(range(1300, 3000, 20)):
        events[k] = ("dco", M.PowerLawDco(base.P0, base.A * (1 + 4e-5 * (i + 1)), base.gamma))
    return events, 3000, base


def scenario_relock():
    """Two DCO steps while locked: 0.3% relocks from the code held (then calibrates, as the
    code has left the window), 1% fails the relock by a slip and searches again."""
    base = M.PowerLawDco.through(14000, 0.8, 1.0e9)
    events = {
        1500: ("dco", M.PowerLawDco(base.P0, base.A * 1.003, base.gamma)),
        2600: ("dco", M.PowerLawDco(base.P0, base.A * 1.013, base.gamma)),
    }
    return events, 4300, base


def scenario_droop():
    """The window detector in the plant: DCO steps of -0.61 % and +0.54 % (the ss droop), each
    held through the droop gear's taper in LOCKED, then an n_sel change with the gear running."""
    base = M.PowerLawDco.through(14000, 0.8, 1.0e9)
    events = {
        1500: ("dco", M.PowerLawDco(base.P0, base.A * (1 - 0.0061), base.gamma)),
        2300: ("dco", base),
        3100: ("dco", M.PowerLawDco(base.P0, base.A * (1 + 0.0054), base.gamma)),
        3110: ("write", M.R_CTRL, 1 | (2 << 1)),
    }
    return events, 4600, base, M.WINDOW_PS


def scenario_jump():
    """The window detector in the plant: half-period reference jumps of both signs in LOCKED,
    each taken by the droop gear and called a loss, then relocked."""
    base = M.PowerLawDco.through(14000, 0.8, 1.0e9)
    # jump cycles where the dither gives no slip at once (5 in 16 do)
    events = {1504: ("jump", 8000.0), 2613: ("jump", -8000.0)}
    return events, 3700, base, M.WINDOW_PS


def scenario_hop_droop():
    """The window detector in the plant: a -0.61 % step in the first leg of the calibration hop
    (back to the band it left), the step's return in the second leg of the calibration tried
    again, then a warm restart at code 905 into a drift hop and a +0.54 % step in it."""
    base = M.PowerLawDco.through(14000, 0.8, 1.0e9, band=12, code=600)
    high = M.PowerLawDco.through(14000, 0.8, 1.0e9, band=12, code=905)
    events = {
        834: ("dco", M.PowerLawDco(base.P0, base.A * (1 - 0.0061), base.gamma)),
        1023: ("dco", base),
        1400: ("write", M.R_BAND, 12),
        1403: ("write", M.R_FINE, 905 * 64),
        1406: ("write", M.R_CTRL, 1 | (1 << 1) | 8 | 16),           # warm start, restart
        1407: ("dco", high),
        2124: ("dco", M.PowerLawDco(high.P0, high.A * (1 + 0.0054), high.gamma)),
    }
    return events, 2600, base, M.WINDOW_PS


def test_hop_droop_scenario_ends_each_hop_in_the_droop_gear():
    events, n, dco, window = scenario_hop_droop()
    text, log = make_vectors(events, n, dco, window_ps=window)
    rows = [list(map(int, line.split())) for line in text.splitlines()]
    band, droop = [r[8] for r in rows], [r[-1] for r in rows]
    # the first leg ends in band 12, which it left; the second leg and the drift hop keep theirs
    for k, state, held, kept in ((834, M.S_CAL_HOP, 13, 12), (1023, M.S_CAL_HOP, 12, 12),
                                 (2124, M.S_HOP, 13, 13)):
        assert log[k] == state and band[k] == held, (k, log[k], band[k])
        end = k + log[k:].index(M.S_LOCKED)
        assert droop[end] >> 8 == 1 and droop[end] & 0xFF > droop[k] & 0xFF, (k, droop[end])
        assert band[end] == kept, (k, band[end])
    assert all(s in M.LOCKED_STATES for s in log[829:1400])
    assert all(s in M.LOCKED_STATES for s in log[2120:]) and rows[-1][14] >> 8 == 1
    assert rows[2123][16] == rows[-1][16]                       # HOP_OFFSET not refined


def test_jump_scenario_loses_lock_in_the_droop_gear():
    events, n, dco, window = scenario_jump()
    text, log = make_vectors(events, n, dco, window_ps=window)
    log = list(log)
    droop = [int(line.split()[-1]) for line in text.splitlines()]
    assert all(s == M.S_LOCKED for s in log[1400:1505]) and log[-1] == M.S_LOCKED
    for k in (1504, 2613):
        fall = k + log[k:].index(M.S_PHASE_ACQ)
        assert M.WINDOW_LOSS_RUN <= fall - k <= M.DROOP_LOSS_CYCLES, (k, fall)
        assert droop[fall - 1] >> 8 != 0
        assert M.S_BAND_SEARCH not in log[k:k + 1000]
        assert log[k + 1000] == M.S_LOCKED


def test_droop_scenario_takes_the_droop_gear_in_lock():
    events, n, dco, window = scenario_droop()
    text, log = make_vectors(events, n, dco, window_ps=window)
    log = list(log)
    droop = [int(line.split()[-1]) for line in text.splitlines()]
    assert all(s in M.LOCKED_STATES for s in log[1400:3100])
    assert droop[1499] == 0 and droop[2299] & 0xFF == 1 and droop[3099] & 0xFF == 2
    assert {d >> 8 for d in droop[1500:2300]} == {0, 1, 2, 3}
    assert M.S_BAND_SEARCH in log[3110:] and log[-1] == M.S_LOCKED
    assert droop[3111] == 0


def test_relock_scenario_relocks_then_searches():
    events, n, dco = scenario_relock()
    _, log = make_vectors(events, n, dco)
    log = list(log)
    after1, after2 = log[1500:2600], log[2600:]
    assert M.S_PHASE_ACQ in after1 and M.S_BAND_SEARCH not in after1 and after1[-1] == M.S_LOCKED
    k = after2.index(M.S_PHASE_ACQ)
    assert M.S_BAND_SEARCH in after2[k:] and log[-1] == M.S_LOCKED


def test_twin_vectors_by_hand():
    # a run with no pulses and no writes: the twin leaves reset into BIAS_WAIT, releases
    # nothing, and shows the presets
    text, log = make_vectors({}, 5, M.PowerLawDco.through(14000, 0.8, 1.0e9))
    rows = [list(map(int, line.split())) for line in text.splitlines()]
    assert [r[7] for r in rows] == [M.S_BIAS_WAIT] * 5
    assert all(r[0] == 0 and r[1] == 0 and r[3] == 0 for r in rows)
    assert rows[-1][8] == 16 and rows[-1][9] == 32768 and rows[-1][-1] == 0


def test_scenario_covers_the_states():
    events, n, dco = scenario()
    _, log = make_vectors(events, n, dco)
    seen = set(log)
    assert {M.S_BAND_SEARCH, M.S_FINE_SEARCH, M.S_CAL_HOP, M.S_PHASE_ACQ, M.S_LOCKED,
            M.S_HOP, M.S_FAIL} <= seen, seen


def test_low_p_scenario_takes_the_second_chord_and_a_long_slew():
    events, n, dco = scenario_low_p()
    tw = M.Twin()
    pl = M.Plant(dco, 16, seed=5)
    refined, longest_slew = 0, 0
    for k in range(n):
        ev = events.get(k)
        pl.N = M.N_OF_M[tw.n_sel]
        n_rise, pd = pl.samples(k)
        tw.rise(n_rise, ev[1:] if ev else None)
        n_fall = pl.half(k, tw.div_rst_n)
        tw.fall(pd, n_fall)
        pl.finish(k, tw.band_out, tw.fine_out)
        refined += tw.refined and tw.state == M.S_FINE_SEARCH and tw.fph == 2
        if tw.slew:
            longest_slew = max(longest_slew, tw.slew_cnt + 1)
    assert refined > 0 and tw.state in (M.S_PHASE_ACQ, M.S_LOCKED)
    assert longest_slew > tw.slew_cycles


def test_late_cal_scenario_calibrates_from_locked():
    events, n, dco = scenario_late_cal()
    _, log = make_vectors(events, n, dco)
    log = list(log)
    k_lock = log.index(M.S_LOCKED)
    assert M.S_CAL_HOP not in log[:k_lock] and M.S_CAL_HOP in log[k_lock:]


@pytest.mark.parametrize("which", [scenario, scenario_low_p, scenario_late_cal, scenario_relock,
                                   scenario_droop, scenario_jump, scenario_hop_droop])
def test_rtl_agrees_with_the_twin(which, tmp_path):
    events, n, dco, *window = which()
    text, _ = make_vectors(events, n, dco, window_ps=window[0] if window else None)
    (tmp_path / "twin.vec").write_text(text)
    out = run_bench("tb_twin", tmp_path, cwd=tmp_path)
    res = bench_result("tb_twin", out)
    assert res is not None, out[-3000:]
    assert res[0] > 0 and res[1] == 0, out[-3000:]
    assert re.search(r"^RESULT PASS$", out, re.M)
