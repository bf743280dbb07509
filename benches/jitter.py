# ==============================================================================
# jitter.py                 integrated jitter of the loop at 1.0 GHz (estimate)
# ==============================================================================
"""Command bench `jitter`: the DCO's frequency noise (plurell.dco_noise), detector, loop model."""
from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from plurell import dco_noise as dn  # noqa: E402
from plurell import model  # noqa: E402
from plurell import netlist as nl  # noqa: E402
from plurell import ngspice as ng  # noqa: E402
from plurell import phasenoise as pn  # noqa: E402
from plurell import raw  # noqa: E402
from plurell.measure import MeasureError, crossings  # noqa: E402

# ---- loop model --------------------------------------------------------------
F_REF          = dn.F_REF
N_DIV          = dn.N_DIV
F_TARGET       = dn.F_TARGET
OFFSETS        = dn.OFFSETS
BAND_LO        = 100e3
BAND_HI        = 31.25e6
MODEL_SETTLE   = 2000
MODEL_CYCLES   = 16384
SEEDS          = (7, 8, 9)

# ---- trrandom cross-check ----------------------------------------------------
XCHECK_PERIODS = 30
XCHECK_LEAD    = 2e-9
XCHECK_SEED    = 7
TRR_STEP       = 20e-12           # flat to well past the fifth harmonic


# ---- 1. detector and reference buffer ----------------------------------------

def detector_lines(c: ng.Corner, ref_delay: float) -> list[str]:
    return [f".include {c.header}", f".include {c.netlist}",
            f".include {ng.ROOT}/analog/pll_analog.spice", ".options method=trap",
            "Vdd vdd 0 {vdd}",
            f"Vref src 0 pulse(0 {c.vdd} {1.9e-9 + ref_delay:.6e} 0.8n 0.8n 7.2n 16n)",
            "Rs src ref_in 50", "Cpad ref_in 0 1p", "Cw_ref_in ref_in 0 3.5f",
            "xdet vdd 0 ref_in ref div pd detector",
            "XLn lo ref 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42",
            "XLp lo ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86",
            "Cw_ref ref 0 9.5f", "Cw_lo lo 0 1f",
            f"Vck cks 0 pulse({c.vdd} 0 0 50p 50p 450p 1n)",
            "XCn ck cks 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26",
            "XCp ck cks vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94",
            "Cw_ck ck 0 2.75f",
            f"Vrst rsts 0 pwl(0 0 15n 0 15.1n {c.vdd})", "Rrst rsts rst_n 2k", "Cw_rst rst_n 0 5f",
            f"Vm0 m0 0 {c.vdd}", "Vm1 m1 0 0",
            "xdiv vdd 0 ck rst_n m0 m1 div divider",
            "XKn lk div 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42",
            "XKp lk div vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86",
            "Cw_div div 0 6.5f", "Cw_lk lk 0 1f",
            "XPn lp pd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42",
            "XPp lp pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86",
            "Cw_pd pd 0 5f", "Cw_lp lp 0 1f"]


def detector_noise(c: ng.Corner) -> dict:
    """Timing noise (s rms) of the detector and of the reference buffer, estimates from .noise.

    A first transient places ref's second rise 20 ps after div's first rise at the pins; the
    second gives the saff's integration window (clk rise to o1 0.4 V below VDD), div's slope
    and the slope at ref_in. The saff copy is held in its integrating state as the detector
    bench holds it; the refbuf copy sits at its trip point and its input-referred noise is
    read against the slope of the pad's edge."""
    vh = c.vdd / 2
    cpu = 0.0
    delay = 0.0
    step_s = ("10p", "5p")
    for step in (0, 1):
        lines = [f"Plurell jitter bench: detector timing, pass {step}"]
        lines += detector_lines(c, delay)
        lines += [".control", "set num_threads=1",
                  "save v(ref) v(div) v(ref_in) v(xdet.xsaff.o1)",
                  f"tran {step_s[step]} 33n 0 {step_s[step]}", f"write det{step}.raw", ".endc",
                  ".end"]
        _, t_cpu = ng.run("\n".join(lines) + "\n", f"det{step}", c.run_dir)
        cpu += t_cpu
        plot = raw.read_plot(c.run_dir / f"det{step}.raw", "Transient")
        t = np.real(plot.data["time"])
        div_rise = crossings(t, dn.vec(plot, "div"), vh, "rising")
        ref_rise = crossings(t, dn.vec(plot, "ref"), vh, "rising")
        if div_rise.size < 1 or ref_rise.size < 2:
            raise ng.SimulationError("detector timing: div or ref did not rise")
        if step == 0:
            delay = (div_rise[0] + 20e-12) - ref_rise[1]
    o1 = crossings(t, dn.vec(plot, "xdet.xsaff.o1"), c.vdd - 0.4, "falling")
    o1 = o1[o1 > ref_rise[1]]
    if o1.size == 0:
        raise ng.SimulationError("detector timing: o1 never fell after ref")
    t_int = o1[0] - ref_rise[1]
    d30 = crossings(t, dn.vec(plot, "div"), 0.3 * c.vdd, "rising")[0]
    d70 = crossings(t, dn.vec(plot, "div"), 0.7 * c.vdd, "rising")[0]
    r30 = crossings(t, dn.vec(plot, "ref_in"), 0.3 * c.vdd, "rising")[1]
    r70 = crossings(t, dn.vec(plot, "ref_in"), 0.7 * c.vdd, "rising")[1]
    d_slope = 0.4 * c.vdd / (d70 - d30)
    r_slope = 0.4 * c.vdd / (r70 - r30)

    lines = ["Plurell jitter bench: detector and reference buffer noise",
             f".include {c.header}", f".include {c.netlist}", "Vdd vdd 0 {vdd}",
             "Vnc nclk 0 0", "Vnd nd 0 dc 0.9 ac 1",
             "xn vdd 0 nclk nd nq nqb saff", "Cw_nq nq 0 5f", "Cw_nqb nqb 0 1.25f",
             "Vri rs 0 dc 0.9 ac 1", "Rp rs rin 50", "Cp rin 0 1p",
             "xr vdd 0 rin rout refbuf", "Crl rout 0 35f",
             ".control", "set num_threads=1",
             "let gpos = 1", "let vcf = 0.7",
             "while gpos > 0",
             "  op", "  let vdv = v(vdd)", "  let vc = vcf*vdv/1.8", "  alter Vnc dc = $&vc",
             "  let dlo = 0.38*vdv", "  let dhi = 0.62*vdv", "  dc Vnd $&dlo $&dhi 1m",
             "  let g = deriv(v(xn.o1)-v(xn.o2))",
             "  meas dc n_gp max g", "  meas dc n_bal when v(xn.o1)=v(xn.o2)",
             "  set gp_s = \"$&n_gp\"", "  set bal_s = \"$&n_bal\"",
             "  destroy all", "  setplot const", "  let gpos = $gp_s", "  let vcf = vcf - 0.05",
             "  if vcf < 0.5", "    break", "  end",
             "end",
             "if gpos > 0", "  echo NOBALANCE", "  quit", "end",
             "alter Vnd dc = $bal_s",
             f"noise v(xn.o1,xn.o2) Vnd dec 20 1e5 {1 / (2 * t_int):.6e}",
             "setplot noise2", "echo SAFF $&inoise_total", "setplot const",
             "dc Vri 0.3 1.5 1m", "meas dc r_trip when v(rout)=0.9",
             "set trip_s = \"$&r_trip\"", "destroy all", "setplot const",
             "alter Vri dc = $trip_s",
             f"noise v(rout) Vri dec 20 1e5 {1 / (2 * (r70 - r30)):.6e}",
             "setplot noise2", "echo REFBUF $&inoise_total", ".endc", ".end"]
    log, n_cpu = ng.run("\n".join(lines) + "\n", "detnoise", c.run_dir)
    if "NOBALANCE" in log:
        raise ng.SimulationError("detector noise: no monotonic balance point of the saff copy")
    saff = ng.result_lines(log, "SAFF")
    ref = ng.result_lines(log, "REFBUF")
    if not saff or not ref:
        raise ng.SimulationError("detector noise: a noise figure is missing")
    return {"detector_s": float(saff[-1][0]) / d_slope, "refbuf_s": float(ref[-1][0]) / r_slope,
            "t_int": t_int, "cpu": cpu + n_cpu}


# ---- 2. trrandom cross-check of the free-running period jitter ---------------

def node_white(ring: dn.Ring, dev: dict, node: str) -> float:
    """Cycle-mean white current PSD (A^2/Hz) of the stage-1 devices whose drain or source is
    `node`."""
    total = 0.0
    for d in ring.devices:
        if node in (d.nodes[0], d.nodes[2]):
            total += float(np.mean(np.maximum(dev["white"][d.name], 0.0)))
    if total <= 0:
        raise ng.SimulationError(f"no white noise at node {node}")
    return total


def xcheck_run(c: ng.Corner, ring: dn.Ring, fit: dict, period: float, s_node: float):
    sigma = math.sqrt(s_node / (2 * TRR_STEP))
    tmax = period / dn.STEPS_JITTER
    tstop = XCHECK_LEAD + (XCHECK_PERIODS + 1.5) * period
    lines = dn.dco_head(c, f"trrandom noise at band {fit['band']}, code {fit['code']}", fit["band"],
                     fit["code"]) + dn.snapshot_ics(fit["snapshot"])
    for n in dn.OUTPUTS:
        lines.append(f"Inz_{n} 0 xp.{ring.net[n]} dc 0 trrandom(2 {TRR_STEP:.3e} 0 {sigma:.6e} 0)")
    lines += [".control", "set num_threads=1", f"set rndseed={XCHECK_SEED}",
              "save v(xp.p1) v(xp.n1)",
              f"tran {tmax:.3e} {tstop:.4e} 0 {tmax:.3e}", "write xcheck.raw",
              ".endc", ".end"]
    _, cpu = ng.run("\n".join(lines) + "\n", "xcheck", c.run_dir)
    plot = raw.read_plot(c.run_dir / "xcheck.raw", "Transient")
    t = np.real(plot.data["time"])
    e = pn.differential_crossings(t, dn.vec(plot, "xp.p1"), dn.vec(plot, "xp.n1"), "rising")
    e = e[e >= XCHECK_LEAD]
    periods = np.diff(e)
    if periods.size < XCHECK_PERIODS // 2:
        raise ng.SimulationError(f"trrandom run: only {periods.size} periods")
    k = np.arange(periods.size)
    trend = np.polyval(np.polyfit(k, periods, 1), k)
    return float(np.std(periods - trend, ddof=2)), sigma, cpu


# ---- 3. the loop model in its tracking gear ----------------------------------

def loop_seed(p_lock: float, s_y: dict, det_s: float, ref_s: float, seed: int) -> dict:
    """Band rms (ps) of the output phase for one seed with every source, and the loss events of
    that run. When it lost no lock, also each source alone, the detector alone and the
    reference buffer alone, and whether any of those lost lock ("clean")."""
    n = MODEL_SETTLE + MODEL_CYCLES
    rng = np.random.default_rng(seed)
    drift = {g: pn.synthesize(lambda f, s=s: pn.loglog_interp(f, OFFSETS, s), n + 1, F_REF, rng)
             for g, s in s_y.items()}
    ref_phase = 1e12 * ref_s * rng.standard_normal(n + 2)
    det_ps = 1e12 * det_s

    def run(dco, det, ref):
        prm = model.params_for(p_lock, N=N_DIV, f_ref=F_REF, noise_ps=det_ps if det else 0.0,
                               seed=seed)
        d = sum((drift[g] for g in dco), np.zeros(n + 1))
        res = model.simulate(prm, n, gear="trk", ref_phase_ps=ref_phase if ref else None,
                             dco_drift=-d)
        x = res.output_phase_ps[MODEL_SETTLE:MODEL_SETTLE + MODEL_CYCLES]
        return pn.band_rms(x, F_REF, BAND_LO, BAND_HI), res

    out = {"seed": seed, "rms": {}}
    out["rms"]["all"], res_all = run(list(drift), True, True)
    out["loss_events"] = len(res_all.lost_at)
    out["series"] = res_all.output_phase_ps[MODEL_SETTLE:MODEL_SETTLE + MODEL_CYCLES]
    out["clean"] = False
    if out["loss_events"]:
        return out
    lost = 0
    for name, args in [(g, ([g], False, False)) for g in drift] + \
            [("detector", ([], True, False)), ("refbuf", ([], False, True))]:
        out["rms"][name], res = run(*args)
        lost += len(res.lost_at)
    out["clean"] = lost == 0
    return out


def noiseless(p_lock: float) -> dict:
    """Band rms (ps) with no noise at all, the sigma-delta residue's open-loop part of it, and
    the output phase; the same for every seed."""
    n = MODEL_SETTLE + MODEL_CYCLES
    prm = model.params_for(p_lock, N=N_DIV, f_ref=F_REF, noise_ps=0.0, seed=SEEDS[0])
    res = model.simulate(prm, n, gear="trk", dco_drift=np.zeros(n + 1))
    x = res.output_phase_ps[MODEL_SETTLE:MODEL_SETTLE + MODEL_CYCLES]
    residue = np.cumsum(res.code - 64 * res.y)
    sd_phase = -prm.lsb_ps * residue[MODEL_SETTLE:MODEL_SETTLE + MODEL_CYCLES] / 64
    return {"none": pn.band_rms(x, F_REF, BAND_LO, BAND_HI),
            "sigma_delta_open": pn.band_rms(sd_phase, F_REF, BAND_LO, BAND_HI),
            "series": x, "loss_events": len(res.lost_at)}


# ---- main --------------------------------------------------------------------

def main() -> int:
    c = ng.Corner.from_env()
    t_start = os.times()
    fig: dict[str, float] = {}

    found = dn.measure_steps(c, dn.FULL)
    noise = dn.from_steps(found)
    ring, fit, isf, dev = found["ring"], found["op"], found["isf"], found["dev"]
    parts, s_y, period = found["spectra"]["parts"], found["s_y"], found["isf"]["period"]
    p_lock = F_TARGET / fit["fine_step_hz"]

    s_node = node_white(ring, dev, "p1")
    h_p1 = isf["h"]["p1"]
    xc_isf = pn.period_jitter(6 * pn.white_fm(h_p1, np.full(dn.GRID, s_node)), period)
    det, (xc_tran, _, _) = ng.together([lambda: detector_noise(c),
                                         lambda: xcheck_run(c, ring, fit, period, s_node)],
                                        workers=2)

    # the model bench's shorter measurement, from its own probe, against the full one
    quick = dn.measure(c)
    agree = dn.agreement(noise, quick)

    seeds = [loop_seed(p_lock, s_y, det["detector_s"], det["refbuf_s"], k) for k in SEEDS]
    quiet = noiseless(p_lock)
    sources = list(s_y) + ["detector", "refbuf"]
    share = pn.clean_shares(seeds, quiet, sources)
    worst = pn.worst_seed(seeds)

    # loop figures
    fig["rms_ps"] = worst["rms"]["all"]
    for s in seeds:
        fig[f"rms_seed{s['seed']}_ps"] = s["rms"]["all"]
    fig["loss_events"] = sum(s["loss_events"] for s in seeds)
    for s in seeds:
        fig[f"loss_events_seed{s['seed']}"] = s["loss_events"]
    fig["rms_noiseless_ps"] = quiet["none"]
    fig["share_seeds"] = 0 if share is None else share["_seeds"]
    if share is not None:
        for g in sources + ["sigma_delta", "bang_bang"]:
            fig[f"share_{g}_pct"] = share[g]
        ring_var = {w: sum(pn.band_rms_from_psd(OFFSETS, pn.excess_time_psd(OFFSETS, parts[
            f"{k}_{w}"]), BAND_LO, BAND_HI) ** 2 for k in ("pair", "load", "tail"))
            for w in ("thermal", "flicker")}
        for w in ("thermal", "flicker"):
            for k in ("pair", "load", "tail"):
                v = pn.band_rms_from_psd(OFFSETS, pn.excess_time_psd(OFFSETS, parts[f"{k}_{w}"]),
                                         BAND_LO, BAND_HI) ** 2
                fig[f"share_ring_{k}_{w}_pct"] = share[f"ring_{w}"] * v / ring_var[w]
        fig["rss_of_shares_ps"] = share["_rss"]

    # the free DCO
    f0 = found["f_kicks"]
    total_y = sum(s_y.values())
    fig["sigma_w_ps"] = noise.sigma_w_ps(F_REF)
    fig["flicker_corner_khz"] = noise.f_corner_hz / 1e3
    fig["dco_white_dbc_1mhz"] = float(pn.dbc_per_hz(np.array([1e6]), np.array([noise.h0]), f0)[0])
    fig["dco_pn_1mhz_dbc"] = float(np.interp(np.log(1e6), np.log(OFFSETS),
                                             pn.dbc_per_hz(OFFSETS, total_y, f0)))
    fig["dco_free_rms_ps"] = 1e12 * pn.band_rms_from_psd(
        OFFSETS, pn.excess_time_psd(OFFSETS, total_y), BAND_LO, BAND_HI)
    fig["dco_free_rms_above_1p5mhz_ps"] = 1e12 * pn.band_rms_from_psd(
        OFFSETS, pn.excess_time_psd(OFFSETS, total_y), 1.5e6, BAND_HI)
    fig["detector_noise_ps"] = 1e12 * det["detector_s"]
    fig["refbuf_noise_ps"] = 1e12 * det["refbuf_s"]
    fig["f_mhz"] = fit["f"] / 1e6
    fig["f_kicks_mhz"] = f0 / 1e6
    fig["band"] = fit["band"]
    fig["code"] = fit["code"]
    fig["lsb_khz"] = fit["fine_step_hz"] / 1e3
    fig["p_lock"] = p_lock
    fig["settle_pct_max"] = fit["settle_pct"]
    fig["spread_pct"] = fit["spread_pct"]
    fig["isf_kicks"] = len(found["plan"])
    fig["isf_fit_residual_fs"] = 1e15 * isf["resid"]
    fig["isf_p1_rms_s_per_fc"] = 1e-15 * float(np.sqrt(np.mean(h_p1 ** 2)))
    for p, g in found["gains"].items():
        fig[f"gain_{p}_ppm_per_mv"] = 1e3 * g
        fig[f"gain_{p}_isf_ppm_per_mv"] = 1e3 * found["spectra"]["gains"][p]
    fig["xcheck_isf_fs"] = 1e15 * xc_isf
    fig["xcheck_tran_fs"] = 1e15 * xc_tran
    fig["xcheck_ratio"] = xc_tran / xc_isf
    fig["dco_noise_cpu_s"] = found["cpu_s"]
    fig["quick_f_mhz"] = quick.f_hz / 1e6
    fig["quick_band"] = quick.band
    fig["quick_code"] = quick.code
    fig["quick_sigma_w_ps"] = quick.sigma_w_ps(F_REF)
    fig["quick_flicker_corner_khz"] = quick.f_corner_hz / 1e3
    fig["quick_s_y_1mhz_db"] = agree["at_1mhz_db"]
    fig["quick_white_db"] = agree["white_db"]
    fig["quick_s_y_max_db"] = agree["max_db"]
    fig["quick_cpu_s"] = quick.cpu_s
    t_end = os.times()
    fig["cpu_s"] = (t_end.children_user - t_start.children_user) + \
        (t_end.children_system - t_start.children_system) + \
        (t_end.user - t_start.user) + (t_end.system - t_start.system)

    write_spectra(c.run_dir, f0, s_y, parts, {"all": worst["series"], "none": quiet["series"]})
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    if share is None:
        print("no shares: every seed lost lock, so no run is left to split the jitter by source")
    return 0


def write_spectra(run_dir: Path, f0: float, s_y: dict, parts: dict, series: dict) -> None:
    """Free DCO's L(f) by source on OFFSETS (phase_noise.csv) and the loop model's output L(f)
    on its Welch bins (loop_spectra.csv, the worst seed), for doc/phase_noise.py; every column
    an estimate."""
    from scipy.signal import welch
    cols = {"offset_hz": OFFSETS}
    for g, s in list(s_y.items()) + [(f"ring_{k}", v) for k, v in parts.items()]:
        cols[f"open_{g}_dbc"] = pn.dbc_per_hz(OFFSETS, np.maximum(s, 1e-300), f0)
    write_csv(run_dir / "phase_noise.csv", cols)

    loop = {}
    for name, x in series.items():
        f, p = welch(x * 1e-12, fs=F_REF, window="hann", nperseg=4096, detrend="linear")
        loop["offset_hz"] = f[1:]
        s_phi = (2 * math.pi * f0) ** 2 * np.maximum(p[1:], 1e-300)
        loop[f"loop_{name}_dbc"] = 10 * np.log10(s_phi / 2)
    write_csv(run_dir / "loop_spectra.csv", loop)


def write_csv(path: Path, cols: dict) -> None:
    names = list(cols)
    rows = len(cols[names[0]])
    with open(path, "w") as fh:
        fh.write(",".join(names) + "\n")
        for i in range(rows):
            fh.write(",".join(f"{cols[n][i]:.6e}" for n in names) + "\n")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ng.SimulationError, MeasureError, raw.RawError, nl.NetlistError) as exc:
        print(f"jitter bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
