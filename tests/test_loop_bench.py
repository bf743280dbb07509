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
