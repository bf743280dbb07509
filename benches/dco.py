# ==============================================================================
# dco.py                           DCO bench: settled tuning ladder
# ==============================================================================
"""DCO bench (signoff command bench `dco`): range, overlap, supply sensitivity, fine path."""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from plurell import ngspice as ng  # noqa: E402
from plurell import tuning as tu   # noqa: E402

SUPPLIES = (1.71, 1.89)
CODES    = (0, 512, 1023)
F_TARGET = 1.0e9


def figures(tn: tu.Tuning) -> dict[str, float]:
    """Figures of the bench from a tuning curve measured at the corner's supply and both ends."""
    top = tu.BANDS - 1
    f = {(b, k): tn.f_hz(b, k) for b in range(tu.BANDS) for k in (0, tu.CODES - 1)}
    fig = {"fmin_mhz": f[(0, 0)] / 1e6, "fmax_mhz": f[(top, tu.CODES - 1)] / 1e6}

    # ---- overlap of adjacent bands ---------------------------------------------------
    shares = []
    for b in range(top):
        shared = f[(b, tu.CODES - 1)] - f[(b + 1, 0)]
        shares.append(shared / (f[(b, tu.CODES - 1)] - f[(b, 0)]))
        shares.append(shared / (f[(b + 1, tu.CODES - 1)] - f[(b + 1, 0)]))
    fig["overlap_min"] = min(shares)

    # ---- supply sensitivity ---------------------------------------------------------
    v1, v2 = SUPPLIES
    sens = []
    for b in range(tu.BANDS):
        for k in CODES:
            f1, f2 = tn.f_hz(b, k, v1), tn.f_hz(b, k, v2)
            sens.append(abs((f2 - f1) / ((f1 + f2) / 2)) / ((v2 - v1) / ((v1 + v2) / 2)))
    fig["supply_sens"] = max(sens)

    # ---- fine range in band steps, and the fine gain's sign ------------------------------
    ratios, rising = [], True
    for v in (None, *SUPPLIES):
        for b in range(tu.BANDS):
            fs = [tn.f_hz(b, k, v) for k in CODES]
            rising = rising and fs[0] < fs[1] < fs[2]
            if b < top:
                step = tn.f_hz(b + 1, CODES[1], v) - fs[1]
                ratios.append((fs[2] - fs[0]) / step if step > 0 else -1.0)
    fig["fine_range_steps_min"] = min(ratios)
    fig["fine_range_steps_max"] = max(ratios)
    fig["fine_gain_rising"] = int(rising)

    # ---- band nearest 1.0 GHz and its fine step -----------------------------------------
    mid = {b: (f[(b, 0)] + f[(b, tu.CODES - 1)]) / 2 for b in range(tu.BANDS)}
    b1 = min(range(tu.BANDS), key=lambda b: abs(mid[b] - F_TARGET))
    fig["f1g_band"] = b1
    fig["lsb_khz"] = (f[(b1, tu.CODES - 1)] - f[(b1, 0)]) / (tu.CODES - 1) / 1e3
    fig["settle_pct_max"] = tn.settle_pct_max
    fig["interp_pct_max"] = tn.interp_pct_max
    fig["vn_gap_uv"] = tn.vn_gap_uv
    fig["fmin_early_mhz"] = tn.early_hz / 1e6
    return fig


def write_points(tn: tu.Tuning, path: Path) -> None:
    """Tuning table for doc/plots.py: every band at codes 0, 512 and 1023 at every supply."""
    with open(path, "w") as fh:
        fh.write("vdd,band,code,f_hz\n")
        for v in tn.supplies:
            for b in range(tu.BANDS):
                for k in CODES:
                    fh.write(f"{v},{b},{k},{tn.f_hz(b, k, v):.6e}\n")


def main() -> int:
    corner = ng.Corner.from_env()
    tn = tu.measure_tuning(corner, "dco", supplies=SUPPLIES)
    write_points(tn, corner.run_dir / "dco_points.csv")
    fig = figures(tn)
    fig["cpu_s"] = tn.cpu_s
    for k, val in fig.items():
        print(f"{k} = {val:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ng.SimulationError as exc:
        print(f"dco bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
