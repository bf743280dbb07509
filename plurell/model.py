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
LOCK_WINDOW = 64                   # lock window, four quarters of 16 cycles
P0_RESET = 14000                   # reset value of the P0 register

# Gain registers chosen with this model (`python3 -m plurell.model` prints their table).
# kp_ps = (KP*p >> 16)/64 * T/p, about KP * 3.815 fs at any lock position p; ki_ps likewise.
#   acquisition: kp 2.87-2.90 ps, ki 0.16-0.18 ps: 5.1-5.2 MHz, up to 3.0 dB peaking (model)
#   tracking:    kp 0.66-0.69 ps, ki 0.021-0.042 ps: 1.24-1.36 MHz (model); ki >= 3.05 x the
#                ramp's need (430 Hz a cycle at 1 GHz) at every p from 8000 to 32000 (the worst
#                at p = 11915, where (11*p) >> 16 steps from 1 to 2); KP_trk above the 1.0-1.2 MHz
#                aim so that the 200 ps step's second overshoot stays near 40 ps, well inside
#                the 50 ps recovery bound, also with latency 2.0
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
    KP_acq: int = KP_ACQ
    KI_acq: int = KI_ACQ
    KP_trk: int = KP_TRK
    KI_trk: int = KI_TRK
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
    """kp, ki in Q.6 LSB: (K * p) >> 16, p = P0 + 512*band + (I >> 6)."""
    p = P0_reg + BAND_STEP * band + (I >> FRAC_BITS)
    return (KP * p) >> 16, (KI * p) >> 16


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
             dco_drift=None, seed: int | None = None) -> SimResult:
    """Run the loop for n_cycles reference cycles from a warm start.

    gear         'acq', 'trk', 'slew', 'auto' (the slew gear for slew_cycles, then acquisition
                 until the lock rule holds, then tracking; back to acquisition on loss), or one
                 gear name a cycle
    band, I0     warm-start band and integral (default: the lock point, integral exact)
    e0_ps        starting phase error t_div - t_ref (default: the detector offset)
    ref_phase_ps reference phase phi_k (ps, positive = reference late): array or function of k
    dco_drift    relative DCO frequency offset in cycle k (array or function of k): a ramp of
                 430 Hz a cycle at 1 GHz is 4.3e-7 * k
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
            if g == 2 and k + 1 >= P.slew_cycles:
                g = 0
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

def jitter_transfer(params: Params, gear: str, f_mod_hz: float, amp_ps: float = 10.0,
                    periods: int = 4, settle_cycles: int = 1500) -> float:
    """|H| at f_mod: output phase amplitude / reference phase amplitude.

    The reference phase is amp*sin(2 pi f_mod k T) from the start; after settling, the output
    phase (divided edge k against k*T) is projected on 1, sin and cos over whole modulation
    periods (at least `periods` and at least 1000 cycles)."""
    T = params.T
    per = 1.0 / (f_mod_hz * T)                       # cycles in one modulation period
    n_per = max(periods, math.ceil(1000 / per))
    n_meas = int(round(n_per * per))
    n_settle = max(settle_cycles, int(math.ceil(2 * per)))
    n = n_settle + n_meas
    w = 2 * math.pi * f_mod_hz * T
    res = simulate(params, n + 2, gear=gear, ref_phase_ps=lambda k: amp_ps * np.sin(w * k))
    k = np.arange(n_settle, n)
    out = res.output_phase_ps[k]
    A = np.column_stack([np.ones(k.size), np.sin(w * k), np.cos(w * k)])
    coef, *_ = np.linalg.lstsq(A, out, rcond=None)
    return float(math.hypot(coef[1], coef[2]) / amp_ps)


def jitter_transfer_bw_mhz(params: Params, gear: str, amp_ps: float = 10.0,
                           f_lo: float = 0.1e6, f_hi: float = 20e6, per_decade: int = 16,
                           return_sweep: bool = False):
    """-3 dB frequency (MHz) of the jitter transfer with amp_ps peak reference modulation.

    The modulation frequency is swept up from f_lo; the first point where |H| < 1/sqrt(2) and
    the point before it are interpolated (|H| in dB against log f)."""
    n = int(round(per_decade * math.log10(f_hi / f_lo))) + 1
    freqs = np.logspace(math.log10(f_lo), math.log10(f_hi), n)
    mags = []
    target = 1 / math.sqrt(2)
    for i, f in enumerate(freqs):
        mags.append(jitter_transfer(params, gear, f, amp_ps))
        if mags[-1] < target:
            if i == 0:
                raise ValueError(f"|H| already below -3 dB at {f_lo / 1e6} MHz")
            d0, d1 = 20 * math.log10(mags[-2]), 20 * math.log10(mags[-1])
            x0, x1 = math.log10(freqs[i - 1]), math.log10(f)
            x = x0 + (d0 - 20 * math.log10(target)) / (d0 - d1) * (x1 - x0)
            bw = 10 ** x / 1e6
            return (bw, freqs[: i + 1], np.array(mags)) if return_sweep else bw
    raise ValueError(f"|H| never fell below -3 dB up to {f_hi / 1e6} MHz")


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
