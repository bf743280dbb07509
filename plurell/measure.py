"""Measurements on sampled waveforms and edge times (transistor benches and the loop model).

Conventions
- Times in seconds unless a name says otherwise (_ps).
- An edge time is where the waveform crosses a threshold, linearly interpolated between samples.
- skew = t_b - t_a: positive when signal b is late.
- phase error = t_div - t_ref at each reference rising edge: negative when the divided clock is
  early (the detector then says pd = 1).
Every function raises MeasureError on NaN input or on too few edges; none returns a zero for a
measurement that could not be made.
"""

from __future__ import annotations

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from the data given."""


def _finite(name: str, x) -> np.ndarray:
    x = np.asarray(x, dtype=float)
    if x.size == 0:
        raise MeasureError(f"{name}: empty")
    if not np.all(np.isfinite(x)):
        raise MeasureError(f"{name}: NaN or infinite values")
    return x


def _waveform(t, v):
    t = _finite("t", t)
    v = _finite("v", v)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError(f"t and v must be 1-D of equal length ({t.shape} vs {v.shape})")
    if t.size < 2:
        raise MeasureError("fewer than two samples")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time decreases")
    return t, v


def crossings(t, v, level: float, edge: str = "rising", hysteresis: float = 0.0) -> np.ndarray:
    """Times where v crosses `level` going up (edge="rising") or down ("falling").

    A rising crossing lies between samples i and i+1 with v[i] < level <= v[i+1], and its time is
    linearly interpolated. With hysteresis h > 0 an edge counts only once v has gone from below
    level - h/2 to above level + h/2 (falling: the reverse); its time is still the crossing of
    `level` itself, the last one before the swing completed.
    """
    t, v = _waveform(t, v)
    if edge not in ("rising", "falling"):
        raise MeasureError(f"edge must be 'rising' or 'falling', not {edge!r}")
    if not np.isfinite(level):
        raise MeasureError("level is not finite")
    sign = 1.0 if edge == "rising" else -1.0
    u = sign * (v - level)                    # a rising crossing of u through 0 in both cases
    idx = np.nonzero((u[:-1] < 0) & (u[1:] >= 0))[0]
    if hysteresis > 0 and idx.size:
        half = hysteresis / 2.0
        state = np.where(u >= half, 1, np.where(u <= -half, -1, 0))
        known = np.nonzero(state)[0]
        if known.size == 0:
            return np.empty(0)
        s = state[known]
        # completed swings: a sample at or above +h/2 whose previous decided sample was at -h/2
        done = known[1:][(s[1:] == 1) & (s[:-1] == -1)]
        # the edge is the last crossing of level before the swing completed
        pos = np.searchsorted(idx, done, side="left") - 1
        idx = idx[pos[pos >= 0]]
    frac = -u[idx] / (u[idx + 1] - u[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def _need(edges: np.ndarray, count: int, what: str) -> None:
    if edges.size < count:
        raise MeasureError(f"{what}: {edges.size} edges, need at least {count}")


def period(t, v, level: float, edge: str = "rising", min_periods: int = 4,
           hysteresis: float = 0.0) -> float:
    """Mean period over whole periods: (last edge - first edge) / number of periods."""
    if min_periods < 1:
        raise MeasureError("min_periods must be at least 1")
    e = crossings(t, v, level, edge, hysteresis)
    _need(e, min_periods + 1, "period")
    return float((e[-1] - e[0]) / (e.size - 1))


def frequency(t, v, level: float, edge: str = "rising", min_periods: int = 4,
              hysteresis: float = 0.0) -> float:
    """1 / mean period over whole periods."""
    return 1.0 / period(t, v, level, edge, min_periods, hysteresis)


def duty_cycle(t, v, level: float, min_periods: int = 4, hysteresis: float = 0.0) -> float:
    """Mean fraction of each whole period (rising edge to next rising edge) spent above level.

    Returns a fraction (0.5 = 50 %)."""
    rise = crossings(t, v, level, "rising", hysteresis)
    fall = crossings(t, v, level, "falling", hysteresis)
    _need(rise, min_periods + 1, "duty cycle (rising)")
    high = []
    for r0, r1 in zip(rise[:-1], rise[1:]):
        f = fall[(fall > r0) & (fall < r1)]
        if f.size != 1:
            raise MeasureError(f"duty cycle: {f.size} falling edges between rising edges at "
                               f"{r0:.6g} s and {r1:.6g} s")
        high.append((f[0] - r0) / (r1 - r0))
    if len(high) < min_periods:
        raise MeasureError(f"duty cycle: {len(high)} whole periods, need {min_periods}")
    return float(np.mean(high))


def high_share(t, v, level: float, t0: float, t1: float) -> float:
    """Share of the time from t0 to t1 that v spends above level, between samples as linear
    segments: the duty of a running clock over whole periods, and 1 or 0 for a clock stuck high or
    low. Returns a fraction; the span must lie within the record."""
    t, v = _waveform(t, v)
    if not (np.isfinite(t0) and np.isfinite(t1) and t0 < t1):
        raise MeasureError(f"high share: empty span {t0!r} to {t1!r}")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError("high share: the span leaves the record")
    inner = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inner], [t1]))
    us = np.interp(ts, t, v) - level
    ua, ub, span = us[:-1], us[1:], np.diff(ts)
    both = (ua > 0) & (ub > 0)
    one = (ua > 0) != (ub > 0)
    part = np.maximum(ua, ub)[one] / np.abs(ub - ua)[one]
    return float((span[both].sum() + (span[one] * part).sum()) / (t1 - t0))


def pair_edges(ta, tb, max_distance: float | None = None):
    """Pair each edge of b with the nearest edge of a.

    Returns (a_times, b_times) of equal length. Edges of b farther than max_distance from every
    edge of a (default: half the median spacing of a) are dropped."""
    ta = _finite("edges a", ta)
    tb = _finite("edges b", tb)
    if np.any(np.diff(ta) <= 0) or np.any(np.diff(tb) <= 0):
        raise MeasureError("edge times must increase")
    if max_distance is None:
        if ta.size < 2:
            raise MeasureError("pairing needs two edges of a, or max_distance")
        max_distance = 0.5 * float(np.median(np.diff(ta)))
    j = np.clip(np.searchsorted(ta, tb), 1, ta.size - 1) if ta.size > 1 else np.zeros(tb.size, int)
    if ta.size > 1:
        left = ta[j - 1]
        right = ta[j]
        j = np.where(np.abs(tb - left) <= np.abs(right - tb), j - 1, j)
    near = ta[j]
    keep = np.abs(tb - near) <= max_distance
    return near[keep], tb[keep]


def edge_skews(ta, tb, max_distance: float | None = None, min_edges: int = 4) -> np.ndarray:
    """Per-edge skew t_b - t_a of paired edges (positive when b is late)."""
    a, b = pair_edges(ta, tb, max_distance)
    _need(b, min_edges, "skew")
    return b - a


def skew(t, va, vb, level: float, min_edges: int = 4, tb=None, level_b: float | None = None):
    """Mean and per-edge skew between the rising edges of two signals (t_b - t_a).

    va and vb share the time base t unless tb is given for vb. Returns (mean, per_edge)."""
    ea = crossings(t, va, level, "rising")
    eb = crossings(t if tb is None else tb, vb, level if level_b is None else level_b, "rising")
    _need(ea, 2, "skew (signal a)")
    s = edge_skews(ea, eb, None, min_edges)
    return float(np.mean(s)), s


def phase_error(t_ref, t_div, min_edges: int = 4):
    """Phase error series t_div - t_ref of a divided clock against its reference.

    t_ref, t_div are rising-edge times. Each reference edge inside the span of the divided
    clock's edges is paired with the nearest divided edge, so the error is wrapped to within half
    a reference period. Returns (reference edge times, errors), both in seconds."""
    t_ref = _finite("reference edges", t_ref)
    t_div = _finite("divided edges", t_div)
    _need(t_ref, 2, "phase error (reference)")
    _need(t_div, 1, "phase error (divided clock)")
    half = 0.5 * float(np.median(np.diff(t_ref)))
    inside = (t_ref >= t_div[0] - half) & (t_ref <= t_div[-1] + half)
    r = t_ref[inside]
    d, r2 = pair_edges(t_div, r, max_distance=np.inf) if t_div.size > 1 else \
        (np.full(r.size, t_div[0]), r)
    err = d - r2
    _need(err, min_edges, "phase error")
    return r2, err


def recovery_time(t, err, t_step: float, bound: float, baseline: float = 0.0,
                  min_hold: int = 8) -> float:
    """Time after t_step at which |err - baseline| falls below bound and stays below it.

    t, err: a sampled series (for example reference edge times and phase errors). The settling
    instant is linearly interpolated between the last sample out of bound and the first sample of
    the final in-bound run. 0.0 when the series never leaves the bound after the step. Raises
    when the series ends out of bound, or in bound for fewer than min_hold samples."""
    t = _finite("t", t)
    err = _finite("err", err)
    if t.shape != err.shape:
        raise MeasureError("t and err differ in length")
    if not (np.isfinite(bound) and bound > 0):
        raise MeasureError("bound must be positive")
    after = t >= t_step
    ta = t[after]
    dev = np.abs(err[after] - baseline)
    _need(ta, min_hold + 1, "recovery")
    out = np.nonzero(dev >= bound)[0]
    if out.size == 0:
        return 0.0
    last = out[-1]
    if ta.size - 1 - last < min_hold:
        raise MeasureError(f"recovery: not settled within the record ({ta.size - 1 - last} "
                           f"samples in bound at the end, need {min_hold})")
    d0, d1 = dev[last], dev[last + 1]
    x = ta[last] + (d0 - bound) / (d0 - d1) * (ta[last + 1] - ta[last])
    return float(x - t_step)


def static_phase_error(t, err, t_start: float, t_stop: float, min_edges: int = 16) -> float:
    """Mean phase error (mean skew t_div - t_ref) over the window [t_start, t_stop]."""
    t = _finite("t", t)
    err = _finite("err", err)
    if t.shape != err.shape:
        raise MeasureError("t and err differ in length")
    w = (t >= t_start) & (t <= t_stop)
    _need(err[w], min_edges, "static phase error")
    return float(np.mean(err[w]))


def worst_abs(values) -> float:
    """The value of largest magnitude, with its sign."""
    x = _finite("values", values)
    return float(x[np.argmax(np.abs(x))])


def longest_run(bits) -> int:
    """Length of the longest run of equal consecutive values (for example pd decisions)."""
    b = np.asarray(bits)
    if b.size == 0:
        raise MeasureError("longest run: empty")
    change = np.nonzero(b[1:] != b[:-1])[0]
    bounds = np.concatenate(([-1], change, [b.size - 1]))
    return int(np.max(np.diff(bounds)))


__all__ = ["MeasureError", "crossings", "period", "frequency", "duty_cycle", "high_share", "pair_edges",
           "edge_skews", "skew", "phase_error", "recovery_time", "static_phase_error",
           "worst_abs", "longest_run"]
