# ==============================================================================
# dco_noise.py                  frequency noise of the free-running DCO
# ==============================================================================
"""Fractional frequency noise S_y of the DCO at one code, from ngspice (estimate).

The ring's own devices reach y through its impulse sensitivity (charge kicks in one transient)
and their .noise at the cycle's bias points; every other dco_core device reaches it through the
ring's bias ports, with gains read directly from settled runs. The corner's netlist must hold
every cell of dco_core and div2.
"""
from __future__ import annotations

import dataclasses
import math
import threading
import time
from dataclasses import dataclass

import numpy as np
from scipy.optimize import nnls

from . import model
from . import netlist as nl
from . import ngspice as ng
from . import phasenoise as pn
from . import raw
from .measure import MeasureError

# ---- operating point ---------------------------------------------------------
F_REF          = 62.5e6
N_DIV          = 16
F_TARGET       = F_REF * N_DIV
BAND_STEP      = model.BAND_STEP
N_BANDS        = len(ng.BAND_LINES) + 1
FINE_MAX       = 1023
STEPS_FREQ     = 50               # time steps a period, frequency reads
STEPS_JITTER   = 200              # time steps a period, kicks and noise
SETTLE         = 45e-9            # bias and replica loops after the start kick
RESETTLE       = 20e-9            # after a code change, fine step only; a held code read again
READ_PERIODS   = 6
HOLD_PERIODS   = 12               # most of a ringing cycle of the wide ring's replica loop
HOLD_SPREAD    = 0.02             # % of the frequency, periods in pairs, max - min
HOLD_READS     = 4
PROBE_BANDS    = (2, 6, 14)       # 1.0 GHz lies near band 2 at ff and band 14 at ss
PROBE_CODE     = 512
PROBE_STOP     = 14e-9            # five rises after PROBE_FROM down to 0.4 GHz (band 2 at ss)
PROBE_FROM     = 4e-9
FINE_APART     = 64               # the full search's two reads for the fine step
BAND_TRIES     = 3
SECANT_APART   = 16               # positions between two reads that give a slope
CODE_MISS      = 0.02             # |df/f| that the short measurement's code may leave
CODE_READS     = 6

# ---- kicks -------------------------------------------------------------------
Q_OUTPUT       = 0.2e-15          # about 1 % of the output node's swing charge
Q_INNER        = 0.5e-15          # the tail moves little, so it gets more
KICK_HALF      = 5e-12            # triangle of 10 ps at the base
KICK_SPACING   = 2.5              # periods between kicks, on average
KICK_LEAD      = 5e-9
GUARD          = 1.0              # periods left out after each kick
BIAS_POINTS    = 16
GRID           = 64

# ---- device noise ------------------------------------------------------------
NOISE_F        = (1e3, 1e10)
OFFSETS        = np.geomspace(1e3, 3.125e7, 60)
F_WHITE        = 1e9              # white level of a device read here

# ---- direct gains of the bias ports ------------------------------------------
I_REPLICA      = 0.3e-6           # into the replica's output: vr moves about 1.3 mV
I_VN           = 2e-6             # into vn: about 0.5 mV
GAIN_SPAN      = (2e-4, 5e-2)     # |df/f| that a gain read must fall within

# ---- white and flicker fit ---------------------------------------------------
FIT_BAND       = (100e3, 31.25e6)
FIT_MIN_POINTS = 6
FIT_MISS_DB    = 3.0

# ---- names -------------------------------------------------------------------
MOS_PARTS      = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
                  "rd", "rg", "rs"}
OTHER_PARTS    = {"1overf", "thermal", "id", "rs"}
OUTPUTS        = ["p1", "n1", "p2", "n2", "p3", "n3"]
SUPPLIES       = {"vdd", "vss"}
PORT_GROUPS    = {"dac_bias": ("xp.xdac.", "xp.xbias."), "opamp_replica": ("xp.xamp.", "xp.xrep.")}
GROUPS         = ("ring_thermal", "ring_flicker", "dac_bias", "opamp_replica")


@dataclass(frozen=True)
class Steps:
    """How much of the measurement is run: kicks on p1 and on each inner node of stage 1,
    whether the inner nodes' kicks cover half a cycle only, and whether the code for 1.0 GHz
    is searched in full (probe, three settled reads) or taken from the probe alone.

    Stage 1's inner nodes (the tail) map onto themselves when p1 and n1 swap, half a cycle
    later, so their ISF repeats every half cycle and kicks over one half serve the whole."""

    kicks_output: int
    kicks_inner: int
    inner_half: bool
    full_search: bool


FULL  = Steps(kicks_output=14, kicks_inner=8, inner_half=False, full_search=True)   # jitter bench
QUICK = Steps(kicks_output=8,  kicks_inner=4, inner_half=True,  full_search=False)  # measure()


# ==============================================================================
# Result
# ==============================================================================

@dataclass(frozen=True)
class DcoNoise:
    h0: float              # white FM, S_y = h0 (1/Hz, one-sided)
    h_flicker: float       # flicker FM, S_y = h_flicker / f
    offsets: np.ndarray    # offsets (Hz) of the measured S_y
    s_y: dict              # measured S_y (1/Hz) by source group on offsets
    f_hz: float            # the DCO's frequency where it was measured
    cpu_s: float
    band: int | None = None
    code: int | None = None

    @property
    def f_corner_hz(self) -> float:
        return self.h_flicker / self.h0

    def sigma_w_ps(self, f_ref: float = F_REF) -> float:
        """rms of the DCO's timing change over one reference cycle from the white FM alone."""
        return 1e12 * math.sqrt(self.h0 / (2 * f_ref))


def fit_white_flicker(offsets, s_y) -> tuple[float, float]:
    """(h0, h_flicker) of S_y = h0 + h_flicker / f fitted to s_y (1/Hz, one-sided) at offsets (Hz).

    Only the offsets within FIT_BAND, 100 kHz to 31.25 MHz (the band of the jitter row), are
    fitted, by non-negative least squares on the relative error, so each offset weighs alike
    whatever its level. The DCO's floor above about 0.9 MHz is white and sets h0; the offsets
    below set h_flicker. On the jitter bench's spectrum at typical the fit is within 0.4 dB over
    the band. Raises MeasureError on offsets that do not increase or are not positive, a level
    that is not finite and positive, fewer than FIT_MIN_POINTS offsets in the band, or a fit
    that misses any of them by more than FIT_MISS_DB (the spectrum is then no white plus
    flicker FM)."""
    f = np.asarray(offsets, float)
    s = np.asarray(s_y, float)
    if f.ndim != 1 or s.shape != f.shape:
        raise MeasureError("fit_white_flicker: one level an offset")
    if not np.all(np.isfinite(f)) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("fit_white_flicker: offsets must be positive and increase")
    if not np.all(np.isfinite(s)) or np.any(s <= 0):
        raise MeasureError("fit_white_flicker: every level must be finite and positive")
    inside = (f >= FIT_BAND[0] * (1 - 1e-9)) & (f <= FIT_BAND[1] * (1 + 1e-9))
    if inside.sum() < FIT_MIN_POINTS:
        raise MeasureError(f"fit_white_flicker: {int(inside.sum())} offsets within "
                           f"{FIT_BAND[0]:g} to {FIT_BAND[1]:g} Hz, {FIT_MIN_POINTS} needed")
    f, s = f[inside], s[inside]
    design = np.column_stack([np.ones(f.size), 1.0 / f]) / s[:, None]
    (h0, h1), _ = nnls(design, np.ones(f.size))
    if h0 <= 0:
        raise MeasureError("fit_white_flicker: no white floor in the band")
    miss = np.abs(10 * np.log10((h0 + h1 / f) / s))
    if miss.max() > FIT_MISS_DB:
        worst = f[int(np.argmax(miss))]
        raise MeasureError(f"fit_white_flicker: the fit misses S_y by {miss.max():.1f} dB at "
                           f"{worst:.3g} Hz")
    return float(h0), float(h1)


# ==============================================================================
# Decks and reads
# ==============================================================================

class Cost:
    """CPU seconds of the ngspice runs and of the Python threads of one measurement."""

    def __init__(self):
        self.seconds = 0.0
        self._lock = threading.Lock()

    def add(self, seconds: float) -> None:
        with self._lock:
            self.seconds += seconds

    def run(self, deck: str, name: str, c: ng.Corner) -> str:
        log, cpu = ng.run(deck, name, c.run_dir)
        self.add(cpu)
        return log

    def timed(self, call):
        """call, with the CPU of the thread that runs it counted."""
        def wrapped():
            t0 = time.thread_time()
            try:
                return call()
            finally:
                self.add(time.thread_time() - t0)
        return wrapped


def dco_head(c: ng.Corner, title: str, band: int, code: int) -> list[str]:
    lines = [f"Plurell DCO noise: {title}",
             f".include {c.header}",
             f".include {c.netlist}",
             f".include {ng.ROOT}/analog/pll_analog.spice",
             ".options method=trap",
             "Vsup vdd 0 {vdd}",
             "Ven en_s 0 {vdd}", "Ren en_s en 2k",
             "Cload fclk 0 150f",                        # the link
             "xdiv2 vdd 0 ck_dv q2 div2",                # divider's first stage
             "Cw_ck_dv ck_dv 0 2.75f", "Cw_q2 q2 0 2.75f"]
    for n, x in ng.code_levels(band, code).items():
        lines += [f"V{n} {n}_s 0 {c.vdd if x else 0}", f"R{n} {n}_s {n} 2k"]
    ports = " ".join(["vdd", "0", "en"] + ng.CODE_LINES + ["fclk", "ck_dv"])
    lines.append(f"xp {ports} dco_core")
    return lines


def start_kick(c: ng.Corner) -> list[str]:
    return [f".ic v(xp.p1)={c.vdd} v(xp.n1)={c.vdd - 0.6:.3f}"]


def snapshot_ics(snapshot: dict[str, float]) -> list[str]:
    return [f".ic v({n})={v:.9g}" for n, v in sorted(snapshot.items())]


def read_snapshot(plot) -> dict[str, float]:
    """Every node voltage at the last point of a transient, for .ic of the next run.

    Nodes held by a source and the devices' own inner nodes are left out."""
    out = {}
    for name in plot.names[1:]:
        node = name[2:-1] if name.lower().startswith("v(") else name
        low = node.lower()
        if "#" in low or low.startswith("i(") or low == "vdd" or low.endswith("_s"):
            continue
        out[node] = float(np.real(plot.data[name][-1]))
    if len(out) < 50:
        raise ng.SimulationError(f"snapshot holds only {len(out)} nodes")
    return out


def vec(plot, node: str) -> np.ndarray:
    for name in (f"v({node})", node):
        if name in plot.data:
            return np.real(plot.data[name])
    raise raw.RawError(f"no vector for node {node}")


# ==============================================================================
# 1. The code that gives 1.0 GHz
# ==============================================================================

@dataclass(frozen=True)
class Read:
    band: int
    code: int
    f: float               # mean frequency over the read (Hz)
    change_pct: float      # first half of the read against the second
    spread_pct: float      # max - min of periods in pairs, against the mean
    snapshot: dict
    plot: object


def read_frequency(plot, t_from: float) -> tuple[float, float, float]:
    """Frequency over the rises of p1 - n1 after t_from, the change (%) between the first and
    the second half of them, and the spread (%) of the frequencies of successive pairs of periods.

    At 55 steps a period, single periods alternate by about 0.02% with no change of the ring's
    state; a pair of periods is free of that."""
    t = np.real(plot.data["time"])
    e = pn.differential_crossings(t, vec(plot, "xp.p1"), vec(plot, "xp.n1"), "rising")
    e = e[e >= t_from]
    if e.size < 5:
        raise ng.SimulationError(f"only {e.size} rises of p1 - n1 after {t_from:.3e} s")
    half = e.size // 2
    early = (e[half] - e[0]) / half
    late = (e[-1] - e[half]) / (e.size - 1 - half)
    f = (e.size - 1) / (e[-1] - e[0])
    pairs = 2.0 / (e[2:] - e[:-2])
    return f, abs(late - early) / late * 100, float(np.ptp(pairs) / f * 100)


def probe_read(c: ng.Corner, cost: Cost, index: int, band: int) -> float:
    lines = dco_head(c, f"probe at band {band}, code {PROBE_CODE}", band, PROBE_CODE)
    lines += start_kick(c)
    lines += [".control", "set num_threads=1", "save v(xp.p1) v(xp.n1)",
              f"tran 20p {PROBE_STOP:.4e} 0 20p", f"write probe{index}.raw", ".endc", ".end"]
    cost.run("\n".join(lines) + "\n", f"probe{index}", c)
    plot = raw.read_plot(c.run_dir / f"probe{index}.raw", "Transient")
    f, _, _ = read_frequency(plot, PROBE_FROM)
    return f


def probe(c: ng.Corner, cost: Cost) -> tuple[int, int, float]:
    """Kick-started reads at PROBE_CODE in each of PROBE_BANDS, two side by side: a first
    estimate of the position p = 512 * band + code for 1.0 GHz and of the slope there (Hz a
    position)."""
    freqs = ng.together([cost.timed(lambda i=i, b=b: probe_read(c, cost, i, b))
                         for i, b in enumerate(PROBE_BANDS)], workers=2)
    points = [(BAND_STEP * b + PROBE_CODE, f) for b, f in zip(PROBE_BANDS, freqs)]
    p, slope = probe_position(points)
    band, code = position_code(p)
    return band, code, slope


def probe_position(points, f_target: float = F_TARGET) -> tuple[float, float]:
    """Position where the straight lines between the probe's (position, Hz) points reach
    f_target, and the slope of the line used (Hz a position); the end lines extend beyond."""
    pts = np.asarray(points, float)
    if pts.ndim != 2 or pts.shape[0] < 2 or pts.shape[1] != 2 or not np.all(np.isfinite(pts)):
        raise ng.SimulationError("probe: two or more finite (position, frequency) points needed")
    pos, f = pts[:, 0], pts[:, 1]
    if np.any(np.diff(pos) <= 0):
        raise ng.SimulationError("probe: positions must increase")
    slopes = np.diff(f) / np.diff(pos)
    if np.any(slopes <= 0):
        raise ng.SimulationError("probe: the frequency does not rise with the band")
    k = int(np.clip(np.searchsorted(f, f_target) - 1, 0, slopes.size - 1))
    return float(pos[k] + (f_target - f[k]) / slopes[k]), float(slopes[k])


def position_code(p: float) -> tuple[int, int]:
    band = int(np.clip(round((p - 512) / BAND_STEP), 0, N_BANDS - 1))
    return band, int(np.clip(round(p - BAND_STEP * band), 0, FINE_MAX))


def next_code(reads, slope: float, f_target: float = F_TARGET) -> tuple[int, int]:
    """Band and code for f_target after reads [(band, code, Hz), ...], the latest last.

    The line runs through the latest read, along the secant to the latest earlier read at
    least SECANT_APART positions away where that secant rises, else along `slope` (Hz a
    position). The code stays in the latest read's band while the fine range holds it, so a
    secant within one band is the fine step. Raises ng.SimulationError where 1.0 GHz lies
    beyond the ladder or the line gives no other code (a rail)."""
    band, code, f = reads[-1]
    if not (np.isfinite(f) and f > 0):
        raise ng.SimulationError(f"read at band {band}, code {code} gave {f} Hz")
    here = BAND_STEP * band + code
    for b0, k0, f0 in reversed(reads[:-1]):
        there = BAND_STEP * b0 + k0
        if abs(here - there) >= SECANT_APART:
            secant = (f - f0) / (here - there)
            if np.isfinite(secant) and secant > 0:
                slope = secant
            break
    if not (np.isfinite(slope) and slope > 0):
        raise ng.SimulationError(f"no rising slope to correct band {band}, code {code} along")
    want = code + (f_target - f) / slope
    if 0 <= want <= FINE_MAX:
        new = band, int(round(want))
    else:
        p = here + (want - code)
        if not 0 <= p <= BAND_STEP * (N_BANDS - 1) + FINE_MAX:
            raise ng.SimulationError(f"1.0 GHz lies beyond the ladder: {f / 1e6:.1f} MHz at "
                                     f"band {band}, code {code}")
        new = position_code(p)
    if new == (band, code):
        raise ng.SimulationError(f"no code nearer 1.0 GHz than band {band}, code {code} "
                                 f"({f / 1e6:.1f} MHz)")
    return new


def fine_partner(code: int, f: float, slope: float, f_target: float = F_TARGET) -> int:
    """Fine code of the full search's second read: along `slope` towards f_target, at least
    FINE_APART from `code`, and away from a rail that leaves no room on the side wanted."""
    if not (np.isfinite(f) and np.isfinite(slope) and slope > 0):
        raise ng.SimulationError(f"no fine code to read beside {code}: {f} Hz, slope {slope}")
    want = int(np.clip(round(code + (f_target - f) / slope), 0, FINE_MAX))
    if abs(want - code) >= FINE_APART:
        return want
    toward = 1 if f_target > f else -1
    for side in (toward, -toward):
        if 0 <= code + side * FINE_APART <= FINE_MAX:
            return code + side * FINE_APART
    raise ng.SimulationError(f"no fine code {FINE_APART} away from {code}")


def fine_step_of(code_a: int, f_a: float, code_b: int, f_b: float) -> float:
    """Hz a fine LSB between two reads of one band; it must be finite and positive."""
    if code_a == code_b:
        raise ng.SimulationError(f"both reads of the fine step are at code {code_a}")
    step = (f_b - f_a) / (code_b - code_a)
    if not (np.isfinite(step) and step > 0):
        raise ng.SimulationError(f"the fine code does not raise the frequency: {step} Hz a "
                                 f"LSB from code {code_a} to {code_b}")
    return float(step)


def settled_run(c: ng.Corner, cost: Cost, name: str, band: int, code: int, ics: list[str],
                settle: float, f_est: float, extra: list[str] = (),
                periods: int = READ_PERIODS) -> Read:
    """A transient read of `periods` periods after `settle`."""
    tmax = 1.0 / (STEPS_FREQ * 1.1 * f_est)
    tstop = settle + (periods + 0.5) / (0.95 * f_est)
    lines = dco_head(c, f"settled read at band {band}, code {code}", band, code) + ics
    lines += list(extra)
    lines += [".control", "set num_threads=1",
              f"tran {tmax:.4e} {tstop:.4e} {settle - 0.5e-9:.4e} {tmax:.4e}",
              f"write {name}.raw", ".endc", ".end"]
    cost.run("\n".join(lines) + "\n", name, c)
    plot = raw.read_plot(c.run_dir / f"{name}.raw", "Transient")
    f, change, spread = read_frequency(plot, settle)
    return Read(band, code, f, change, spread, read_snapshot(plot), plot)


def hold(c: ng.Corner, cost: Cost, name: str, band: int, code: int, ics: list[str],
         settle: float = SETTLE) -> Read:
    """Reads of one code, `settle` from `ics` and then RESETTLE on from the last, until the
    periods of a read, taken in pairs, spread by HOLD_SPREAD at most. On the wide ring the
    replica loop still rings 45 ns after the start kick, and a read there sets the fine step,
    the kicks' fit and the gains' base off."""
    for k in range(HOLD_READS):
        r = settled_run(c, cost, name if k == 0 else f"{name}_{k}", band, code, ics,
                        settle if k == 0 else RESETTLE, F_TARGET, periods=HOLD_PERIODS)
        if r.spread_pct <= HOLD_SPREAD:
            return r
        ics = snapshot_ics(r.snapshot)
    raise ng.SimulationError(f"band {band}, code {code} does not settle: periods in pairs "
                             f"spread by {r.spread_pct:.3f}% after {HOLD_READS} reads")


def operating_point(r: Read, changes=(), fine_step=float("nan")) -> dict:
    return {"band": r.band, "code": r.code, "fine_step_hz": fine_step, "snapshot": r.snapshot,
            "f": r.f, "settle_pct": max([r.change_pct, *changes]),
            "spread_pct": r.spread_pct, "plot": r.plot}


def find_code(c: ng.Corner, cost: Cost) -> dict:
    """Probe, then reads held until settled at the probe's code (a), at a fine code 64 or more
    away (b, which gives the local fine step) and at the final code (c)."""
    band, code, slope = probe(c, cost)

    # the probe's line can pick a band whose fine range ends short of 1.0 GHz; the band that
    # holds the position nearest its centre is read next
    for _ in range(BAND_TRIES):
        a = hold(c, cost, "run_a", band, code, start_kick(c))
        code_b = fine_partner(code, a.f, slope)
        b = hold(c, cost, "run_b", band, code_b, snapshot_ics(a.snapshot), RESETTLE)
        fine_step = fine_step_of(code, a.f, code_b, b.f)
        final = int(round(code_b + (F_TARGET - b.f) / fine_step))
        if 0 <= final <= FINE_MAX:
            break
        p = BAND_STEP * band + final
        if not 0 <= p <= BAND_STEP * (N_BANDS - 1) + FINE_MAX:
            raise ng.SimulationError(f"1.0 GHz lies beyond the ladder: fine code {final} in "
                                     f"band {band}")
        band, code = position_code(p)
    else:
        raise ng.SimulationError(f"1.0 GHz needs fine code {final} in band {band} after "
                                 f"{BAND_TRIES} bands")
    held = hold(c, cost, "run_c", band, final, snapshot_ics(b.snapshot))
    return operating_point(held, (a.change_pct, b.change_pct), fine_step)


def probe_code(c: ng.Corner, cost: Cost) -> dict:
    """The probe's code, then reads of CODE_READS at most, each from the last one's state,
    until one lies within CODE_MISS of 1.0 GHz and its periods within HOLD_SPREAD. The
    code is corrected along next_code's line after every read that misses 1.0 GHz, and read
    SETTLE later; a code that is near but not settled is read again RESETTLE later."""
    band, code, slope = probe(c, cost)
    ics, settle, reads = start_kick(c), SETTLE, []
    for k in range(CODE_READS):
        r = settled_run(c, cost, f"start{k}", band, code, ics, settle, F_TARGET,
                        periods=HOLD_PERIODS)
        reads.append((band, code, r.f))
        ics = snapshot_ics(r.snapshot)
        if abs(r.f / F_TARGET - 1) <= CODE_MISS:
            if r.spread_pct <= HOLD_SPREAD:
                return operating_point(r)
            settle = RESETTLE
            continue
        band, code = next_code(reads, slope)
        settle = SETTLE
    raise ng.SimulationError(f"no settled code near 1.0 GHz in {CODE_READS} reads: "
                             f"{r.f / 1e6:.1f} MHz at band {r.band}, code {r.code}, periods "
                             f"in pairs spread by {r.spread_pct:.3f}%")


def code_start(c: ng.Corner, cost: Cost, band: int, code: int) -> dict:
    """A given code, held from the start kick until settled."""
    if not (0 <= band < N_BANDS and 0 <= code <= FINE_MAX):
        raise ng.SimulationError(f"band {band}, code {code} lies outside the ladder")
    return operating_point(hold(c, cost, "start", band, code, start_kick(c)))


# ==============================================================================
# 2. The ring: stage 1 and its nodes
# ==============================================================================

class Ring:
    """Stage 1 of the ring as the netlist has it, with the dco_core nets of its ports."""

    def __init__(self, c: ng.Corner):
        ring = nl.subckt(c.netlist, "ring")
        core = nl.subckt(ng.ROOT / "analog" / "pll_analog.spice", "dco_core")
        inst = next((i for i in core.instances if i.model == "ring"), None)
        if inst is None or len(inst.nodes) != len(ring.ports):
            raise ng.SimulationError("dco_core holds no ring instance that fits the ring's ports")
        self.net = dict(zip(ring.ports, inst.nodes))
        self.instance = inst.name
        missing = [p for p in OUTPUTS + ["vdd", "vss"] if p not in ring.ports]
        if missing:
            raise ng.SimulationError(f"ring has no port {missing[0]}")
        self.bias_ports = [p for p in ring.ports if p not in OUTPUTS and p not in SUPPLIES]
        self.inner = sorted(n for n in ring.nodes() if n not in ring.ports)
        stray = [n for n in self.inner if n[-1] not in "123"]
        if stray:
            raise ng.SimulationError(f"ring node {stray[0]} belongs to no stage")
        self.inner1 = [n for n in self.inner if n.endswith("1")]
        stage1 = {"p1", "n1"} | set(self.inner1)
        self.devices = [d for d in ring.mosfets() if d.nodes[0] in stage1 or d.nodes[2] in stage1]
        if not self.devices:
            raise ng.SimulationError("no device of ring stage 1")

    def probe_name(self, node: str) -> str:
        """The node as a dco_core instance 'xp' shows it."""
        if node in self.net:
            return "0" if self.net[node] == "vss" else f"xp.{self.net[node]}"
        return f"xp.{self.instance}.{node}"

    def kinds(self) -> dict[str, str]:
        """pair, load or tail of each stage-1 device, by its source."""
        out = {}
        for d in self.devices:
            src = d.nodes[2]
            out[d.name] = "load" if src == "vdd" else "tail" if src == "vss" else "pair"
        return out


# ==============================================================================
# 3. Kicks: the impulse sensitivity of p1 and the inner nodes
# ==============================================================================

def kick_plan(ring: Ring, steps: Steps, t0: float, period: float):
    """(time, node, charge) of each kick: phases spread evenly over the cycle for each node."""
    nodes = ["p1"] * steps.kicks_output + sum(([n] * steps.kicks_inner for n in ring.inner1), [])
    count = {n: nodes.count(n) for n in set(nodes)}
    seen = {n: 0 for n in count}
    order = sorted(range(len(nodes)), key=lambda i: (i * 7919) % len(nodes))
    plan = []
    for slot, i in enumerate(order):
        n = nodes[i]
        phase = (seen[n] + 0.5) / count[n]
        if n != "p1" and steps.inner_half:
            phase /= 2
        seen[n] += 1
        t = t0 + slot * KICK_SPACING * period + phase * period
        plan.append((t, n, Q_OUTPUT if n == "p1" else Q_INNER))
    return sorted(plan)


def kick_run(c: ng.Corner, cost: Cost, ring: Ring, op: dict, plan):
    period = 1.0 / op["f"]
    tstop = plan[-1][0] + 3 * period
    lines = dco_head(c, f"kicks at band {op['band']}, code {op['code']}", op["band"],
                     op["code"]) + snapshot_ics(op["snapshot"])
    for node in sorted({n for _, n, _ in plan}):
        pts = ["0 0"]
        for t, n, q in plan:
            if n == node:
                peak = q / KICK_HALF
                pts += [f"{t - KICK_HALF:.6e} 0", f"{t:.6e} {peak:.6e}", f"{t + KICK_HALF:.6e} 0"]
        lines.append(f"Ikick_{node} 0 {ring.probe_name(node)} PWL({' '.join(pts)})")
    probes = sorted({ring.probe_name(n) for n in OUTPUTS + ring.inner1 + ring.bias_ports}
                    - {"0"})
    tmax = period / STEPS_JITTER
    lines += [".control", "set num_threads=1", "save " + " ".join(f"v({p})" for p in probes),
              f"tran {tmax:.4e} {tstop:.4e} 0 {tmax:.4e}", "write kicks.raw", ".endc", ".end"]
    cost.run("\n".join(lines) + "\n", "kicks", c)
    return raw.read_plot(c.run_dir / "kicks.raw", "Transient")


def stage_series(plot, t_from: float) -> list[np.ndarray]:
    t = np.real(plot.data["time"])
    out = []
    for k in (1, 2, 3):
        for edge in ("rising", "falling"):
            e = pn.differential_crossings(t, vec(plot, f"xp.p{k}"), vec(plot, f"xp.n{k}"), edge)
            out.append(e[e >= t_from])
    return out


def isf_from_kicks(plot, plan, period_guess: float, how: Steps) -> dict:
    """h (s/C) of each kicked node on a grid of GRID phases, and the fit's figures."""
    series = stage_series(plot, KICK_LEAD - 2 * period_guess)
    times = np.array([t for t, _, _ in plan])
    jumps, period, resid = pn.kick_steps(series, times, GUARD * period_guess)
    phases = pn.kick_phases(series[0], times)
    grid = np.arange(GRID) / GRID
    h = {}
    for node in sorted({n for _, n, _ in plan}):
        sel = [i for i, (_, n, _) in enumerate(plan) if n == node]
        q = np.array([plan[i][2] for i in sel])
        if node != "p1" and how.inner_half:
            h[node] = pn.periodic_interp(2 * phases[sel], jumps[sel] / q, 2 * grid)
        else:
            h[node] = pn.periodic_interp(phases[sel], jumps[sel] / q, grid)
    h["n1"] = pn.shifted(h["p1"], 0.5)
    return {"h": h, "period": period, "resid": resid, "phases": phases, "steps": jumps}


def bias_points(plot, ring: Ring, period: float, t_end: float, vdd: float) -> dict:
    """Voltage of every stage-1 net at BIAS_POINTS phases of the last whole period before
    t_end, phase 0 at a rise of p1 - n1."""
    t = np.real(plot.data["time"])
    rises = pn.differential_crossings(t, vec(plot, "xp.p1"), vec(plot, "xp.n1"), "rising")
    rises = rises[rises + period < t_end]
    if rises.size == 0:
        raise ng.SimulationError("no whole period before the first kick")
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    at = rises[-1] + phases * period
    nets = {n for d in ring.devices for n in d.nodes}
    volts = {}
    for n in nets:
        if n == "vdd":
            volts[n] = np.full(BIAS_POINTS, vdd)
        elif n == "vss":
            volts[n] = np.zeros(BIAS_POINTS)
        else:
            volts[n] = np.interp(at, t, vec(plot, ring.probe_name(n)))
    return {"phases": phases, "volts": volts}


# ==============================================================================
# 4. Device noise at the cycle's bias points
# ==============================================================================

def device_noise(c: ng.Corner, cost: Cost, ring: Ring, bias: dict) -> dict:
    """gm (A/V), white and flicker drain-current PSD (A^2/Hz) of every stage-1 device at every
    bias point, from copies held at the point's voltages (.noise, default solver)."""
    lines = ["Plurell DCO noise: stage-1 devices at the cycle's bias points",
             f".include {c.header}"]
    outs = []
    for k, d in enumerate(ring.devices):
        for j in range(BIAS_POINTS):
            tag = f"{k}_{j}"
            vd, vg, vs, vb = (bias["volts"][n][j] for n in d.nodes)
            lines += [f"Vd{tag} dx{tag} 0 {vd:.6f}", f"Vi{tag} dx{tag} d{tag} 0",
                      f"Vg{tag} g{tag} 0 dc {vg:.6f} ac 1", f"Vs{tag} s{tag} 0 {vs:.6f}",
                      f"Vb{tag} b{tag} 0 {vb:.6f}",
                      f"Xq{tag} d{tag} g{tag} s{tag} b{tag} {d.model} {d.params}",
                      f"H{tag} h{tag} 0 Vi{tag} 1"]
            outs.append(tag)
    lines.append("Bsum hsum 0 V = " + " + ".join(f"v(h{t})" for t in outs[:1]))
    for i in range(1, len(outs), 8):
        lines.append("+ + " + " + ".join(f"v(h{t})" for t in outs[i:i + 8]))
    lines += [".control", "set num_threads=1", "op", "ac lin 1 1e3 1e3",
              "wrdata gm.txt " + " ".join(f"v(h{t})" for t in outs),
              f"noise v(hsum) Vg0_0 dec 5 {NOISE_F[0]:g} {NOISE_F[1]:g} 1",
              "setplot noise1", "write devnoise.raw", ".endc", ".end"]
    cost.run("\n".join(lines) + "\n", "devnoise", c)
    gm_tab = raw.read_wrdata(c.run_dir / "gm.txt", names=[f"h{t}" for t in outs])
    plot = raw.read_plot(c.run_dir / "devnoise.raw", "Noise")
    f = np.real(plot.data["frequency"])
    res = {"f": f, "gm": {}, "white": {}, "flicker": {}}
    for k, d in enumerate(ring.devices):
        gm, white, flick = [], [], []
        for j in range(BIAS_POINTS):
            tag = f"{k}_{j}"
            gm.append(float(np.real(gm_tab[f"h{tag}"][0])))
            total = np.zeros(f.size)
            flicker = np.zeros(f.size)
            prefix = f"onoise.m.xq{tag}."
            found = False
            for name, v in plot.data.items():
                if not name.lower().startswith(prefix):
                    continue
                rest = name[len(prefix):]
                if "." not in rest:
                    total += np.real(v) ** 2
                    found = True
                elif rest.endswith(".1overf"):
                    flicker += np.real(v) ** 2
            if not found:
                raise ng.SimulationError(f"no noise of device copy {tag} ({d.name})")
            white.append(float(np.interp(F_WHITE, f, total - flicker)))
            flick.append(flicker)
        res["gm"][d.name] = np.array(gm)
        res["white"][d.name] = np.array(white)
        res["flicker"][d.name] = np.array(flick).T          # rows: frequency
    return res


def on_grid(values_at_points) -> np.ndarray:
    grid = np.arange(GRID) / GRID
    pts = np.arange(BIAS_POINTS) / BIAS_POINTS
    return pn.periodic_interp(pts, values_at_points, grid)


def node_isf(h: dict, node: str) -> np.ndarray:
    if node in SUPPLIES:
        return np.zeros(GRID)
    if node not in h:
        raise ng.SimulationError(f"no impulse sensitivity for node {node}")
    return h[node]


def ring_spectra(ring: Ring, h: dict, dev: dict) -> dict:
    """S_y (1/Hz) on OFFSETS of each kind of device, white and flicker, three stages; and the
    gain y/V of each bias port."""
    kinds = ring.kinds()
    parts = {f"{k}_{w}": np.zeros(OFFSETS.size) for k in ("pair", "load", "tail")
             for w in ("thermal", "flicker")}
    gains = {p: 0.0 for p in ring.bias_ports}
    for d in ring.devices:
        drain, gate, source, _ = d.nodes
        h_eff = node_isf(h, source) - node_isf(h, drain)
        white = on_grid(np.maximum(dev["white"][d.name], 0.0))
        parts[f"{kinds[d.name]}_thermal"] += 3 * pn.white_fm(h_eff, white)
        flick = np.array([on_grid(row) for row in dev["flicker"][d.name]])
        at_offsets = np.array([pn.loglog_interp(OFFSETS, dev["f"], flick[:, i])
                               for i in range(GRID)]).T
        parts[f"{kinds[d.name]}_flicker"] += 3 * pn.flicker_fm(h_eff, at_offsets)
        if gate in gains:
            gains[gate] += 3 * pn.port_gain(h_eff, on_grid(dev["gm"][d.name]))
    return {"parts": parts, "gains": gains}


# ==============================================================================
# 5. Direct gains of the bias ports, and the noise through them
# ==============================================================================

def gain_lines(c: ng.Corner, ring: Ring) -> dict[str, list[str]]:
    """A DC current into the replica's output (the op-amp then moves vr alone) and one into
    vn (the replica loop answers on vr, which the first gain takes out)."""
    core = nl.subckt(ng.ROOT / "analog" / "pll_analog.spice", "dco_core")
    replica = nl.subckt(c.netlist, "replica")
    inst = next((i for i in core.instances if i.model == "replica"), None)
    if inst is None or "rep" not in replica.ports:
        raise ng.SimulationError("dco_core holds no replica with an output rep")
    rep = inst.nodes[replica.ports.index("rep")]
    return {"gain_vr": [f"Igain 0 xp.{rep} dc {I_REPLICA:g}"],
            "gain_vn": [f"Igain 0 {ring.probe_name('vn')} dc {I_VN:g}"]}


def gain_read(c: ng.Corner, cost: Cost, ring: Ring, op: dict, name: str, extra: list[str]):
    """Frequency, vr and vn of a settled run from the operating point with one DC current."""
    r = settled_run(c, cost, name, op["band"], op["code"], snapshot_ics(op["snapshot"]), SETTLE,
                    op["f"], extra)
    return (r.f, *(float(np.mean(vec(r.plot, ring.probe_name(n)))) for n in ("vr", "vn")))


def direct_gains(ring: Ring, op: dict, reads: dict) -> dict:
    """y per volt of vr with vn held, and of vn with vr held (1/V)."""
    base = (op["f"], *(float(np.mean(vec(op["plot"], ring.probe_name(n))))
                       for n in ("vr", "vn")))
    for name, v in reads.items():
        rel = abs(v[0] / base[0] - 1)
        if not GAIN_SPAN[0] < rel < GAIN_SPAN[1]:
            raise ng.SimulationError(f"{name}: df/f = {rel:.2e} lies outside {GAIN_SPAN}")

    def y(f):
        return -(f - base[0]) / base[0]

    f_r, vr_r, _ = reads["gain_vr"]
    g_vr = y(f_r) / (vr_r - base[1])
    f_n, vr_n, vn_n = reads["gain_vn"]
    g_vn = (y(f_n) - g_vr * (vr_n - base[1])) / (vn_n - base[2])
    return {"vr": g_vr, "vn": g_vn}


def port_noise(c: ng.Corner, cost: Cost, ring: Ring, op: dict, gains: dict) -> dict:
    """S_y (1/Hz) on OFFSETS from every dco_core device through the bias ports of the ring, at
    the DC operating point of the code (.noise, default solver)."""
    head = dco_head(c, "operating point for the port noise", op["band"], op["code"])
    cost.run("\n".join(head + [".control", "set num_threads=1", "op", "write portop.raw", ".endc",
                               ".end"]) + "\n", "portop", c)
    dc = raw.read_plot(c.run_dir / "portop.raw")
    nodesets = [f".nodeset v({n})={v:.9g}" for n, v in sorted(read_snapshot(dc).items())]
    lines = dco_head(c, "noise through the bias ports", op["band"], op["code"]) + nodesets
    terms = " + ".join(f"({g:.9e})*v({ring.probe_name(p)})" for p, g in gains.items())
    lines += [f"By fy 0 V = {terms}", "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k",
              ".control", "set num_threads=1",
              f"noise v(fy) Vnin dec 10 {OFFSETS[0]:g} {OFFSETS[-1] * 1.01:g} 1",
              "setplot noise1", "write portnoise.raw", ".endc", ".end"]
    cost.run("\n".join(lines) + "\n", "portnoise", c)
    plot = raw.read_plot(c.run_dir / "portnoise.raw", "Noise")
    f = np.real(plot.data["frequency"])
    out = {g: np.zeros(f.size) for g in PORT_GROUPS}
    for name, v in plot.data.items():
        low = name.lower()
        if not low.startswith("onoise") or low == "onoise_spectrum":
            continue

        # one total a device: MOSFET parts end in .NAME, other devices' in _NAME
        if low.startswith("onoise.") and low.rsplit(".", 1)[-1] in MOS_PARTS:
            continue
        if low.startswith("onoise_") and low.rsplit("_", 1)[-1] in OTHER_PARTS:
            continue
        for g, keys in PORT_GROUPS.items():
            if any(k in low for k in keys):
                out[g] += np.real(v) ** 2
    for g in PORT_GROUPS:
        if not np.any(out[g] > 0):
            raise ng.SimulationError(f"port noise: no contribution from the {g} devices")
    return {g: pn.loglog_interp(OFFSETS, f, s) for g, s in out.items()}


# ==============================================================================
# Measurement
# ==============================================================================

def measure_steps(c: ng.Corner, steps: Steps, band: int | None = None,
                  code: int | None = None) -> dict:
    """Every step of the measurement in c.run_dir, with what each step found.

    The kick run and the two gain reads go side by side (two ngspice runs at a time at most),
    as do the two probes. Returns ring, op (the operating point), plan, isf, bias, dev,
    spectra, gains, s_y (by group on OFFSETS), f_kicks (Hz) and cpu_s."""
    if (band is None) != (code is None):
        raise ValueError("give band and code together, or neither")
    cost = Cost()
    t0 = time.thread_time()
    ring = Ring(c)
    if band is not None:
        op = code_start(c, cost, band, code)
    elif steps.full_search:
        op = find_code(c, cost)
    else:
        op = probe_code(c, cost)

    period = 1.0 / op["f"]
    plan = kick_plan(ring, steps, KICK_LEAD, period)
    reads = {}

    def gains_in_turn():
        for name, extra in gain_lines(c, ring).items():
            reads[name] = gain_read(c, cost, ring, op, name, extra)

    plot, _ = ng.together([cost.timed(lambda: kick_run(c, cost, ring, op, plan)),
                           cost.timed(gains_in_turn)], workers=2)
    gains = direct_gains(ring, op, reads)
    missing = [p for p in ring.bias_ports if p not in gains]
    if missing:
        raise ng.SimulationError(f"no direct gain for bias port {missing[0]}")

    isf = isf_from_kicks(plot, plan, period, steps)
    bias = bias_points(plot, ring, isf["period"], plan[0][0] - KICK_HALF, c.vdd)
    dev = device_noise(c, cost, ring, bias)
    spectra = ring_spectra(ring, isf["h"], dev)
    ports = port_noise(c, cost, ring, op, gains)

    parts = spectra["parts"]
    s_y = {"ring_thermal": sum(parts[f"{k}_thermal"] for k in ("pair", "load", "tail")),
           "ring_flicker": sum(parts[f"{k}_flicker"] for k in ("pair", "load", "tail")),
           "dac_bias": ports["dac_bias"], "opamp_replica": ports["opamp_replica"]}
    cost.add(time.thread_time() - t0)
    return {"ring": ring, "op": op, "plan": plan, "isf": isf, "bias": bias, "dev": dev,
            "spectra": spectra, "gains": gains, "s_y": s_y, "f_kicks": 1.0 / isf["period"],
            "cpu_s": cost.seconds}


def from_steps(found: dict) -> DcoNoise:
    total = sum(found["s_y"].values())
    h0, h1 = fit_white_flicker(OFFSETS, total)
    return DcoNoise(h0=h0, h_flicker=h1, offsets=OFFSETS.copy(),
                    s_y={g: np.asarray(s, float).copy() for g, s in found["s_y"].items()},
                    f_hz=float(found["op"]["f"]), cpu_s=float(found["cpu_s"]),
                    band=int(found["op"]["band"]), code=int(found["op"]["code"]))


def agreement(full: DcoNoise, other: DcoNoise) -> dict:
    """other against full (dB): total S_y at 1 MHz, the white levels, and the largest
    difference of the total S_y within FIT_BAND, either sign."""
    f = np.asarray(full.offsets, float)
    g = np.asarray(other.offsets, float)
    if g.shape != f.shape or np.any(g != f):
        raise MeasureError("agreement: the two measurements have different offsets")
    totals = [sum(np.asarray(v, float) for v in n.s_y.values()) for n in (full, other)]
    if any(np.any(~np.isfinite(t)) or np.any(t <= 0) for t in totals) or \
            min(full.h0, other.h0) <= 0:
        raise MeasureError("agreement: S_y must be finite and positive")
    ratio = 10 * np.log10(totals[1] / totals[0])
    inside = (f >= FIT_BAND[0] * (1 - 1e-9)) & (f <= FIT_BAND[1] * (1 + 1e-9))
    return {"at_1mhz_db": float(np.interp(np.log(1e6), np.log(f), ratio)),
            "white_db": 10 * math.log10(other.h0 / full.h0),
            "max_db": float(np.max(np.abs(ratio[inside])))}


def measure(c: ng.Corner, band: int | None = None, code: int | None = None) -> DcoNoise:
    """S_y of the DCO at corner c (its header, netlist and temperature), in c.run_dir/dco_noise.

    With band and code None the code comes from the probe and a few corrected reads (within 2 %
    of 1.0 GHz, where f_hz says); either way the code is read until it has settled. Kicks are
    fewer than the jitter bench's (8 on p1, 4 on each inner node); at typical both agree within
    2 dB (Jitter estimate, section 3). Raises ng.SimulationError when a run fails, no settled
    code near 1.0 GHz is found or a given code lies outside the ladder, MeasureError when S_y is
    no white plus flicker FM."""
    here = dataclasses.replace(c, run_dir=c.run_dir / "dco_noise")
    return from_steps(measure_steps(here, QUICK, band, code))


__all__ = ["DcoNoise", "fit_white_flicker", "measure", "agreement", "measure_steps",
           "from_steps", "Steps", "FULL", "QUICK", "OFFSETS", "GROUPS", "FIT_BAND"]
