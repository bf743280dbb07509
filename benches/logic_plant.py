# ==============================================================================
# logic_plant.py                 DCO fits, code lines and divided-clock edges
# ==============================================================================
"""Helpers of the logic bench between the model's plant and the RTL's pins."""

from __future__ import annotations

import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FITS = ROOT / "tests" / "cases" / "dco_fits.toml"

BAND_STEP = 512
M_TO_N = {0: 14, 1: 16, 2: 18}


# ---- DCO fits ----------------------------------------------------------------

def load_fits(path: Path = FITS) -> dict:
    """Fits of tests/cases/dco_fits.toml by name; a missing or incomplete entry raises."""
    from plurell.model import LADDER_NODES

    with open(path, "rb") as fh:
        table = tomllib.load(fh)
    fits = {}
    for name, row in table.items():
        if not isinstance(row, dict):
            raise ValueError(f"{path.name}: {name} is not a table")
        for key in ("corner", "temp", "band_step", "f_mhz", "source"):
            if key not in row:
                raise ValueError(f"{path.name}: {name} has no {key}")
        f = row["f_mhz"]
        if not (isinstance(f, list) and len(f) == len(LADDER_NODES)
                and all(a < b for a, b in zip(f, f[1:])) and f[0] > 0
                and 0.9 * BAND_STEP < row["band_step"] < 1.1 * BAND_STEP):
            raise ValueError(f"{path.name}: {name} is not a rising ladder")
        fits[name] = row
    if not fits:
        raise ValueError(f"{path.name}: no fit")
    return fits


def curve(row: dict, factor: float = 1.0):
    """The model's LadderDco of a fit, its frequency scaled by `factor`."""
    from plurell.model import LadderDco
    return LadderDco(row["f_mhz"], float(row["band_step"]), factor)


def position(dco, f_hz: float, lo: float = 0.0, hi: float = 31.0 * BAND_STEP + 1023) -> float:
    """512*band + code at which a rising curve runs at f_hz (bisection, codes as reals, from
    band 0 code 0 to band 31 code 1023)."""
    def f_at(x):
        b = min(31, math.floor(x / BAND_STEP))
        return dco.f_hz(b, x - BAND_STEP * b)
    if not f_at(lo) <= f_hz <= f_at(hi):
        raise ValueError(f"{f_hz / 1e6:.1f} MHz is off the curve")
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if f_at(mid) < f_hz else (lo, mid)
    return 0.5 * (lo + hi)


def lsb_rel(dco, band: int, code: float) -> float:
    """Relative frequency step of one fine LSB at (band, code)."""
    return math.log(dco.f_hz(band, code + 1) / dco.f_hz(band, code))


# ---- reference steps -----------------------------------------------------------

def rewind(plant, t: float) -> None:
    """Move the plant back to t (s) over a stretch that nothing has seen yet, as a reference
    edge brought earlier needs: the divided phase and the edge count go back with it."""
    if t >= plant.t:
        return
    if plant.running:
        theta = plant.theta - (plant.t - t) * plant.f
        plant.edges -= math.floor(plant.theta) - math.floor(theta)
        plant.theta = theta
    plant.t = t


# ---- the RTL's constants ------------------------------------------------------

def watchdog_bound(path: Path = ROOT / "rtl" / "plurell_ctrl.sv") -> int:
    """REF_WATCH_CYCLES of the RTL: divided cycles from the last reference edge within which
    `locked` falls. A missing or garbled constant raises."""
    import re
    m = re.search(r"^\s*localparam\s+int\s+REF_WATCH_CYCLES\s*=\s*(\d+)\s*;", Path(path).read_text(),
                  re.M)
    if not m:
        raise ValueError(f"{Path(path).name}: no localparam REF_WATCH_CYCLES")
    return int(m.group(1))


# ---- code lines --------------------------------------------------------------

def thermometer(lines: int, width: int = 31) -> int:
    """Count of a thermometer word filled from bit 0; a gap raises."""
    if lines < 0 or lines >> width:
        raise ValueError(f"thermometer word {lines:#x} wider than {width} lines")
    n = bin(lines).count("1")
    if lines != (1 << n) - 1:
        raise ValueError(f"thermometer word {lines:#x} has a gap")
    return n


def decode(band_th: int, fine_th: int, fine_bin: int, m: int) -> tuple[int, int, int]:
    """(band, fine code, N) from the DAC lines and the divider's ratio pins."""
    if m not in M_TO_N:
        raise ValueError(f"m = {m} is no divide ratio")
    if not 0 <= fine_bin < 32:
        raise ValueError(f"fine_bin = {fine_bin} out of 5 bits")
    return thermometer(band_th), 32 * thermometer(fine_th) + fine_bin, M_TO_N[m]


# ---- divided clock -----------------------------------------------------------

def transitions(theta0: float, theta1: float, t0: float, f: float,
                duty: float = 0.5) -> list[tuple[float, int]]:
    """Divided-clock transitions (time, level) while the phase runs from theta0 at t0 to
    theta1 at frequency f: rising at every whole cycle j >= 0, falling at j + duty."""
    if f <= 0.0 or theta1 <= theta0:
        return []
    out = []
    j = max(0, math.floor(theta0))
    while j <= theta1:
        for th, level in ((j, 1), (j + duty, 0)):
            if theta0 < th <= theta1:
                out.append((t0 + (th - theta0) / f, level))
        j += 1
    return out


def edge_ps(t_s: float, clock_edges_ps: tuple[int, ...]) -> int:
    """A divided-clock edge time in whole ps, kept off the reference's own edges: an edge
    at or before a reference edge stays before it, a later one after it."""
    t_ps = t_s * 1e12
    n = round(t_ps)
    for c in clock_edges_ps:
        if n == c:
            return c - 1 if t_ps <= c + 1e-6 else c + 1
    return n


# ---- ladder of a DCO bench run -----------------------------------------------

def fit_ladder(band, code, f_hz) -> tuple[float, list, float, tuple[int, int]]:
    """(band step, f in MHz at the ladder's nodes, worst error in %, its band and code) of a
    run: the band step that brings the points off the nodes closest to the spline through
    the nodes. A missing node or a falling ladder raises."""
    import numpy as np
    from scipy.optimize import minimize_scalar
    from plurell.model import LADDER_NODES, LadderDco

    at = {(int(b), int(c)): float(f) for b, c, f in zip(band, code, f_hz)}
    missing = [node for node in LADDER_NODES if node not in at]
    if missing:
        raise ValueError(f"no point at band {missing[0][0]}, code {missing[0][1]}")
    nodes = [at[node] / 1e6 for node in LADDER_NODES]
    if any(b <= a for a, b in zip(nodes, nodes[1:])):
        raise ValueError("the frequency does not rise along the ladder")
    others = [(b, c, f) for (b, c), f in at.items() if (b, c) not in LADDER_NODES]
    if not others:
        raise ValueError("no point off the nodes to fit the band step")

    def errors(step):
        dco = LadderDco(nodes, step)
        return np.array([dco.f_hz(b, c) / f - 1 for b, c, f in others])

    step = minimize_scalar(lambda s: float(np.sum(errors(s) ** 2)),
                           bounds=(0.9 * BAND_STEP, 1.1 * BAND_STEP), method="bounded",
                           options={"xatol": 1e-3}).x
    err = errors(step)
    worst = int(np.argmax(np.abs(err)))
    return float(step), nodes, float(abs(err[worst])) * 100, others[worst][:2]


def read_points(path: Path, vdd: float) -> tuple[list, list, list]:
    """(band, code, f_hz) at one supply from a DCO bench run's dco_points.csv."""
    import csv
    band, code, f = [], [], []
    with open(path, newline="") as fh:
        rows = list(csv.DictReader(fh))
    if not rows or set(rows[0]) != {"vdd", "band", "code", "f_hz"}:
        raise ValueError(f"{path}: not a table of vdd, band, code, f_hz")
    for row in rows:
        if abs(float(row["vdd"]) - vdd) < 1e-6:
            band.append(int(row["band"]))
            code.append(int(row["code"]))
            f.append(float(row["f_hz"]))
    if not f:
        raise ValueError(f"{path}: no point at {vdd} V")
    return band, code, f


if __name__ == "__main__":
    import sys

    sys.path.insert(0, str(ROOT))
    if len(sys.argv) != 3:
        sys.exit("usage: python3 benches/logic_plant.py dco_points.csv VDD")
    step, nodes, err, (b, c) = fit_ladder(*read_points(Path(sys.argv[1]), float(sys.argv[2])))
    rows = [", ".join(f"{f:.3f}" for f in nodes[i:i + 8]) for i in range(0, len(nodes), 8)]
    print(f"band_step = {step:.2f}\nf_mhz     = [\n    " + ",\n    ".join(rows) + ",\n]")
    print(f"# worst error {err:.3f}% at band {b}, code {c}")
