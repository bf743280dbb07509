# =============================================================================================
# gear_study.py                  gear gains in the DCO's own noise
# =============================================================================================
"""Both gears' bandwidths, the tracking jitter and the test ramp over gain candidates (model).

Every figure comes from plurell/model.py on the committed fits (tests/cases/dco_fits.toml). The
gains are set in the module, where the twin reads them at reset and Params when it is made.
Runs go two at a time in processes forked from this script.
"""
from __future__ import annotations

import argparse
import contextlib
import math
import multiprocessing
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from plurell import model  # noqa: E402
from plurell import phasenoise as pn  # noqa: E402

FITS_FILE = HERE.parent / "tests" / "cases" / "dco_fits.toml"

# ---- candidates and noise grid ----------------------------------------------------------------
# Each pair is run as one register set: the tracking figures hardly depend on KP_ACQ, and the
# acquisition figures not on KP_TRK, so three pairs sample both axes. The reset pair of the
# model must be one of them: its test ramp is also run on two more noise seeds.
PAIRS          = ((300, 880), (320, 760), (340, 1000))
SIGMAS_PS      = (2.0, 2.4, 2.8, 3.2, 4.0, 6.0)
CORNERS_HZ     = (0.1e6, 0.4e6, 1.6e6)
QUIET          = (2.8, 0.1e6)          # the quietest DCO expected: the highest bandwidths
RATIOS         = (14, 16, 18)

# ---- limits, printed and not gated ------------------------------------------------------------
TRK_MAX_MHZ    = 1.5
ACQ_MHZ        = (4.0, 6.0)
RAMP_MAX_PS    = 100.0

# ---- jitter, in the jitter bench's form -------------------------------------------------------
JITTER_P_LOCK  = 6600
JITTER_SETTLE  = 2000
JITTER_CYCLES  = 18384
JITTER_SEEDS   = (7, 8, 9)
BAND_HZ        = (100e3, 31.25e6)

# ---- the model test's ramp: the specification's rate over its first 4 ms ----------------------
TEST_RAMP      = 250_000
FULL_RAMP      = 937_500
RAMP_SETTLE    = 2500
RAMP_NOISE     = ((2.8, 0.1e6), (2.8, 0.4e6), (3.0, 0.1e6), (3.2, 0.1e6), (4.0, 0.4e6))
RAMP_SEEDS     = (1, 2, 3)             # noise seeds of the reset pair's ramps at QUIET
PLANT          = {"window_ns": (-0.6, 0.6), "offset_ps": 6.0, "noise_ps": 0.3,
                  "window_ps": model.WINDOW_PS}
WORKERS        = 2


def fits() -> dict:
    return tomllib.loads(FITS_FILE.read_text())


def curve(name: str):
    f = fits()[name]
    return model.LadderDco(f["f_mhz"], f["band_step"])


@contextlib.contextmanager
def gains(kp_trk: int, kp_acq: int):
    saved = model.KP_TRK, model.KP_ACQ
    model.KP_TRK, model.KP_ACQ = kp_trk, kp_acq
    try:
        yield
    finally:
        model.KP_TRK, model.KP_ACQ = saved


def noise(sigma_ps: float, corner_hz: float) -> dict:
    h0 = model.h0_from_sigma_w(sigma_ps)
    return {"h0": h0, "h_flicker": corner_hz * h0}


# ---- one case each ----------------------------------------------------------------------------

def bandwidths(pair, fit: str, ratio: int, sigma_ps: float, corner_hz: float):
    """(acquisition, tracking) -3 dB in MHz from reset; nan where the loop slips or never locks."""
    with gains(*pair):
        try:
            return model.bandwidths_from_reset(curve(fit), ratio, **noise(sigma_ps, corner_hz))
        except ValueError:
            return math.nan, math.nan


def jitter(kp_trk: int, sigma_ps: float, corner_hz: float) -> float:
    """Worst band rms (ps) of the output phase over the seeds, in the tracking gear."""
    worst = 0.0
    with gains(kp_trk, model.KP_ACQ):
        for seed in JITTER_SEEDS:
            prm = model.params_for(JITTER_P_LOCK, N=16, noise_ps=0.3, seed=seed)
            y = model.dco_noise_series(**noise(sigma_ps, corner_hz), n=JITTER_CYCLES + 1,
                                       seed=seed)
            r = model.simulate(prm, JITTER_CYCLES, gear="trk", dco_drift=-y)
            x = r.output_phase_ps[JITTER_SETTLE:JITTER_CYCLES]
            worst = max(worst, pn.band_rms(x, model.Params().f_ref, *BAND_HZ))
    return worst


def ramp(pair, corner: str, sigma_ps: float, corner_hz: float,
         seed: int = 1) -> tuple[float, int, int]:
    """(largest |phase error| in ps, unlocked cycles, hops) of the test ramp at N = 16, the
    noise series drawn from (seed, 16)."""
    cold = curve(f"{corner}_m40")
    hot = model.BlendDco(cold, curve(f"{corner}_105"), TEST_RAMP / FULL_RAMP)
    with gains(*pair):
        r = model.temperature_ramp(cold, hot, 16, TEST_RAMP, RAMP_SETTLE, seed=1,
                                   noise_seed=(seed, 16), **noise(sigma_ps, corner_hz), **PLANT)
    return r.phase_error_ps, r.unlocked_cycles, r.hops


def _task(job):
    t0 = time.process_time()
    kind, args = job
    out = {"bw": bandwidths, "jitter": jitter, "ramp": ramp}[kind](*args)
    return out, time.process_time() - t0


def run_all(jobs: list) -> tuple[dict, dict]:
    """Results and CPU seconds, each by job."""
    with ProcessPoolExecutor(WORKERS, mp_context=multiprocessing.get_context("fork")) as pool:
        done = dict(zip(jobs, pool.map(_task, jobs)))
    return {j: v for j, (v, _) in done.items()}, {j: t for j, (_, t) in done.items()}


# ---- tables -----------------------------------------------------------------------------------

def reset_pair() -> tuple[int, int]:
    pair = (model.KP_TRK, model.KP_ACQ)
    if pair not in PAIRS:
        raise ValueError(f"the model's reset gains {pair} are not among the candidates {PAIRS}")
    return pair


def jobs_of_study() -> list:
    jobs = [("ramp", (reset_pair(), c, *QUIET, seed)) for seed in RAMP_SEEDS[1:]
            for c in ("tt", "ss", "ff")]
    # ramps first: they are the longest runs
    for pair in PAIRS:
        for sigma, fc in RAMP_NOISE:
            jobs.append(("ramp", (pair, "tt", sigma, fc)))
        for corner in ("ss", "ff"):
            jobs.append(("ramp", (pair, corner, *QUIET)))
    for pair in PAIRS:
        for fit in fits():
            for ratio in RATIOS:
                jobs.append(("bw", (pair, fit, ratio, 0.0, 0.0)))
                jobs.append(("bw", (pair, fit, ratio, *QUIET)))
        for sigma in SIGMAS_PS:
            for fc in CORNERS_HZ:
                if (sigma, fc) != QUIET:
                    jobs.append(("bw", (pair, "tt_25", 16, sigma, fc)))
                jobs.append(("jitter", (pair[0], sigma, fc)))
    return jobs


def fmt(x: float, spec: str = "5.2f") -> str:
    return "--" if not np.isfinite(x) else format(x, spec)


def rst_table(head: list[str], rows: list[list[str]]) -> str:
    cols = list(zip(head, *rows))
    width = [max(len(c) for c in col) for col in cols]
    rule = "  ".join("=" * w for w in width)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(head, width)), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(r, width)) for r in rows]
    return "\n".join(lines + [rule])


def report(res: dict) -> str:
    out = []
    names = list(fits())

    # noise grid at tt_25, N = 16
    head = ["sigma_w (ps)", "corner (MHz)"]
    for kt, ka in PAIRS:
        head += [f"trk {kt}", f"jitter {kt}", f"acq {ka}"]
    rows = []
    free = {pair: res[("bw", (pair, "tt_25", 16, 0.0, 0.0))] for pair in PAIRS}
    rows.append(["noise-free", ""] + sum(([fmt(free[p][1]), "", fmt(free[p][0])] for p in PAIRS), []))
    for sigma in SIGMAS_PS:
        for fc in CORNERS_HZ:
            row = [f"{sigma:.1f}", f"{fc / 1e6:.1f}"]
            for pair in PAIRS:
                acq, trk = res[("bw", (pair, "tt_25", 16, sigma, fc))]
                row += [fmt(trk), fmt(res[("jitter", (pair[0], sigma, fc))], "5.1f"), fmt(acq)]
            rows.append(row)
    out.append("# bandwidths (MHz) and jitter (ps rms), tt_25 at N = 16\n"
               + rst_table(head, rows))

    # every fit and ratio at the quietest noise, the noise-free figure beside it
    head = ["fit", "N"]
    for kt, ka in PAIRS:
        head += [f"trk {kt}", "free", f"acq {ka}", "free"]
    rows = []
    for fit in names:
        for ratio in RATIOS:
            row = [fit, str(ratio)]
            for pair in PAIRS:
                acq, trk = res[("bw", (pair, fit, ratio, *QUIET))]
                facq, ftrk = res[("bw", (pair, fit, ratio, 0.0, 0.0))]
                row += [fmt(trk), fmt(ftrk), fmt(acq), fmt(facq)]
            rows.append(row)
    worst = ["worst", ""]
    for pair in PAIRS:
        trk = [res[("bw", (pair, f, n, *QUIET))][1] for f in names for n in RATIOS]
        acq = [res[("bw", (pair, f, n, *QUIET))][0] for f in names for n in RATIOS]
        worst += [fmt(max(trk)) if all(map(np.isfinite, trk)) else "--", "",
                  f"{min(acq):.2f}-{max(acq):.2f}" if all(map(np.isfinite, acq)) else "--", ""]
    rows.append(worst)
    out.append(f"# bandwidths (MHz) at sigma_w {QUIET[0]} ps, {QUIET[1] / 1e6:.1f} MHz corner, "
               "every fit and ratio\n" + rst_table(head, rows))

    # the test ramp
    head = ["corner", "sigma_w (ps)", "corner (MHz)"] + [f"{kt}/{ka}" for kt, ka in PAIRS]
    rows = []
    cases = [("tt", s, f) for s, f in RAMP_NOISE] + [("ss", *QUIET), ("ff", *QUIET)]
    for c, s, f in cases:
        row = [c, f"{s:.1f}", f"{f / 1e6:.1f}"]
        for pair in PAIRS:
            e, unlocked, hops = res[("ramp", (pair, c, s, f))]
            row.append(f"{fmt(e, '.1f')} ({unlocked}, {hops})")
        rows.append(row)
    out.append("# test ramp at N = 16: largest phase error (ps), (unlocked cycles, hops)\n"
               + rst_table(head, rows))

    # the reset pair's ramp on other noise seeds
    pair = reset_pair()
    rows = []
    for seed in RAMP_SEEDS:
        row = [str(seed)]
        for c in ("tt", "ss", "ff"):
            key = ("ramp", (pair, c, *QUIET, seed)) if seed != 1 else ("ramp", (pair, c, *QUIET))
            e, unlocked, hops = res[key]
            row.append(f"{fmt(e, '.1f')} ({unlocked}, {hops})")
        rows.append(row)
    out.append(f"# test ramp of the reset pair {pair[0]}/{pair[1]} at sigma_w {QUIET[0]} ps, "
               f"{QUIET[1] / 1e6:.1f} MHz corner, by noise seed\n"
               + rst_table(["seed", "tt", "ss", "ff"], rows))
    return "\n\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.parse_args(argv)
    t0 = time.time()
    res, cpu = run_all(jobs_of_study())
    print(report(res))
    kinds = {kind: sum(t for (k, _), t in cpu.items() if k == kind) for kind, _ in cpu}
    print(f"# cpu_s {sum(cpu.values()):.0f} ("
          + ", ".join(f"{k} {t:.0f}" for k, t in kinds.items()) + f") wall_s {time.time() - t0:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
