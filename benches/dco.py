"""DCO bench: bias + DAC + op-amp + replica + ring + three d2s (and the forwarded-clock buffer into 150 fF).

Command bench of signoff (bench `dco`), run once a corner and temperature end. One ngspice deck holds the
group level dco_core of analog/pll_analog.spice, its divider output loaded by div2, and every DAC line on a DC
source through 2 kohm, changed with `alter` between transients. Each transient starts from the operating point
with a kick (.ic on ring stage 1, released at t = 0) and times RISES rising zero crossings of ring stage 1's
differential output (p1 - n1; the d2s's AC coupling settles more slowly than the ring); the frequency is taken
over the last four periods. A first pass of four points estimates f against the
code, so that each point then runs just long enough, with a maximum step of T/50 or less.

Points: every band b = 0..31 at fine codes 0, 512 and 1023 at 1.71 and 1.89 V, and codes 0 and 1023 at the
corner's supply when that is not an end of the range.

Prints (schematic figures, with the corner's models and temperature):
  fmin_mhz        band 0, code 0, at the corner's supply
  fmax_mhz        band 31, code 1023, at the corner's supply
  overlap_min     least share of a band's fine range that its neighbour also covers, over all adjacent pairs
  supply_sens     worst |(df/f)/(dVDD/VDD)| between 1.71 and 1.89 V, every band at codes 0, 512 and 1023
  lsb_khz         fine step of the band whose centre is nearest 1.0 GHz (its fine range / 1023)
  f1g_band        that band
  settle_pct_max  worst change of the period between the two pairs of measured periods (the kick's settling)
  cpu_s           CPU seconds of the simulations
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from plurell import ngspice as ng  # noqa: E402

SUPPLIES = (1.71, 1.89)          # the ends of the supply range
CODES = (0, 512, 1023)
F_TARGET = 1.0e9
RISES = 9                        # rising crossings timed a point; the frequency is taken over the last four
T_START = 1.5e-9                 # allowance for the kick to become a full-swing oscillation
PROBE_TSTOP = 22e-9              # first pass, before the frequency is known (8 rises down to 0.45 GHz)
PROBE_TMAX = 12e-12              # first pass: T/50 at 1.67 GHz


def deck_head(c: ng.Corner, title: str) -> str:
    """The DCO as the architecture defines its bench: dco_core (bias, DAC, replica, op-amp, ring, three d2s,
    forwarded-clock buffer into 150 fF), loaded on its divider output by div2, every control line on a DC
    source through 2 kohm."""
    lines = [f"* {title}",
             f".include {c.header}",
             f".include {c.netlist}",
             f".include {ng.ROOT}/analog/pll_analog.spice",
             ".options method=trap",
             "Vsup vdd 0 {vdd}",
             "* control lines from the logic: DC levels through a kit buffer's 2 kohm",
             "Ven en_s 0 {vdd}", "Ren en_s en 2k",
             "* forwarded-clock load of the link; the divider's first stage on the divider output",
             "Cload fclk 0 150f",
             "xdiv2 vdd 0 ck_dv q2 div2",
             "Cw_ck_dv ck_dv 0 2.75f", "Cw_q2 q2 0 2.75f"]
    for n in ng.CODE_LINES:
        lines += [f"V{n} {n}_s 0 0", f"R{n} {n}_s {n} 2k"]
    ports = " ".join(["vdd", "0", "en"] + ng.CODE_LINES + ["fclk", "ck_dv"])
    lines.append(f"xp {ports} dco_core")
    # The kick: ring stage 1 held apart at the operating point, released at t = 0.
    lines.append(f".ic v(xp.p1)={c.vdd} v(xp.n1)={c.vdd - 0.6:.3f}")
    return "\n".join(lines) + "\n"


def control(pts, f_est=None, settle: float = 0.0) -> str:
    """Control block: for each (supply, band, code) set the lines, run a transient from the operating point
    with the kick, and echo the times of the first RISES rising edges of the d2s output.

    f_est: estimated frequency of each point, which sets the run's length and its maximum step (T/50);
    None for the first pass. settle: extra time (s) before the measured edges."""
    out = [".control", "set num_threads=1", "save v(xp.p1) v(xp.n1)"]
    state: dict[str, int] = {}
    vcur = None
    for i, (v, b, c) in enumerate(pts):
        if v != vcur:
            out += [f"alter vsup dc={v}", f"alter ven dc={v}"]
            state = {}  # line levels are volts: re-set every high line at a new supply
            vcur = v
        lv = ng.code_levels(b, c)
        for n, x in lv.items():
            if state.get(n) != x:
                out.append(f"alter v{n} dc={v if x else 0}")
                state[n] = x
        if f_est is None:
            tstop, tmax = PROBE_TSTOP, PROBE_TMAX
        else:
            f = f_est[i]
            tstop, tmax = T_START + settle + (RISES + 1.0) / (0.9 * f), 1.0 / (50 * 1.1 * f)
        out.append(f"tran 1p {tstop:.4e} 0 {tmax:.4e}")
        t0 = f" td={settle:.4e}" if settle > 0 else ""
        out += [f"meas tran r{i}_{k} when v(xp.p1)=v(xp.n1) rise={k}{t0}" for k in range(1, RISES + 1)]
        out += [f"echo RES {v} {b} {c} " + " ".join(f"$&r{i}_{k}" for k in range(1, RISES + 1)),
                "destroy all"]
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def parse(log: str, pts) -> tuple[dict, float]:
    """Frequency (Hz) at each point, from the last four periods, and the worst settling error (%): the
    change between the mean period of the two periods before them and of the last two."""
    freq, settle = {}, 0.0
    for fields in ng.result_lines(log, "RES"):
        if len(fields) != 3 + RISES:
            raise ng.SimulationError(f"garbled result line: RES {' '.join(fields)}")
        v, b, c = float(fields[0]), int(fields[1]), int(fields[2])
        r = [float(x) for x in fields[3:]]
        d = [r[k + 1] - r[k] for k in range(RISES - 1)]
        if min(d) <= 0:
            raise ng.SimulationError(f"no oscillation measured at {v} V, band {b}, code {c}")
        freq[(v, b, c)] = 4 / (r[-1] - r[-5])
        early, late = (d[-4] + d[-3]) / 2, (d[-2] + d[-1]) / 2
        settle = max(settle, abs(late - early) / late * 100)
    missing = [p for p in pts if p not in freq]
    if missing:
        raise ng.SimulationError(f"{len(missing)} of {len(pts)} points gave no frequency, first {missing[0]}")
    return freq, settle


def points(vdd: float) -> list[tuple[float, int, int]]:
    """(supply, band, code): every band at codes 0, 512, 1023 at both supply ends, and codes 0 and 1023 at
    the corner's supply when it is not an end; ordered so that few lines change between points."""
    sup = sorted(set(SUPPLIES) | {round(vdd, 4)})
    pts = []
    for v in sup:
        codes = CODES if v in SUPPLIES else (0, 1023)
        for b in range(32):
            for c in (codes if b % 2 == 0 else codes[::-1]):
                pts.append((v, b, c))
    return pts


def measure(c: ng.Corner, pts, name: str) -> tuple[dict, float, float]:
    """Two passes: four probe points at the corner's supply give f against p = 512*band + code, then every
    point runs for its own length with its own maximum step. Returns (frequencies, settle %, CPU s)."""
    probe = [(c.vdd, 0, 0), (c.vdd, 10, 512), (c.vdd, 21, 512), (c.vdd, 31, 1023)]
    log, cpu1 = ng.run(deck_head(c, f"Plurell DCO bench probe at {c.name}") + control(probe), name + "_probe",
                       c.run_dir)
    fp, _ = parse(log, probe)
    px = [512 * b + k for _, b, k in probe]
    fy = [fp[q] for q in probe]
    est = [float(np.interp(512 * b + k, px, fy)) for _, b, k in pts]
    log, cpu2 = ng.run(deck_head(c, f"Plurell DCO bench at {c.name}") + control(pts, est), name, c.run_dir)
    freq, settle = parse(log, pts)
    return freq, settle, cpu1 + cpu2


def analyse(freq: dict[tuple[float, int, int], float], vdd: float) -> dict[str, float]:
    """Figures of the bench from the measured frequencies (Hz) at (supply, band, code)."""
    vc = round(vdd, 4)
    f = {(b, k): freq[(vc, b, k)] for b in range(32) for k in (0, 1023)}
    fig = {"fmin_mhz": f[(0, 0)] / 1e6, "fmax_mhz": f[(31, 1023)] / 1e6}
    ov = []
    for b in range(31):
        shared = f[(b, 1023)] - f[(b + 1, 0)]
        ov.append(shared / (f[(b, 1023)] - f[(b, 0)]))
        ov.append(shared / (f[(b + 1, 1023)] - f[(b + 1, 0)]))
    fig["overlap_min"] = min(ov)
    v1, v2 = SUPPLIES
    sens = []
    for b in range(32):
        for k in CODES:
            f1, f2 = freq[(v1, b, k)], freq[(v2, b, k)]
            sens.append(abs((f2 - f1) / ((f1 + f2) / 2)) / ((v2 - v1) / ((v1 + v2) / 2)))
    fig["supply_sens"] = max(sens)
    # the band that holds 1.0 GHz nearest its centre, and its fine step
    mid = {b: (f[(b, 0)] + f[(b, 1023)]) / 2 for b in range(32)}
    b1 = min(range(32), key=lambda b: abs(mid[b] - F_TARGET))
    fig["f1g_band"] = b1
    fig["lsb_khz"] = (f[(b1, 1023)] - f[(b1, 0)]) / 1023 / 1e3
    return fig


def main() -> int:
    c = ng.Corner.from_env()
    pts = points(c.vdd)
    freq, settle, cpu = measure(c, pts, "dco")
    # Raw table for the datasheet's tuning curves (run folder only; never committed).
    with open(c.run_dir / "dco_points.csv", "w") as fh:
        fh.write("vdd,band,code,f_hz\n")
        for (v, b, k), fr in sorted(freq.items()):
            fh.write(f"{v},{b},{k},{fr:.6e}\n")
    fig = analyse(freq, c.vdd)
    fig["settle_pct_max"] = settle
    fig["cpu_s"] = cpu
    for k, val in fig.items():
        print(f"{k} = {val:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ng.SimulationError as exc:
        print(f"dco bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
