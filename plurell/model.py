# =============================================================================================
# model.py                       sampled loop model, plant and logic twin
# =============================================================================================
"""Sampled model of the Plurell bang-bang loop, one reference cycle a step.

The loop, in the order the signals go round it (k counts reference rising edges t_k):

  reference    t_k = k*T + phi_k                    T = 1/f_ref, phi_k the reference phase (ps)
  DCO          f(b, y) = lsb_hz * (P0 + 512*b + y) * (1 + drift_k + jitter_k / T)
               linear in the lock position; p_lock = N*f_ref/lsb_hz is where f = N*f_ref
  divider      theta(t) = integral of f/N dt; a divided rising edge where theta crosses an integer;
               the divided clock is high while frac(theta) < 1/2
  detector     pd_k = 1 (divided clock early) when the divided clock is high at
               t_k + offset + n_k, n_k ~ N(0, noise): pd_k = 1 when e_k < offset + n_k, with
               e_k = t_div_k - t_ref_k; offset is the skew at which pd is 1 half the time
  latency      pd_k is captured at t_k + T/2, used by the filter at t_{k+1}, and the code it
               makes is launched at t_{k+1} + T/2: the DCO sees it from t_k + latency*T (1.5)
  filter       bit-exact, Q10.6 (see filter_step); gains scaled by the lock position p
  sigma-delta  first order, error feedback, one step a reference cycle: y = (code + r) >> 6
  slip         the count difference (divided edges up to t_k + T/2) - (k + 1) changes
  lock, loss   lock (acquisition gear): 64 slip-free cycles, pd density 25-75 % in each 16-cycle
               quarter, span of the integral below 2*kp; loss (tracking gear): a slip or 512
               equal decisions in a row (rtl/plurell_lockdet.sv)

Units: times in seconds inside, phase errors in ps at the interface.
"""

from __future__ import annotations

import math
from bisect import bisect_right
from collections import deque
from dataclasses import dataclass, field

import numpy as np

from . import measure

# ---- constants of the logic (shared with rtl/plurell_ctrl.sv) ----
FRAC_BITS = 6                      # integral and code in Q10.6
I_MAX = 1023 * 64 + 63             # saturation of the integral and the code (16 bits)
FINE_MAX = 1023                    # fine DAC code
BAND_STEP = 512                    # band step PB in fine LSB
EQUAL_LOSS = 512                   # equal pd decisions in a row that mean loss of lock
LONG_RUN = 256                     # equal decisions in LOCKED that double ki (slew-limited tracking)
# A phase outside the window this long, or a droop gear running this long, is a loss. The droops
# of every fit stay outside at most 57 cycles and in the gear at most 176; a half-period jump
# that the gear pulls in stays outside at least 83 and in the gear at least 304.
WINDOW_LOSS_RUN = 70               # window decisions in a row in LOCKED
DROOP_LOSS_CYCLES = 240            # cycles in the droop gear without a return to tracking
LOCK_WINDOW = 64                   # lock window, four quarters of 16 cycles
P0_RESET = 14000                   # reset value of the P0 register

# Gain registers chosen with this model in the DCO's own noise (benches/gear_study.py, `make
# gear-study`); `python3 -m plurell.model` prints the noise-free table.
# kp_ps = (KP*p >> 16)/64 * T/p, about KP * 3.815 fs at any lock position p; ki_ps likewise.
#   acquisition: kp 2.9 ps: 4.18-4.61 MHz at sigma_w 2.8 ps and a 100 kHz flicker corner, every
#                committed fit and ratio (4.89-5.30 MHz noise-free); a larger KP_ACQ widens the
#                drift hop's excursion, whose boost scales with it
#   tracking:    kp 0.7 ps: 0.6-0.8 MHz in that noise; KP_TRK 320 (1.23-1.42 MHz) breaks the
#                model's agreement with the transistor loop at ss (F252); ki >= 3.05 x
#                the ramp's need (430 Hz a cycle at 1 GHz) at every p from 8000 to 32000 (the
#                worst at p = 11915, where (11*p) >> 16 steps from 1 to 2)
KP_ACQ = 760
KI_ACQ = 48
KP_TRK = 180
KI_TRK = 11
SLEW_CYCLES = 128                  # rtl/plurell_ctrl.sv: SLEW reset value


@dataclass
class Params:
    """Loop parameters: the DCO's (fitted from the DCO bench), the detector's, the logic's."""

    f_ref: float = 62.5e6          # reference frequency (Hz)
    N: int = 16                    # divide ratio
    lsb_hz: float = 62.5e3         # DCO frequency step of one fine LSB (Hz)
    P0: float = 11904.0            # DCO offset position (LSB): f = lsb_hz*(P0 + 512*b + y)
    P0_reg: int | None = None      # the logic's P0 register (None: round(P0))
    latency: float = 1.5           # reference cycles from decision to the code acting
    offset_ps: float = 0.0         # detector offset: skew t_div - t_ref where pd is 1 half the time
    noise_ps: float = 0.0          # detector input-referred noise, rms (ps)
    dco_jitter_ps: float = 0.0     # DCO white period jitter a reference cycle, rms (ps)
    # the gains are read from the module when a Params is made, as the twin reads them at reset
    KP_acq: int = field(default_factory=lambda: KP_ACQ)
    KI_acq: int = field(default_factory=lambda: KI_ACQ)
    KP_trk: int = field(default_factory=lambda: KP_TRK)
    KI_trk: int = field(default_factory=lambda: KI_TRK)
    slew_cycles: int = SLEW_CYCLES  # slew gear at the start of PHASE_ACQ ('auto' runs it first)
    KI_slew: int | None = None     # the slew gear's KI (None: 4 x the acquisition gear's, as the logic)
    seed: int = 1

    @property
    def T(self) -> float:
        return 1.0 / self.f_ref

    @property
    def p_lock(self) -> float:
        """Lock position: the p at which the DCO runs at N*f_ref."""
        return self.N * self.f_ref / self.lsb_hz

    @property
    def lsb_ps(self) -> float:
        """Phase moved in one reference cycle by one LSB of code: LSB_t = T/p."""
        return 1e12 * self.T / self.p_lock

    @property
    def p0_register(self) -> int:
        return int(round(self.P0)) if self.P0_reg is None else int(self.P0_reg)

    def gear_registers(self, gear: str) -> tuple[int, int]:
        if gear == "acq":
            return self.KP_acq, self.KI_acq
        if gear == "trk":
            return self.KP_trk, self.KI_trk
        if gear == "slew":   # 8 x KP and 4 x KI of the acquisition gear, saturated to 16 bits, as the logic
            return min(8 * self.KP_acq, 0xFFFF), \
                (min(4 * self.KI_acq, 0xFFFF) if self.KI_slew is None else self.KI_slew)
        raise ValueError(f"gear must be 'acq', 'trk' or 'slew', not {gear!r}")

    def lock_point(self, band: int | None = None) -> tuple[int, float]:
        """(band, fine code) at which the DCO runs at N*f_ref; band nearest to mid-range code."""
        if band is None:
            band = int(np.clip(round((self.p_lock - self.P0 - 512) / BAND_STEP), 0, 31))
        return band, self.p_lock - self.P0 - BAND_STEP * band

    def f_dco(self, band: int, y: float) -> float:
        return self.lsb_hz * (self.P0 + BAND_STEP * band + y)


def params_for(p_lock: float, N: int = 16, f_ref: float = 62.5e6, **kw) -> Params:
    """Parameters of a DCO whose lock position is p_lock, locking in a band near mid-code 512."""
    band = int(min(31, (0.5 * p_lock) // BAND_STEP))
    P0 = p_lock - BAND_STEP * band - 512
    return Params(f_ref=f_ref, N=N, lsb_hz=N * f_ref / p_lock, P0=P0, **kw)


def fit_dco(band, code, f_hz) -> tuple[float, float]:
    """Fit f = lsb_hz * (P0 + 512*band + code) to measured points; returns (P0, lsb_hz)."""
    pos = BAND_STEP * np.asarray(band, float) + np.asarray(code, float)
    f = np.asarray(f_hz, float)
    if pos.size < 2 or np.ptp(pos) == 0 or not np.all(np.isfinite(f)):
        raise ValueError("fit_dco needs two or more distinct, finite points")
    slope, icpt = np.polyfit(pos, f, 1)
    if slope <= 0:
        raise ValueError("fit_dco: frequency does not rise with the code")
    return icpt / slope, slope


# ---------------------------------------------------------------------------------------------
# The filter, bit-exact
# ---------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class FilterState:
    I: int = 512 * 64              # integral, Q10.6
    r: int = 0                     # sigma-delta residue, 6 bits
    code: int = 512 * 64           # proportional + integral, Q10.6
    y: int = 512                   # fine code to the DAC


def _sat(x: int) -> int:
    return 0 if x < 0 else (I_MAX if x > I_MAX else x)


def scaled_gains(KP: int, KI: int, P0_reg: int, band: int, I: int) -> tuple[int, int]:
    """kp, ki in Q.6 LSB: (K * p) >> 16, p = P0 + 512*band + (I >> 6); ki is at least 1 for KI > 0."""
    p = P0_reg + BAND_STEP * band + (I >> FRAC_BITS)
    ki = (KI * p) >> 16
    return (KP * p) >> 16, (1 if ki == 0 and KI != 0 else ki)


def filter_step(s: FilterState, pd: int, KP: int, KI: int, P0_reg: int, band: int) -> FilterState:
    """One reference cycle of the loop filter and sigma-delta.

    e = -1 if pd (divided clock early: lower the code) else +1
    kp, ki scaled by p taken from the integral before this update
    I    <- sat(I + e*ki)
    code  = sat(I + e*kp)          (with the updated I)
    s     = code + r;  y = min(s >> 6, 1023);  r = s & 63
    """
    e = -1 if pd else 1
    kp, ki = scaled_gains(KP, KI, P0_reg, band, s.I)
    I = _sat(s.I + e * ki)
    code = _sat(I + e * kp)
    acc = code + s.r
    return FilterState(I=I, r=acc & 63, code=code, y=min(acc >> FRAC_BITS, FINE_MAX))


def decode_fine(y: int) -> tuple[int, int]:
    """Fine code -> (fine_th as a 31-bit mask, thermometer from bit 0; fine_bin, 5 bits)."""
    if not 0 <= y <= FINE_MAX:
        raise ValueError(f"fine code {y} out of 0..1023")
    return (1 << (y >> 5)) - 1, y & 31


def decode_band(b: int) -> int:
    """Band -> band_th as a 31-bit mask, thermometer from bit 0."""
    if not 0 <= b <= 31:
        raise ValueError(f"band {b} out of 0..31")
    return (1 << b) - 1


# ---------------------------------------------------------------------------------------------
# Lock and loss detection (the logic's rule, as the model applies it to shift gear)
# ---------------------------------------------------------------------------------------------

@dataclass
class LockDetector:
    """The lock rule of rtl/plurell_lockdet.sv, cycle for cycle.

    A window of 64 cycles in four quarters of 16: no slip, pd = 1 in 4..12 of each quarter, and
    the span max(I) - min(I) of the integral (taken before each update) below 2*kp. A slip or a
    failed quarter restarts the window at once; so does the end of every window."""

    cyc: int = 0
    qcnt: int = 0
    imin: int = I_MAX
    imax: int = 0

    def restart(self) -> None:
        self.cyc, self.qcnt, self.imin, self.imax = 0, 0, I_MAX, 0

    def update(self, pd: int, I_before: int, kp: int, slip: bool) -> bool:
        qn = self.qcnt + pd
        q_end = self.cyc % 16 == 15
        q_ok = 4 <= qn <= 12
        imin, imax = min(I_before, self.imin), max(I_before, self.imax)
        lock = (not slip) and q_end and q_ok and self.cyc >= 48 and imax - imin < 2 * kp
        if slip or (q_end and not q_ok) or self.cyc == LOCK_WINDOW - 1:
            self.restart()
        else:
            self.cyc += 1
            self.qcnt = 0 if q_end else qn
            self.imin, self.imax = imin, imax
        return lock


# ---------------------------------------------------------------------------------------------
# The loop
# ---------------------------------------------------------------------------------------------

@dataclass
class SimResult:
    params: Params
    band: int
    t_ref: np.ndarray              # reference rising edges (s)
    t_div: np.ndarray              # divided rising edges (s), edge k pairs with t_ref[k]
    pd: np.ndarray                 # decisions
    I: np.ndarray                  # integral after each cycle (Q10.6)
    code: np.ndarray               # code after each cycle (Q10.6)
    y: np.ndarray                  # fine code to the DAC
    kp: np.ndarray                 # scaled gains used (Q.6 LSB)
    ki: np.ndarray
    gear: np.ndarray               # 0 acquisition, 1 tracking, each cycle
    slip: np.ndarray               # slip seen at the falling edge after t_k
    locked_at: int | None          # cycle at which the lock rule shifted to tracking
    lost_at: list = field(default_factory=list)

    @property
    def phase_error_ps(self) -> np.ndarray:
        """e_k = t_div_k - t_ref_k (ps), negative when the divided clock is early."""
        n = min(self.t_div.size, self.t_ref.size)
        return 1e12 * (self.t_div[:n] - self.t_ref[:n])

    @property
    def output_phase_ps(self) -> np.ndarray:
        """Divided edge k against the ideal k*T (ps): the output phase."""
        k = np.arange(self.t_div.size)
        return 1e12 * (self.t_div - k * self.params.T)

    def max_equal_run(self, start: int = 0) -> int:
        return measure.longest_run(self.pd[start:])


def _series(x, n: int, name: str) -> np.ndarray:
    if x is None:
        return np.zeros(n)
    if callable(x):
        return np.broadcast_to(np.asarray(x(np.arange(n)), dtype=float), (n,)).copy()
    a = np.asarray(x, dtype=float)
    if a.size < n:
        raise ValueError(f"{name}: {a.size} values for {n} cycles")
    return a[:n]


def simulate(params: Params, n_cycles: int, *, gear="trk", band: int | None = None,
             I0: int | None = None, e0_ps: float | None = None, ref_phase_ps=None,
             dco_drift=None, seed: int | None = None, kp_trk=None) -> SimResult:
    """Run the loop for n_cycles reference cycles from a warm start.

    gear         'acq', 'trk', 'slew', 'auto' (the slew gear for slew_cycles, then acquisition
                 until the lock rule holds, then tracking; back to acquisition on loss), or one
                 gear name a cycle
    band, I0     warm-start band and integral (default: the lock point, integral exact)
    e0_ps        starting phase error t_div - t_ref (default: the detector offset)
    ref_phase_ps reference phase phi_k (ps, positive = reference late): array or function of k
    dco_drift    relative DCO frequency offset in cycle k (array or function of k): a ramp of
                 430 Hz a cycle at 1 GHz is 4.3e-7 * k; an array is read one cycle at a time,
                 so a caller may still write cycles after k while cycle k runs
    kp_trk       None, or a function kp_trk(k, pd) called in every tracking-gear cycle that
                 returns the KP register for that cycle (a gear whose step is set by a study's
                 own law; the logic has none)
    """
    P = params
    T = P.T
    rng = np.random.default_rng(P.seed if seed is None else seed)
    det_noise = P.noise_ps * rng.standard_normal(n_cycles)
    dco_noise = P.dco_jitter_ps * rng.standard_normal(n_cycles)
    phi = _series(ref_phase_ps, n_cycles + 2, "ref_phase_ps")
    drift = _series(dco_drift, n_cycles + 1, "dco_drift")
    t_ref = np.arange(n_cycles + 2) * T + 1e-12 * phi

    b, c_lock = P.lock_point(band)
    if I0 is None:
        I0 = int(np.clip(round(c_lock * 64), 0, I_MAX))
    state = FilterState(I=I0, r=0, code=I0, y=min(I0 >> FRAC_BITS, FINE_MAX))
    P0_reg = P.p0_register
    if isinstance(gear, str):
        gears = None
        g = {"acq": 0, "trk": 1, "slew": 2, "auto": 2 if P.slew_cycles > 0 else 0}[gear]
    else:
        gears = [{"acq": 0, "trk": 1, "slew": 2}[x] for x in gear]
        if len(gears) < n_cycles:
            raise ValueError("gear sequence shorter than n_cycles")
        g = gears[0]
    auto = gear == "auto"
    regs = (P.gear_registers("acq"), P.gear_registers("trk"), P.gear_registers("slew"))

    def f_div(y):
        return P.f_dco(b, y) / P.N

    e0 = 1e-12 * (P.offset_ps if e0_ps is None else e0_ps)
    if not abs(e0) < T / 2:
        raise ValueError("starting phase error must be within half a reference period")
    fcur = f_div(state.y)
    theta = -e0 * fcur                       # divided edge 0 at t_0 + e0
    t_div = [t_ref[0] + e0] if theta >= 0 else []
    t = t_ref[0]
    pending: deque = deque()
    L = P.latency * T

    out = {k: np.zeros(n_cycles, dtype=np.int64) for k in ("pd", "I", "code", "y", "kp", "ki",
                                                           "gear", "slip")}
    det = LockDetector()
    slew_ones = 0
    locked_at, lost_at = None, []
    run, last_pd = 0, -1
    diff_prev = None

    for k in range(n_cycles):
        rel = 1.0 + drift[k] + 1e-12 * dco_noise[k] / T
        # detector: is the divided clock high at t_k + offset + noise?
        th = theta + 1e-12 * (P.offset_ps + det_noise[k]) * fcur * rel
        pd = 1 if th - math.floor(th) < 0.5 else 0
        # filter, in the gear of this cycle
        if gears is not None:
            g = gears[k]
        KP, KI = regs[g]
        if kp_trk is not None and g == 1:
            KP = kp_trk(k, pd)
        g_used = g
        I_before = state.I
        kp, ki = scaled_gains(KP, KI, P0_reg, b, I_before)
        state = filter_step(state, pd, KP, KI, P0_reg, b)
        pending.append((t_ref[k] + L, f_div(state.y)))
        # DCO and divider over [t_k, t_k+1]
        t_next = t_ref[k + 1]
        while True:
            if pending and pending[0][0] <= t_next:
                t_seg, f_after = pending.popleft()
            else:
                t_seg, f_after = t_next, None
            th_new = theta + (t_seg - t) * fcur * rel
            for n in range(math.floor(theta) + 1, math.floor(th_new) + 1):
                t_div.append(t + (n - theta) / (fcur * rel))
            theta, t = th_new, t_seg
            if f_after is None:
                break
            fcur = f_after
        # cycle counter sampled at the falling edge after t_k
        diff = bisect_right(t_div, t_ref[k] + T / 2) - (k + 1)
        slip = diff_prev is not None and diff != diff_prev
        diff_prev = diff
        # loss, watched in the tracking gear: a slip or 512 equal decisions in a row
        if g == 1:
            run = run + 1 if pd == last_pd else 1
            last_pd = pd
            lost = slip or run >= EQUAL_LOSS
            if lost and (not lost_at or lost_at[-1] != k - 1):
                lost_at.append(k)
        else:
            run, last_pd, lost = 0, -1, False
        if auto:
            if g == 2:
                slew_ones += pd
                if k % 16 == 15:
                    if k + 1 >= P.slew_cycles and (4 <= slew_ones <= 12 or k + 1 >= 255):
                        g = 0
                    slew_ones = 0
            elif g == 0 and det.update(pd, I_before, kp, slip):
                g = 1
                if locked_at is None:
                    locked_at = k
            elif g == 1 and lost:
                g = 0                      # the logic would go back to its fine search
                det.restart()
        for name, v in (("pd", pd), ("I", state.I), ("code", state.code), ("y", state.y),
                        ("kp", kp), ("ki", ki), ("gear", g_used),
                        ("slip", slip)):
            out[name][k] = v

    return SimResult(P, b, t_ref, np.asarray(t_div), out["pd"], out["I"], out["code"], out["y"],
                     out["kp"], out["ki"], out["gear"], out["slip"].astype(bool), locked_at,
                     lost_at)


# ---------------------------------------------------------------------------------------------
# Figures of the loop
# ---------------------------------------------------------------------------------------------

LOCKIN_RESIDUAL = 0.02            # noise left in the lock-in projection, in units of |H|
LOCKIN_COARSE = 0.1               # the same, for a point that is plainly above or below -3 dB
LOCKIN_CYCLES = (16384, 131072)   # longest projection for each of the two
LOCKIN_BESIDE = (2, 3, 4, 5)      # bins either side of f_mod that measure that residual


@dataclass
class TransferPoint:
    gain: float                    # |H| at f_mod
    residual: float                # rms of the residual's projections beside f_mod, over amp
    cycles: int                    # cycles projected
    losses: int                    # slips or tracking-gear losses in the run
    doubling: int = 0              # the projection is 2**doubling times the shortest


def _events(res: SimResult, start: int = 0) -> int:
    """Separate stretches of slips or tracking-gear losses from cycle `start` on."""
    ev = res.slip.copy()
    ev[[k for k in res.lost_at if k < ev.size]] = True
    ev = ev[start:]
    return int(np.count_nonzero(ev[1:] & ~ev[:-1]) + (1 if ev.size and ev[0] else 0))


def transfer_point(params: Params, gear: str, f_mod_hz: float, amp_ps: float = 10.0,
                   periods: int = 4, settle_cycles: int = 1500, h0: float = 0.0,
                   h_flicker: float = 0.0, seed=1, residual_max: float = LOCKIN_RESIDUAL,
                   max_cycles: int = LOCKIN_CYCLES[1], first_doubling: int = 0) -> TransferPoint:
    """|H| at f_mod: output phase amplitude / reference phase amplitude, with the DCO's white and
    flicker FM (h0, h_flicker; series from `seed`) in the plant.

    The reference phase is amp*sin(2 pi f_mod k T) from the start; after settling, the output
    phase (divided edge k against k*T) is projected on 1, k, sin and cos over whole modulation
    periods (at least `periods` and at least 1000 cycles). With noise the projection grows by
    powers of 2 (the power that the last residual asks for) until the residual, the rms of the
    projections at the bins LOCKIN_BESIDE either side of f_mod over amp, falls to residual_max,
    the loop slips, or it would exceed max_cycles; the last residual is returned with |H|."""
    T = params.T
    per = 1.0 / (f_mod_hz * T)                       # cycles in one modulation period
    n_per = max(periods, math.ceil(1000 / per))
    n_settle = max(settle_cycles, int(math.ceil(2 * per)))
    w = 2 * math.pi * f_mod_hz * T
    noisy = h0 > 0 or h_flicker > 0
    d = first_doubling if noisy else 0
    while True:
        n_meas = int(round(n_per * 2 ** d * per))
        n = n_settle + n_meas
        y = _noise_y(h0, h_flicker, n + 3, seed)
        res = simulate(params, n + 2, gear=gear, ref_phase_ps=lambda k: amp_ps * np.sin(w * k),
                       dco_drift=y)
        short = res.t_div.size < n                   # a divided edge went missing: a slip
        k = np.arange(n_settle, min(n, res.t_div.size))
        if k.size < 16:
            return TransferPoint(math.nan, math.inf, int(k.size), max(_events(res), 1), d)
        out = res.output_phase_ps[k]
        A = np.column_stack([np.ones(k.size), (k - k.mean()) / k.size, np.sin(w * k),
                             np.cos(w * k)])
        coef, *_ = np.linalg.lstsq(A, out, rcond=None)
        rest = out - A @ coef
        beside = [w + s * 2 * math.pi * m / n_meas for m in LOCKIN_BESIDE for s in (-1, 1)]
        amps = [2 * abs(np.sum(rest * np.exp(-1j * wb * k))) / k.size for wb in beside if wb > 0]
        residual = float(np.sqrt(np.mean(np.square(amps))) / amp_ps)
        losses = max(_events(res), int(short))
        if not noisy or residual <= residual_max or losses or 2 * n_meas > max_cycles:
            break
        d += max(1, math.ceil(2 * math.log2(residual / residual_max)))
        while d > 0 and n_per * 2 ** d * per > max_cycles:
            d -= 1
    return TransferPoint(float(math.hypot(coef[2], coef[3]) / amp_ps), residual, n_meas,
                         losses, d)


def jitter_transfer(params: Params, gear: str, f_mod_hz: float, amp_ps: float = 10.0,
                    periods: int = 4, settle_cycles: int = 1500) -> float:
    """|H| at f_mod with no DCO noise (see transfer_point)."""
    return transfer_point(params, gear, f_mod_hz, amp_ps, periods, settle_cycles).gain


@dataclass
class Bandwidth:
    mhz: float                     # -3 dB of |H|
    residual: float                # largest lock-in residual of the sweep (units of |H|)
    losses: int                    # slips or tracking-gear losses over the sweep's runs
    freqs: np.ndarray
    gains: np.ndarray


def transfer_bandwidth(params: Params, gear: str, amp_ps: float = 10.0, f_lo: float = 0.1e6,
                       f_hi: float = 20e6, per_decade: int = 16, h0: float = 0.0,
                       h_flicker: float = 0.0, seed=1) -> Bandwidth:
    """-3 dB frequency of the jitter transfer with amp_ps peak reference modulation, with the
    DCO's noise (h0, h_flicker; each point its own series drawn from (seed, point)).

    The modulation frequency is swept up from f_lo; the first point where |H| < 1/sqrt(2) and
    the point before it are interpolated (|H| in dB against log f). With noise every point is
    first projected to LOCKIN_COARSE; a point within twice its residual of -3 dB, and the two
    points interpolated, are projected on to LOCKIN_RESIDUAL. The residual returned is the
    larger of the two interpolated points'. A point whose run slips or loses lock ends the sweep
    with no bandwidth (nan): a slipping loop has none."""
    n = int(round(per_decade * math.log10(f_hi / f_lo))) + 1
    freqs = np.logspace(math.log10(f_lo), math.log10(f_hi), n)
    target = 1 / math.sqrt(2)
    seeds = list(seed) if isinstance(seed, (list, tuple)) else [seed]
    noisy = h0 > 0 or h_flicker > 0

    def point(i, coarse=None):
        start = 0 if coarse is None else coarse.doubling + 1
        if coarse is not None and (coarse.losses or coarse.residual <= LOCKIN_RESIDUAL
                                   or coarse.cycles * 2 > LOCKIN_CYCLES[1]):
            return coarse
        fine = coarse is not None
        return transfer_point(params, gear, freqs[i], amp_ps, h0=h0, h_flicker=h_flicker,
                              seed=seeds + [i], first_doubling=start,
                              residual_max=LOCKIN_RESIDUAL if fine else LOCKIN_COARSE,
                              max_cycles=LOCKIN_CYCLES[int(fine)])

    pts = []
    for i, f in enumerate(freqs):
        p = point(i)
        if noisy and abs(p.gain - target) < 2 * p.residual:
            p = point(i, p)
        pts.append(p)
        if p.losses:
            return Bandwidth(math.nan, p.residual, sum(q.losses for q in pts), freqs[: i + 1],
                             np.array([q.gain for q in pts]))
        if p.gain < target:
            if i == 0:
                raise ValueError(f"|H| already below -3 dB at {f_lo / 1e6} MHz")
            if noisy:
                pts[-1], pts[-2] = point(i, p), point(i - 1, pts[-2])
                if pts[-1].gain >= target:
                    continue
            mags = np.array([q.gain for q in pts])
            d0, d1 = 20 * math.log10(mags[-2]), 20 * math.log10(mags[-1])
            x0, x1 = math.log10(freqs[i - 1]), math.log10(f)
            x = x0 + (d0 - 20 * math.log10(target)) / (d0 - d1) * (x1 - x0)
            return Bandwidth(10 ** x / 1e6, max(pts[-1].residual, pts[-2].residual),
                             sum(q.losses for q in pts), freqs[: i + 1], mags)
    raise ValueError(f"|H| never fell below -3 dB up to {f_hi / 1e6} MHz")


def jitter_transfer_bw_mhz(params: Params, gear: str, amp_ps: float = 10.0,
                           f_lo: float = 0.1e6, f_hi: float = 20e6, per_decade: int = 16,
                           return_sweep: bool = False):
    """-3 dB frequency (MHz) of the jitter transfer with no DCO noise (see transfer_bandwidth)."""
    bw = transfer_bandwidth(params, gear, amp_ps, f_lo, f_hi, per_decade)
    return (bw.mhz, bw.freqs, bw.gains) if return_sweep else bw.mhz


@dataclass
class StepResponse:
    recovery_ns: float
    equal_run: int                 # longest run of equal decisions from the step on
    baseline_ps: float             # what |e - baseline| < bound was measured against
    lost: bool                     # the loss rule fired after the step
    result: SimResult
    k_step: int


def phase_step(params: Params, step_ps: float = 200.0, gear: str = "trk", bound_ps: float = 50.0,
               n_before: int = 2000, n_after: int = 4000, baseline=0.0) -> StepResponse:
    """Reference phase step of step_ps (positive: reference later) after n_before cycles in lock.

    Recovery is the time from the step until |e - baseline| < bound_ps and stays there. The
    baseline is 0 (the phase error itself, as the transistor loop measures it), a number (ps),
    or "pre": the mean phase error over the last 1000 cycles before the step."""
    k_step = n_before
    res = simulate(params, n_before + n_after, gear=gear,
                   ref_phase_ps=lambda k: np.where(k >= k_step, step_ps, 0.0))
    e = res.phase_error_ps
    base = float(np.mean(e[k_step - 1000:k_step])) if baseline == "pre" else float(baseline)
    t = res.t_ref[: e.size]
    rec = measure.recovery_time(t, e, t[k_step], bound_ps, baseline=base)
    lost = any(k >= k_step for k in res.lost_at)
    return StepResponse(rec * 1e9, res.max_equal_run(k_step), base, lost, res, k_step)


def recovery_ns(params: Params, step_ps: float = 200.0, bound_ps: float = 50.0,
                baseline=0.0) -> float:
    """Recovery (ns) from a step_ps reference phase step in the tracking gear: the time until
    |phase error - baseline| < bound_ps for good (see phase_step)."""
    return phase_step(params, step_ps, "trk", bound_ps, baseline=baseline).recovery_ns


def ramp(params: Params, rate_hz_per_cycle: float = 430.0, n_cycles: int = 20000,
         gear: str = "trk") -> SimResult:
    """DCO drifting by rate_hz_per_cycle a reference cycle (at N*f_ref) while the loop tracks."""
    rel = rate_hz_per_cycle / (params.N * params.f_ref)
    return simulate(params, n_cycles, gear=gear, dco_drift=lambda k: rel * k)


# ---------------------------------------------------------------------------------------------
# Gain choice: the bandwidth table over the lock positions and detector noise
# ---------------------------------------------------------------------------------------------

P_LOCKS = (8000, 11914, 12000, 16000, 24000, 32000)   # 11914, 12000: ki_trk steps 1 -> 2
NOISES_PS = (0.3, 1.0)


def gain_table(base: Params | None = None, p_locks=P_LOCKS, noises=NOISES_PS):
    """Rows (p_lock, noise_ps, gear, kp_ps, ki_ps, bw_mhz, peaking_db) for the gain registers
    of `base`."""
    base = base or Params()
    rows = []
    for p in p_locks:
        for sigma in noises:
            prm = params_for(p, KP_acq=base.KP_acq, KI_acq=base.KI_acq, KP_trk=base.KP_trk,
                             KI_trk=base.KI_trk, noise_ps=sigma, seed=base.seed)
            for gear in ("acq", "trk"):
                KP, KI = prm.gear_registers(gear)
                b, c = prm.lock_point()
                kp, ki = scaled_gains(KP, KI, prm.p0_register, b, int(c * 64))
                bw, _, mags = jitter_transfer_bw_mhz(prm, gear, return_sweep=True)
                rows.append((p, sigma, gear, kp / 64 * prm.lsb_ps, ki / 64 * prm.lsb_ps, bw,
                             20 * math.log10(max(mags))))
    return rows


def main(argv=None) -> int:
    """Print the bandwidth, step and ramp table of the chosen gains (model figures)."""
    import argparse
    ap = argparse.ArgumentParser(description="Plurell loop model: gains, bandwidths, step, ramp")
    ap.add_argument("--kp-acq", type=int, default=KP_ACQ)
    ap.add_argument("--ki-acq", type=int, default=KI_ACQ)
    ap.add_argument("--kp-trk", type=int, default=KP_TRK)
    ap.add_argument("--ki-trk", type=int, default=KI_TRK)
    a = ap.parse_args(argv)
    base = Params(KP_acq=a.kp_acq, KI_acq=a.ki_acq, KP_trk=a.kp_trk, KI_trk=a.ki_trk)
    print(f"# registers KP_acq {a.kp_acq} KI_acq {a.ki_acq} KP_trk {a.kp_trk} KI_trk {a.ki_trk}")
    print("# jitter transfer, 10 ps peak: p_lock noise_ps gear kp_ps ki_ps bw_MHz peaking_dB")
    for row in gain_table(base):
        print("%6d %5.2f %s %6.3f %7.4f %6.2f %5.2f" % row)
    print("# p_lock noise_ps step_ps recovery_ns equal_run lost")
    for p in P_LOCKS:
        for sigma in NOISES_PS:
            prm = params_for(p, KP_acq=a.kp_acq, KI_acq=a.ki_acq, KP_trk=a.kp_trk,
                             KI_trk=a.ki_trk, noise_ps=sigma)
            for step in (200.0, -200.0):
                s = phase_step(prm, step)
                print("%6d %5.2f %7.1f %8.1f %5d %d" % (p, sigma, step, s.recovery_ns,
                                                         s.equal_run, s.lost))
    print("# ramp 430 Hz a cycle at 1 GHz, tracking: p_lock noise_ps max|e|_ps equal_run lost "
          "ki/need")
    for p in P_LOCKS:
        for sigma in NOISES_PS:
            prm = params_for(p, KP_acq=a.kp_acq, KI_acq=a.ki_acq, KP_trk=a.kp_trk,
                             KI_trk=a.ki_trk, noise_ps=sigma)
            r = ramp(prm)
            e = r.phase_error_ps[2000:]
            b, c = prm.lock_point()
            ki = scaled_gains(a.kp_trk, a.ki_trk, prm.p0_register, b, int(c * 64))[1]
            print("%6d %5.2f %7.1f %5d %d %5.2f" % (p, sigma, np.max(np.abs(e)),
                                                    r.max_equal_run(), bool(r.lost_at),
                                                    ki / 64 / (430e-9 * p)))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())


# =============================================================================================
# Cold start: the DCO curves, the plant and the sequencer's twin
# =============================================================================================
#
# The twin below is the logic of rtl/plurell_ctrl.sv cycle for cycle. Its inputs are the RTL's
# at cycle level and nothing else:
#   rise(n_rise, write, ref_lost)
#                         clk_ref rising edge k: n_rise is the divided-edge count (mod 16) that
#                         the rising-edge synchroniser samples at t_k; write an APB access phase
#                         (address, data) completing at this edge, or None; ref_lost the
#                         reference watchdog's flag (div_clk domain) at t_k, 0 while the
#                         reference runs
#   fall(pd, n_fall, outside)
#                         the falling edge after it: pd the detector's decision at t_k, n_fall
#                         the divided-edge count (mod 16) at t_k + T/2, outside the window
#                         detector's decision at t_k (0 with no window detector)
# Outputs are read from the twin between the calls: div_rst_n, locked, en_bias, en_dco, m
# after rise(); band, fine (the DAC codes, acting from t_k + T/2) after fall().

COUNT_MOD = 16                     # Gray counter of div_clk, 4 bits
BIAS_WAIT_CYCLES = 320
SETTLE_CYCLES = 12                 # replica and DAC settle after a code change, divider held
WATCH_START = 3                    # first compared sample after the divider's release
SIGN_CYCLES = 96                   # sign probe gives up after this many compared samples
RATE_MIN = 32                      # rate probe times at least this many cycles
PROBE_LIMIT = 511                  # rate probe, calibration hop and hop give up here
BRACKET = 1535                     # band bl code 0 to band bl+1 code 1023, in LSB
P_REFINE = 24000                   # below this lock position the curve's bend needs a second
                                   # chord, from p/64 LSB under the first landing; the gain
                                   # stays the first chord's, which straddles the lock point
DIVIDE_CYCLES = 28                 # 11 shift-and-add steps, 16 quotient bits
HOP_LOW = 128 * 64                 # drift window of the integral, Q10.6: [F/8, 7F/8]
HOP_HIGH = 896 * 64
HOP_OFFSET_RESET = 512 * 64
# A reference outside every band reaches FAIL within this many cycles of the release of rst_n:
# BIAS_WAIT, then two passes of five sign probes and two rate probes at their time-outs.
FAIL_BOUND_CYCLES = 2 + BIAS_WAIT_CYCLES + 2 * (
    5 * (SETTLE_CYCLES + WATCH_START + SIGN_CYCLES) + 2 * (SETTLE_CYCLES + PROBE_LIMIT + 1)) + 4
HOP_SLEW_CYCLES = 16               # first cycles of a calibration hop: 4 x kp, 8 x ki of the
HOP_KP_SHIFT = 2                   # acquisition gear, so an unlearnt band step is taken out
HOP_KI_SHIFT = 3                   # quickly; the lock window starts after them
# A drift hop boosts with 10 x kp and 16 x ki of the acquisition gear for 24 cycles, scaled
# 8 cycles each by the lock position p, by p/2 and by p/4, so its phase step is the same at
# every p. The first cycle after a hop holds the filter, because its decision was taken in the
# old band.
HOP_DRIFT_CYCLES = 24
DRIFT_KP_MUL = 10
DRIFT_KI_MUL = 16
# A relock holds the divider this many cycles, then restarts it as the landing does, so the
# slew gear starts from the restart window's phase and not from where the loss left it.
RELOCK_HOLD_CYCLES = 2
# A window decision in LOCKED shifts to the droop gear, the drift hop's boost gains at p, then
# p/2, then p/4, each step left at the end of a 16-cycle block with pd balanced and no window
# decision; the state stays LOCKED and no hop starts meanwhile. The gear's time and the window
# run are limited (WINDOW_LOSS_RUN, DROOP_LOSS_CYCLES), so a reference jump is still a loss.
# A window decision in HOP ends the hop into LOCKED with the droop gear, in the new band and
# with HOP_OFFSET as it was. In CAL_HOP it does the same, except that the first leg hops back to
# the band it left, because its far code can lie 32 LSB from a rail while a droop moves the code
# by 21 to 181 LSB on the committed fits; the calibration is tried again once the gear is over.
DROOP_BLOCK = 16
WINDOW_PS = 500.0                  # window detector's delay the droop gear was chosen with
CAL_SKIP_LOW = 480 * 64            # calibration hop down from below, up from above: the far
CAL_SKIP_HIGH = 544 * 64           # code stays 32 LSB or more inside the fine range
FINE_RESET = 512 * 64
BAND_RESET = 16

# STATUS.state
S_RESET, S_BIAS_WAIT, S_BAND_SEARCH, S_FINE_SEARCH, S_CAL_HOP, S_PHASE_ACQ, S_LOCKED, S_HOP, \
    S_FAIL = range(9)
LOCKED_STATES = (S_CAL_HOP, S_LOCKED, S_HOP)       # `locked` and STATUS.locked high
RUNNING_STATES = (S_PHASE_ACQ, S_LOCKED, S_CAL_HOP, S_HOP)   # the loop runs
STATE_NAMES = ("RESET", "BIAS_WAIT", "BAND_SEARCH", "FINE_SEARCH", "CAL_HOP", "PHASE_ACQ",
               "LOCKED", "HOP", "FAIL")

# APB register indices
R_CTRL, R_STATUS, R_BAND, R_FINE, R_KP_ACQ, R_KI_ACQ, R_KP_TRK, R_KI_TRK, R_P0, R_HOP_OFFSET, \
    R_LOCK_TIME, R_SLEW, R_PMEAS, R_DROOP = range(14)


# ---- DCO curves ------------------------------------------------------------------------------

@dataclass(frozen=True)
class PowerLawDco:
    """f = A * (P0 + band_step*band + code)**gamma (Hz); gamma below 1 is a compressive curve.
    band_step is the band cell in fine LSB (512 by design; the DAC bench measures it)."""

    P0: float
    A: float
    gamma: float = 1.0
    band_step: float = BAND_STEP

    def f_hz(self, band: int, code: float) -> float:
        return self.A * (self.P0 + self.band_step * band + code) ** self.gamma

    def p_eff(self, band: int, code: float) -> float:
        """Lock position as the loop sees it: f / (df/dcode)."""
        return (self.P0 + self.band_step * band + code) / self.gamma

    @classmethod
    def through(cls, P0: float, gamma: float, f_hz: float, band: int = 16, code: float = 512,
                band_step: float = BAND_STEP):
        """The curve with this P0 and gamma that runs at f_hz at (band, code)."""
        return cls(P0, f_hz / (P0 + band_step * band + code) ** gamma, gamma, band_step)


# band 0 code 0, the middle of every band, band 31 code 1023
LADDER_NODES = ((0, 0),) + tuple((b, 512) for b in range(32)) + ((31, 1023),)


class LadderDco:
    """A measured ladder: ln f a cubic spline of band_step*band + code through the frequencies
    f_mhz at LADDER_NODES, in their order, times `scale`."""

    def __init__(self, f_mhz, band_step: float = BAND_STEP, scale: float = 1.0):
        from scipy.interpolate import CubicSpline

        f = np.asarray(f_mhz, float)
        if f.shape != (len(LADDER_NODES),) or not np.all(np.diff(f) > 0):
            raise ValueError(f"a ladder is {len(LADDER_NODES)} rising frequencies")
        x = [band_step * b + c for b, c in LADDER_NODES]
        self.band_step, self.scale = float(band_step), float(scale)
        self.spline = CubicSpline(x, np.log(1e6 * f))

    def f_hz(self, band: int, code: float) -> float:
        return self.scale * math.exp(float(self.spline(self.band_step * band + code)))


class BlendDco:
    """A DCO moving between two curves: f = (1 - x)*cold + x*hot, x set by the caller (0..1)."""

    def __init__(self, cold, hot, x: float = 0.0):
        self.cold, self.hot, self.x = cold, hot, x

    def f_hz(self, band: int, code: float) -> float:
        x = self.x
        return (1.0 - x) * self.cold.f_hz(band, code) + x * self.hot.f_hz(band, code)


# ---- the DCO's noise: fractional frequency, one value a reference cycle -----------------------

def h0_from_sigma_w(sigma_w_ps: float, f_ref: float = 62.5e6) -> float:
    """White FM level h0 (S_y = h0, one-sided, 1/Hz) whose DCO timing moves sigma_w_ps rms over
    one reference cycle: sigma_w = sqrt(h0 * T_ref / 2)."""
    if not (math.isfinite(sigma_w_ps) and sigma_w_ps >= 0 and f_ref > 0):
        raise ValueError(f"sigma_w {sigma_w_ps} ps: must be finite and not negative")
    return 2.0 * (1e-12 * sigma_w_ps) ** 2 * f_ref


def dco_noise_series(h0: float, h_flicker: float, n: int, seed, f_ref: float = 62.5e6) -> np.ndarray:
    """Fractional frequency y_k of the DCO, the mean over reference cycle k, for k < n.

    White FM S_y = h0 gives independent values of variance h0 * f_ref / 2; flicker FM
    S_y = h_flicker / f is synthesised at f_ref from f_ref / n up. seed is an int or a sequence
    of ints; the same seed gives the same series."""
    if not (math.isfinite(h0) and math.isfinite(h_flicker) and h0 >= 0 and h_flicker >= 0):
        raise ValueError(f"noise levels h0 {h0}, h_flicker {h_flicker}: finite, not negative")
    if n < 4:
        raise ValueError(f"a noise series needs at least 4 cycles, not {n}")
    from .phasenoise import synthesize

    rng = np.random.default_rng(seed)
    y = math.sqrt(h0 * f_ref / 2) * rng.standard_normal(n)
    if h_flicker > 0:
        y += synthesize(lambda f: h_flicker / f, n, f_ref, rng)
    return y


def _noise_y(h0: float, h_flicker: float, n: int, seed):
    return dco_noise_series(h0, h_flicker, n, seed) if (h0 > 0 or h_flicker > 0) else None


# ---- the plant: DCO, divider, detector -------------------------------------------------------

class Plant:
    """DCO, divider with its restart window, and the detector, one reference cycle at a time.

    dco            any object with f_hz(band, code)
    N              divide ratio (14, 16, 18)
    window_ns      (lo, hi): the first divided edge after a release of div_rst_n at t_r lands at
                   t_r + N/f_DCO + d0 (t_r + T + d0 at lock), d0 drawn uniformly from this window
                   for every release
    offset_ps      detector offset: pd is 1 half the time at a skew t_div - t_ref of offset_ps
    noise_ps       detector input-referred noise, rms
    duty           high fraction of the divided clock
    ref_phase_ps   reference phase phi_k (ps, positive = late): None, array or function of k
    seed           one RNG for the window and the noise
    dco_y          fractional frequency y_k of the DCO in cycle k (its noise, a droop): the DCO
                   runs at f * (1 + y_k) from t_k to t_{k+1}; None for none
    window_ps      the window detector's delay W, or None for no window detector (`outside`
                   always 0). Two more flops read the divided clock at t_k + offset - W (high:
                   the phase error is below -W) and at t_k + offset + W (low: above +W), each
                   with its own draw of the detector noise; `outside` is 1 when either says so

    A bench that drives div_clk sets edge_times = [] and takes the divided rising edges (s)
    from it; the high time is duty / (divided frequency).

    Each cycle: samples(k) gives (n_rise, pd) and sets outside; then the logic's rising edge acts (div_rst_n);
    half(k, div_rst_n) moves to t_k + T/2 and returns n_fall; then the logic's falling edge
    sets the codes; finish(k, band, fine) moves to t_{k+1}. Codes act from t_k + T/2, so a
    decision at t_k reaches the DCO 1.5 cycles later, as in the logic. Counts are those of
    divided rising edges, mod 16, as the Gray counter holds them.
    """

    def __init__(self, dco, N: int = 16, f_ref: float = 62.5e6, window_ns=(-2.2, 0.0),
                 offset_ps: float = 0.0, noise_ps: float = 0.0, duty: float = 0.5,
                 ref_phase_ps=None, seed: int = 1, dco_y=None, window_ps=None):
        self.dco, self.N, self.T = dco, N, 1.0 / f_ref
        self.win = None if window_ps is None else 1e-12 * window_ps
        self.win_rng = np.random.default_rng((seed, 2))      # the window's own draws leave the
        self.outside = 0                                      # detector's series as it was
        self.window = (1e-9 * window_ns[0], 1e-9 * window_ns[1])
        self.offset, self.noise, self.duty = 1e-12 * offset_ps, 1e-12 * noise_ps, duty
        self.rng = np.random.default_rng(seed)
        self.ref_phase = ref_phase_ps
        self.running = False       # divider released
        self.theta = 0.0           # divided phase in cycles; edge j at theta = j
        self.edges = 0             # divided rising edges so far
        self.f = 0.0               # divided frequency now
        self.f_code = 0.0          # divided frequency of the codes alone
        self.scale = 1.0           # 1 + y_k of this cycle
        self.dco_y = None if dco_y is None else np.asarray(dco_y, float)
        self.codes = (0, 0, N)
        self.blend = isinstance(dco, BlendDco)
        self.t = 0.0
        self.error = math.nan      # phase error t_div - t_ref at the last reference edge (s)
        self.edge_times = None     # a list here collects every divided rising edge (s)

    def t_ref(self, k: int) -> float:
        if self.ref_phase is None:
            return k * self.T
        phi = self.ref_phase(k) if callable(self.ref_phase) else self.ref_phase[k]
        return k * self.T + 1e-12 * float(phi)

    def _advance(self, t_new: float) -> None:
        if self.running and t_new > self.t:
            th = self.theta + (t_new - self.t) * self.f
            n = math.floor(th) - math.floor(self.theta)
            if n and self.edge_times is not None:
                for j in range(math.floor(self.theta) + 1, math.floor(th) + 1):
                    self.edge_times.append(self.t + (j - self.theta) / self.f)
            self.edges += n
            self.theta = th
        self.t = t_new

    def _set_codes(self, band: int, fine: int) -> None:
        if (band, fine, self.N) != self.codes or self.f == 0.0 or self.blend:
            self.codes = (band, fine, self.N)
            self.f_code = self.dco.f_hz(band, fine) / self.N
            self.f = self.f_code * self.scale

    def set_dco(self, dco) -> None:
        """Another DCO from now on, at the codes it holds."""
        self.dco, self.blend = dco, isinstance(dco, BlendDco)
        self.f_code = dco.f_hz(self.codes[0], self.codes[1]) / self.N
        self.f = self.f_code * self.scale

    def samples(self, k: int) -> tuple[int, int]:
        """(n_rise, pd) at reference edge k."""
        t = self.t_ref(k)
        self._advance(t)
        if self.dco_y is not None:
            if k >= self.dco_y.size:
                raise ValueError(f"dco_y: {self.dco_y.size} values, cycle {k} reached")
            self.scale = 1.0 + float(self.dco_y[k])
            self.f = self.f_code * self.scale
        ts = t + self.offset + (self.noise * self.rng.standard_normal() if self.noise else 0.0)
        if self.running:
            th = self.theta + (ts - t) * self.f
            pd = 1 if (th >= 0.0 and th - math.floor(th) < self.duty) else 0
            self.outside = 0
            if self.win is not None:
                n1, n2 = (self.noise * self.win_rng.standard_normal(2)) if self.noise else (0, 0)
                te = self.theta + (self.offset + n1 - self.win) * self.f
                tl = self.theta + (self.offset + n2 + self.win) * self.f
                early = te >= 0.0 and te - math.floor(te) < self.duty
                late = not (tl >= 0.0 and tl - math.floor(tl) < self.duty)
                self.outside = 1 if (early or late) else 0
            self.error = -(self.theta - round(self.theta)) / self.f if self.theta >= 0 else math.nan
        else:
            pd = 0
            self.outside = 0
            self.error = math.nan
        return self.edges % COUNT_MOD, pd

    def half(self, k: int, div_rst_n: int) -> int:
        """Apply div_rst_n from edge k, move to t_k + T/2, return n_fall."""
        t = self.t_ref(k)
        if div_rst_n and not self.running:
            self.running = True
            d0 = self.rng.uniform(*self.window)
            self.theta = -1.0 - d0 * self.f          # first edge N DCO periods and d0 later
        elif not div_rst_n and self.running:
            self.running = False
        self._advance(t + 0.5 * self.T)
        return self.edges % COUNT_MOD

    def finish(self, k: int, band: int, fine: int) -> None:
        """Codes launched at t_k + T/2; move to t_{k+1}."""
        f_old = self.f
        self._set_codes(band, fine)
        if self.running and self.theta < 0 and f_old > 0:
            self.theta *= self.f / f_old              # the divider's start counts DCO cycles
        self._advance(self.t_ref(k + 1) - 1e-18)



# ---- the twin of rtl/plurell_ctrl.sv ---------------------------------------------------------

def _signed4(x: int) -> int:
    x &= 15
    return x - 16 if x >= 8 else x


class Twin:
    """The logic, bit for bit, one reference cycle in two calls (see the notes above).

    Attributes named as the RTL's flops can be read at any time; read(addr) is the APB read
    of the current state. Reset values are those of the RTL after rst_n's release.
    """

    def __init__(self):
        # registers
        self.enable, self.n_sel, self.warm = 1, 1, 0
        self.restart = self.nsel_change = self.lost_clear = 0
        self.band_preset, self.fine_preset = BAND_RESET, FINE_RESET
        self.kp_acq, self.ki_acq, self.kp_trk, self.ki_trk = KP_ACQ, KI_ACQ, KP_TRK, KI_TRK
        self.p0, self.hop_offset, self.slew_cycles = P0_RESET, HOP_OFFSET_RESET, SLEW_CYCLES
        # sequencer
        self.state, self.wait_cnt, self.band = S_RESET, 0, BAND_RESET
        self.en_bias = self.en_dco = self.div_rst_n = self.locked = 0
        self.lost = self.fail = self.retry = 0
        self.ref_gap, self.gap_clear = 0, 0
        self.gap_q0 = self.gap_q1 = 1       # set by the reset, then by the watchdog
        self.lt_run, self.lock_time, self.hops, self.pmeas = 0, 0, 0, 0
        # searches
        self.sar, self.sbit, self.scode = 0, 0, 0
        self.ph, self.tmr, self.first, self.fast = 0, 0, 0, 0
        self.nev, self.kev, self.prev_s, self.fph = 0, 0, 0, 0
        self.na, self.ka, self.nb, self.kb = 0, 0, 0, 0
        self.base, self.span, self.refined = 0, 0, 0
        # hops
        self.href, self.hup, self.cal2, self.cal_done = 0, 0, 0, 0
        # filter and gears
        self.integ, self.code = 0, 0
        self.kp_gain, self.ki_gain = KP_ACQ, KI_ACQ
        self.slew_cnt, self.slew, self.sq, self.boost = 0, 0, 0, 0
        self.p_shift = 0
        # lock detector
        self.cyc, self.qcnt, self.imin, self.imax = 0, 0, 0xFFFF, 0
        self.pd_prev, self.run_len = 0, 0
        self.window_run, self.droop_time = 0, 0
        # synchronisers and cycle counter
        self.sr1 = self.sr2 = self.sf1 = self.sf2 = 0
        self.cnt_ref = self.diff = self.diff_prev = self.slip = 0
        self.pd_q = 0
        self.out_q = 0
        # droop gear
        self.droop, self.droop_cycle, self.droop_ones, self.droop_window = 0, 0, 0, 0
        self.droops = 0
        # sigma-delta and code flops
        self.r = 0
        self.band_out, self.fine_out = 0, 0
        # The falling-edge flops leave reset half a cycle before the first rising edge that
        # acts, with the divider held and the detector low.
        self.fall(0, 0)

    # ---- APB read ----
    def status(self) -> int:
        return ((self.hops & 0xFF) << 8) | (self.ref_gap << 7) | (self.fail << 6) \
            | (self.lost << 5) | (self.locked_now() << 4) | self.state

    def locked_now(self) -> int:
        return 1 if self.state in LOCKED_STATES else 0

    def read(self, addr: int) -> int:
        return {R_CTRL: (self.warm << 3) | (self.n_sel << 1) | self.enable,
                R_STATUS: self.status(), R_BAND: self.band, R_FINE: self.integ,
                R_KP_ACQ: self.kp_acq, R_KI_ACQ: self.ki_acq, R_KP_TRK: self.kp_trk,
                R_KI_TRK: self.ki_trk, R_P0: self.p0, R_HOP_OFFSET: self.hop_offset,
                R_LOCK_TIME: self.lock_time, R_SLEW: self.slew_cycles,
                R_PMEAS: self.pmeas,
                R_DROOP: (self.droop << 8) | self.droops}.get(addr & 15, 0)

    # ---- rising edge ----
    def rise(self, n_rise: int, write=None, ref_lost: int = 0) -> None:
        """ref_lost: the watchdog's flag (div_clk domain) at this edge; it sets the gap flops
        at once, so the first edge after an outage sees it."""
        if ref_lost:
            self.gap_q0 = self.gap_q1 = 1
        gap = self.gap_q1
        st = self.state
        integ = self.integ
        band = self.band

        # comb: filter gains and lock position
        p = self.p0 + BAND_STEP * band + (integ >> FRAC_BITS)
        p >>= self.p_shift
        kp = (self.kp_gain * p) >> 16
        ki = (self.ki_gain * p) >> 16
        ki = 1 if ki == 0 and self.ki_gain != 0 else ki

        # comb: lock detector
        pd = self.pd_q
        acq = 1 if ((st == S_PHASE_ACQ and self.ph and not self.slew) or (
            (st == S_CAL_HOP or st == S_HOP)
            and not (self.boost and self.tmr < HOP_SLEW_CYCLES))) else 0
        trk = 1 if st == S_LOCKED else 0
        qn = self.qcnt + pd
        q_end = (self.cyc & 15) == 15
        q_ok = 4 <= qn <= 12
        imin_n = integ if integ < self.imin else self.imin
        imax_n = integ if integ > self.imax else self.imax
        short = st == S_CAL_HOP or st == S_HOP
        last = 31 if short else 63
        lock = acq and not self.slip and q_end and q_ok and self.cyc == last \
            and (imax_n - imin_n) < 2 * kp
        run_n = (self.run_len + 1 if self.run_len != 1023 else 1023) \
            if (self.run_len != 0 and pd == self.pd_prev) else 1
        window_run_n = min(self.window_run + 1, 255) if self.out_q else 0
        droop_time_n = min(self.droop_time + 1, 511) if self.droop else 0
        loss = trk and (self.slip or run_n >= EQUAL_LOSS or window_run_n >= WINDOW_LOSS_RUN
                        or droop_time_n >= DROOP_LOSS_CYCLES)

        # comb: probe
        s = (self.sr2 + self.sf2) & 15
        d = _signed4(s - self.prev_s - 2)
        watching = self.ph == 1 and self.tmr >= WATCH_START
        ev = watching and d != 0
        railed = integ == 0 or integ == I_MAX
        rail_end = (integ == 0 and band == 0) or (integ == I_MAX and band == 31)
        slip_armed = self.slip and not self.slew and self.slew_cnt >= 8
        cal_up = band != 31 and integ >= CAL_SKIP_HIGH
        cal_down = band != 0 and integ < CAL_SKIP_LOW

        outside = self.out_q

        # next state
        state_n = st
        band_n = band
        sar_n, sbit_n, scode_n = self.sar, self.sbit, self.scode
        ph_n, tmr_n = self.ph, (self.tmr + 1 if self.tmr != PROBE_LIMIT else PROBE_LIMIT)
        first_n, fast_n, nev_n, kev_n = self.first, self.fast, self.nev, self.kev
        prev_s_n = s if (self.ph == 1 and self.tmr >= WATCH_START - 1) else self.prev_s
        fph_n = self.fph
        base_n, span_n, refined_n = self.base, self.span, self.refined
        na_n, ka_n, nb_n, kb_n = self.na, self.ka, self.nb, self.kb
        href_n, hup_n, cal2_n = self.href, self.hup, self.cal2
        cal_done_n = self.cal_done
        retry_n, fail_set, hop_inc = self.retry, 0, 0
        p0_load, p0_val, hop_load, hop_val = 0, 0, 0, 0
        pmeas_n = self.pmeas
        hop_now, hop_preset = 0, 0
        fault, warm_miss, gap_act = 0, 0, 0
        hop_window = 0

        def probe_start(b, c):
            nonlocal band_n, scode_n, ph_n, tmr_n, first_n, nev_n, kev_n
            band_n, scode_n, ph_n, tmr_n, first_n, nev_n, kev_n = b, c, 0, 0, 0, 0, 0

        def relock():
            nonlocal state_n, ph_n, tmr_n
            state_n, ph_n, tmr_n = S_PHASE_ACQ, 0, 0

        def hop(up, ref):
            nonlocal band_n, hop_now, hop_preset, href_n, hup_n, tmr_n
            off = hop_offset_cur
            band_n = band + 1 if up else band - 1
            v = ref - off if up else ref + off
            hop_preset = 0 if v < 0 else (I_MAX if v > I_MAX else v)
            hop_now, href_n, hup_n, tmr_n = 1, ref, 1 if up else 0, 0

        hop_offset_cur = self.hop_offset
        if not self.enable:
            state_n = S_RESET
        elif self.restart or self.nsel_change:
            state_n = S_BIAS_WAIT
        elif gap and st in RUNNING_STATES:
            # back from an outage: a running loop relocks, a probe settles and is taken again
            relock()
            gap_act = 1
        elif gap and self.ph and (st == S_BAND_SEARCH or (st == S_FINE_SEARCH and self.fph <= 1)):
            ph_n, tmr_n, first_n, nev_n, kev_n = 0, 0, 0, 0, 0
            gap_act = 1
        elif st == S_RESET:
            state_n = S_BIAS_WAIT
        elif st == S_BIAS_WAIT:
            if self.wait_cnt == BIAS_WAIT_CYCLES - 1:
                if self.warm:
                    # the chord of the fine search around the preset measures the gain
                    b_w = self.band_preset if (self.fine_preset >> FRAC_BITS) >= 512 \
                        else self.band_preset - 1
                    b_w = 0 if b_w < 0 else (30 if b_w > 30 else b_w)
                    state_n, fph_n, sar_n, retry_n = S_FINE_SEARCH, 0, b_w, 0
                    base_n, span_n, refined_n = BAND_STEP * b_w, BRACKET, 0
                    probe_start(b_w, 0)
                else:
                    state_n = S_BAND_SEARCH
                    sar_n, sbit_n, retry_n = 0, 4, 0
                    probe_start(16, 512)
        elif st == S_BAND_SEARCH:
            if self.ph == 0:
                if self.tmr == SETTLE_CYCLES - 1:
                    ph_n, tmr_n = 1, 0
            elif ev or self.tmr == WATCH_START + SIGN_CYCLES - 1:
                sar_v = self.sar | ((1 << self.sbit) if (ev and d < 0) else 0)
                sar_n = sar_v
                if self.sbit == 0:
                    state_n, fph_n = S_FINE_SEARCH, 0
                    sar_n = 30 if sar_v == 31 else sar_v
                    base_n, span_n, refined_n = BAND_STEP * sar_n, BRACKET, 0
                    probe_start(sar_n, 0)
                else:
                    sbit_n = self.sbit - 1
                    probe_start(sar_v | (1 << sbit_n), 512)
        elif st == S_FINE_SEARCH:
            if self.fph <= 1:
                if self.ph == 0:
                    if self.tmr == SETTLE_CYCLES - 1:
                        ph_n, tmr_n = 1, 0
                else:
                    done, nk, kk = 0, 0, 0
                    if ev and not self.first:
                        first_n, fast_n, nev_n, kev_n = 1, 1 if d > 0 else 0, 0, 0
                    elif self.first and watching:
                        kk = self.kev + 1 if self.kev != 255 else 255
                        nk = self.nev + abs(d)
                        nk = 63 if nk > 63 else nk
                        kev_n, nev_n = kk, nk
                        done = ev and kk >= RATE_MIN and (nk & 1) == 0
                    if done:
                        if self.warm and ((self.fph == 0) == bool(self.fast)):
                            warm_miss = 1
                        elif self.fph == 0:
                            if self.fast:
                                if self.sar == 0 and not self.refined:
                                    fail_set = 1
                                else:
                                    fault = 1
                            elif self.refined:
                                na_n, ka_n, fph_n, tmr_n = nk, kk, 2, 0
                            else:
                                na_n, ka_n, fph_n = nk, kk, 1
                                probe_start(self.sar + 1, 1023)
                        else:
                            if not self.fast:
                                if self.sar == 30:
                                    fail_set = 1
                                else:
                                    fault = 1
                            else:
                                nb_n, kb_n, fph_n, tmr_n = nk, kk, 2, 0
                    elif self.tmr == PROBE_LIMIT:
                        if self.warm:
                            warm_miss = 1
                        else:
                            fault = 1
            elif self.fph == 2:
                if self.tmr == DIVIDE_CYCLES - 1:
                    x = self.na * self.kb
                    den = x + self.nb * self.ka
                    q1 = (self.span * x) // den
                    n2 = 2 * self.span * self.ka * self.kb
                    q2 = n2 // den if n2 < (den << 16) else 0xFFFF
                    pos = self.base + q1
                    p_chord = q2 if not self.refined else self.pmeas
                    if not self.refined:
                        pmeas_n = q2
                    if self.warm:
                        p0v = q2 - BAND_STEP * self.band_preset - (self.fine_preset >> FRAC_BITS)
                        p0_load, p0_val = 1, (0 if p0v < 0 else p0v)
                        fph_n = 3
                        probe_start(self.band_preset, self.fine_preset >> FRAC_BITS)
                    elif not self.refined and q2 < P_REFINE:
                        c_pos = pos - (q2 >> 6)
                        c_pos = 0 if c_pos < 0 else c_pos
                        base_n, refined_n, fph_n = c_pos, 1, 0
                        span_n = BAND_STEP * self.sar + BRACKET - c_pos
                        b_c = c_pos >> 9 if c_pos >> 9 < 31 else 31
                        probe_start(b_c, c_pos - BAND_STEP * b_c)
                    else:
                        b_raw = ((pos + 256) >> 9) - 1
                        b_new = 0 if b_raw < 0 else (31 if b_raw > 31 else b_raw)
                        c_raw = pos - BAND_STEP * b_new
                        c_new = 0 if c_raw < 0 else (FINE_MAX if c_raw > FINE_MAX else c_raw)
                        p0v = p_chord - BAND_STEP * b_new - c_new
                        p0_load, p0_val = 1, (0 if p0v < 0 else p0v)
                        fph_n = 3
                        probe_start(b_new, c_new)
            else:
                if self.tmr == SETTLE_CYCLES - 1:
                    state_n, ph_n, tmr_n = S_PHASE_ACQ, 1, 0
        elif st == S_PHASE_ACQ:
            if not self.ph:
                if self.tmr == RELOCK_HOLD_CYCLES - 1:
                    ph_n, tmr_n = 1, 0
            elif rail_end:
                fail_set = 1
            elif slip_armed or railed or self.tmr == PROBE_LIMIT:
                fault = 1
            elif lock:
                if not self.cal_done and (cal_up or cal_down):
                    state_n, cal2_n = S_CAL_HOP, 0
                    hop(cal_up, integ)
                else:
                    state_n = S_LOCKED
        elif st == S_CAL_HOP:
            if self.slip or self.tmr == PROBE_LIMIT:
                # relock where the hop stands, and no second calibration
                relock()
                cal_done_n = 1
            elif outside:
                state_n, hop_window = S_LOCKED, 1
                if not self.cal2:
                    hop(not self.hup, integ)
                else:
                    cal_done_n = 1
            elif lock:
                meas = self.href - integ if self.hup else integ - self.href
                meas = 0 if meas < 0 else meas
                new = meas if not self.cal2 else (self.hop_offset + meas) >> 1
                hop_load, hop_val = 1, new
                if not self.cal2:
                    hop_offset_cur = new
                    cal2_n = 1
                    hop(not self.hup, integ)
                else:
                    state_n, cal_done_n = S_LOCKED, 1
        elif st == S_LOCKED:
            if rail_end:
                fail_set = 1
            elif loss:
                relock()
            elif self.droop or outside:
                pass
            elif not self.cal_done and (cal_up or cal_down):
                # a lock where no calibration hop fitted calibrates once the code has moved
                state_n, cal2_n = S_CAL_HOP, 0
                hop(cal_up, integ)
            elif integ < HOP_LOW and band != 0:
                state_n = S_HOP
                hop(False, integ)
            elif integ > HOP_HIGH and band != 31:
                state_n = S_HOP
                hop(True, integ)
        elif st == S_HOP:
            if rail_end:
                fail_set = 1
            elif self.slip or self.tmr == PROBE_LIMIT:
                relock()
            elif outside:
                state_n, hop_window, hop_inc = S_LOCKED, 1, 1
            elif lock:
                meas = self.href - integ if self.hup else integ - self.href
                meas = 0 if meas < 0 else meas
                hop_load, hop_val = 1, (self.hop_offset + meas) >> 1
                hop_inc = 1
                state_n = S_LOCKED

        if warm_miss:
            fph_n = 3
            probe_start(self.band_preset, self.fine_preset >> FRAC_BITS)
        if fault:
            if self.retry:
                fail_set = 1
            else:
                retry_n = 1
                state_n = S_BAND_SEARCH
                sar_n, sbit_n, fph_n = 0, 4, 0
                probe_start(16, 512)
        if fail_set and self.enable and not (self.restart or self.nsel_change):
            state_n = S_FAIL
        if state_n == S_FAIL:
            band_n, scode_n = 0, 0
        if st in (S_RESET, S_BIAS_WAIT) and state_n not in (S_BAND_SEARCH, S_FINE_SEARCH):
            band_n = self.band_preset
        if state_n == S_LOCKED and st != S_LOCKED:
            retry_n = 0
        if state_n == S_BAND_SEARCH:
            cal_done_n = 0

        start_seq = state_n == S_BIAS_WAIT and (st != S_BIAS_WAIT or self.restart
                                                or self.nsel_change)
        wait_n = 0 if (state_n != S_BIAS_WAIT or start_seq) else self.wait_cnt + 1
        running = (S_PHASE_ACQ, S_LOCKED, S_CAL_HOP, S_HOP)
        div_n = 1 if ((state_n in running and not (state_n == S_PHASE_ACQ and ph_n == 0))
                      or (state_n == S_BAND_SEARCH and ph_n == 1)
                      or (state_n == S_FINE_SEARCH and ph_n == 1 and fph_n <= 1)) else 0

        # droop gear
        droop_n, cycle_n, ones_n, window_n = 0, 0, 0, 0
        if hop_window and state_n == S_LOCKED:
            droop_n = 1
        elif st == S_LOCKED and state_n == S_LOCKED:
            if not self.droop:
                droop_n = outside
            elif self.droop > 1 and outside:
                droop_n = 1
            elif self.droop_cycle == DROOP_BLOCK - 1:
                ones = self.droop_ones + pd
                ok = 4 <= ones <= 12 and not self.droop_window and not outside
                droop_n = (self.droop + 1) & 3 if ok else self.droop      # 3 + 1: tracking
            else:
                droop_n, cycle_n = self.droop, self.droop_cycle + 1
                ones_n, window_n = self.droop_ones + pd, 1 if (self.droop_window or outside) else 0

        # gears
        slew_cnt_n = 0 if (state_n != S_PHASE_ACQ or st != S_PHASE_ACQ or not self.ph) else \
            (self.slew_cnt if self.slew_cnt == 255 else self.slew_cnt + 1)
        sq_sum = self.sq + pd
        blk_end = (self.slew_cnt & 15) == 15
        balanced = blk_end and 4 <= sq_sum <= 12
        slew_n = 1 if (state_n == S_PHASE_ACQ and (
            slew_cnt_n < self.slew_cycles
            or (self.slew and not balanced and slew_cnt_n != 255))) else 0
        sq_n = 0 if (state_n != S_PHASE_ACQ or st != S_PHASE_ACQ or not self.ph or blk_end) \
            else sq_sum
        kp_slew = 0xFFFF if self.kp_acq > 8191 else self.kp_acq << 3
        ki_slew = 0xFFFF if self.ki_acq > 16383 else self.ki_acq << 2
        if st in (S_LOCKED, S_PHASE_ACQ) and state_n in (S_CAL_HOP, S_HOP):
            boost_n = 1
        elif st == S_PHASE_ACQ:
            boost_n = 0
        else:
            boost_n = self.boost
        hop_slew = state_n == S_CAL_HOP and boost_n and tmr_n < HOP_SLEW_CYCLES
        drift_boost = state_n == S_HOP and boost_n and tmr_n < HOP_DRIFT_CYCLES
        long_run = trk and run_n >= LONG_RUN
        if state_n == S_LOCKED and droop_n:
            kpg = min(self.kp_acq * DRIFT_KP_MUL, 0xFFFF)
            kig = min(self.ki_acq * DRIFT_KI_MUL, 0xFFFF)
        elif state_n == S_LOCKED:
            kpg = self.kp_trk
            kig = (0xFFFF if self.ki_trk > 32767 else self.ki_trk << 1) if long_run else self.ki_trk
        elif slew_n:
            kpg, kig = kp_slew, ki_slew
        elif hop_slew:
            kpg, kig = min(self.kp_acq << HOP_KP_SHIFT, 0xFFFF), min(self.ki_acq << HOP_KI_SHIFT, 0xFFFF)
        elif drift_boost:
            kpg = min(self.kp_acq * DRIFT_KP_MUL, 0xFFFF)
            kig = min(self.ki_acq * DRIFT_KI_MUL, 0xFFFF)
        else:
            kpg, kig = self.kp_acq, self.ki_acq

        # filter
        if st in (S_RESET, S_BIAS_WAIT) or (st == S_FINE_SEARCH and self.fph == 3 and self.warm):
            integ_n = code_n = self.fine_preset
        elif st in (S_BAND_SEARCH, S_FINE_SEARCH, S_FAIL):
            integ_n = code_n = self.scode << FRAC_BITS
        elif hop_now:
            integ_n = code_n = hop_preset
        elif st in running and not (st == S_HOP and self.tmr == 0) \
                and not (st == S_PHASE_ACQ and not self.ph):
            e = -1 if pd else 1
            i_sum = integ + e * ki
            integ_n = 0 if i_sum < 0 else (I_MAX if i_sum > I_MAX else i_sum)
            c_sum = integ_n + e * kp
            code_n = 0 if c_sum < 0 else (I_MAX if c_sum > I_MAX else c_sum)
        else:
            integ_n, code_n = integ, self.code

        # lock detector flops
        if (not acq) or self.slip or (q_end and not q_ok) or self.cyc >= last:
            self.cyc, self.qcnt, self.imin, self.imax = 0, 0, 0xFFFF, 0
        else:
            self.cyc += 1
            self.qcnt = 0 if q_end else qn
            self.imin, self.imax = imin_n, imax_n
        if not trk:
            self.pd_prev, self.run_len, self.window_run, self.droop_time = 0, 0, 0, 0
        else:
            self.pd_prev, self.run_len = pd, run_n
            self.window_run, self.droop_time = window_run_n, droop_time_n

        # sequencer flops
        if start_seq or self.gap_clear:
            self.ref_gap = 0
        elif gap_act:
            self.ref_gap = 1
        if not ref_lost:
            self.gap_q1, self.gap_q0 = self.gap_q0, 0
        if start_seq or self.lost_clear:
            lost_n = 0
        elif (st == S_LOCKED and loss) or ((st == S_HOP or st == S_CAL_HOP)
                                           and (self.slip or self.tmr == PROBE_LIMIT)):
            lost_n = 1
        else:
            lost_n = self.lost
        if start_seq:
            self.lt_run, self.lock_time, self.fail, self.hops, retry_n = 1, 0, 0, 0, 0
        else:
            if self.lt_run:
                if self.lock_time != 0xFFFF:
                    self.lock_time += 1
                if state_n == S_LOCKED:
                    self.lt_run = 0
            if state_n == S_FAIL:
                self.fail = 1
            if hop_inc and self.hops != 255:
                self.hops += 1
        self.lost = lost_n
        self.en_dco = 1 if (state_n != S_RESET and (self.en_dco or state_n != S_BIAS_WAIT
                                                     or wait_n >= 32)) else 0
        self.en_bias = 1 if state_n != S_RESET else 0
        self.div_rst_n = div_n
        self.locked = 1 if state_n in LOCKED_STATES else 0
        self.state, self.wait_cnt, self.band = state_n, wait_n, band_n
        self.sar, self.sbit, self.scode = sar_n, sbit_n, scode_n
        self.ph, self.tmr, self.first, self.fast = ph_n, tmr_n, first_n, fast_n
        self.nev, self.kev, self.prev_s, self.fph = nev_n, kev_n, prev_s_n, fph_n
        self.na, self.ka, self.nb, self.kb = na_n, ka_n, nb_n, kb_n
        self.base, self.span, self.refined = base_n, span_n, refined_n
        self.href, self.hup, self.cal2, self.retry = href_n, hup_n, cal2_n, retry_n
        self.cal_done = cal_done_n
        self.pmeas = pmeas_n
        self.integ, self.code = integ_n, code_n
        self.slew_cnt, self.slew, self.kp_gain, self.ki_gain = slew_cnt_n, slew_n, kpg, kig
        self.sq, self.boost = sq_n, boost_n
        if start_seq:
            self.droops = 0
        elif droop_n and not self.droop and self.droops != 255:
            self.droops += 1
        self.droop, self.droop_cycle = droop_n, cycle_n
        self.droop_ones, self.droop_window = ones_n, window_n
        self.p_shift = (tmr_n >> 3) & 3 if drift_boost else \
            (droop_n - 1 if state_n == S_LOCKED and droop_n else 0)
        self.sr2, self.sr1 = self.sr1, n_rise & 15

        # registers (after the logic that used their old values)
        self._apb(write, p0_load, p0_val, hop_load, hop_val,
                  warm_ok=state_n in (S_RESET, S_BIAS_WAIT),
                  warm_clear=state_n == S_PHASE_ACQ and st != S_PHASE_ACQ)

    def _apb(self, write, p0_load, p0_val, hop_load, hop_val, warm_ok=0, warm_clear=0) -> None:
        wr = write is not None
        a, dat = (write[0] & 15, write[1] & 0xFFFF) if wr else (-1, 0)
        nsel_wr = self.n_sel if ((dat >> 1) & 3) == 3 else (dat >> 1) & 3
        self.restart = 1 if (wr and a == R_CTRL and (dat >> 4) & 1) else 0
        self.nsel_change = 1 if (wr and a == R_CTRL and nsel_wr != self.n_sel) else 0
        self.lost_clear = 1 if (wr and a == R_STATUS and (dat >> 5) & 1) else 0
        self.gap_clear = 1 if (wr and a == R_STATUS and (dat >> 7) & 1) else 0
        if a == R_CTRL:
            # warm takes a write before the sequence starts, or with a restart; a restart or
            # an n_sel change cancels a warm start still pending
            restarts = (dat >> 4) & 1 or nsel_wr != self.n_sel
            self.warm = 1 if ((dat >> 3) & 1 and (warm_ok or restarts)
                              and not (self.warm and restarts)) else 0
            self.enable, self.n_sel = dat & 1, nsel_wr
        elif warm_clear:
            self.warm = 0
        if a == R_BAND:
            self.band_preset = dat & 31
        elif a == R_FINE:
            self.fine_preset = dat
        elif a == R_KP_ACQ:
            self.kp_acq = dat
        elif a == R_KI_ACQ:
            self.ki_acq = dat
        elif a == R_KP_TRK:
            self.kp_trk = dat
        elif a == R_KI_TRK:
            self.ki_trk = dat
        elif a == R_SLEW:
            self.slew_cycles = dat & 0xFF
        if p0_load:
            self.p0 = p0_val & 0xFFFF
        elif a == R_P0:
            self.p0 = dat
        if hop_load:
            self.hop_offset = hop_val & 0xFFFF
        elif a == R_HOP_OFFSET:
            self.hop_offset = dat

    # ---- falling edge ----
    def fall(self, pd: int, n_fall: int, outside: int = 0) -> None:
        """outside: the window detector's decision at t_k (0 where there is none)."""
        self.pd_q = 1 if pd else 0
        self.out_q = 1 if outside else 0
        self.slip = 1 if self.diff != self.diff_prev else 0
        self.diff_prev = self.diff
        self.diff = (self.sf2 - self.cnt_ref) & 15
        self.cnt_ref = (self.cnt_ref + 1) & 15
        self.sf2, self.sf1 = self.sf1, n_fall & 15
        acc = self.code + self.r
        self.r = acc & 63
        self.fine_out = FINE_MAX if acc >> 16 else acc >> FRAC_BITS
        self.band_out = self.band

    def step(self, pd: int, n_rise: int, n_fall: int, write=None) -> None:
        """Both edges of one cycle, for fixed input vectors."""
        self.rise(n_rise, write)
        self.fall(pd, n_fall)

    @property
    def m(self) -> int:
        return self.n_sel


# ---- the logic around the plant, from reset ---------------------------------------------------

N_OF_M = {0: 14, 1: 16, 2: 18}


@dataclass
class RunResult:
    lock_cycle: int | None         # first cycle that ends in LOCKED (None: never)
    lock_time_us: float | None     # from the release of rst_n: lock_cycle + 1 cycles
    state: np.ndarray              # STATUS.state after each cycle
    band: np.ndarray               # band code after each cycle
    fine: np.ndarray               # fine code after each cycle
    phase_error_ps: np.ndarray     # t_div - t_ref at each reference edge (nan: divider held)
    hops: int                      # STATUS hop count at the end
    fail: bool
    twin: Twin
    plant: Plant
    droop: np.ndarray | None = None   # droop gear step after each cycle (0: off)
    outside: np.ndarray | None = None # window decision of each cycle (0 with no window detector)

    @property
    def unlocked_after_lock(self) -> int:
        """Cycles with `locked` low after the first lock."""
        if self.lock_cycle is None:
            return len(self.state)
        return int(np.count_nonzero(~np.isin(self.state[self.lock_cycle:], LOCKED_STATES)))


def run_from_reset(dco, N: int = 16, n_cycles: int = 2000, *, window_ns=(-2.2, 0.0),
                   offset_ps: float = 0.0, noise_ps: float = 0.5, duty: float = 0.5,
                   seed: int = 1, ref_phase_ps=None, writes=None, ramp=None,
                   stop_at_lock: bool = False, record: bool = True, dco_y=None,
                   hold: int | None = None, stop_at_fail: bool = False,
                   window_ps=None) -> RunResult:
    """The twin closed around the plant from the release of rst_n, no register written.

    N              divide ratio; other than 16 it is written into CTRL.n_sel at cycle 0
    writes         {cycle: (address, data)} APB writes completing at that cycle's rising edge
    ramp           (k0, k1): dco is a BlendDco whose x goes from 0 at cycle k0 to 1 at k1
    stop_at_lock   stop at the first cycle that ends in LOCKED
    dco_y          the DCO's fractional frequency, one value a cycle (see Plant)
    hold           stop this many cycles after the first cycle that ends in LOCKED
    stop_at_fail   once in FAIL with no write to come, fill the rest of the run with FAIL
                   (FAIL is sticky, the divider held)
    window_ps      the window detector's delay (see Plant); None for none
    """
    tw = Twin()
    pl = Plant(dco, N, window_ns=window_ns, offset_ps=offset_ps, noise_ps=noise_ps,
               duty=duty, ref_phase_ps=ref_phase_ps, seed=seed, dco_y=dco_y, window_ps=window_ps)
    wr = dict(writes or {})
    if N != 16:
        wr.setdefault(0, (R_CTRL, 1 | ({14: 0, 16: 1, 18: 2}[N] << 1)))
    n = n_cycles
    st = np.zeros(n, np.int8) if record else None
    bd = np.zeros(n, np.int8) if record else None
    fn = np.zeros(n, np.int16) if record else None
    pe = np.full(n, np.nan, np.float32)
    dg = np.zeros(n, np.int8) if record else None
    ow = np.zeros(n, np.int8) if record else None
    lock_cycle = None
    k0, k1 = ramp if ramp is not None else (None, None)
    for k in range(n):
        if ramp is not None:
            dco.x = min(1.0, max(0.0, (k - k0) / (k1 - k0)))
        pl.N = N_OF_M.get(tw.n_sel, 16)
        n_rise, pd = pl.samples(k)
        tw.rise(n_rise, wr.get(k))
        n_fall = pl.half(k, tw.div_rst_n)
        tw.fall(pd, n_fall, pl.outside)
        pl.finish(k, tw.band_out, tw.fine_out)
        pe[k] = 1e12 * pl.error
        if record:
            st[k], bd[k], fn[k], dg[k] = tw.state, tw.band_out, tw.fine_out, tw.droop
            ow[k] = pl.outside
        if lock_cycle is None and tw.state == S_LOCKED:
            lock_cycle = k
            if stop_at_lock:
                n = k + 1
                break
        if hold is not None and lock_cycle is not None and k >= lock_cycle + hold:
            n = k + 1
            break
        if stop_at_fail and tw.state == S_FAIL and not any(c > k for c in wr):
            if record:
                st[k + 1:], bd[k + 1:], fn[k + 1:], dg[k + 1:], ow[k + 1:] = S_FAIL, 0, 0, 0, 0
            break
    if record:
        st, bd, fn, dg, ow = st[:n], bd[:n], fn[:n], dg[:n], ow[:n]
    return RunResult(lock_cycle, None if lock_cycle is None else (lock_cycle + 1) * pl.T * 1e6,
                     st, bd, fn, pe[:n], tw.hops, bool(tw.fail), tw, pl, dg, ow)


# ---- figures from reset: lock time, ramp, bandwidths with the logic's own gain ----------------

LOCK_HOLD_CYCLES = 2048           # a lock counts once `locked` stays high this long after it:
                                  # four times the 512 decisions of the loss rule
EVENT_AFTER_LOCK = 1024           # a droop or reference jump comes this long after the first lock
EVENT_LIMIT_CYCLES = 4000         # relock limit of a jump, and the window a droop is watched in


@dataclass
class LockRun:
    N: int
    seed: int
    first_lock_us: float | None    # the first cycle in LOCKED (None: none)
    lost: bool                     # `locked` fell within the hold after the first lock
    fail: bool

    @property
    def lock_time_us(self) -> float | None:
        """The first lock, if `locked` then held and FAIL stayed low; None otherwise."""
        return None if (self.first_lock_us is None or self.lost or self.fail) else self.first_lock_us


def lock_run(dco, N: int, seed: int, *, h0: float = 0.0, h_flicker: float = 0.0, noise_seed=None,
             hold: int = LOCK_HOLD_CYCLES, n_max: int = 2 * FAIL_BOUND_CYCLES, **plant) -> LockRun:
    """Reset to lock with the DCO's white and flicker FM (h0, h_flicker; the series drawn from
    noise_seed, default (seed, N)). A lock is held when `locked` stays high for `hold` cycles
    after the first cycle in LOCKED: a loss or a new search within them counts as no lock."""
    y = _noise_y(h0, h_flicker, n_max + hold + 2, (seed, N) if noise_seed is None else noise_seed)
    r = run_from_reset(dco, N, n_max + hold + 1, seed=seed, dco_y=y, hold=hold, **plant)
    if r.lock_cycle is None or r.lock_cycle >= n_max:
        return LockRun(N, seed, None, False, r.fail)
    after = r.state[r.lock_cycle:r.lock_cycle + hold + 1]
    lost = after.size < hold + 1 or not bool(np.all(np.isin(after, LOCKED_STATES)))
    return LockRun(N, seed, r.lock_time_us, lost, r.fail)


def lock_time_worst_us(dco, Ns=(14, 16, 18), seeds=range(16), window_ns=(-2.2, 0.0),
                       offset_ps: float = 0.0, noise_ps: float = 0.5, h0: float = 0.0,
                       h_flicker: float = 0.0, hold: int = 0):
    """Worst lock time (us) from the release of rst_n over divide ratios and seeds (start
    phases drawn in window_ns, each seed with its own DCO noise series); a run that fails,
    never locks, or loses lock within `hold` cycles of its first lock raises ValueError."""
    worst, rows = 0.0, []
    for N in Ns:
        for seed in seeds:
            r = lock_run(dco, N, seed, h0=h0, h_flicker=h_flicker, hold=hold, window_ns=window_ns,
                         offset_ps=offset_ps, noise_ps=noise_ps)
            if r.lock_time_us is None:
                raise ValueError(f"no lock at N = {N}, seed {seed}"
                                 + (" (lost after the first lock)" if r.lost else ""))
            rows.append((N, seed, r.lock_time_us))
            worst = max(worst, r.lock_time_us)
    return worst, rows


@dataclass
class RampResult:
    unlocked_cycles: int           # cycles with `locked` low from the first lock (or the ramp's
                                   # start, if earlier) to the ramp's end
    hops: int                      # STATUS hop count at the end
    phase_error_ps: float          # largest |t_div - t_ref| during the ramp
    fail: bool
    hop_offset_lsb: float          # HOP_OFFSET at the end
    run: RunResult
    losses: int = 0                # falls of `locked` after the first lock
    hop_excursions_ps: list = field(default_factory=list)   # largest |e| of each drift hop


HOP_TAIL = 64                      # a hop's excursion is watched until this long after it locks


def hop_excursions(state: np.ndarray, error_ps: np.ndarray, start: int = 0) -> list[float]:
    """Largest |phase error| (ps) of each drift hop from `start` on: from the cycle that enters
    HOP until HOP_TAIL cycles after it returns to LOCKED (or the next hop, or the end)."""
    st = np.asarray(state)
    enter = [k for k in range(max(start, 1), st.size) if st[k] == S_HOP and st[k - 1] != S_HOP]
    out = []
    for i, k in enumerate(enter):
        back = np.flatnonzero(st[k:] == S_LOCKED)
        end = st.size if back.size == 0 else min(st.size, k + int(back[0]) + HOP_TAIL)
        if i + 1 < len(enter):
            end = min(end, enter[i + 1])
        e = np.abs(error_ps[k:end])
        out.append(float(np.nanmax(e)) if np.any(np.isfinite(e)) else math.inf)
    return out


def falls_of_locked(state: np.ndarray, start: int = 0) -> int:
    """Cycles from `start` on where `locked` goes from high to low."""
    up = np.isin(np.asarray(state)[max(start, 0):], LOCKED_STATES)
    return int(np.count_nonzero(up[:-1] & ~up[1:]))


def temperature_ramp(cold, hot, N: int = 16, ramp_cycles: int = 937_500, settle: int = 3000,
                     h0: float = 0.0, h_flicker: float = 0.0, noise_seed=None, **kw) -> RampResult:
    """Lock from reset on the cold curve, then move to the hot one over ramp_cycles (15 ms is
    937,500 cycles), with the DCO's noise (h0, h_flicker; series from noise_seed, default
    (seed, N)). Unlocked cycles count from the first lock, so a loss before the ramp counts;
    a run with no lock before the ramp counts every ramp cycle unlocked."""
    n = settle + ramp_cycles
    y = _noise_y(h0, h_flicker, n + 1, (kw.get("seed", 1), N) if noise_seed is None else noise_seed)
    dco = BlendDco(cold, hot)
    r = run_from_reset(dco, N, n, ramp=(settle, n), dco_y=y, stop_at_fail=True, **kw)
    start = settle if r.lock_cycle is None else min(r.lock_cycle, settle)
    unlocked = int(np.count_nonzero(~np.isin(r.state[start:], LOCKED_STATES)))
    pe = r.phase_error_ps[settle:]
    worst = float(np.nanmax(np.abs(pe))) if np.any(np.isfinite(pe)) else math.inf
    losses = 0 if r.lock_cycle is None else falls_of_locked(r.state, r.lock_cycle)
    return RampResult(unlocked, r.hops, worst, r.fail, r.twin.hop_offset / 64, r, losses,
                      hop_excursions(r.state, r.phase_error_ps, settle))


# ---- supply droop and reference jump in lock ----------------------------------------------------

def droop_profile(step: float, n: int, start_cycles: float, ramp_s: float = 100e-9,
                  f_ref: float = 62.5e6) -> np.ndarray:
    """The DCO's fractional frequency in each of n reference cycles for a change `step` reached
    in a straight ramp of ramp_s that starts start_cycles reference cycles from cycle 0: the
    ramp's mean over each cycle."""
    T = 1.0 / f_ref
    if not (ramp_s > 0 and math.isfinite(step)):
        raise ValueError("a droop needs a finite step and a ramp time above 0")

    def area(t):                   # integral of the ramp's shape from its start to t
        t = np.asarray(t, float)
        return np.where(t <= 0, 0.0, np.where(t < ramp_s, t * t / (2 * ramp_s), t - ramp_s / 2))

    edges = np.arange(n + 1) * T - start_cycles * T
    return step * np.diff(area(edges)) / T


@dataclass
class EventRun:
    seed: int
    first_lock: int | None         # first cycle in LOCKED before the event (None: none)
    k_event: int | None
    unlocked_cycles: int           # `locked` low within the window after the event
    phase_error_ps: float          # largest |t_div - t_ref| within it
    relock_us: float | None        # jump: from the jump to the start of the stretch in which
                                   # `locked` is high and |e| < T/4 to the end (None: not within
                                   # EVENT_LIMIT_CYCLES, or no first lock)
    run: RunResult | None
    droop_cycles: int = 0          # cycles in the droop gear within the window after the event
    droop_first: int | None = None # first of them, counted from the event


def _event_run(dco, N, seed, h0, h_flicker, noise_seed, n_after, make_event, **plant):
    """Lock from reset, then an event EVENT_AFTER_LOCK cycles after the first lock. The run is
    made twice: to find the first lock, then with the event (the same seed and noise, so both
    are the same cycle for cycle up to the event)."""
    n_lock = 2 * FAIL_BOUND_CYCLES
    n = n_lock + EVENT_AFTER_LOCK + n_after + 2
    y = _noise_y(h0, h_flicker, n, (seed, N, 7) if noise_seed is None else noise_seed)
    first = run_from_reset(dco, N, n_lock, seed=seed, dco_y=y, stop_at_lock=True, record=False,
                           **plant)
    if first.lock_cycle is None:
        return None, None, None
    k_event = first.lock_cycle + EVENT_AFTER_LOCK
    y_event, ref = make_event(k_event, n, y)
    r = run_from_reset(dco, N, k_event + n_after, seed=seed, dco_y=y_event, ref_phase_ps=ref,
                       **plant)
    return first.lock_cycle, k_event, r


def droop_run(dco, N: int, seed: int, step: float, start_fraction: float = 0.0, *,
              h0: float = 0.0, h_flicker: float = 0.0, noise_seed=None, ramp_s: float = 100e-9,
              **plant) -> EventRun:
    """A supply droop in lock: the DCO's frequency changes by `step` (relative) in a ramp of
    ramp_s that starts start_fraction of a cycle after the event's reference edge; `locked`
    and the phase error are watched for EVENT_LIMIT_CYCLES from the event."""
    def make(k_event, n, y):
        d = droop_profile(step, n, k_event + start_fraction, ramp_s)
        return (d if y is None else y + d), None

    first, k, r = _event_run(dco, N, seed, h0, h_flicker, noise_seed, EVENT_LIMIT_CYCLES, make,
                             **plant)
    if r is None:
        return EventRun(seed, None, None, EVENT_LIMIT_CYCLES, math.inf, None, None)
    st, e = r.state[k:], r.phase_error_ps[k:]
    unlocked = int(np.count_nonzero(~np.isin(st, LOCKED_STATES)))
    worst = float(np.nanmax(np.abs(e))) if np.any(np.isfinite(e)) else math.inf
    return EventRun(seed, first, k, unlocked, worst, None, r, *_droop_gear(r, k))


def _droop_gear(r: RunResult, k: int) -> tuple[int, int | None]:
    on = np.flatnonzero(r.droop[k:] != 0)
    return int(on.size), (int(on[0]) if on.size else None)


HOP_RAMP = 4.3e-7                 # ramp to the first drift hop, relative a cycle (430 Hz at 1 GHz)
HOP_DROOP_CYCLES = 1500           # a droop in a hop is watched this long from its start


@dataclass
class HopDroop:
    state: int                     # S_HOP or S_CAL_HOP: the hop the droop comes in
    delay: int                     # cycles from the hop's first cycle to the droop's start
    step: float
    unlocked_cycles: int           # `locked` low from the droop's start to the watch's end
    phase_error_ps: float          # largest |t_div - t_ref| within it
    searched: bool                 # BAND_SEARCH or FINE_SEARCH within it
    droops: int                    # entries into the droop gear within it
    bands: tuple                   # band before the hop, band at the watch's end
    hop_offset_lsb: tuple          # HOP_OFFSET before the hop and at the watch's end
    tracking_cycles: int | None    # from the droop's start to the stretch in LOCKED's tracking
                                   # gear that lasts to the watch's end (None: none)


def hop_droop_runs(dco, steps, starts, N: int = 16, seed: int = 1, *, ramp: float = HOP_RAMP,
                   n_after: int = HOP_DROOP_CYCLES, window_ps: float = WINDOW_PS,
                   noise_ps: float = 0.5) -> list[HopDroop]:
    """Supply droops that start during the first calibration hop and the first drift hop.

    The twin locks from reset, then the DCO drifts by `ramp` a cycle toward the nearer hop
    threshold until the first drift hop. The state at the first cycle of each hop is kept, and
    each droop (a relative `step` of `steps`, in 100 ns, from the hop's first cycle + delay, for
    every delay of starts[state]) is run from it, so every run is the same up to its droop."""
    import copy

    n_max = 2 * FAIL_BOUND_CYCLES + int(0.1 / ramp)
    y = np.zeros(n_max + n_after + 2)
    tw = Twin()
    pl = Plant(dco, N, noise_ps=noise_ps, seed=seed, dco_y=y, window_ps=window_ps)
    ctrl = None if N == 16 else (R_CTRL, 1 | ({14: 0, 16: 1, 18: 2}[N] << 1))

    def cycle(tw, pl, k, write=None):
        pl.N = N_OF_M.get(tw.n_sel, 16)
        n_rise, pd = pl.samples(k)
        tw.rise(n_rise, write)
        tw.fall(pd, pl.half(k, tw.div_rst_n), pl.outside)
        pl.finish(k, tw.band_out, tw.fine_out)

    # to the first drift hop, keeping each hop's first cycle
    kept, k_lock = {}, None
    for k in range(n_max):
        before = (tw.state, tw.band, tw.hop_offset)
        cycle(tw, pl, k, ctrl if k == 0 else None)
        if k_lock is None and tw.state == S_LOCKED:
            k_lock = k
            rate = ramp if (tw.integ >> FRAC_BITS) < 512 else -ramp
            pl.dco_y[k + 1:] = rate * np.arange(1, pl.dco_y.size - k)
        if tw.state in (S_CAL_HOP, S_HOP) and before[0] != tw.state and tw.state not in kept:
            memo = {id(pl.dco): pl.dco}
            kept[tw.state] = (k, before, copy.deepcopy(tw), copy.deepcopy(pl, memo))
        if S_HOP in kept:
            break
    if set(kept) != {S_CAL_HOP, S_HOP}:
        raise ValueError(f"no calibration hop and drift hop within {n_max} cycles")

    # one droop from each start
    out = []
    for state, delays in starts.items():
        k_h, before, tw0, pl0 = kept[state]
        for step in steps:
            for delay in delays:
                tw, pl = copy.deepcopy(tw0), copy.deepcopy(pl0, {id(pl0.dco): pl0.dco})
                k_d = k_h + delay
                pl.dco_y = pl.dco_y + droop_profile(step, pl.dco_y.size, k_d)
                states, gears, worst, entries = [], [], 0.0, 0
                for k in range(k_h + 1, k_d + n_after):
                    droop = tw.droop
                    cycle(tw, pl, k)
                    if k >= k_d:
                        states.append(tw.state)
                        gears.append(tw.droop)
                        if not math.isnan(pl.error):
                            worst = max(worst, abs(pl.error) * 1e12)
                        entries += bool(tw.droop and not droop)
                st = np.array(states)
                off = np.flatnonzero((st != S_LOCKED) | (np.array(gears) != 0))
                back = 0 if off.size == 0 else int(off[-1]) + 1
                out.append(HopDroop(
                    state, delay, step, int(np.count_nonzero(~np.isin(st, LOCKED_STATES))),
                    worst,
                    bool(np.isin(st, (S_BAND_SEARCH, S_FINE_SEARCH)).any()), entries,
                    (before[1], tw.band), (before[2] / 64, tw.hop_offset / 64),
                    back if back < st.size else None))
    return out


def relock_run(dco, N: int, seed: int, jump_ps: float, *, h0: float = 0.0,
               h_flicker: float = 0.0, noise_seed=None, hold: int = LOCK_HOLD_CYCLES,
               **plant) -> EventRun:
    """A reference phase jump of jump_ps (positive: every later reference edge comes later) in
    lock. Relocked at the start of the last stretch in which `locked` is high and |e| < T/4
    (the divided clock at the reference edge, not at the opposite one), which must begin
    within EVENT_LIMIT_CYCLES of the jump and last `hold` cycles to the run's end."""
    T_ps = 1e12 / 62.5e6

    def make(k_event, n, y):
        return y, (lambda k: jump_ps if k >= k_event else 0.0)

    first, k, r = _event_run(dco, N, seed, h0, h_flicker, noise_seed, EVENT_LIMIT_CYCLES + hold,
                             make, **plant)
    if r is None:
        return EventRun(seed, None, None, EVENT_LIMIT_CYCLES + hold, math.inf, None, None)
    st, e = r.state[k:], r.phase_error_ps[k:]
    ok = np.isin(st, LOCKED_STATES) & (np.abs(np.nan_to_num(e, nan=T_ps)) < T_ps / 4)
    bad = np.flatnonzero(~ok)
    back = 0 if bad.size == 0 else int(bad[-1]) + 1
    relock = back * 1e6 / 62.5e6 if back <= EVENT_LIMIT_CYCLES else None
    unlocked = int(np.count_nonzero(~np.isin(st, LOCKED_STATES)))
    worst = float(np.nanmax(np.abs(e))) if np.any(np.isfinite(e)) else math.inf
    return EventRun(seed, first, k, unlocked, worst, relock, r, *_droop_gear(r, k))


def bandwidths_from_reset(dco, N: int = 16, offset_ps: float = 0.0, noise_ps: float = 0.5,
                          seed: int = 1, h0: float = 0.0,
                          h_flicker: float = 0.0) -> tuple[float, float]:
    """(bw_acq_mhz, bw_track_mhz) of the jitter transfer (10 ps peak) at the lock point the
    logic finds from reset, with the gain normalisation it measured (P0 register) against the
    curve's true local slope, in the DCO's noise (h0, h_flicker); nan for a loop that slips."""
    y = _noise_y(h0, h_flicker, 2 * FAIL_BOUND_CYCLES + 2, (seed, N))
    r = run_from_reset(dco, N, 2 * FAIL_BOUND_CYCLES, offset_ps=offset_ps, noise_ps=noise_ps,
                       seed=seed, stop_at_lock=True, record=False, dco_y=y)
    if r.lock_cycle is None or r.fail:
        raise ValueError("no lock from reset")
    tw = r.twin
    pos = BAND_STEP * tw.band + tw.integ / 64.0
    f = N * 62.5e6
    p_true = f / (dco.f_hz(0, pos + 0.5) - dco.f_hz(0, pos - 0.5))
    prm = Params(N=N, lsb_hz=f / p_true, P0=p_true - pos, P0_reg=tw.p0, offset_ps=offset_ps,
                 noise_ps=noise_ps, seed=seed)
    return tuple(transfer_bandwidth(prm, gear, h0=h0, h_flicker=h_flicker, seed=[seed, N, g]).mhz
                 for g, gear in enumerate(("acq", "trk")))
