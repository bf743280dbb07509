# ==============================================================================
# fclk_start.py           forwarded clock from the operating point
# ==============================================================================
"""Forwarded-clock start bench (signoff command bench `fclk_start`): the DCO as pll_analog joins it,
every node from its operating point, the ring kicked once; does fclk follow the ring, and at what duty."""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from plurell import measure as ms   # noqa: E402
from plurell import ngspice as ng   # noqa: E402
from plurell import raw             # noqa: E402
from plurell import tuning as tu    # noqa: E402

# ---- 1.0 GHz point: the nominal ss sample runs at 1000.1 MHz there (this bench) ----
POINTS = {"ss": (13, 684)}

# ---- run and reads --------------------------------------------------------------
STOP_S   = 200e-9
STEP_S   = 10e-12       # 20 ps beats with the period and moves each cycle's duty by 0.1 %
EDGES_S  = 100e-9       # edges counted over the last 100 ns
DUTY_S   = 50e-9        # duty over whole ring periods in the last 50 ns, and its two halves


def summing_current(c: ng.Corner, band: int, code: int) -> float:
    """The sample's own DAC current at (band, code), from a DC point of its bias and DAC."""
    fed = tu.fed_core(c.run_dir / "dco_core_fed.spice")
    deck = tu.sweep_deck(c, c.header, [(c.vdd, 0, 1, "sum.txt")], [(band, code)], fed)
    ng.run(deck, "fclk_start_sum", c.run_dir)
    _, isum, _ = tu.read_sweep(c.run_dir / "sum.txt", [(band, code)], 0, c.temp)
    return isum[(band, code)]


def deck(c: ng.Corner, band: int, code: int, isum: float) -> str:
    fed = c.run_dir / "dco_core_fed.spice"
    head = tu.deck_head(c, c.header, "Plurell forwarded-clock start bench",
                        levels_by_point=[ng.code_levels(band, code)], fed=fed)
    feed = " ".join(f"{k}={v:.6e}" for k, v in tu.feed_params(band, isum).items())
    body = [
        "* ---- the DAC's current at the point, and one kick into ring stage 1 " + "-" * 9,
        "* This .param comes after the head's zero feed, so ngspice takes it.",
        f".param {feed}",
        "Ik       0      xp.p1  pulse(0 50u 0.1n 20p 20p 100p 1)",
        "",
        ".control",
        "set num_threads=1",
        "save v(fclk) v(ck_dv) v(xp.xdcc.vc) v(xp.xdcc.xr)",
        f"tran 1p {STOP_S:.4e} 0 {STEP_S:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata fclk_start.txt v(fclk) v(ck_dv) v(xp.xdcc.vc) v(xp.xdcc.xr)",
        "echo START_DONE",
        ".endc",
        ".end",
    ]
    return head + "\n".join(body) + "\n"


def high_share_over_periods(t, v, level: float, ring_rises) -> float:
    """Share of the time between the first and last of `ring_rises` that v spends above level:
    the duty of a running clock, 1 or 0 for a stopped one."""
    if len(ring_rises) < 2:
        raise ms.MeasureError("fewer than two ring edges in the duty window")
    return ms.high_share(t, v, level, ring_rises[0], ring_rises[-1])


def figures(t, fclk, ck_dv, vdd: float) -> dict[str, float]:
    half = vdd / 2
    end = t[-1]
    ring = ms.crossings(t, ck_dv, half, "rising")
    ring_edges = ring[ring >= end - EDGES_S]
    fclk_rises = ms.crossings(t, fclk, half, "rising")
    fclk_edges = fclk_rises[fclk_rises >= end - EDGES_S]
    if ring_edges.size < 10:
        raise ms.MeasureError(f"the ring made {ring_edges.size} edges in the last {EDGES_S * 1e9:g} ns")
    window = ring[ring >= end - DUTY_S]
    if window.size < 5:
        raise ms.MeasureError(f"the ring made {window.size} edges in the last {DUTY_S * 1e9:g} ns")
    mid = window[len(window) // 2]
    first, second = window[window <= mid], window[window >= mid]
    d1 = high_share_over_periods(t, fclk, half, first)
    d2 = high_share_over_periods(t, fclk, half, second)
    return {"edge_ratio": fclk_edges.size / ring_edges.size,
            "duty_pct": 100 * high_share_over_periods(t, fclk, half, window),
            "duty_settle_pct": 100 * abs(d2 - d1),
            "f_mhz": (ring_edges.size - 1) / (ring_edges[-1] - ring_edges[0]) / 1e6}


def main() -> int:
    c = ng.Corner.from_env()
    if c.name not in POINTS:
        raise ng.SimulationError(f"no 1.0 GHz point for corner {c.name}")
    band, code = POINTS[c.name]
    isum = summing_current(c, band, code)
    log, cpu = ng.run(deck(c, band, code, isum), "fclk_start", c.run_dir)
    if "START_DONE" not in log:
        raise ng.SimulationError("the run did not reach its end")
    tab = raw.read_wrdata(c.run_dir / "fclk_start.txt", ["fclk", "ck_dv", "vc", "xr"])
    fig = figures(tab.scale, tab["fclk"], tab["ck_dv"], c.vdd)
    fig["trim_start_mv"] = 1e3 * (tab["vc"][0] - tab["xr"][0])
    fig["trim_end_mv"] = 1e3 * (tab["vc"][-1] - tab["xr"][-1])
    fig["isum_ua"] = 1e6 * isum
    fig["cpu_s"] = cpu
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ng.SimulationError, ms.MeasureError, raw.RawError) as exc:
        print(f"forwarded-clock start bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
