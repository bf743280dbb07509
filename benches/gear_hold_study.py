# =============================================================================================
# gear_hold_study.py             tracking gear that holds its own bandwidth
# =============================================================================================
"""Self-holding tracking gear: three laws on the decisions, tried in the loop model.

Each law sets the tracking gear's KP register every block of decisions in `model.simulate` (the
kp_trk hook) and is judged by the bandwidth of the kp it settles at, held, in the DCO's noise.
Runs go two at a time in processes forked from this script.
"""
from __future__ import annotations

import argparse
import math
import multiprocessing
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from plurell import model  # noqa: E402
from plurell import phasenoise as pn  # noqa: E402

import gear_study  # noqa: E402
from gear_study import fmt, noise, rst_table  # noqa: E402

# ---- loop and noise grid ----------------------------------------------------------------------
P_LOCK         = 6600
SIGMAS_PS      = (2.0, 2.4, 2.8, 3.2, 4.0, 6.0)
CORNERS_HZ     = (0.1e6, 0.4e6, 1.6e6)
CALIBRATION    = (2.8, 0.1e6)          # where every law's target was set
SEED           = 7

# ---- the laws' common frame -------------------------------------------------------------------
BLOCK          = 256                   # decisions a block
KP_FLOOR       = 256                   # lower bound, and the reset value the gear would need
KP_CEILING     = 4095
FRAC           = 16                    # fractional bits of the kp accumulator
FREEZE_RUN     = model.LONG_RUN        # no update from a block that holds a run this long
FAST_BLOCKS    = 512                   # first blocks with a step four times larger
SPREAD_MAX     = 0.04

# ---- the limits ---------------------------------------------------------------------------------
AIM_MHZ        = (1.25, 1.4)

# ---- R38 cases ----------------------------------------------------------------------------------
TONES_HZ       = (0.7e6, 1.35e6, 2e6, 3e6, 5e6)
TONE_PS        = 10.0
SMALL_TONE_PS  = 4.0                   # the sweep again with this tone, at a few noises
SMALL_TONE     = ((2.8, 0.1e6), (6.0, 0.1e6), (2.8, 1.6e6), (6.0, 1.6e6))
REF_JITTER_PS  = 2.0
REF_BAND_HZ    = (10e3, 1e6)
WORKERS        = 2


# ---- the laws -----------------------------------------------------------------------------------

def prbs(n: int, seed: int = 1) -> np.ndarray:
    """+-1 from a 23-bit Fibonacci LFSR (x^23 + x^18 + 1), one bit a cycle."""
    state, out = (seed & 0x7FFFFF) or 1, np.empty(n, np.int8)
    for k in range(n):
        bit = ((state >> 22) ^ (state >> 17)) & 1
        state = ((state << 1) | bit) & 0x7FFFFF
        out[k] = 1 if bit else -1
    return out


class Law:
    """kp <- kp (1 + (target - sum) / 2**shift) once a block, sum the block's estimator in
    counts; `sense` +1 for an estimator that rises with the loop gain. The first FAST_BLOCKS
    blocks take shift - 2."""

    name = "law"
    sense = 1

    def __init__(self, target: int, shift: int, kp0: int = KP_FLOOR):
        self.target, self.shift = target, shift
        self.kp = kp0 << FRAC
        self.hold = False
        self.hold_at = None                    # cycle from which the hold bit is set
        self.acc, self.n, self.run, self.last, self.longest = 0, 0, 0, 0, 0
        self.s = np.zeros(64, np.int8)         # last decisions as +-1, newest at k % 64
        self.history = []                      # (cycle, KP) at every block end

    @property
    def KP(self) -> int:
        return self.kp >> FRAC

    def estimate(self, k: int, s: int) -> int:
        raise NotImplementedError

    def __call__(self, k: int, pd: int) -> int:
        KP = self.KP
        if self.hold_at is not None and k >= self.hold_at:
            self.hold = True
        s = 1 if pd else -1
        self.s[k % 64] = s
        self.run = self.run + 1 if s == self.last else 1
        self.last = s
        self.longest = max(self.longest, self.run)
        self.acc += self.estimate(k, s)
        self.n += 1
        if self.n == BLOCK:
            if not self.hold and self.longest < FREEZE_RUN:
                err = self.sense * (self.target - self.acc)
                shift = self.shift - 2 if len(self.history) < FAST_BLOCKS else self.shift
                kp = self.kp + ((self.kp * err) >> shift)
                self.kp = min(max(kp, KP_FLOOR << FRAC), KP_CEILING << FRAC)
            self.acc, self.n, self.longest = 0, 0, 0
            self.history.append((k, self.KP))
        return KP

    def before(self, k: int, j: int) -> int:
        return int(self.s[(k - j) % 64])


class SignChanges(Law):
    """Sign changes between successive decisions (the first draft)."""

    name = "sign changes"
    sense = 1

    def estimate(self, k, s):
        return int(s != self.before(k, 1))


class LagDifference(Law):
    """s_k s_(k-1) - s_k s_(k-lag): the decisions' correlation at lag 1 less that at `lag`,
    which carries the flicker's slow part but little of the loop's own."""

    name = "lag difference"
    sense = 1

    def __init__(self, target, shift, lag: int = 12, **kw):
        super().__init__(target, shift, **kw)
        self.lag = lag

    def estimate(self, k, s):
        return s * (self.before(k, 1) - self.before(k, self.lag))


class DitherCorrelation(Law):
    """A +-(KP >> dither_shift) PRBS added to the DCO code; the decisions correlated with its
    bits `lags` cycles back estimate the detector's gain times the dither, so kp times it."""

    name = "dither correlation"
    sense = 1

    def __init__(self, target, shift, drift: np.ndarray, dither_shift: int = 1,
                 lags=(2, 3, 4, 5), **kw):
        super().__init__(target, shift, **kw)
        self.drift, self.dither_shift, self.lags = drift, dither_shift, lags
        self.bits = prbs(drift.size)
        self.on = True

    def __call__(self, k, pd):
        KP = super().__call__(k, pd)
        # the code of cycle k acts from t_k + 1.5 T: half of cycle k+1 and half of k+2
        if self.on and k + 2 < self.drift.size:
            y = 0.5 * self.bits[k] * (KP >> self.dither_shift) / 2.0 ** 22
            self.drift[k + 1] += y
            self.drift[k + 2] += y
        return KP

    def estimate(self, k, s):
        return s * int(sum(self.bits[k - j] for j in self.lags if k >= j))


LAWS = {"sign": SignChanges, "lag": LagDifference, "dither": DitherCorrelation}


# ---- runs ---------------------------------------------------------------------------------------

def params(kp: int = KP_FLOOR) -> model.Params:
    return model.params_for(P_LOCK, N=16, noise_ps=0.3, seed=SEED, KP_trk=kp)


def adapt(law: str, setting: dict, sigma_ps: float, corner_hz: float, *, ref_phase=None,
          seed: int = SEED, hold_at: int | None = None) -> dict:
    """kp's trace under one law in the DCO's noise (no noise at sigma 0), and its settled figures."""
    cycles = CYCLES[law]
    drift = (np.zeros(cycles + 1) if sigma_ps == 0 else
             model.dco_noise_series(**noise(sigma_ps, corner_hz), n=cycles + 1, seed=(seed, 16)))
    kw = dict(setting)
    if law == "dither":
        kw["drift"] = drift
    g = LAWS[law](**kw)
    g.hold_at = hold_at
    r = model.simulate(params(), cycles, gear="trk", dco_drift=drift, kp_trk=g,
                       ref_phase_ps=ref_phase)
    k, kp = np.array(g.history).T
    settled = kp[k >= cycles // 2]
    lo, mid, hi = np.percentile(settled, (5, 50, 95))
    near = np.abs(kp / mid - 1) <= SPREAD_MAX
    inside = np.flatnonzero(near)
    converge = int(k[inside[0]]) if inside.size else None
    e = r.phase_error_ps[cycles // 2:]
    return {"kp": (float(lo), float(mid), float(hi)), "converge": converge,
            "slips": int(np.count_nonzero(r.slip)), "rms_ps": float(np.std(e)),
            "trace": (k[::16], kp[::16])}


def bandwidth(kp: int, sigma_ps: float, corner_hz: float, amp_ps: float = TONE_PS) -> float:
    """-3 dB (MHz) of the held gear at KP_TRK = kp, the dither off; nan when it slips."""
    bw = model.transfer_bandwidth(params(int(round(kp))), "trk", amp_ps,
                                  **noise(sigma_ps, corner_hz), seed=[SEED, 3])
    return bw.mhz


def ref_jitter(n: int, rms_ps: float = REF_JITTER_PS, seed: int = 11) -> np.ndarray:
    f_lo, f_hi = REF_BAND_HZ
    x = pn.synthesize(lambda f: ((f >= f_lo) & (f <= f_hi)).astype(float), n, 62.5e6,
                      np.random.default_rng(seed))
    return rms_ps * x / np.std(x)


def tone(f_hz: float, n: int) -> np.ndarray:
    return TONE_PS * np.sin(2 * math.pi * f_hz / 62.5e6 * np.arange(n))


def _task(job):
    t0 = time.process_time()
    kind, args = job
    if kind == "adapt":
        law, setting, sigma, fc, extra = args
        ref, hold_at, n = None, None, CYCLES[law] + 2
        if extra == "jitter":
            ref = ref_jitter(n)
        elif isinstance(extra, tuple):
            hold_at = CYCLES[law] // 2
            ref = np.where(np.arange(n) >= hold_at, tone(extra[1], n), 0.0)
        elif extra:
            ref = tone(extra, n)
        out = adapt(law, dict(setting), sigma, fc, ref_phase=ref, hold_at=hold_at)
    elif kind == "ramp":
        kp, corner, sigma, fc = args
        out = gear_study.ramp((kp, model.KP_ACQ), corner, sigma, fc)
    else:
        out = bandwidth(*args)
    return out, time.process_time() - t0


def run_all(jobs: list) -> tuple[dict, float]:
    jobs = list(dict.fromkeys(jobs))
    with ProcessPoolExecutor(WORKERS, mp_context=multiprocessing.get_context("fork")) as pool:
        done = dict(zip(jobs, pool.map(_task, jobs)))
    return {j: v for j, (v, _) in done.items()}, sum(t for _, t in done.values())


# ---- the study ----------------------------------------------------------------------------------

# (law, (target counts a block, shift), cycles): kp's spread is read over the second half of
# each run; every target was read at CALIBRATION
SETTINGS       = (("dither", (("target", 59), ("shift", 16)), 1_200_000),
                  ("sign", (("target", 41), ("shift", 11)), 300_000),
                  ("lag", (("target", 169), ("shift", 12)), 300_000))
CYCLES         = dict((law, n) for law, _, n in SETTINGS)
RAMP_CASES     = (("tt", 2.8, 0.1e6), ("tt", 2.8, 0.4e6), ("tt", 3.2, 0.1e6), ("tt", 4.0, 0.4e6),
                  ("ss", 2.8, 0.1e6), ("ff", 2.8, 0.1e6))


def grid() -> list:
    return [(s, fc) for s in SIGMAS_PS for fc in CORNERS_HZ]


def first_jobs() -> list:
    jobs = []
    for law, setting, _ in SETTINGS:
        jobs += [("adapt", (law, setting, s, fc, None)) for s, fc in grid()]
        jobs.append(("adapt", (law, setting, 0.0, 0.0, None)))
    law, setting, _ = SETTINGS[0]
    jobs += [("adapt", (law, setting, *CALIBRATION, f)) for f in TONES_HZ]
    jobs.append(("adapt", (law, setting, *CALIBRATION, "jitter")))
    jobs.append(("adapt", (law, setting, *CALIBRATION, ("hold", TONES_HZ[-1]))))
    return jobs


def second_jobs(res: dict) -> list:
    jobs = []
    for law, setting, _ in SETTINGS:
        for s, fc in grid():
            lo, mid, hi = res[("adapt", (law, setting, s, fc, None))]["kp"]
            kps = (lo, hi) if law == SETTINGS[0][0] else (mid,)
            jobs += [("bw", (int(round(kp)), s, fc)) for kp in kps]
    law, setting, _ = SETTINGS[0]
    for s, fc in SMALL_TONE:
        mid = res[("adapt", (law, setting, s, fc, None))]["kp"][1]
        jobs += [("bw", (int(round(mid)), s, fc, amp)) for amp in (TONE_PS, SMALL_TONE_PS)]
    for corner, s, fc in RAMP_CASES:
        lo = res[("adapt", (law, setting, s, fc, None))]["kp"][0]
        jobs.append(("ramp", (int(round(lo)), corner, s, fc)))
    return jobs


def spread(kp) -> float:
    lo, mid, hi = kp
    return 100 * max(hi / mid - 1, 1 - lo / mid)


def report(res: dict) -> str:
    out = []
    law, setting, _ = SETTINGS[0]

    # the dither law over the grid
    rows = []
    for s, fc in grid():
        a = res[("adapt", (law, setting, s, fc, None))]
        lo, mid, hi = a["kp"]
        bw_lo = res[("bw", (int(round(lo)), s, fc))]
        bw_hi = res[("bw", (int(round(hi)), s, fc))]
        ok = all(np.isfinite((bw_lo, bw_hi))) and AIM_MHZ[0] <= bw_lo and bw_hi <= AIM_MHZ[1]
        conv = "--" if a["converge"] is None else f"{a['converge'] / 1000:.0f}"
        rows.append([f"{s:.1f}", f"{fc / 1e6:.1f}", f"{lo:.0f}", f"{mid:.0f}", f"{hi:.0f}",
                     f"{spread(a['kp']):.1f}", conv, fmt(bw_lo), fmt(bw_hi),
                     "yes" if ok else "no"])
    out.append(f"# {LAWS[law].name}: settled kp (5, 50, 95 %), spread (+-%), convergence (k "
               "cycles), bandwidth (MHz) held at kp 5 % and 95 %\n" + rst_table(
                   ["sigma_w (ps)", "corner (MHz)", "kp 5%", "kp 50%", "kp 95%", "spread",
                    "converged", "bw at 5%", "bw at 95%", "in aim"], rows))

    # the other laws at their median kp
    head = ["sigma_w (ps)", "corner (MHz)"]
    for name, _, _ in SETTINGS[1:]:
        head += [f"{name} kp", "spread", "bw"]
    rows = []
    for s, fc in grid():
        row = [f"{s:.1f}", f"{fc / 1e6:.1f}"]
        for name, st, _ in SETTINGS[1:]:
            a = res[("adapt", (name, st, s, fc, None))]
            mid = a["kp"][1]
            row += [f"{mid:.0f}", f"{spread(a['kp']):.1f}", fmt(res[("bw", (int(round(mid)), s, fc))])]
        rows.append(row)
    out.append("# the other laws: median kp, spread (+-%), bandwidth (MHz) held at the median\n"
               + rst_table(head, rows))

    # tones, reference jitter and the hold at CALIBRATION
    rows = []
    base = res[("adapt", (law, setting, *CALIBRATION, None))]
    rows.append(["none", *(f"{x:.0f}" for x in base["kp"]), f"{base['rms_ps']:.1f}"])
    for f in TONES_HZ:
        a = res[("adapt", (law, setting, *CALIBRATION, f))]
        rows.append([f"tone {f / 1e6:.2f} MHz", *(f"{x:.0f}" for x in a["kp"]),
                     f"{a['rms_ps']:.1f}"])
    a = res[("adapt", (law, setting, *CALIBRATION, "jitter"))]
    rows.append([f"{REF_JITTER_PS:.0f} ps rms in band", *(f"{x:.0f}" for x in a["kp"]),
                 f"{a['rms_ps']:.1f}"])
    a = res[("adapt", (law, setting, *CALIBRATION, ("hold", TONES_HZ[-1])))]
    rows.append([f"hold, then tone {TONES_HZ[-1] / 1e6:.0f} MHz", *(f"{x:.0f}" for x in a["kp"]),
                 f"{a['rms_ps']:.1f}"])
    out.append(f"# {LAWS[law].name} at sigma_w {CALIBRATION[0]} ps, {CALIBRATION[1] / 1e6:.1f} MHz "
               "corner: kp (5, 50, 95 %) and phase error rms (ps) under reference modulation\n"
               + rst_table(["reference", "kp 5%", "kp 50%", "kp 95%", "rms (ps)"], rows))

    # the tone's own size
    rows = []
    for s, fc in SMALL_TONE:
        mid = int(round(res[("adapt", (law, setting, s, fc, None))]["kp"][1]))
        rows.append([f"{s:.1f}", f"{fc / 1e6:.1f}", str(mid),
                     *(fmt(res[("bw", (mid, s, fc, amp))]) for amp in (TONE_PS, SMALL_TONE_PS))])
    out.append(f"# {LAWS[law].name}: bandwidth (MHz) held at the median kp, swept with a "
               f"{TONE_PS:.0f} ps and a {SMALL_TONE_PS:.0f} ps tone\n" + rst_table(
                   ["sigma_w (ps)", "corner (MHz)", "KP_TRK", f"{TONE_PS:.0f} ps",
                    f"{SMALL_TONE_PS:.0f} ps"], rows))

    # noise-free
    rows = []
    for name, st, _ in SETTINGS:
        a = res[("adapt", (name, st, 0.0, 0.0, None))]
        rows.append([LAWS[name].name, *(f"{x:.0f}" for x in a["kp"])])
    out.append(f"# noise-free (detector 0.3 ps): kp (5, 50, 95 %), floor {KP_FLOOR}\n"
               + rst_table(["law", "kp 5%", "kp 50%", "kp 95%"], rows))

    # the test ramp at the lowest kp
    rows = []
    for corner, s, fc in RAMP_CASES:
        lo = int(round(res[("adapt", (law, setting, s, fc, None))]["kp"][0]))
        e, unlocked, hops = res[("ramp", (lo, corner, s, fc))]
        rows.append([corner, f"{s:.1f}", f"{fc / 1e6:.1f}", str(lo),
                     f"{fmt(e, '.1f')} ({unlocked}, {hops})"])
    out.append(f"# test ramp at N = 16 at the {LAWS[law].name} law's kp 5 %: largest phase error "
               "(ps), (unlocked cycles, hops)\n"
               + rst_table(["corner", "sigma_w (ps)", "corner (MHz)", "KP_TRK", "ramp"], rows))
    return "\n\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.parse_args(argv)
    t0 = time.time()
    res, cpu = run_all(first_jobs())
    more, cpu2 = run_all(second_jobs(res))
    res.update(more)
    print(report(res))
    print(f"# cpu_s {cpu + cpu2:.0f} wall_s {time.time() - t0:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
