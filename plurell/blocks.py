# =============================================================================
# blocks.py                      detector and divider figures for the loop model
# =============================================================================
"""Detector offset and noise, divider restart window and band steps, measured for the model."""

from __future__ import annotations

import dataclasses
import re
from dataclasses import dataclass

import numpy as np

from . import ngspice as ng

F_REF = 62.5e6
T_REF = 1.0 / F_REF
RATIOS = (14, 16, 18)
MODE_LINES = {14: (0, 0), 16: (1, 0), 18: (0, 1)}      # (m0, m1) of divn

# clk_ref's rise to div_rst_n at the divider: the logic's flop, sky130_fd_sc_hd__dfrtp_4 clock to Q
# into 5 fF with a 50 ps clock edge, from the kit's Liberty (tt 1v80 25C, ss 1v60 100C, ff 1v95 n40C)
RELEASE_DELAY = {"tt": 0.39e-9, "ss": 0.79e-9, "ff": 0.25e-9}

# div_rst_n low for N + HOLD_EXTRA DCO periods before a release, so that the counter is cleared; the
# divider bench found N + 0.3 too short at N = 14 (F157)
HOLD_EXTRA = 2


# ---- deck heads --------------------------------------------------------------

def _head(c: ng.Corner, title: str) -> list[str]:
    return [f"* {title}",
            f".include {c.header}",
            f".include {c.netlist}",
            f".include {ng.ROOT}/analog/pll_analog.spice",
            ".options method=trap klu",
            "Vdd vdd 0 {vdd}"]


def _inverter(name: str, out: str, inp: str, wn: float, wp: float) -> list[str]:
    """A kit inverter with its junction areas (one finger, L = 0.15)."""
    def dev(kind, w, rail):
        a, p = 0.29 * w, 2 * w + 0.58
        return (f"XM{kind}{name} {out} {inp} {rail} {rail} sky130_fd_pr__{kind}fet_01v8 w={w:g} l=0.15 "
                f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}")
    return [dev("n", wn, "0"), dev("p", wp, "vdd")]


# ---- detector: aperture offset and timing noise ------------------------------

@dataclass(frozen=True)
class Detector:
    offset_ps: float               # skew t_div - t_ref at the saff pins where pd is 1 half the time
    noise_ps: float                # input-referred timing noise, rms (estimate from .noise)
    slope_v_per_ps: float          # d's slope at its crossing, used to refer the noise to time


DETECTOR_BENCH = ng.ROOT / "benches" / "detector.sp"


def detector_deck(c: ng.Corner) -> str:
    """The detector bench's own deck at this corner: its title, the corner's models and cells, then
    the bench."""
    title, body = DETECTOR_BENCH.read_text().split("\n", 1)
    return "\n".join([title, f".include {c.header}", f".include {c.netlist}", body])


def parse_detector(log: str) -> Detector:
    """Offset, noise and d's slope from the bench's figure lines; a missing or garbled one fails."""
    vals: dict[str, float] = {}
    for line in log.splitlines():
        m = re.match(r"^(offset_ps|noise_ps|d_slope_mv_per_ps) = (\S+)\s*$", line)
        if m:
            try:
                vals[m.group(1)] = float(m.group(2))
            except ValueError as exc:
                raise ng.SimulationError(f"garbled detector line: {line}") from exc
    missing = [k for k in ("offset_ps", "noise_ps", "d_slope_mv_per_ps") if k not in vals]
    if missing:
        raise ng.SimulationError("detector run gave no " + ", ".join(missing)
                                 + " (bracket not held, or the noise bias not found)")
    if (not all(np.isfinite(v) for v in vals.values()) or vals["noise_ps"] <= 0
            or vals["d_slope_mv_per_ps"] <= 0):
        raise ng.SimulationError(f"detector run gave unusable figures {vals}")
    return Detector(vals["offset_ps"], vals["noise_ps"], vals["d_slope_mv_per_ps"] * 1e-3)


def measure_detector(c: ng.Corner, name: str = "detector") -> tuple[Detector, float]:
    log, cpu = ng.run(detector_deck(c), name, c.run_dir)
    return parse_detector(log), cpu


# ---- detector: mismatch samples ----------------------------------------------

# signoff runs the detector bench's mismatch row on this many samples; sample K is the corner's
# header with mismatch switched on and seed K
DETECTOR_SAMPLES = 20


def sample_header(header: str, sample: int) -> str:
    """The corner header of mismatch sample SAMPLE (1 ..): MC_MM_SWITCH 1 and seed SAMPLE in place
    of the nominal run's. A header without exactly one of each line fails."""
    lines, switched, seeded = [], 0, 0
    for line in header.splitlines():
        if re.fullmatch(r"\s*\.param\s+MC_MM_SWITCH\s*=\s*0\s*", line, flags=re.IGNORECASE):
            line, switched = ".param MC_MM_SWITCH=1", switched + 1
        elif re.fullmatch(r"\s*\.option\s+seed\s*=\s*\S+\s*", line, flags=re.IGNORECASE):
            line, seeded = f".option seed={sample}", seeded + 1
        lines.append(line)
    if switched != 1 or seeded != 1:
        raise ng.SimulationError(f"corner header: {switched} nominal mismatch switches and {seeded} seed "
                                 "lines, need one of each")
    return "\n".join(lines) + "\n"


def measure_detector_sample(c: ng.Corner, sample: int) -> tuple[Detector, float]:
    """The detector bench on mismatch sample SAMPLE, in RUN_DIR/detector_sSAMPLE/."""
    d = c.run_dir / f"detector_s{sample}"
    d.mkdir(parents=True, exist_ok=True)
    header = d / "header.spice"
    header.write_text(sample_header(c.header.read_text(), sample))
    return measure_detector(dataclasses.replace(c, header=header, run_dir=d))


def worst_mismatch(skew_ps: float, nominal_ps: float, offsets_ps) -> tuple[int, float]:
    """The mismatch sample that moves a mean skew furthest from zero, and the skew it moves to.

    skew_ps was measured with the nominal detector, which holds the nominal offset, so sample K
    moves it by offsets_ps[K - 1] - nominal_ps. Returns (K, skew). Fewer or more than
    DETECTOR_SAMPLES offsets, or one that is not a finite number, fails."""
    try:
        x = np.array([float(v) for v in offsets_ps])
    except (TypeError, ValueError) as exc:
        raise ng.SimulationError(f"detector sample offsets unreadable: {offsets_ps!r}") from exc
    if x.size != DETECTOR_SAMPLES:
        raise ng.SimulationError(f"{x.size} detector sample offsets, need {DETECTOR_SAMPLES}")
    if not (np.all(np.isfinite(x)) and np.isfinite(skew_ps) and np.isfinite(nominal_ps)):
        raise ng.SimulationError("a detector sample offset or the skew is not a number")
    total = skew_ps + x - nominal_ps
    k = int(np.argmax(np.abs(total)))
    return k + 1, float(total[k])


# ---- divider: where the first divided edge lands after a restart -------------

@dataclass(frozen=True)
class RestartWindow:
    ratio: int
    landing_ps: np.ndarray         # first divided edge minus the ideal reference edge, one a release phase
    step_ps: float                 # spacing of the release phases

    # the sweep samples the window a step apart, so each end is widened by half a step
    @property
    def earliest_ps(self) -> float:
        return float(np.min(self.landing_ps)) - self.step_ps / 2

    @property
    def latest_ps(self) -> float:
        return float(np.max(self.landing_ps)) + self.step_ps / 2

    @property
    def width_ps(self) -> float:
        return self.latest_ps - self.earliest_ps


def divider_deck(c: ng.Corner, phases: int = 8, ratios: tuple[int, ...] = RATIOS) -> str:
    """div2 and divn (the divider level) on a DCO-like clock at N * 62.5 MHz for each ratio N; the
    release of div_rst_n swept over one div2 period (two clock periods) in `phases` steps."""
    lines = _head(c, f"model bench: divider restart window at {c.name}")
    lines += [".param fin=1e9 mm0=1 mm1=0 trel=12.3n",
              "* ---- clock: source through 50 ohm and two kit inverters (a d2s output's edges) ----",
              "Vclk src 0 pulse(0 {vdd} 0 50p 50p {0.5/fin-50p} {1/fin})",
              "Rclk src a 50"]
    lines += _inverter("a", "b", "a", 1, 2)
    lines += _inverter("b", "ck_dv", "b", 2, 4)
    lines += ["Cw_b b 0 1f",
              "Cw_ck_dv ck_dv 0 2.75f",
              "* ---- restart from the logic: 100 ps edge through 2 kohm ----",
              "Vrst rsts 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})",
              "Rrst rsts rst_n 2k",
              "Cw_rst rst_n 0 5f",
              "Vm0 m0s 0 {mm0*vdd}", "Rm0 m0s m0 2k",
              "Vm1 m1s 0 {mm1*vdd}", "Rm1 m1s m1 2k",
              "xdiv vdd 0 ck_dv rst_n m0 m1 div divider",
              "Cw_div div 0 6.5f",
              "* ---- detector input and the logic's div_clk input ----"]
    lines += _inverter("l", "dl", "div", 1, 2)
    lines += ["XMNg 0 div 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58",
              "Cw_dl dl 0 1f"]
    ctl = [".control", "set num_threads=1"]
    for n in ratios:
        f = n * F_REF
        tp = 1.0 / f
        t0 = (n + HOLD_EXTRA + 0.3) * tp
        m0, m1 = MODE_LINES[n]
        tstop = t0 + T_REF + 5 * tp
        ctl += ["setplot const",
                f"alterparam fin = {f:.6e}",
                f"alterparam mm0 = {m0}",
                f"alterparam mm1 = {m1}",
                "let k = 0",
                f"while k < {phases}",
                "  setplot const",
                f"  let tr = {t0:.5e} + k*{2 * tp / phases:.5e}",
                "  alterparam trel = $&tr",
                "  reset",
                f"  tran {tp / 51:.4e} {tstop:.5e} 0 {tp / 51:.4e}",
                "  let vh = v(vdd)[0]/2",
                "  meas tran w_rel when v(rst_n)=$&vh rise=1 > /dev/null",
                "  meas tran w_div when v(div)=$&vh rise=1 from=w_rel > /dev/null",
                "  let lat = w_div - w_rel",
                f"  echo \"WIN {n} $&k $&lat\"",
                "  destroy all",
                "  setplot const",
                "  let k = k + 1",
                "end"]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def parse_windows(log: str, phases: int, release_delay: float,
                  ratios: tuple[int, ...] = RATIOS) -> dict[int, RestartWindow]:
    """Landing of the first divided edge against the ideal reference edge, T_REF after the edge
    that launched the release (release_delay before it), for each ratio."""
    lat: dict[int, dict[int, float]] = {n: {} for n in ratios}
    for fields in ng.result_lines(log, "WIN"):
        try:
            if len(fields) != 3:
                raise ValueError
            n, k, x = int(fields[0]), int(float(fields[1])), float(fields[2])
            lat[n][k] = x
        except (ValueError, KeyError) as exc:
            raise ng.SimulationError(f"garbled window line: WIN {' '.join(fields)}") from exc
    out = {}
    for n in ratios:
        if sorted(lat[n]) != list(range(phases)):
            raise ng.SimulationError(f"divider window at N = {n}: {len(lat[n])} of {phases} phases measured")
        x = np.array([lat[n][k] for k in range(phases)])
        if not np.all(np.isfinite(x)) or np.any(x <= 0):
            raise ng.SimulationError(f"divider window at N = {n}: no divided edge after a release")
        out[n] = RestartWindow(n, (x + release_delay - T_REF) * 1e12, 2e12 / (n * F_REF) / phases)
    return out


def measure_window(c: ng.Corner, ratio: int, phases: int = 8) -> tuple[RestartWindow, float]:
    """The restart window at one ratio, in RUN_DIR/window<N>/."""
    if c.process not in RELEASE_DELAY:
        raise ng.SimulationError(f"no release delay of the logic for process '{c.process}'")
    log, cpu = ng.run(divider_deck(c, phases, (ratio,)), f"window{ratio}", c.run_dir / f"window{ratio}")
    return parse_windows(log, phases, RELEASE_DELAY[c.process], (ratio,))[ratio], cpu



# ---- band ladder: vn at every band's codes 0 and 512 --------------------------

LADDER_CODES = (0, 512)


def ladder_points() -> list[tuple[int, int]]:
    return [(b, k) for b in range(32) for k in (LADDER_CODES if b % 2 == 0 else LADDER_CODES[::-1])]


def ladder_deck(c: ng.Corner) -> str:
    """The bias and DAC of dco_core swept through every band's codes 0 and 512 in one DC sweep,
    printing the summing node vn.

    The ring, replica and buffers are left out, as in the tuning sweep: their gates draw no current
    from vn, and an operating point of the whole group at each point went through gmin stepping (F165)."""
    from .tuning import line_sources

    pts = ladder_points()
    ports = " ".join(["vdd", "0", "vcmp", "vpc"] + ng.CODE_LINES + ["vn"])
    lines = [f"* model bench: band ladder at {c.name}",
             f".include {c.header}",
             f".include {c.netlist}",
             "Vsup vdd 0 {vdd}",
             "Ven en_s 0 {vdd}", "Ren en_s en 2k"]
    lines += line_sources([ng.code_levels(b, code) for b, code in pts])
    lines += ["Vidx idx 0 0",
              "xbias vdd 0 en vcmp vpc bias",
              f"xdac {ports} dac"]
    ctl = [".control", "set num_threads=1",
           f"dc vidx 0 {len(pts) - 1} 1",
           "let vnv = v(vn)",
           "let k = 0",
           f"while k < {len(pts)}",
           "  let x = vnv[k]",
           "  echo \"LAD $&k $&x\"",
           "  let k = k + 1",
           "end",
           ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def parse_ladder(log: str) -> dict[tuple[int, int], float]:
    """vn (V) at every ladder point; a missing, repeated or garbled line fails."""
    pts = ladder_points()
    vn: dict[tuple[int, int], float] = {}
    for fields in ng.result_lines(log, "LAD"):
        try:
            if len(fields) != 2:
                raise ValueError
            point, v = pts[int(float(fields[0]))], float(fields[1])
        except (ValueError, IndexError) as exc:
            raise ng.SimulationError(f"garbled ladder line: LAD {' '.join(fields)}") from exc
        if point in vn or not np.isfinite(v):
            raise ng.SimulationError(f"ladder line repeated or not finite: LAD {' '.join(fields)}")
        vn[point] = v
    if len(vn) != len(pts):
        raise ng.SimulationError(f"band ladder: {len(vn)} of {len(pts)} points")
    return vn


def measure_ladder(c: ng.Corner) -> tuple[dict[tuple[int, int], float], float]:
    log, cpu = ng.run(ladder_deck(c), "ladder", c.run_dir)
    return parse_ladder(log), cpu
