# ==============================================================================
# phasenoise.py                 impulse sensitivity, device noise and band jitter
# ==============================================================================
"""Phase noise of the ring from its impulse sensitivity and device noise (estimates).

Units: seconds, coulombs, amperes, hertz. A timing shift is positive when later edges come
later. h (s/C) is the shift of every later edge per unit charge injected into a node.
y is the fractional frequency deviation, x the excess time (y = dx/dt), both one-sided PSDs.
"""

from __future__ import annotations

import math

import numpy as np

from .measure import MeasureError, crossings


# ---- kick fit ----------------------------------------------------------------

def differential_crossings(t, vp, vn, edge: str) -> np.ndarray:
    """Zero crossings of vp - vn."""
    return crossings(t, np.asarray(vp, float) - np.asarray(vn, float), 0.0, edge)


def kick_steps(series, kick_times, guard: float, drift_order: int = 2):
    """Timing step at each kick, from crossing series that share one period.

    series       list of 1-D arrays, each one crossing a period (one signal, one edge)
    kick_times   kick centres (s), increasing
    guard        crossings closer than this after a kick are left out (s)

    Every crossing is modelled as offset of its series + n*T + a smooth drift (Legendre
    polynomial in time) + the sum of the steps of the kicks before it. Returns
    (steps, period, residual rms), steps in seconds.
    """
    kicks = np.asarray(kick_times, float)
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise MeasureError("kick times must be given and increase")
    if guard < 0:
        raise MeasureError("guard must not be negative")
    times, index, which = [], [], []
    for j, s in enumerate(series):
        s = np.asarray(s, float)
        if s.size < 4 or not np.all(np.isfinite(s)):
            raise MeasureError(f"crossing series {j}: too few or non-finite crossings")
        d = np.diff(s)
        med = float(np.median(d))
        if np.any(d < 0.5 * med) or np.any(d > 1.5 * med):
            raise MeasureError(f"crossing series {j}: a crossing is missing or doubled")
        n = np.arange(s.size)
        near = np.zeros(s.size, bool)
        for tk in kicks:
            near |= (s > tk) & (s < tk + guard)
        times.append(s[~near])
        index.append(n[~near])
        which.append(np.full(int(np.sum(~near)), j))
    t = np.concatenate(times)
    n = np.concatenate(index).astype(float)
    w = np.concatenate(which)
    span = (t.min(), t.max())
    u = (2 * t - span[0] - span[1]) / (span[1] - span[0])
    cols = [(w == j).astype(float) for j in range(len(series))]
    cols.append(n)
    cols += [np.polynomial.legendre.Legendre.basis(p)(u) for p in range(2, drift_order + 1)]
    after = [(t > tk).astype(float) for tk in kicks]
    if any(a.sum() == 0 or a.sum() == t.size for a in after):
        raise MeasureError("every kick needs crossings before and after it")
    cols += after
    A = np.column_stack(cols)
    coef, *_ = np.linalg.lstsq(A, t, rcond=None)
    resid = t - A @ coef
    period = float(coef[len(series)])
    steps = coef[-kicks.size:]
    return steps, period, float(np.sqrt(np.mean(resid ** 2)))


def kick_phases(reference_crossings, kick_times) -> np.ndarray:
    """Phase (0..1) of each kick after the last reference crossing before it."""
    ref = np.asarray(reference_crossings, float)
    out = []
    for tk in np.asarray(kick_times, float):
        i = np.searchsorted(ref, tk) - 1
        if i < 0 or i + 1 >= ref.size:
            raise MeasureError(f"kick at {tk:.4e} s lies outside the reference crossings")
        out.append((tk - ref[i]) / (ref[i + 1] - ref[i]))
    return np.asarray(out)


def periodic_interp(phases, values, grid) -> np.ndarray:
    """Linear interpolation of samples of a function of period 1."""
    p = np.mod(np.asarray(phases, float), 1.0)
    v = np.asarray(values, float)
    if p.size < 3 or p.size != v.size:
        raise MeasureError("periodic interpolation needs three or more samples")
    order = np.argsort(p)
    p, v = p[order], v[order]
    pp = np.concatenate([p - 1.0, p, p + 1.0])
    vv = np.concatenate([v, v, v])
    return np.interp(np.mod(np.asarray(grid, float), 1.0), pp, vv)


def shifted(values_on_grid, shift: float) -> np.ndarray:
    """f(phase - shift) on the same uniform grid of one period."""
    g = np.asarray(values_on_grid, float)
    grid = np.arange(g.size) / g.size
    return periodic_interp(grid, g, grid - shift)


# ---- device noise to frequency noise -----------------------------------------

def white_fm(h_eff, white_psd) -> float:
    """S_y (1/Hz) of a cyclostationary white current source: mean of (h * sqrt(S))^2."""
    h = np.asarray(h_eff, float)
    s = np.asarray(white_psd, float)
    if h.shape != s.shape or np.any(s < 0):
        raise MeasureError("white_fm: h and S must match, S must not be negative")
    return float(np.mean(h ** 2 * s))


def flicker_fm(h_eff, flicker_psd) -> np.ndarray:
    """S_y (1/Hz) at each offset of a cyclostationary flicker source.

    flicker_psd has one row an offset frequency and one column a phase of the grid. Only the
    mean of h * sqrt(S) upconverts to low offsets."""
    h = np.asarray(h_eff, float)
    s = np.atleast_2d(np.asarray(flicker_psd, float))
    if s.shape[1] != h.size or np.any(s < 0):
        raise MeasureError("flicker_fm: one column a phase, S must not be negative")
    return np.mean(h[None, :] * np.sqrt(s), axis=1) ** 2


def port_gain(h_eff, gm) -> float:
    """y per volt on a device's gate: mean of (h_source - h_drain) * gm."""
    return float(np.mean(np.asarray(h_eff, float) * np.asarray(gm, float)))


def excess_time_psd(freqs, s_y) -> np.ndarray:
    """S_x = S_y / (2 pi f)^2 (s^2/Hz)."""
    f = np.asarray(freqs, float)
    if np.any(f <= 0):
        raise MeasureError("offset frequencies must be positive")
    return np.asarray(s_y, float) / (2 * math.pi * f) ** 2


def dbc_per_hz(freqs, s_y, f0: float) -> np.ndarray:
    """L(f) = 10 log10(S_phi / 2), S_phi = (2 pi f0)^2 S_x."""
    s_phi = (2 * math.pi * f0) ** 2 * excess_time_psd(freqs, s_y)
    return 10 * np.log10(s_phi / 2)


def period_jitter(s_y_white: float, period: float) -> float:
    """rms period jitter (s) of white frequency noise: sqrt(S_y T / 2)."""
    if s_y_white < 0 or period <= 0:
        raise MeasureError("period_jitter: S_y must not be negative, T must be positive")
    return math.sqrt(s_y_white * period / 2)


def accumulated_jitter(freqs, s_y, tau: float) -> float:
    """rms of x(t + tau) - x(t) (s) over the given offsets: the integral of
    S_y(f) 4 sin^2(pi f tau) / (2 pi f)^2, log-log interpolated."""
    f = np.asarray(freqs, float)
    if tau <= 0 or f.size < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("accumulated_jitter: tau and the frequencies must be positive")
    grid = np.geomspace(f[0], f[-1], 4000)
    level = loglog_interp(grid, f, s_y) * 4 * np.sin(math.pi * grid * tau) ** 2 \
        / (2 * math.pi * grid) ** 2
    return float(math.sqrt(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid))))


# ---- spectra and band jitter -------------------------------------------------

def loglog_interp(f_new, f, s) -> np.ndarray:
    """Interpolate a positive spectrum linearly in log f and log S; flat beyond its ends."""
    f = np.asarray(f, float)
    s = np.asarray(s, float)
    if f.size < 2 or np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise MeasureError("spectrum frequencies must be positive and increase")
    floor = np.maximum(s, 1e-300)
    return np.exp(np.interp(np.log(np.asarray(f_new, float)), np.log(f), np.log(floor)))


def band_rms_from_psd(f, s, f_lo: float, f_hi: float, points: int = 2000) -> float:
    """sqrt of the integral of a one-sided PSD from f_lo to f_hi (log-log interpolated)."""
    f = np.asarray(f, float)
    if not (f_lo > 0 and f_hi > f_lo) or f_lo < f[0] or f_hi > f[-1]:
        raise MeasureError("the band must lie inside the spectrum's frequencies")
    grid = np.geomspace(f_lo, f_hi, points)
    level = loglog_interp(grid, f, s)
    return float(math.sqrt(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid))))


def band_rms(x, fs: float, f_lo: float, f_hi: float, segment: int = 4096) -> float:
    """rms of a sampled series within [f_lo, f_hi] (Welch, Hann window, linear detrend)."""
    from scipy.signal import welch
    x = np.asarray(x, float)
    if x.size < 2 * segment or not np.all(np.isfinite(x)):
        raise MeasureError(f"band_rms: need {2 * segment} finite samples, got {x.size}")
    if not (0 < f_lo < f_hi <= fs / 2):
        raise MeasureError("band_rms: the band must lie within (0, fs/2]")
    if fs / segment > f_lo:
        raise MeasureError("band_rms: the segment is too short to resolve f_lo")
    f, p = welch(x, fs=fs, window="hann", nperseg=segment, detrend="linear", scaling="density")
    inside = (f >= f_lo) & (f <= f_hi)
    return float(math.sqrt(np.sum(p[inside]) * (f[1] - f[0])))


def synthesize(psd, n: int, fs: float, rng) -> np.ndarray:
    """A real series of n samples whose one-sided PSD is psd(f) (a callable) up to fs/2."""
    if n < 4:
        raise MeasureError("synthesize: too few samples")
    f = np.fft.rfftfreq(n, 1.0 / fs)
    level = np.zeros(f.size)
    level[1:] = np.asarray(psd(f[1:]), float)
    if np.any(level < 0) or not np.all(np.isfinite(level)):
        raise MeasureError("synthesize: the PSD must be finite and not negative")
    amp = np.sqrt(level * fs * n / 4)
    spec = amp * (rng.standard_normal(f.size) + 1j * rng.standard_normal(f.size))
    spec[0] = 0.0
    if n % 2 == 0:
        spec[-1] = amp[-1] * math.sqrt(2) * rng.standard_normal()
    return np.fft.irfft(spec, n)


def loop_shares(rms: dict, sources) -> dict:
    """Share (%) of each source in the loop model's band jitter.

    rms holds the band rms of the run with no noise ("none"), of each source alone (by name)
    and of the sigma-delta residue's open-loop phase ("sigma_delta_open"). A source's part is
    its variance over the noiseless run's; the noiseless run's own variance is split into the
    sigma-delta (its open-loop residue, an upper bound) and the bang-bang dither. Also returns
    "_rss", the root sum of the parts, in the unit of rms."""
    need = ["none", "sigma_delta_open"] + list(sources)
    missing = [k for k in need if k not in rms]
    if missing:
        raise MeasureError(f"loop_shares: no figure for {missing[0]}")
    if any(not (math.isfinite(rms[k]) and rms[k] >= 0) for k in need):
        raise MeasureError("loop_shares: every rms must be finite and not negative")
    base = rms["none"] ** 2
    part = {g: max(rms[g] ** 2 - base, 0.0) for g in sources}
    part["sigma_delta"] = min(rms["sigma_delta_open"] ** 2, base)
    part["bang_bang"] = base - part["sigma_delta"]
    total = sum(part.values())
    if total <= 0:
        raise MeasureError("loop_shares: no jitter at all")
    return {g: 100 * v / total for g, v in part.items()} | {"_rss": math.sqrt(total)}


def worst_seed(seeds: list[dict]) -> dict:
    """The seed whose run with every source ("all" in its rms) has the largest band rms."""
    if not seeds:
        raise MeasureError("worst_seed: no seed")
    if any(not math.isfinite(s["rms"]["all"]) for s in seeds):
        raise MeasureError("worst_seed: every rms must be finite")
    return max(seeds, key=lambda s: s["rms"]["all"])


def clean_shares(seeds: list[dict], quiet: dict, sources) -> dict | None:
    """loop_shares from the variances averaged over the seeds whose runs all kept lock
    ("clean"), with the noiseless run's "none" and "sigma_delta_open" from quiet; also
    "_seeds", how many seeds it used. None when no seed kept lock, or the noiseless run lost
    it."""
    if quiet.get("loss_events", 0):
        return None
    clean = [s for s in seeds if s["clean"]]
    if not clean:
        return None
    rms = {k: quiet[k] for k in ("none", "sigma_delta_open")}
    for g in sources:
        rms[g] = math.sqrt(float(np.mean([s["rms"][g] ** 2 for s in clean])))
    return loop_shares(rms, sources) | {"_seeds": len(clean)}


__all__ = ["differential_crossings", "kick_steps", "kick_phases", "periodic_interp", "shifted",
           "white_fm", "flicker_fm", "port_gain", "excess_time_psd", "dbc_per_hz", "period_jitter",
           "loglog_interp", "band_rms_from_psd", "band_rms", "synthesize", "loop_shares",
           "accumulated_jitter", "worst_seed", "clean_shares"]
