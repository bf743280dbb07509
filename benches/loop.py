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

With --model the script is the model bench (bench `model`): it measures the DCO's frequency noise at the
corner's temperature near 1.0 GHz, its tuning curve at -40 and 105 C, the detector's offset and noise and the
divider's restart window at this corner (at most three ngspice runs at a time), and runs the logic's twin
around them from reset, in that noise (lock time, the temperature ramps at N = 16 and 14, both gears'
bandwidths, supply droop and relock; see model_bench).

With --ladder the script is the ladder bench (bench `ladder`): the model bench's band ladder at -40 and
105 C, each read against the step at the 1.0 GHz band of the -40 C tuning curve, as the model bench reads
it (see ladder_bench).
"""
from __future__ import annotations

import argparse
import dataclasses
import shutil
import subprocess
import sys
import threading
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
LOCK_CYCLES_MAX = 4000   # 64 us: a run that has not locked, or lost its lock, counts as this long
RAMP_START = 2500        # 40 us, twice the lock-time limit
RAMP_CYCLES = 937_500    # -40 to 105 C in 15 ms
EVENT_SEEDS = 8          # start phases of every droop and reference jump
STEPS_PS = (200.0, -200.0, 300.0, -300.0)   # reference steps that must stay in the tracking gear
STEP_RECOVERY = 600      # cycles of the tracking gear's recovery from them
SUPPLY_STEP = 0.05       # droop: 5% of the supply in 100 ns
SUPPLY_READ_S = 50e-9    # the droop's settled reads after a kick, with a check 20 ns before
SUPPLY_CHECK_S = 30e-9
SUPPLY_MISS = 0.005      # the 1.0 GHz code is corrected once when the first read misses by more
READ_PERIODS = 6
MODEL_WORKERS = 3        # model runs side by side, each in its own process


def measure_noise(c: ng.Corner, code_from=None):
    """The DCO's frequency noise at this corner's temperature near 1.0 GHz (white and flicker FM).
    Where the measurement's own probe finds no code near 1.0 GHz, it is made again at the code
    that code_from() gives (band, code), if given."""
    try:
        from plurell import dco_noise
    except ImportError as exc:
        raise ng.SimulationError(f"the DCO's noise measurement is missing: {exc}") from exc
    try:
        noise = dco_noise.measure(c)
    except ng.SimulationError as exc:
        if code_from is None:
            raise
        band, code = code_from()
        print(f"model bench: the noise probe failed ({exc}); measured again at band {band}, code {code}",
              file=sys.stderr)
        noise = dco_noise.measure(c, band, code)
    for name in ("h0", "h_flicker"):
        x = getattr(noise, name)
        if not (np.isfinite(x) and x >= 0):
            raise ng.SimulationError(f"the DCO's noise measurement gave {name} = {x}")
    return noise


def measure_blocks(c: ng.Corner) -> tuple[dict, float]:
    """The blocks the model takes, measured at this corner: the DCO's noise at the corner's
    temperature, the tuning curve at both temperature ends, every band step, the detector, and the
    divider's restart window at every ratio."""
    try:
        from plurell import tuning
    except ImportError as exc:
        raise ng.SimulationError(f"the DCO's tuning measurement is missing: {exc}") from exc
    def apart(name: str) -> ng.Corner:
        return dataclasses.replace(c, run_dir=c.run_dir / name)

    # Every measurement starts at once, longest first, each in its own folder; ngspice's own limit
    # lets SIDE_BY_SIDE runs go at a time. The droop's reads wait for both tuning curves.
    curves, done = {}, {t: threading.Event() for t in TEMPS}

    def curve_at(temp: float):
        name = f"tuning_{temp:+.0f}"
        try:
            curves[temp] = tuning.measure_tuning(apart(name), name, temp=temp, checks=False)
            return curves[temp]
        finally:
            done[temp].set()

    def both_curves() -> dict:
        for e in done.values():
            e.wait()
        if len(curves) != len(TEMPS):
            raise ng.SimulationError("no tuning curve to take the 1.0 GHz code from")
        return {"curves": curves, "corner": c}

    def code_1g() -> tuple[int, int]:
        band, code = loopfit.lock_point(corner_curve(both_curves()), N_DIV)
        return band, int(round(code))

    def supply():
        return supply_steps(both_curves())

    calls = [lambda: measure_noise(apart("noise"), code_1g), lambda: curve_at(TEMPS[0])]
    calls += [lambda n=n: blocks.measure_window(c, n) for n in blocks.RATIOS]
    calls += [lambda: curve_at(TEMPS[1]), lambda: blocks.measure_ladder(apart("ladder")),
              lambda: blocks.measure_detector(apart("detector")), supply]
    noise, cold, w14, w16, w18, hot, (ladder, lt), (det, dt), (steps, st) = ng.together(calls, len(calls))
    windows = {n: w for n, (w, _) in zip(blocks.RATIOS, (w14, w16, w18))}
    cpu = noise.cpu_s + cold.cpu_s + hot.cpu_s + lt + dt + st + sum(t for _, t in (w14, w16, w18))
    return {"curves": {TEMPS[0]: cold, TEMPS[1]: hot}, "ladder": ladder, "detector": det,
            "windows": windows, "noise": noise, "supply": steps, "corner": c}, cpu


def plant_args(meas: dict, ratio: int) -> dict:
    w = meas["windows"][ratio]
    det = meas["detector"]
    return {"window_ns": (w.earliest_ps * 1e-3, w.latest_ps * 1e-3),
            "offset_ps": det.offset_ps, "noise_ps": det.noise_ps, "window_ps": model.WINDOW_PS}


def noise_args(meas: dict) -> dict:
    return {"h0": meas["noise"].h0, "h_flicker": meas["noise"].h_flicker}


def lock_figures(meas: dict) -> dict[str, float]:
    """Reset to lock over both temperature ends, every ratio and START_SEEDS seeds, each seed with
    its own restart phases, detector noise and DCO noise series. A run counts as locked only if
    `locked` then stays high for model.LOCK_HOLD_CYCLES cycles: a loss or a new search within them
    counts it, with a run that never locked, as LOCK_CYCLES_MAX long."""
    times, misses, losses = [], 0, 0
    for i, (t, cv) in enumerate(meas["curves"].items()):
        for n in blocks.RATIOS:
            for seed in range(START_SEEDS):
                r = model.lock_run(cv, n, seed, noise_seed=(seed, n, i), n_max=LOCK_CYCLES_MAX,
                                   **noise_args(meas), **plant_args(meas, n))
                if r.lock_time_us is None:
                    misses += r.first_lock_us is None
                    losses += r.lost
                    times.append(LOCK_CYCLES_MAX * T_REF * 1e6)
                else:
                    times.append(r.lock_time_us)
    return {"lock_time_us": max(times), "lock_time_median_us": float(np.median(times)),
            "lock_misses": misses, "lock_losses": losses}


def ramp_figures(meas: dict, ratio: int = 16) -> tuple[dict[str, float], list[float]]:
    """Lock at -40 C, then the DCO moves to its 105 C curve over 15 ms, in its noise. Unlocked
    cycles count from the first lock; the phase error is taken where the divider runs; every
    drift hop's largest excursion is returned in a list."""
    tag = "ramp" if ratio == 16 else f"ramp{ratio}"
    r = model.temperature_ramp(meas["curves"][TEMPS[0]], meas["curves"][TEMPS[1]], ratio, RAMP_CYCLES,
                               RAMP_START, seed=1, noise_seed=(1, ratio, 3), **noise_args(meas),
                               **plant_args(meas, ratio))
    s = r.run.state[RAMP_START:]
    unlocked = ~np.isin(s, model.LOCKED_STATES)
    hops = r.hop_excursions_ps
    fig = {f"{tag}_unlocked_cycles": r.unlocked_cycles,
           f"{tag}_first_unlocked_cycle": int(np.argmax(unlocked)) if np.any(unlocked) else -1,
           f"{tag}_held_cycles": int(np.count_nonzero(np.isnan(r.run.phase_error_ps[RAMP_START:]))),
           f"{tag}_hops": r.hops, f"{tag}_phase_error_ps": r.phase_error_ps,
           f"{tag}_losses": r.losses, f"{tag}_fail": int(r.fail), f"{tag}_hop_offset_lsb": r.hop_offset_lsb,
           f"{tag}_hop_excursion_max_ps": max(hops) if hops else float("nan"),
           f"{tag}_hop_excursion_worst": int(np.argmax(hops)) + 1 if hops else 0}
    return fig, hops


def loop_params(curve, ratio: int, det, logic: tuple[int, int, float]) -> model.Params:
    """Warm-start parameters at the point where the logic locked, the measured curve linearised
    there, with the gains scaled by the P0 that the logic measured itself."""
    p0_register, band, code = logic
    lsb, p0 = loopfit.linearise(curve, band, code)
    return model.Params(N=ratio, lsb_hz=lsb, P0=p0, P0_reg=p0_register,
                        offset_ps=det.offset_ps, noise_ps=det.noise_ps)


def logic_at_lock(meas: dict, temp: float, ratio: int) -> tuple[int, int, float]:
    """The logic's P0 register, band and integral at the first lock from reset, in the DCO's
    noise, of the first seed that locks."""
    for seed in range(START_SEEDS):
        y = model.dco_noise_series(meas["noise"].h0, meas["noise"].h_flicker, LOCK_CYCLES_MAX + 2,
                                   (seed, ratio, 5))
        r = model.run_from_reset(meas["curves"][temp], ratio, LOCK_CYCLES_MAX, seed=seed, dco_y=y,
                                 stop_at_lock=True, record=False, **plant_args(meas, ratio))
        if r.lock_cycle is not None and not r.fail:
            return r.twin.p0, r.twin.band, r.twin.integ / 64
    return None


def bandwidth_case(meas: dict, temp: float, ratio: int) -> dict:
    """-3 dB of the jitter transfer in both gears at one ratio and temperature end, in the DCO's
    noise. A gear whose -3 dB cannot be found from f_lo or a decade below, or whose case never
    locks from reset, gives None."""
    logic = logic_at_lock(meas, temp, ratio)
    if logic is None:
        why = f"no seed locks from reset at N = {ratio}, {temp:+.0f} C"
        return {"gain_error_pct": float("nan"), "acq": None, "trk": None, "acq_why": why, "trk_why": why}
    prm = loop_params(meas["curves"][temp], ratio, meas["detector"], logic)
    out = {"gain_error_pct": 100 * ((prm.p0_register - prm.P0) / prm.p_lock)}
    for g, (gear, f_lo) in enumerate((("acq", 1e6), ("trk", 0.3e6))):
        out[gear] = None
        for lo in (f_lo, f_lo / 10):
            try:
                out[gear] = model.transfer_bandwidth(prm, gear, f_lo=lo, seed=[TEMPS.index(temp), ratio, g],
                                                     **noise_args(meas))
                break
            except ValueError as exc:
                out[f"{gear}_why"] = str(exc)
        # noise-free, printed beside the figure in noise
        try:
            out[f"{gear}_free"] = model.transfer_bandwidth(prm, gear, f_lo=f_lo).mhz
        except ValueError:
            out[f"{gear}_free"] = float("nan")
    return out


def bandwidth_figures(cases: list[dict]) -> dict[str, float]:
    """Both gears' -3 dB at every ratio and both temperature ends. The lock-in residual and the
    runs' losses (slips or tracking-gear losses, bw_losses) are printed beside them. A gear whose
    bandwidth was not found in every case, or whose runs slipped, has no figure, so that its row
    fails; the reason goes to stderr."""
    errors = [c["gain_error_pct"] for c in cases if np.isfinite(c["gain_error_pct"])]
    fig = {"gain_error_pct": float(max(errors, key=abs)) if errors else float("nan")}
    found = {g: [c[g] for c in cases if c[g] is not None and np.isfinite(c[g].mhz)] for g in ("acq", "trk")}
    missing = {g: len(cases) - len(found[g]) for g in ("acq", "trk")}
    losses = sum(c[g].losses for c in cases for g in ("acq", "trk") if c[g] is not None)
    acq, trk = [b.mhz for b in found["acq"]], [b.mhz for b in found["trk"]]
    for g, why in (("acq", "bw_acq_mhz"), ("trk", "bw_track_mhz")):
        if missing[g]:
            reasons = [c.get(f"{g}_why", "the loop slipped or lost lock") for c in cases
                       if c[g] is None or not np.isfinite(c[g].mhz)]
            print(f"model bench: {why} left out, no bandwidth in {missing[g]} of {len(cases)} cases "
                  f"({reasons[0]})", file=sys.stderr)
    if not missing["acq"]:
        fig["bw_acq_mhz"] = loopfit.worst_outside(acq, 4.0, 6.0)
    if not missing["trk"]:
        fig["bw_track_mhz"] = max(trk)
    if acq:
        fig.update({"bw_acq_min_mhz": min(acq), "bw_acq_max_mhz": max(acq)})
    if trk:
        fig.update({"bw_track_min_mhz": min(trk), "bw_track_max_mhz": max(trk)})
    for g, name in (("acq", "acq"), ("trk", "track")):
        free = [c[f"{g}_free"] for c in cases if np.isfinite(c.get(f"{g}_free", float("nan")))]
        if free:
            fig.update({f"bw_{name}_free_min_mhz": min(free), f"bw_{name}_free_max_mhz": max(free)})
    fig["bw_missing"] = missing["acq"] + missing["trk"]
    fig["bw_losses"] = losses
    residuals = [b.residual for g in ("acq", "trk") for b in found[g]]
    if residuals:
        fig["bw_residual_max"] = max(residuals)
    return fig


def supply_read_deck(c: ng.Corner, vdd: float, band: int, code: int, f_est: float) -> str:
    """dco_core at one code and supply (the DAC lines at that supply), started by a kick, timed over
    READ_PERIODS periods at SUPPLY_CHECK_S and at SUPPLY_READ_S."""
    ports = " ".join(["vdd", "0", "en"] + ng.CODE_LINES + ["fclk", "ck_dv"])
    lines = [f"* model bench: DCO at band {band}, code {code}, {vdd:.4f} V",
             f".include {c.header}",
             f".include {c.netlist}",
             f".include {ng.ROOT}/analog/pll_analog.spice",
             ".options method=trap",
             f"Vsup vdd 0 {vdd:.4f}",
             f"Ven en_s 0 {vdd:.4f}", "Ren en_s en 2k",
             "Cload fclk 0 150f",
             "xdiv2 vdd 0 ck_dv q2 div2",
             "Cw_ck_dv ck_dv 0 2.75f", "Cw_q2 q2 0 2.75f"]
    for n, x in ng.code_levels(band, code).items():
        lines += [f"V{n} {n}_s 0 {vdd if x else 0:.4f}", f"R{n} {n}_s {n} 2k"]
    lines += [f"xp {ports} dco_core",
              f".ic v(xp.p1)={vdd:.4f} v(xp.n1)={vdd - 0.6:.4f}"]
    tmax = 1.0 / (50 * 1.15 * f_est)
    tstop = SUPPLY_READ_S + (READ_PERIODS + 1.5) * 1.15 / f_est
    lines += [".control", "set num_threads=1", "save v(xp.p1) v(xp.n1)",
              f"tran 1p {tstop:.4e} 0 {tmax:.4e}",
              "let vd = v(xp.p1) - v(xp.n1)",
              f"meas tran early trig vd val=0 td={SUPPLY_CHECK_S:.4e} rise=1 targ vd val=0 "
              f"td={SUPPLY_CHECK_S:.4e} rise={READ_PERIODS + 1}",
              f"meas tran late trig vd val=0 td={SUPPLY_READ_S:.4e} rise=1 targ vd val=0 "
              f"td={SUPPLY_READ_S:.4e} rise={READ_PERIODS + 1}",
              "echo SUPPLY $&early $&late", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_supply_read(log: str) -> tuple[float, float]:
    """(frequency at SUPPLY_READ_S, its change (%) from the read at SUPPLY_CHECK_S)."""
    rows = ng.result_lines(log, "SUPPLY")
    if len(rows) != 1 or len(rows[0]) != 2:
        raise ng.SimulationError(f"supply read: expected one line 'SUPPLY early late', found {rows}")
    try:
        early, late = (float(x) for x in rows[0])
    except ValueError as exc:
        raise ng.SimulationError(f"garbled supply read: SUPPLY {' '.join(rows[0])}") from exc
    if not (early > 0 and late > 0):
        raise ng.SimulationError(f"supply read: no oscillation (spans {early}, {late})")
    return READ_PERIODS / late, abs(late - early) / late * 100


def corner_curve(meas: dict):
    """The tuning curve at the corner's own temperature: the measured end where it is one, else
    the two ends blended linearly in temperature."""
    temp = meas["corner"].temp
    if temp in meas["curves"]:
        return meas["curves"][temp]
    x = (temp - TEMPS[0]) / (TEMPS[1] - TEMPS[0])
    return model.BlendDco(meas["curves"][TEMPS[0]], meas["curves"][TEMPS[1]], x)


def supply_steps(meas: dict) -> tuple[dict[str, float], float]:
    """Settled reads of the DCO at its 1.0 GHz code at the corner's temperature, at VDD and
    SUPPLY_STEP below and above: the relative frequency steps of a droop and a rise."""
    c = meas["corner"]
    curve = corner_curve(meas)
    band, code = loopfit.lock_point(curve, N_DIV)
    code = int(round(code))
    d = c.run_dir / "supply"
    reads, cpu = {}, 0.0
    supplies = {"vdd": c.vdd, "down": c.vdd * (1 - SUPPLY_STEP), "up": c.vdd * (1 + SUPPLY_STEP)}

    def read_all(f_est: float) -> None:
        nonlocal cpu
        runs = ng.together([lambda v=v, tag=tag: ng.run(supply_read_deck(c, v, band, code, f_est),
                                                         f"supply_{tag}_{band}_{code}", d)
                            for tag, v in supplies.items()])
        for tag, (log, t) in zip(supplies, runs):
            reads[tag] = parse_supply_read(log)
            cpu += t

    # the curve at 25 C is a blend of the two ends, so its 1.0 GHz code may miss by a few %
    read_all(curve.f_hz(band, code))
    f_first = reads["vdd"][0]
    if abs(f_first / F_TARGET - 1) > SUPPLY_MISS:
        lsb, _ = loopfit.linearise(curve, band, code)
        pos = model.BAND_STEP * band + code + (F_TARGET - f_first) / lsb
        band = int(np.clip(round((pos - 512) / model.BAND_STEP), 0, 31))
        code = int(np.clip(round(pos - model.BAND_STEP * band), 0, 1023))
        read_all(F_TARGET)
    f0 = reads["vdd"][0]
    return {"droop_band": band, "droop_code": code, "droop_f_mhz": f0 / 1e6,
            "droop_step_down_pct": (reads["down"][0] / f0 - 1) * 100,
            "droop_step_up_pct": (reads["up"][0] / f0 - 1) * 100,
            "droop_f_first_mhz": f_first / 1e6,
            "droop_settle_pct": max(x[1] for x in reads.values())}, cpu


def droop_figures(meas: dict) -> dict[str, float]:
    """A 5% supply change in 100 ns, down and up, applied to the locked loop as the DCO's measured
    frequency step in a 100 ns ramp, in the DCO's noise, at both temperature ends and EVENT_SEEDS
    start phases (each its own restart phases, noise series and start of the ramp within the
    reference cycle); the worst of each direction, with the cycles in the droop gear. Beside it,
    reference phase steps of 200 and 300 ps of both signs at the same ends and start phases: the
    runs that take the droop gear within STEP_RECOVERY cycles of the step or drop `locked`."""
    fig = dict(meas["supply"])
    for direction in ("down", "up"):
        step = fig[f"droop_step_{direction}_pct"] / 100
        unlocked, phase, gear = 0, 0.0, 0
        for i, temp in enumerate(TEMPS):
            for seed in range(EVENT_SEEDS):
                r = model.droop_run(meas["curves"][temp], N_DIV, seed, step, seed / EVENT_SEEDS,
                                    noise_seed=(seed, N_DIV, 10 + i, direction == "up"),
                                    **noise_args(meas), **plant_args(meas, N_DIV))
                unlocked, phase = max(unlocked, r.unlocked_cycles), max(phase, r.phase_error_ps)
                gear = max(gear, r.droop_cycles)
        fig[f"droop_{direction}_unlocked_cycles"] = unlocked
        fig[f"droop_{direction}_phase_ps"] = phase
        fig[f"droop_{direction}_gear_cycles"] = gear
    fig["droop_unlocked_cycles"] = max(fig["droop_down_unlocked_cycles"], fig["droop_up_unlocked_cycles"])
    fig["droop_phase_ps"] = max(fig["droop_down_phase_ps"], fig["droop_up_phase_ps"])
    runs = 0
    for i, temp in enumerate(TEMPS):
        for j, step_ps in enumerate(STEPS_PS):
            for seed in range(EVENT_SEEDS):
                r = model.relock_run(meas["curves"][temp], N_DIV, seed, step_ps,
                                     noise_seed=(seed, N_DIV, 30 + i, j), **noise_args(meas),
                                     **plant_args(meas, N_DIV))
                first = np.inf if r.droop_first is None else r.droop_first
                runs += first < STEP_RECOVERY or r.unlocked_cycles > 0
    fig["step_droop_gear_runs"] = runs
    return fig


def relock_figures(meas: dict) -> dict[str, float]:
    """Half-period reference jumps of either sign in lock, at both temperature ends and EVENT_SEEDS
    start phases, in the DCO's noise: the worst time from the jump until `locked` is high with the
    divided clock at the reference edge and stays so (model.relock_run); a run that does not
    relock within model.EVENT_LIMIT_CYCLES counts as that long."""
    worst, misses = 0.0, 0
    limit = model.EVENT_LIMIT_CYCLES * T_REF * 1e6
    for i, temp in enumerate(TEMPS):
        for sign in (1, -1):
            for seed in range(EVENT_SEEDS):
                r = model.relock_run(meas["curves"][temp], N_DIV, seed, sign * T_REF * 1e12 / 2,
                                     noise_seed=(seed, N_DIV, 20 + i, sign > 0),
                                     **noise_args(meas), **plant_args(meas, N_DIV))
                if r.relock_us is None:
                    misses += 1
                worst = max(worst, limit if r.relock_us is None else r.relock_us)
    return {"relock_us": worst, "relock_misses": misses}


def ladder_figures(meas: dict) -> dict[str, float]:
    """Every band step at the corner's temperature, from the DAC's summing node: the tuning curve
    is interpolated across bands, so one cell's error shows only here."""
    steps = loopfit.band_steps_from_vn(meas["ladder"])
    band16, _ = loopfit.lock_point(meas["curves"][TEMPS[0]], 16)
    return {"band_step_min_lsb": float(np.min(steps)), "band_step_max_lsb": float(np.max(steps)),
            "hop_residual_lsb": loopfit.hop_residual_lsb(steps, band16)}


def block_figures(meas: dict) -> dict[str, float]:
    det, noise = meas["detector"], meas["noise"]
    fig = {"det_offset_ps": det.offset_ps, "det_noise_ps": det.noise_ps,
           "sigma_w_ps": noise.sigma_w_ps(F_REF), "flicker_corner_khz": noise.f_corner_hz / 1e3,
           "noise_h0": noise.h0, "noise_h_flicker": noise.h_flicker}
    for n, w in meas["windows"].items():
        fig[f"window{n}_early_ps"] = w.earliest_ps
        fig[f"window{n}_late_ps"] = w.latest_ps
    return fig


# The model's runs go side by side in worker processes forked from the bench, which read the
# measured blocks from here (the tuning curves cannot be pickled).
_MEAS: dict = {}


def _model_task(name: str):
    t0 = time.process_time()
    m = _MEAS
    if name == "lock":
        out = lock_figures(m)
    elif name.startswith("ramp"):
        out = ramp_figures(m, int(name[4:]))
    elif name.startswith("bw"):
        temp, ratio = name[2:].split("/")
        out = bandwidth_case(m, float(temp), int(ratio))
    elif name == "droop":
        out = droop_figures(m)
    elif name == "relock":
        out = relock_figures(m)
    else:
        raise ValueError(f"no model task {name}")
    return out, time.process_time() - t0


def run_model(meas: dict) -> tuple[dict, float]:
    """Every model figure, the runs MODEL_WORKERS at a time (longest first); returns the figures
    and the model's CPU seconds."""
    import multiprocessing
    from concurrent.futures import ProcessPoolExecutor

    tasks = ["ramp16", "ramp14", "droop", "relock", "lock"]
    tasks += [f"bw{t}/{n}" for t in TEMPS for n in blocks.RATIOS]
    _MEAS.clear()
    _MEAS.update(meas)
    with ProcessPoolExecutor(MODEL_WORKERS, mp_context=multiprocessing.get_context("fork")) as pool:
        done = dict(zip(tasks, pool.map(_model_task, tasks)))
    cpu = sum(t for _, t in done.values())
    fig, hops = {}, {}
    for ratio in (16, 14):
        f, hops[ratio] = done[f"ramp{ratio}"][0]
        fig.update(f)
    fig.update(done["droop"][0])
    fig.update(done["relock"][0])
    fig.update(done["lock"][0])
    fig.update(bandwidth_figures([done[f"bw{t}/{n}"][0] for t in TEMPS for n in blocks.RATIOS]))
    fig["hop_excursion_max_ps"] = float(np.max([fig["ramp_hop_excursion_max_ps"], fig["ramp14_hop_excursion_max_ps"]]))
    for ratio in (16, 14):
        print(f"# ramp at N {ratio}, largest excursion of each hop (ps): "
              + " ".join(f"{x:.1f}" for x in hops[ratio]))
    return fig, cpu


def model_bench(c: ng.Corner) -> dict[str, float]:
    """The model bench at one corner. The DCO's noise (white and flicker FM) is measured once, at
    the corner's temperature near 1.0 GHz, and serves every model run of the corner (lock time,
    ramps, bandwidths, droop and relock) at both temperature ends; sigma_w_ps and
    flicker_corner_khz print it. Every run draws its own noise series from fixed seeds.

    Prints, beside the blocks' figures:
      lock_time_us         worst reset-to-lock over both ends, every ratio and 16 seeds; a run
                           that never locks (lock_misses) or loses `locked` within the hold after
                           its first lock (lock_losses) counts as 64 us
      ramp_*, ramp14_*     the 15 ms ramp at N = 16 and at N = 14: unlocked cycles from the first
                           lock, hops, phase error, falls of `locked` (ramp_losses), and every
                           hop's largest excursion (the list in the run log, hop_excursion_max_ps
                           the worst of both ramps)
      bw_*                 both gears' -3 dB, the lock-in residual (bw_residual_max) and the slips
                           or losses in their runs (bw_losses); bw_acq_free_* and bw_track_free_*
                           give the same cases with no DCO noise, and gate nothing
      droop_*              the DCO's settled frequency step for 5% of the supply, down and up,
                           applied in 100 ns to the locked loop with the window detector at
                           model.WINDOW_PS: unlocked cycles, the largest phase error and the cycles
                           in the droop gear, the worst of 8 start phases at both ends
      step_droop_gear_runs 200 and 300 ps reference steps, both signs, 8 start phases, both ends,
                           that take the droop gear within 600 cycles or drop `locked`
      relock_us            half-period reference jumps, both signs, 8 start phases, both ends
      cpu_spice_s, cpu_model_s, wall_s
    """
    t0 = time.time()
    meas, cpu_spice = measure_blocks(c)
    fig = block_figures(meas)
    fig.update(ladder_figures(meas))
    model_fig, cpu_model = run_model(meas)
    fig.update(model_fig)
    fig["cpu_spice_s"] = cpu_spice
    fig["cpu_model_s"] = cpu_model
    fig["wall_s"] = time.time() - t0
    return fig


# ---- 7. Ladder bench ----------------------------------------------------------------------------------

def ladder_bench(c: ng.Corner) -> dict[str, float]:
    """The hop residual of the model bench (ladder_figures) on the band ladder at -40 and 105 C, the
    worse of the two in hop_residual_lsb. Both ladders are read against the 1.0 GHz band of the -40 C
    tuning curve, as in the model bench, which keeps the ladder at the corner's own temperature. The
    tuning curve and the DC sweeps go side by side."""
    from plurell import tuning

    t0 = time.time()

    def ladder_at(temp: float):
        d = c.run_dir / f"ladder_{temp:+.0f}"
        header = tuning.corner_header(c, temp, d / "header.spice")
        return blocks.measure_ladder(dataclasses.replace(c, header=header, run_dir=d))

    # two runs at a time, the two cores that signoff gives a fault: the ladders run beside the tuning curve
    calls = [lambda: tuning.measure_tuning(dataclasses.replace(c, run_dir=c.run_dir / "tuning_-40"),
                                           "tuning_-40", temp=TEMPS[0], checks=False)]
    calls += [lambda t=t: ladder_at(t) for t in TEMPS]
    cold, *ladders = ng.together(calls, 2)

    fig = {}
    for tag, (vn, _) in zip(("cold", "hot"), ladders):
        read = ladder_figures({"ladder": vn, "curves": {TEMPS[0]: cold}})
        fig.update({f"{name.removesuffix('_lsb')}_{tag}_lsb": v for name, v in read.items()})
    for name, pick in (("band_step_min", min), ("band_step_max", max), ("hop_residual", max)):
        fig[f"{name}_lsb"] = pick(v for k, v in fig.items() if k.startswith(name + "_"))
    fig["lock_band"] = loopfit.lock_point(cold, N_DIV)[0]
    fig["cpu_spice_s"] = cold.cpu_s + sum(t for _, t in ladders)
    fig["wall_s"] = time.time() - t0
    return fig


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--standins", default="", help="only a closure with these stand-ins: dco,divider,detector")
    ap.add_argument("--model", action="store_true", help="the model bench: blocks measured, then the model")
    ap.add_argument("--ladder", action="store_true", help="the ladder bench: band steps at both temperature ends")
    args = ap.parse_args(argv)
    if args.model or args.ladder:
        c = ng.Corner.from_env()
        fig = model_bench(c) if args.model else ladder_bench(c)
        for k, v in fig.items():
            if np.isfinite(v):
                print(f"{k} = {v:.6g}")
            else:
                print(f"model bench: {k} not measured (no lock, no hop or no oscillation to take it from)",
                      file=sys.stderr)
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
