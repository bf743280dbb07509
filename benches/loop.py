# =============================================================================
# loop.py                        model and closed-loop benches of Plurell
# =============================================================================
"""Loop bench: the closed Plurell loop, in the specification's two-run form.

The whole closed loop on transistors costs 770 to 1,100 CPU-seconds a simulated microsecond here (run B in
the CI run; most of it the DAC's 345 devices), so 15 us of loop would take 3 to 4.5 CPU-hours a corner, over
the 30 minutes after which the specification puts two runs in its place. Command bench of signoff
(bench `loop`), run once a corner; every step is a simulation of its own:

1. Fit (transistors): the settled tuning curve of the DCO group dco_core (plurell/tuning.py) at this corner.
   The logic's twin (plurell/model.py) runs on it from reset, with no register written, to the cycle where
   it enters PHASE_ACQ: its band, integral and the P0 that it measured itself are the preset of run A.
   The tangent of the curve there (fine step fl and base P0 of f = fl * (P0 + 512 * band + fine)) is the
   behavioural DCO.
2. Run A, the settling run: the DCO and the dividers are behavioural stand-ins fitted at this corner
   (benches/behav/: f = fl * p, and the divider's count and restart latency); the detector (refbuf and saff)
   is transistors; the logic is the RTL in d_cosim (Icarus), preset at time 0 at the cold entry to
   PHASE_ACQ with the twin's values (CTRL.warm 0, as after a start from reset), with each output driving its
   line through a bridge with 100 ps edges and 2 kohm. The divided clock starts about 300 ps late;
   acquisition, calibration hop, LOCKED, a 200 ps reference phase step in the tracking gear (every reference
   edge after the step comes 200 ps later) and a hold.
3. Run B, ten reference cycles on transistors alone (the whole of pll_analog and the logic), started in lock
   (the logic preset at the lock point in PHASE_ACQ with CTRL.warm 1, the analog at its operating point there,
   the code first trimmed so that the DCO runs at 1.0 GHz), with the reference placed RUN_B_OFFSET before the
   divided clock.
4. The detector bench (benches/detector.sp) on the nominal detector and on its 20 mismatch samples, each
   sample's header written as signoff writes it for the detector bench's mismatch row.
   Runs A and B and the detector runs go side by side, at most three ngspice runs at a time, each with one
   thread in its own folder.

Prints:
  locked                 1 only if run A locked before the step, was in LOCKED at the step and held lock to its
                         end with no loss flagged, and run B counted right and corrected with the right sign
  lock_us                run A: start to the logic's lock flag (which rises on entry to CAL_HOP)
  recovery_ns            run A: time after the step until |phase error| < 50 ps and stays there
  static_phase_error_ps  static_skew_ps moved by the detector's worst mismatch sample (its offset minus the
                         nominal offset, which run A already holds): the sample that moves it furthest from 0
  static_skew_ps         run A: mean skew, divided clock minus reference at the detector's inputs, over the hold
  det_offset_nominal_ps, det_offset_min_ps, det_offset_max_ps, det_worst_sample
                         the detector's offset, nominal and least and largest over the samples, and the
                         sample that static_phase_error_ps takes
  cal_hop_seen           run A: 1 when the sequencer passed through CAL_HOP and was back in LOCKED before the
                         step (cal_hop_us, cal_hop_end_us: its entry and exit)
  cal_hop_as_twin        1 when run A took the calibration hop exactly where the logic's twin, from reset on the
                         corner's curve, took it (twin_cal_hop)
  max_equal_decisions    run A: longest run of equal pd decisions after the step (loss is flagged at 512)
  recovery_error_pct     |model - run A| / run A on recovery_ns; the model (plurell/model.py) takes the fitted
                         fine step and P0, the logic's P0 register and the detector offset that run A
                         holds, static_skew_ps (model_recovery_ns)
  count_ok               run B: every divided period holds exactly N periods of the DCO clock
  correction_ok          run B: the fine code moves against the phase error and the phase error shrinks
  power_mw               run B: mean supply power of the analog blocks in lock at 1.0 GHz (pad source excluded)
  cpu_s_per_us_a, cpu_s_per_us_b   CPU seconds per simulated microsecond of each run
  cpu_detector_s         CPU seconds of the 21 detector runs
  warm_band, warm_fine, fit_lsb_khz, fit_p0, logic_p0, twin_acq_us, twin_cal_hop, t_step_us, runb_code
                         the preset, the fit, the twin's PHASE_ACQ to LOCKED time and whether it passed
                         through CAL_HOP on the way, the step and the trimmed code

With --standins GROUP[,GROUP] (dco, divider, detector) only a closed loop like run A is made, with the named
groups as stand-ins: the bench-only closure that came before the transistor loop (make loop-swaps).

With --model the script is the model bench (bench `model`): it measures the DCO's tuning curve at -40 and
105 C, the detector's offset and noise and the divider's restart window at this corner (at most three of these
simulations side by side), and runs the logic's twin around them from reset (lock time, the temperature ramp,
both gears' bandwidths).
"""
from __future__ import annotations

import argparse
import dataclasses
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from plurell import blocks  # noqa: E402
from plurell import loopfit  # noqa: E402
from plurell import measure as ms  # noqa: E402
from plurell import model  # noqa: E402
from plurell import ngspice as ng  # noqa: E402
from plurell import raw  # noqa: E402

F_REF = 62.5e6
T_REF = 1.0 / F_REF
N_DIV = 16
F_TARGET = F_REF * N_DIV
STEP = 200e-12
STEP_MARGIN = 1.0e-6     # run A: the step comes this long after the twin's PHASE_ACQ to LOCKED time
AFTER_STEP = 5.5e-6      # run A: recovery (3.5 to 3.8 us in the tracking gear), then a hold
RUN_A_OFFSET = 570e-12   # run A: the reference source's edge this much before the first divided edge,
                         # so that the divided clock starts about 300 ps late at the detector
PILOT_T = 40e-9          # run A: pilot run that finds the first divided edge
T_MAX = 20e-12           # maximum time step: T/50 at 1.0 GHz
REF_EDGE = 0.5e-9        # 0-100% edge of the reference source
HOLD_AFTER_RECOVERY = 0.2e-6
RECOVERY_BOUND = 50e-12
DIV_LATENCY = 8          # div2 rising edges from div_rst_n's release to the first divided edge (divider bench)
RUN_B_T0 = 40e-9         # run B: the divider's first edge after this time takes the first reference edge
RUN_B_OFFSET = 370e-12   # run B: the reference source's edge (its mid-point) this much before the divided
                         # edge; the pad and refbuf delay it by about 270 ps at tt, so the divided clock
                         # starts about 100 ps late at the detector
RUN_B_CYCLES = 10
RUN_B_CLEAR = 20e-12     # run B: a skew this far from zero must decide by its sign (the detector's offset
                         # lies within -3 to +13 ps over corners and mismatch samples)
TRIM_SPAN = 1.1 * T_REF  # trim runs end here after RUN_B_T0: one divided edge after RUN_B_T0 is enough
RUN_B_MAX_TRIMS = 3


# ---- 1. Fit of the DCO at this corner -----------------------------------------------------------------

def fit_dco(c: ng.Corner) -> dict:
    """The preset of run A from the logic's twin on the DCO's settled tuning curve at this corner, and
    the tangent of the curve there: fine step fl (Hz) and base P0 (LSB) of f = fl * (P0 + 512 * band + code).

    The twin starts from reset with no register written; its band, integral and P0 register are taken
    at the cycle where it enters PHASE_ACQ, which is where run A starts. The detector and divider enter
    the twin at the model's nominal values, because the search and the P0 it measures depend on the DCO."""
    try:
        from plurell import tuning
    except ImportError as exc:
        raise ng.SimulationError(f"the DCO's tuning measurement is missing: {exc}") from exc
    curve = tuning.measure_tuning(c, "fit", checks=False)
    r = model.run_from_reset(curve, N_DIV, LOCK_CYCLES_MAX, seed=1, stop_at_lock=True)
    if r.lock_cycle is None or r.fail:
        raise ng.SimulationError("the logic's twin did not lock on this corner's tuning curve")
    k_acq = int(np.argmax(r.state == model.S_PHASE_ACQ))
    if r.state[k_acq] != model.S_PHASE_ACQ:
        raise ng.SimulationError("the logic's twin never entered PHASE_ACQ")
    tw = model.run_from_reset(curve, N_DIV, k_acq + 1, seed=1, record=False).twin
    band, integ = tw.band, tw.integ
    fl, p0 = loopfit.linearise(curve, band, integ / 64)
    return {"band": band, "integ": integ, "fine": integ >> 6, "p0_logic": tw.p0, "fl_hz": fl, "p0": p0,
            "twin_acq_s": (r.lock_cycle - k_acq) * T_REF,
            "twin_cal_hop": bool(np.any(r.state[k_acq:r.lock_cycle] == model.S_CAL_HOP))}


# ---- 2. The logic --------------------------------------------------------------------------------------

def compile_logic(c: ng.Corner, fit: dict, name: str, fine: int | None = None, cold: bool = False) -> Path:
    """Compile the cosim wrapper and the RTL with this run's preset (warm.svh) into RUN_DIR/NAME/plurell.vvp.
    fine (a code) replaces the fit's integral; cold presets CTRL.warm = 0 in place of 1."""
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise ng.SimulationError("iverilog is not on PATH")
    d = c.run_dir / name
    d.mkdir(parents=True, exist_ok=True)
    p0 = int(fit["p0_logic"])
    if not 0 < p0 < 65536:
        raise ng.SimulationError(f"the logic's P0 {p0} does not fit the 16-bit register")
    integ = fit["integ"] if fine is None else fine * 64
    (d / "warm.svh").write_text(
        "// Written by benches/loop.py for one run: the preset of the closed loop.\n"
        f"`define WARM_BAND {fit['band']}\n"
        f"`define WARM_FINE {integ}\n"
        f"`define WARM_P0 {p0}\n"
        "`define START_IN_LOCK\n"
        + ("`define START_COLD\n" if cold else ""))
    srcs = [str(HERE / "cosim" / "plurell_cosim.sv")] + sorted(str(q) for q in (HERE.parent / "rtl").glob("*.sv"))
    out = d / "plurell.vvp"
    proc = subprocess.run([iverilog, "-g2012", "-I", str(d), "-o", str(out)] + srcs, capture_output=True, text=True)
    if proc.returncode != 0:
        raise ng.SimulationError("iverilog failed: " + (proc.stderr or proc.stdout)[-2000:])
    return out


# ---- 3. Decks ------------------------------------------------------------------------------------------

# d_cosim ports of benches/cosim/plurell_cosim.sv: its input vector, then its output nodes in order.
COSIM_IN = ["clk_ref", "rst_n", "div_clk", "pd"]
COSIM_OUT = (ng.BAND_LINES + ng.FINE_TH_LINES + ng.FINE_BIN_LINES +
             ["m0", "m1", "en", "en_dco", "div_rst_n", "locked", "lost", "cal_hop"])
COSIM_IN_NODE = {"clk_ref": "ref", "rst_n": "rst_n", "div_clk": "div", "pd": "pd"}


def reference_pwl(vdd: float, t_first: float, t_end: float, step_at: float | None) -> str:
    """PWL of the reference source: 62.5 MHz, 50% duty, 0.5 ns edges starting at t_first (the rising edge's
    start); with step_at, every edge after it comes STEP later."""
    pts = [(0.0, 0.0)]
    k = 0
    while True:
        r = t_first + k * T_REF
        if r > t_end:
            break
        if step_at is not None and r >= step_at:
            r += STEP
        f = r + T_REF / 2
        pts += [(r, 0.0), (r + REF_EDGE, vdd), (f, vdd), (f + REF_EDGE, 0.0)]
        k += 1
    return "Vref refsrc 0 PWL(" + " ".join(f"{t:.6e} {v:g}" for t, v in pts) + ")"


def common_lines(c: ng.Corner, title: str) -> list[str]:
    return [f"* {title}",
            f".include {c.header}",
            f".include {c.netlist}",
            f".include {ng.ROOT}/analog/pll_analog.spice",
            ".options method=trap",
            "Vsup vdd 0 {vdd}",
            "* reference through the pad (50 ohm source, 1 pF)",
            "Rpad refsrc ref_in 50", "Cpad ref_in 0 1p",
            "* the forwarded clock's load on the link",
            "Cload fclk 0 150f"]


def logic_lines(c: ng.Corner, vvp: Path) -> list[str]:
    ins = " ".join(f"{n}_d" for n in COSIM_IN)
    outs = " ".join(f"{n}_d" for n in COSIM_OUT)
    lines = ["* the logic (RTL in Icarus), bridged with real edges: 100 ps, 2 kohm",
             f".model abr adc_bridge(in_low={c.vdd / 2:.3f} in_high={c.vdd / 2:.3f} rise_delay=1p fall_delay=1p)",
             f".model dbr dac_bridge(out_low=0 out_high={c.vdd} out_undef={c.vdd / 2:.3f} t_rise=100p t_fall=100p)",
             f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=50p"]
    for n in COSIM_IN:
        lines.append(f"Ain_{n} [{COSIM_IN_NODE[n]}] [{n}_d] abr")
    lines.append(f"Alogic [{ins}] [{outs}] logic")
    for n in COSIM_OUT:
        lines += [f"Aout_{n} [{n}_d] [{n}_s] dbr", f"Rdrv_{n} {n}_s {n} 2k"]
    lines += [f"Cw_{n} {n} 0 2f" for n in ("en_dco", "locked", "lost", "cal_hop")]
    return lines


def analog_lines(fit: dict, standins: set[str]) -> list[str]:
    ctl = ng.CODE_LINES
    if not standins:
        ports = " ".join(["vdd", "0", "ref_in", "en", "m0", "m1", "div_rst_n"] + ctl + ["fclk", "ref", "div", "pd"])
        return [f"xp {ports} pll_analog"]
    lines = [f".include {HERE}/behav/standins.spice",
             "* the groups of pll_analog written out, some as behavioural stand-ins"]
    dco_ports = " ".join(["vdd", "0", "en"] + ctl + ["fclk", "ck_dv"])
    if "dco" in standins:
        lines.append(f"xdco {dco_ports} dco_behav p0={fit['p0']:.2f} fl={fit['fl_hz']:.8g}")
    else:
        lines.append(f"xdco {dco_ports} dco_core")
    if "divider" in standins:
        lines.append(f"xdiv vdd 0 ck_dv div_rst_n m0 m1 div divider_behav n={N_DIV} latency={2 * DIV_LATENCY}")
    else:
        lines.append("xdiv vdd 0 ck_dv div_rst_n m0 m1 div divider")
    lines.append("xdet vdd 0 ref_in ref div pd " + ("detector_behav" if "detector" in standins else "detector"))
    lines += ["Cw_ck_dv ck_dv 0 2.75f", "Cw_div div 0 6.5f", "Cw_ref ref 0 9.5f", "Cw_pd pd 0 5f",
              "Cw_fclk fclk 0 3.5f", "Cw_ref_in ref_in 0 3.5f"]
    return lines


def run_a_deck(c: ng.Corner, vvp: Path, fit: dict, standins: set[str], t_first: float | None,
               t_step: float, t_end: float) -> str:
    """Run A preset at the cold entry to PHASE_ACQ; t_first None: the pilot, with the reference held low."""
    lines = common_lines(c, f"Plurell closed loop at {c.name}: settling run (stand-ins: {','.join(sorted(standins))})")
    lines.append(reference_pwl(c.vdd, t_first, t_end, t_step) if t_first is not None else "Vref refsrc 0 0")
    lines += ["* reset from the host: released from the start (the logic is preset)", f"Vrst rst_n 0 {c.vdd}"]
    lines += analog_lines(fit, standins) + logic_lines(c, vvp)
    lines += [".control", "set num_threads=1",
              "save v(ref) v(div) v(pd) v(locked) v(lost) v(cal_hop)",
              f"tran 5p {t_end:.4e} 0 {T_MAX:.3e}",
              "write run_a.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def preset_deck(c: ng.Corner, band: int, fine: int) -> str:
    """The analog level at its operating point with the lines held at a code by DC sources (no logic):
    the voltages that run B presets, so that it starts in lock with the bias already settled."""
    lines = common_lines(c, f"Plurell at {c.name}: operating point at band {band}, code {fine}")
    lines += ["Vref refsrc 0 0", f"Vrst rst_n 0 {c.vdd}"]
    lv = ng.code_levels(band, fine)
    levels = dict(lv, en=1, en_dco=1, m0=1, m1=0, div_rst_n=1, locked=0, lost=0, cal_hop=0)
    for n in COSIM_OUT:
        lines += [f"V{n} {n}_s 0 {c.vdd if levels[n] else 0}", f"Rdrv_{n} {n}_s {n} 2k"]
    lines += analog_lines({}, set())
    lines += [".control", "set num_threads=1", "op", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def preset_ics(log: str, vdd: float) -> list[str]:
    """.ic lines for every node of the preset's operating point; ring stage 1 gets the kick. Run B starts
    from them with uic, because its own operating point took up to 150 CPU-s at ff (F137)."""
    ics = []
    for ln in log.splitlines():
        parts = ln.split("=")
        if len(parts) != 2:
            continue
        name = parts[0].strip()
        if not name or any(ch in name for ch in "#@ ") or name.startswith("v("):
            continue
        if name in ("xp.xdco.p1", "xp.xdco.n1"):
            continue
        try:
            ics.append(f".ic v({name})={float(parts[1]):.6g}")
        except ValueError:
            continue
    if sum(1 for x in ics if x.startswith(".ic v(xp.xdco.")) < 20:
        raise ng.SimulationError(f"run B: only {len(ics)} node voltages in the preset run")
    return ics + [f".ic v(xp.xdco.p1)={vdd} v(xp.xdco.n1)={vdd - 0.6:.3f}"]


def run_b_deck(c: ng.Corner, vvp: Path, t_first: float | None, t_end: float, ics: list[str]) -> str:
    """Whole transistor deck started in lock; t_first None: the reference is held low (trim runs)."""
    lines = common_lines(c, f"Plurell closed loop at {c.name}: ten cycles on transistors, started in lock")
    lines.append(reference_pwl(c.vdd, t_first, t_end, None) if t_first is not None else "Vref refsrc 0 0")
    lines += ["* reset from the host: released from the start (the logic is preset in lock)",
              f"Vrst rst_n 0 {c.vdd}"]
    lines += analog_lines({}, set()) + logic_lines(c, vvp)
    lines += ["* every node at the preset's operating point at this code, stage 1 kicked"] + ics
    vec = "v(ref) v(div) v(pd) v(xp.ck_dv) i(vsup) " + " ".join(f"v({n})" for n in ng.FINE_TH_LINES + ng.FINE_BIN_LINES)
    lines += [".control", "set num_threads=1", f"save {vec}",
              f"tran 5p {t_end:.4e} 0 {T_MAX:.3e} uic",
              "write run_b.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- 4. Figures ---------------------------------------------------------------------------------------

def run_a_figures(c: ng.Corner, rawfile: Path, t_step: float, t_end: float) -> dict[str, float]:
    plot = raw.read_plot(rawfile, "Transient")
    t = raw.vector(plot, "time")
    th = c.vdd / 2
    t_ref = ms.crossings(t, raw.vector(plot, "v(ref)"), th, "rising")
    t_div = ms.crossings(t, raw.vector(plot, "v(div)"), th, "rising")
    te, err = ms.phase_error(t_ref, t_div, min_edges=16)
    lockv, lostv = raw.vector(plot, "v(locked)"), raw.vector(plot, "v(lost)")
    up = ms.crossings(t, lockv, th, "rising")
    down = ms.crossings(t, lockv, th, "falling")
    lost = ms.crossings(t, lostv, th, "rising")
    fig: dict[str, float] = {}
    calv = raw.vector(plot, "v(cal_hop)")
    fig.update(calibration_hop(ms.crossings(t, calv, th, "rising"), ms.crossings(t, calv, th, "falling"), t_step))
    # in LOCKED at the step: `locked` high and the cal_hop line low
    in_locked = np.interp(t_step, t, lockv) > th and np.interp(t_step, t, calv) < th
    reached = up.size > 0 and up[0] < t_step
    held = reached and in_locked and not np.any(down > up[0]) and lockv[-1] > th
    fig["locked_a"] = 1.0 if (held and lost.size == 0 and lostv[-1] < th) else 0.0
    if up.size:
        fig["lock_us"] = up[0] * 1e6
    rec = ms.recovery_time(te, err, t_step, RECOVERY_BOUND)
    fig["recovery_ns"] = rec * 1e9
    fig["static_skew_ps"] = ms.static_phase_error(te, err, t_step + rec + HOLD_AFTER_RECOVERY, t_end) * 1e12
    # pd decisions after the step: the detector's output at each reference falling edge (where the logic takes it)
    t_fall = ms.crossings(t, raw.vector(plot, "v(ref)"), th, "falling")
    tf = t_fall[t_fall > t_step]
    pdv = np.interp(tf, t, raw.vector(plot, "v(pd)")) > th
    fig["max_equal_decisions"] = float(ms.longest_run(pdv))
    return fig


def calibration_hop(up: np.ndarray, down: np.ndarray, t_step: float) -> dict[str, float]:
    """cal_hop_seen from the rising and falling crossings of the cal_hop line: 1 when CAL_HOP was entered
    and left again before the step. Entry and exit times in us where they exist."""
    fig = {"cal_hop_seen": 0.0}
    if up.size == 0:
        return fig
    fig["cal_hop_us"] = up[0] * 1e6
    out = down[down > up[0]]
    if out.size:
        fig["cal_hop_end_us"] = out[0] * 1e6
        fig["cal_hop_seen"] = 1.0 if (up[0] < t_step and out[0] < t_step) else 0.0
    return fig


def decisions(t_edges: np.ndarray, t_fall: np.ndarray, t: np.ndarray, pd: np.ndarray, th: float) -> np.ndarray:
    """The logic's e for each reference edge: pd at the reference's next falling edge, where the logic
    captures it; +1 when pd is low (the divided clock late), -1 when high. An edge with no falling edge
    after it within one reference period fails."""
    e = np.empty(t_edges.size)
    for k, r in enumerate(t_edges):
        f = t_fall[(t_fall > r) & (t_fall < r + T_REF)]
        if f.size == 0:
            raise ms.MeasureError(f"no reference falling edge after the edge at {r:.4e} s")
        e[k] = -1.0 if np.interp(f[0], t, pd) > th else 1.0
    return e


def fine_codes(plot, t_at: np.ndarray, vdd: float) -> np.ndarray:
    """The fine code on the DAC's lines at the given times, decoded from the thermometer and binary lines."""
    t = raw.vector(plot, "time")
    th = np.zeros(t_at.size)
    for n in ng.FINE_TH_LINES:
        th += np.interp(t_at, t, raw.vector(plot, f"v({n})")) > vdd / 2
    b = np.zeros(t_at.size)
    for i, n in enumerate(ng.FINE_BIN_LINES):
        b += (np.interp(t_at, t, raw.vector(plot, f"v({n})")) > vdd / 2) * (1 << i)
    return 32 * th + b


def dco_freq(plot, t0: float, t1: float, vdd: float) -> float:
    t = raw.vector(plot, "time")
    e = ms.crossings(t, raw.vector(plot, "v(xp.ck_dv)"), vdd / 2, "rising")
    e = e[(e >= t0) & (e <= t1)]
    if e.size < 5:
        raise ms.MeasureError(f"DCO clock: {e.size} edges between {t0} and {t1}")
    return (e.size - 1) / (e[-1] - e[0])


def run_b_figures(c: ng.Corner, plot, t_first: float) -> dict[str, float]:
    t = raw.vector(plot, "time")
    th = c.vdd / 2
    t_ref = ms.crossings(t, raw.vector(plot, "v(ref)"), th, "rising")
    t_div = ms.crossings(t, raw.vector(plot, "v(div)"), th, "rising")
    t_ck = ms.crossings(t, raw.vector(plot, "v(xp.ck_dv)"), th, "rising")
    d = t_div[t_div > t_first - T_REF / 2]
    if d.size < RUN_B_CYCLES:
        raise ms.MeasureError(f"run B: {d.size} divided edges, need {RUN_B_CYCLES}")
    counts = [int(np.count_nonzero((t_ck > d[k]) & (t_ck <= d[k + 1]))) for k in range(d.size - 1)]
    fig = {"count_ok": 1.0 if all(n == N_DIV for n in counts) else 0.0}
    te, err = ms.phase_error(t_ref, d, min_edges=RUN_B_CYCLES - 1)
    # The decision at reference edge k is captured half a cycle later, used at edge k + 1 and launched as a
    # code at the falling edge after it: the code read 0.75 T after edge k + 1 is the answer to decision k.
    codes = fine_codes(plot, te + 0.75 * T_REF, c.vdd)
    t_fall = ms.crossings(t, raw.vector(plot, "v(ref)"), th, "falling")
    e = decisions(te, t_fall, t, raw.vector(plot, "v(pd)"), th)
    clear = np.abs(err) > RUN_B_CLEAR
    sign_ok = bool(np.all(e[clear] == np.sign(err[clear])))
    ans = codes[1:] - codes[:-1]              # change of the code in answer to each decision
    # a correction of the right sign: no answer moves the code against its decision by more than the
    # sigma-delta's one LSB of dither (ki may be below one LSB, F136), the answers to late and early
    # decisions differ in the right order, the detector decides by the skew's sign away from zero, and
    # the phase error ends smaller than it began
    agree = np.all(ans[:-1] * e[:-2] >= -1) if e.size > 2 else False
    late, early = ans[:-1][e[:-2] > 0], ans[:-1][e[:-2] < 0]
    order = (late.mean() > early.mean()) if (late.size and early.size) else \
        (np.sum(ans[:-1]) * e[0] > 0)
    fig["runb_err_start_ps"] = float(err[0] * 1e12)
    fig["runb_err_end_ps"] = float(err[-1] * 1e12)
    fig["runb_code_change"] = float(codes[-1] - codes[0])
    fig["correction_ok"] = 1.0 if (agree and order and sign_ok and abs(err[-1]) < abs(err[0])) else 0.0
    w = (t >= te[0]) & (t <= te[-1])
    isup = -raw.vector(plot, "i(vsup)")
    fig["power_mw"] = float(np.trapezoid(isup[w], t[w]) / (t[w][-1] - t[w][0]) * c.vdd * 1e3)
    return fig


# ---- 5. The runs ---------------------------------------------------------------------------------------

def run_a(c: ng.Corner, fit: dict, standins: set[str]) -> tuple[dict, float]:
    """A pilot with the reference held low finds the first divided edge; the run places the reference
    RUN_A_OFFSET before it and steps it once the twin's time to LOCKED and a margin have passed."""
    vvp = compile_logic(c, fit, "run_a", cold=True)
    t_step = fit["twin_acq_s"] + STEP_MARGIN
    t_end = t_step + AFTER_STEP
    ng.run(run_a_deck(c, vvp, fit, standins, None, t_step, PILOT_T), "pilot", vvp.parent)
    plot = raw.read_plot(vvp.parent / "run_a.raw", "Transient")
    t = raw.vector(plot, "time")
    t_div = ms.crossings(t, raw.vector(plot, "v(div)"), c.vdd / 2, "rising")
    t_div = t_div[t_div > REF_EDGE + RUN_A_OFFSET]
    if t_div.size == 0:
        raise ms.MeasureError("run A: no divided edge in the pilot")
    t_first = t_div[0] - RUN_A_OFFSET - REF_EDGE / 2
    _, cpu = ng.run(run_a_deck(c, vvp, fit, standins, t_first, t_step, t_end), "run_a", vvp.parent,
                    timeout_s=3 * 3600)
    fig = run_a_figures(c, vvp.parent / "run_a.raw", t_step, t_end)
    fig["t_step_us"] = t_step * 1e6
    fig["cpu_s_per_us_a"] = cpu / (t_end * 1e6)
    return fig, cpu


def run_b(c: ng.Corner, fit: dict) -> dict:
    """Trim the code on the whole transistor deck with the reference held low, then run ten cycles."""
    code = fit["fine"]
    for k in range(RUN_B_MAX_TRIMS):
        vvp = compile_logic(c, fit, f"run_b_trim{k}", fine=code)
        log, _ = ng.run(preset_deck(c, fit["band"], code), "preset", vvp.parent)
        ics = preset_ics(log, c.vdd)
        t_end = RUN_B_T0 + TRIM_SPAN
        ng.run(run_b_deck(c, vvp, None, t_end, ics), "run_b", vvp.parent)
        plot = raw.read_plot(vvp.parent / "run_b.raw", "Transient")
        f = dco_freq(plot, RUN_B_T0 - 10e-9, t_end, c.vdd)
        step = int(round((F_TARGET - f) / fit["fl_hz"]))
        if abs(step) <= 2:
            break
        code += step
        if not 0 <= code <= 1023:
            raise ng.SimulationError(f"run B: the trimmed code {code} left the band")
    else:
        raise ng.SimulationError(f"run B: the code did not settle within {RUN_B_MAX_TRIMS} trims")
    # the divided clock of the last trim run: the first edge after RUN_B_T0 takes the first reference edge
    t = raw.vector(plot, "time")
    t_div = ms.crossings(t, raw.vector(plot, "v(div)"), c.vdd / 2, "rising")
    t_div = t_div[t_div > RUN_B_T0]
    if t_div.size == 0:
        raise ms.MeasureError("run B: no divided edge after the trim run's start")
    # the reference's rising edge crosses VDD/2 mid-way through its PWL ramp (the pad filters it a little)
    t_first = t_div[0] - RUN_B_OFFSET - REF_EDGE / 2
    t_end = t_first + (RUN_B_CYCLES + 0.8) * T_REF
    vvp = compile_logic(c, fit, "run_b", fine=code)
    _, cpu = ng.run(run_b_deck(c, vvp, t_first, t_end, ics), "run_b", vvp.parent)
    plot = raw.read_plot(vvp.parent / "run_b.raw", "Transient")
    fig = run_b_figures(c, plot, t_first)
    fig["runb_code"] = code
    fig["dco_mhz_b"] = f / 1e6
    fig["cpu_s_per_us_b"] = cpu / (t_end * 1e6)
    return fig


def mismatch_figures(skew_ps: float, nominal_ps: float, offsets_ps: list[float]) -> dict[str, float]:
    """The static phase error: run A's mean skew moved by the detector's worst mismatch sample."""
    sample, total = blocks.worst_mismatch(skew_ps, nominal_ps, offsets_ps)
    return {"static_phase_error_ps": total, "det_offset_nominal_ps": nominal_ps,
            "det_offset_min_ps": min(offsets_ps), "det_offset_max_ps": max(offsets_ps),
            "det_worst_sample": sample}


# ---- 6. Model bench -----------------------------------------------------------------------------------

TEMPS = (-40.0, 105.0)
START_SEEDS = 16
LOCK_CYCLES_MAX = 4000   # 64 us: a run that has not locked by then counts as this long
RAMP_START = 2500        # 40 us, twice the lock-time limit
RAMP_CYCLES = 937_500    # -40 to 105 C in 15 ms


def measure_blocks(c: ng.Corner) -> tuple[dict, float]:
    """The blocks the model takes, measured at this corner: the tuning curve at both temperature
    ends, every band step, the detector, and the divider's restart window at every ratio."""
    try:
        from plurell import tuning
    except ImportError as exc:
        raise ng.SimulationError(f"the DCO's tuning measurement is missing: {exc}") from exc
    def apart(name: str) -> ng.Corner:
        return dataclasses.replace(c, run_dir=c.run_dir / name)

    # longest first: at most ng.SIDE_BY_SIDE simulations run at a time, each in its own folder
    calls = [lambda: tuning.measure_tuning(apart("tuning_-40"), "tuning_-40", temp=TEMPS[0], checks=False)]
    calls += [lambda n=n: blocks.measure_window(c, n) for n in blocks.RATIOS]
    calls += [lambda: tuning.measure_tuning(apart("tuning_+105"), "tuning_+105", temp=TEMPS[1], checks=False),
              lambda: blocks.measure_ladder(apart("ladder")),
              lambda: blocks.measure_detector(apart("detector"))]
    cold, w14, w16, w18, hot, (ladder, lt), (det, dt) = ng.together(calls)
    windows = {n: w for n, (w, _) in zip(blocks.RATIOS, (w14, w16, w18))}
    cpu = cold.cpu_s + hot.cpu_s + lt + dt + sum(t for _, t in (w14, w16, w18))
    curves = {TEMPS[0]: cold, TEMPS[1]: hot}
    return {"curves": curves, "ladder": ladder, "detector": det, "windows": windows}, cpu


def plant_args(meas: dict, ratio: int) -> dict:
    w = meas["windows"][ratio]
    det = meas["detector"]
    return {"window_ns": (w.earliest_ps * 1e-3, w.latest_ps * 1e-3),
            "offset_ps": det.offset_ps, "noise_ps": det.noise_ps}


def lock_figures(meas: dict) -> tuple[dict[str, float], dict]:
    """Reset to lock over both temperature ends, every ratio and START_SEEDS seeds (each seed draws
    its own restart phases and detector noise). Also returns the logic's P0 register, band and
    integral at the first lock of each case, for the bandwidths."""
    times, misses, p0_logic = [], 0, {}
    for t, cv in meas["curves"].items():
        for n in blocks.RATIOS:
            for seed in range(START_SEEDS):
                r = model.run_from_reset(cv, n, LOCK_CYCLES_MAX, seed=seed, stop_at_lock=True,
                                         record=False, **plant_args(meas, n))
                if r.lock_time_us is None or r.fail:
                    misses += 1
                    times.append(LOCK_CYCLES_MAX * T_REF * 1e6)
                else:
                    times.append(r.lock_time_us)
                    p0_logic.setdefault((t, n), (r.twin.p0, r.twin.band, r.twin.integ / 64))
    fig = {"lock_time_us": max(times), "lock_time_median_us": float(np.median(times)),
           "lock_misses": misses}
    return fig, p0_logic


def ramp_figures(meas: dict) -> dict[str, float]:
    """Lock at -40 C at 1.0 GHz, then the DCO moves to its 105 C curve over 15 ms. Cycles out of
    the locked states count as unlocked; the phase error is taken where the divider runs."""
    k0, k1 = RAMP_START, RAMP_START + RAMP_CYCLES
    dco = model.BlendDco(meas["curves"][TEMPS[0]], meas["curves"][TEMPS[1]])
    r = model.run_from_reset(dco, 16, k1 + 1, ramp=(k0, k1), seed=1, **plant_args(meas, 16))
    if r.lock_cycle is None or r.lock_cycle >= k0:
        raise ng.SimulationError("ramp: no lock before the ramp starts")
    s = r.state[k0:k1]
    e = r.phase_error_ps[k0:k1]
    unlocked = ~np.isin(s, model.LOCKED_STATES)
    first = int(np.argmax(unlocked)) if np.any(unlocked) else -1
    return {"ramp_unlocked_cycles": int(np.count_nonzero(unlocked)),
            "ramp_first_unlocked_cycle": first,
            "ramp_held_cycles": int(np.count_nonzero(np.isnan(e))),
            "ramp_hops": r.hops, "ramp_phase_error_ps": float(np.nanmax(np.abs(e))),
            "ramp_fail": int(r.fail), "ramp_hop_offset_lsb": r.twin.hop_offset / 64}


def loop_params(curve, ratio: int, det, logic: tuple[int, int, float]) -> model.Params:
    """Warm-start parameters at the point where the logic locked, the measured curve linearised
    there, with the gains scaled by the P0 that the logic measured itself."""
    p0_register, band, code = logic
    lsb, p0 = loopfit.linearise(curve, band, code)
    return model.Params(N=ratio, lsb_hz=lsb, P0=p0, P0_reg=p0_register,
                        offset_ps=det.offset_ps, noise_ps=det.noise_ps)


def bandwidth_figures(meas: dict, p0_logic: dict) -> dict[str, float]:
    """-3 dB of the jitter transfer in both gears at every ratio and both temperature ends."""
    acq, trk, gain_err = [], [], []
    for t, cv in meas["curves"].items():
        for n in blocks.RATIOS:
            if (t, n) not in p0_logic:
                raise ng.SimulationError(f"no locked run at N = {n}, {t:+.0f} C to take the logic's P0 from")
            prm = loop_params(cv, n, meas["detector"], p0_logic[(t, n)])
            gain_err.append(100 * ((prm.p0_register - prm.P0) / prm.p_lock))
            acq.append(model.jitter_transfer_bw_mhz(prm, "acq", f_lo=1e6))
            trk.append(model.jitter_transfer_bw_mhz(prm, "trk", f_lo=0.3e6))
    return {"bw_acq_mhz": loopfit.worst_outside(acq, 4.0, 6.0),
            "bw_acq_min_mhz": min(acq), "bw_acq_max_mhz": max(acq),
            "bw_track_mhz": max(trk), "bw_track_min_mhz": min(trk),
            "gain_error_pct": float(max(gain_err, key=abs))}


def ladder_figures(meas: dict) -> dict[str, float]:
    """Every band step at the corner's temperature, from the DAC's summing node: the tuning curve
    is interpolated across bands, so one cell's error shows only here."""
    steps = loopfit.band_steps_from_vn(meas["ladder"])
    band16, _ = loopfit.lock_point(meas["curves"][TEMPS[0]], 16)
    return {"band_step_min_lsb": float(np.min(steps)), "band_step_max_lsb": float(np.max(steps)),
            "hop_residual_lsb": loopfit.hop_residual_lsb(steps, band16)}


def block_figures(meas: dict) -> dict[str, float]:
    det = meas["detector"]
    fig = {"det_offset_ps": det.offset_ps, "det_noise_ps": det.noise_ps}
    for n, w in meas["windows"].items():
        fig[f"window{n}_early_ps"] = w.earliest_ps
        fig[f"window{n}_late_ps"] = w.latest_ps
    return fig


def model_bench(c: ng.Corner) -> dict[str, float]:
    t0 = time.process_time()
    meas, cpu_spice = measure_blocks(c)
    fig = block_figures(meas)
    fig.update(ladder_figures(meas))
    lock, p0_logic = lock_figures(meas)
    fig.update(lock)
    fig.update(bandwidth_figures(meas, p0_logic))
    fig.update(ramp_figures(meas))
    fig["cpu_spice_s"] = cpu_spice
    fig["cpu_model_s"] = time.process_time() - t0
    return fig


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--standins", default="", help="only a closure with these stand-ins: dco,divider,detector")
    ap.add_argument("--model", action="store_true", help="the model bench: blocks measured, then the model")
    args = ap.parse_args(argv)
    if args.model:
        fig = model_bench(ng.Corner.from_env())
        for k, v in fig.items():
            print(f"{k} = {v:.6g}")
        return 0
    standins = {x for x in args.standins.split(",") if x}
    bad = standins - {"dco", "divider", "detector"}
    if bad:
        raise ng.SimulationError(f"unknown stand-in group(s): {sorted(bad)}")
    c = ng.Corner.from_env()
    fit = fit_dco(c)
    fig = {"warm_band": fit["band"], "warm_fine": fit["integ"] / 64, "fit_lsb_khz": fit["fl_hz"] / 1e3,
           "fit_p0": fit["p0"], "logic_p0": fit["p0_logic"], "twin_acq_us": fit["twin_acq_s"] * 1e6,
           "twin_cal_hop": 1.0 if fit["twin_cal_hop"] else 0.0}
    if standins:
        fa, _ = run_a(c, fit, standins)
        fa["locked"] = fa.pop("locked_a")
        fig.update(fa)
    else:
        # runs A and B first: the detector runs take the third place, then the second once run B ends
        calls = [lambda: run_a(c, fit, {"dco", "divider"}), lambda: run_b(c, fit),
                 lambda: blocks.measure_detector(dataclasses.replace(c, run_dir=c.run_dir / "detector"))]
        calls += [lambda k=k: blocks.measure_detector_sample(c, k)
                  for k in range(1, blocks.DETECTOR_SAMPLES + 1)]
        (fa, _), fb, (det, det_cpu), *samples = ng.together(calls)
        fig.update(fa)
        fig.update(fb)
        fig.update(mismatch_figures(fa["static_skew_ps"], det.offset_ps, [d.offset_ps for d, _ in samples]))
        fig["cpu_detector_s"] = det_cpu + sum(t for _, t in samples)
        # the model, fitted at this corner (fine step and P0 from the fit, the detector's offset as run A
        # holds it), on the same 200 ps step in the tracking gear
        mp = model.Params(lsb_hz=fit["fl_hz"], P0=fit["p0"], P0_reg=fit["p0_logic"],
                          offset_ps=fa["static_skew_ps"])
        m_rec = model.phase_step(mp, STEP * 1e12, "trk", RECOVERY_BOUND * 1e12).recovery_ns
        fig["model_recovery_ns"] = m_rec
        fig["recovery_error_pct"] = abs(m_rec - fa["recovery_ns"]) / fa["recovery_ns"] * 100
        fig["locked"] = 1.0 if (fa["locked_a"] == 1 and fb["count_ok"] == 1 and fb["correction_ok"] == 1) else 0.0
    fig["cal_hop_as_twin"] = 1.0 if fig["cal_hop_seen"] == fig["twin_cal_hop"] else 0.0
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ng.SimulationError, ms.MeasureError, raw.RawError, ValueError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
