# =============================================================================
# test_loop_bench.py          figures of the transistor loop bench
# =============================================================================
import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def test_calibration_hop_before_the_step():
    f = loop.calibration_hop(np.array([9.1e-6]), np.array([3e-6, 11.4e-6]), 14e-6)
    assert f["cal_hop_seen"] == 1
    assert f["cal_hop_us"] == pytest.approx(9.1)
    assert f["cal_hop_end_us"] == pytest.approx(11.4)


@pytest.mark.parametrize("up, down", [
    ([], []),                    # never in CAL_HOP
    ([9.1e-6], []),              # never back in LOCKED
    ([9.1e-6], [14.2e-6]),       # back only after the step
    ([14.5e-6], [16e-6]),        # entered after the step
], ids=["never", "stuck", "late-exit", "late-entry"])
def test_calibration_hop_not_seen(up, down):
    assert loop.calibration_hop(np.array(up), np.array(down), 14e-6)["cal_hop_seen"] == 0


def test_mismatch_figures():
    x = [6.0] * loop.blocks.DETECTOR_SAMPLES
    x[4], x[9] = -4.0, 16.0
    f = loop.mismatch_figures(-14.6, 6.0, x)
    assert f["static_phase_error_ps"] == pytest.approx(-24.6)
    assert f["det_worst_sample"] == 5
    assert (f["det_offset_min_ps"], f["det_offset_max_ps"], f["det_offset_nominal_ps"]) == (-4.0, 16.0, 6.0)


def test_decisions_from_pd_at_the_falling_edge():
    # pd high (early) for the first two edges, low (late) after; it changes just after a rising edge
    t_ref = np.array([0.0, 1, 2, 3]) * loop.T_REF
    t_fall = t_ref + loop.T_REF / 2
    t = np.linspace(0, 4 * loop.T_REF, 4001)
    pd = np.where(t < 2.1 * loop.T_REF, 1.8, 0.0)
    assert list(loop.decisions(t_ref, t_fall, t, pd, 0.9)) == [-1, -1, 1, 1]
    assert list(loop.decisions(t_ref, t_fall, t, 1.8 - pd, 0.9)) == [1, 1, -1, -1]


def test_decisions_missing_falling_edge_fails():
    t_ref = np.array([0.0, 1, 2]) * loop.T_REF
    t = np.linspace(0, 3 * loop.T_REF, 301)
    with pytest.raises(loop.ms.MeasureError):
        loop.decisions(t_ref, t_ref[:2] + loop.T_REF / 2, t, np.zeros_like(t), 0.9)


# ---- the model bench's droop run, on a committed fit ---------------------------------

def droop_meas(down: float, up: float) -> dict:
    import tomllib
    from types import SimpleNamespace

    from plurell import model
    fit = tomllib.loads((ROOT / "tests" / "cases" / "dco_fits.toml").read_text())["ss_m40"]
    curve = model.LadderDco(fit["f_mhz"], fit["band_step"])
    return {"supply": {"droop_step_down_pct": down, "droop_step_up_pct": up},
            "curves": {t: curve for t in loop.TEMPS},
            "noise": SimpleNamespace(h0=0.0, h_flicker=0.0),
            "windows": {16: SimpleNamespace(earliest_ps=-600.0, latest_ps=600.0)},
            "detector": SimpleNamespace(offset_ps=6.0, noise_ps=0.3)}


def test_droop_figures_hold_the_droop_and_keep_steps_in_tracking(monkeypatch):
    monkeypatch.setattr(loop, "EVENT_SEEDS", 1)
    fig = loop.droop_figures(droop_meas(-0.61, 0.54))
    assert fig["droop_unlocked_cycles"] == 0 and fig["step_droop_gear_runs"] == 0, fig
    assert fig["droop_down_gear_cycles"] > 0 and fig["droop_up_gear_cycles"] > 0
    assert 500.0 < fig["droop_phase_ps"] < 2000.0


def test_droop_figures_without_the_supply_reads_fail():
    meas = droop_meas(-0.61, 0.54)
    del meas["supply"]["droop_step_up_pct"]
    with pytest.raises(KeyError):
        loop.droop_figures(meas)
