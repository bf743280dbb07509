# =============================================================================
# loopfit.py                      loop parameters from a measured tuning curve
# =============================================================================
"""Lock points, local gain, band steps and worst picks for the model bench.

A tuning curve is any object with f_hz(band, code) in Hz, rising with the code within a band."""

from __future__ import annotations

import numpy as np

BANDS = 32
FINE_MAX = 1023
BAND_STEP = 512
F_REF = 62.5e6


def _band_codes(curve, band: int) -> np.ndarray:
    f = np.array([curve.f_hz(band, k) for k in range(FINE_MAX + 1)], dtype=float)
    if not np.all(np.isfinite(f)) or np.any(np.diff(f) <= 0):
        raise ValueError(f"band {band}: the tuning curve does not rise with the code")
    return f


def lock_point(curve, ratio: int, f_ref: float = F_REF) -> tuple[int, float]:
    """(band, code) where the DCO runs at ratio * f_ref, in the band that holds it nearest
    mid-code. Fails when no band holds the target."""
    target = ratio * f_ref
    best = None
    for b in range(BANDS):
        lo, hi = curve.f_hz(b, 0), curve.f_hz(b, FINE_MAX)
        if lo <= target <= hi:
            f = _band_codes(curve, b)
            code = float(np.interp(target, f, np.arange(FINE_MAX + 1)))
            if best is None or abs(code - 512) < abs(best[1] - 512):
                best = (b, code)
    if best is None:
        raise ValueError(f"{target / 1e6:.1f} MHz lies in no band")
    return best


def linearise(curve, band: int, code: float, span: int = 16) -> tuple[float, float]:
    """Local fine step (Hz a code) and the base P0 (LSB) of the straight line through the lock
    point: f = lsb_hz * (P0 + 512*band + code) there."""
    lo = int(max(0, round(code) - span))
    hi = int(min(FINE_MAX, round(code) + span))
    if hi <= lo:
        raise ValueError("no span for the local slope")
    lsb = (curve.f_hz(band, hi) - curve.f_hz(band, lo)) / (hi - lo)
    if not lsb > 0:
        raise ValueError(f"band {band}: the frequency does not rise with the code near {code:.0f}")
    f = float(np.interp(code, [lo, hi], [curve.f_hz(band, lo), curve.f_hz(band, hi)]))
    return lsb, f / lsb - BAND_STEP * band - code


def worst_outside(values, lo: float, hi: float) -> float:
    """The value deepest outside [lo, hi], or nearest an edge when all lie inside; relative to
    the window's half width, so both edges weigh alike."""
    x = np.asarray(values, dtype=float)
    if x.size == 0 or not np.all(np.isfinite(x)):
        raise ValueError("worst_outside needs finite values")
    if not hi > lo:
        raise ValueError("empty window")
    centre, half = (lo + hi) / 2, (hi - lo) / 2
    return float(x[np.argmax(np.abs(x - centre) / half)])


def band_steps_from_vn(vn: dict) -> np.ndarray:
    """Band steps in fine LSB from the DAC's summing node alone, at codes 0 and 512 of every band.
    The ring's frequency rises with vn, so the step is the code of band b at which vn reaches
    vn(b + 1, 0), taken on the line through codes 0 and 512 (the step lies near 512, where the
    line is exact). A band whose vn does not rise with the code fails."""
    steps = []
    for b in range(BANDS - 1):
        v0, v1 = vn[(b, 0)], vn[(b, BAND_STEP)]
        if not v1 > v0:
            raise ValueError(f"band {b}: vn does not rise with the code")
        steps.append(BAND_STEP * (vn[(b + 1, 0)] - v0) / (v1 - v0))
    return np.array(steps)


def hop_residual_lsb(steps, band_lock: int) -> float:
    """Largest |step(b) - step(band_lock)| over every band pair: the residual of a hop that uses
    the step learnt at the lock band."""
    s = np.asarray(steps, dtype=float)
    return float(np.max(np.abs(s - s[min(band_lock, BANDS - 2)])))
