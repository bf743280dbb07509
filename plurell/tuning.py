# ==============================================================================
# tuning.py                            settled tuning curve of the DCO
# ==============================================================================
"""Settled tuning curve of the DCO, f(band, code), for the DCO and model benches."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from plurell import ngspice as ng
from plurell import raw

# ---- reads ------------------------------------------------------------------------
KICK_READ_S   = 40e-9     # first read after a kick: bias and replica loops settled
KICK_LATE_S   = 80e-9     # its settling check
START_READ_S  = 14e-9     # first read after a settled start
START_LATE_S  = 40e-9     # its settling check
PERIODS       = 4         # periods in one read
STEPS         = 50        # maximum step T/50
MARGIN        = 1.15      # an estimated frequency may be this much high or low
PROBE_S       = 8e-9      # probe of the first point, before any frequency is known
PROBE_TMAX    = 12e-12    # T/50 at 1.67 GHz
RATIO_MAX     = 4.0       # highest over lowest frequency of the ladder is below this (3.5 at ff, -40 C)
RATIO_MIN     = 2.0       # and above this (2.75 at ff, 105 C): the top read runs long enough for it
VN_GAP        = 200e-6    # vn of the sweep against the whole group's (V)

# ---- points -----------------------------------------------------------------------
BANDS         = len(ng.BAND_LINES) + 1
CODES         = 1024
GRID_CODES    = (0, 512, 1023)
GRID_BANDS    = tuple(range(BANDS))     # vn swept at the reference supply
SHIFT_BANDS   = (0, 31)                 # vn swept at any further supply
ANCHORS_REF   = ((0, 0), (31, 1023), (1, 512), (3, 512), (10, 0), (20, 512), (26, 256))
ANCHORS_OTHER = ((0, 0), (16, 0), (31, 1023))
CHECKS_REF    = ((6, 768), (15, 768))   # read directly, never used by the interpolation
CHECKS_OTHER  = ((24, 768),)            # at the first further supply
RING_NODES    = ("p1", "n1", "p2", "n2", "p3", "n3")

# ---- the DAC as vn sees it, in the timed anchor runs ---------------------------------
# Only the check points hold the whole DAC. Every anchor run feeds the DAC's summing stack with the
# current that the DC sweep reads at its code, and vn's load with the DAC's cells as fitted for the
# buffer bench: 1140 fF, plus 120 fF behind 0.83 kohm for every band cell on.
FEED_C        = 1140e-15
CELL_C        = 120e-15
CELL_R        = 0.83e3
SUM_DEVICES   = ("XMNSUM", "XMNSUC")
KICK_DEPTH    = {"p1": 0.0, "n1": 0.8, "p2": 0.4, "n2": 0.4, "p3": 0.4, "n3": 0.4}


class TuningError(ng.SimulationError):
    """A tuning measurement that could not be made, or whose output could not be read."""


# ==============================================================================
# decks
# ==============================================================================

def corner_header(corner: ng.Corner, temp: float | None, path: Path) -> Path:
    """The corner's model header with its .temp line set to `temp`, written to `path`.

    The temperature goes into the header, never into an `option temp` line, because the kit's
    model parameters are expressions in `temper` that ngspice evaluates when it reads the deck.
    """
    text = corner.header.read_text()
    pattern = r"(?im)^\s*\.temp\s+\S+\s*$"
    found = re.findall(pattern, text)
    if len(found) != 1:
        raise TuningError(f"{corner.header}: expected one .temp line, found {len(found)}")
    if temp is not None:
        text = re.sub(pattern, f".temp {temp:g}", text)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def summing_stack() -> str:
    """The DAC's summing stack as a subcircuit of its own (ports vn, vss), its devices taken from
    analog/dac.spice so that the copy can never drift from the DAC."""
    text = (ng.ROOT / "analog" / "dac.spice").read_text()
    lines = [ln.split(";")[0].rstrip() for ln in text.splitlines()
             if ln.split() and ln.split()[0] in SUM_DEVICES]
    if len(lines) != len(SUM_DEVICES):
        raise TuningError(f"analog/dac.spice: expected the devices {SUM_DEVICES}, found {len(lines)}")
    return "\n".join([".subckt dac_sum vn vss"] + lines + [".ends dac_sum"]) + "\n"


def fed_core(path: Path) -> Path:
    """dco_core with its DAC replaced by the summing stack on the current {isum} and the DAC's
    cells as vn sees them, written to `path` with the summing stack's subcircuit."""
    text = (ng.ROOT / "analog" / "pll_analog.spice").read_text()
    m = re.search(r"(?ms)^\.subckt dco_core\b.*?^\.ends dco_core\b", text)
    if m is None:
        raise TuningError("analog/pll_analog.spice: no subcircuit dco_core")
    body, count = re.subn(r"(?m)^xdac\b.*\n(?:\+.*\n)*",
                          "Isum vdd vn dc {isum}\nxsum vn vss dac_sum\n"
                          "Cdac vn vss {cdac}\nRcel vn cel {rcel}\nCcel cel vss {ccel}\n", m.group(0))
    if count != 1:
        raise TuningError(f"dco_core: expected one DAC instance xdac, found {count}")
    body = body.replace(".subckt dco_core", ".subckt dco_core_fed", 1).replace(
        ".ends dco_core", ".ends dco_core_fed", 1)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* dco_core with its DAC stood in for by a current (written by plurell/tuning.py)\n"
                    + summing_stack() + "\n" + body + "\n")
    return path


def feed_params(band: int, isum: float) -> dict[str, float]:
    cells = max(band, 0)
    return {"isum": isum, "cdac": FEED_C, "rcel": CELL_R / max(cells, 1),
            "ccel": CELL_C * cells + 1e-18}


def line_sources(levels_by_point: list[dict[str, int]] | None) -> list[str]:
    """Every DAC line on a source through a kit buffer's 2 kohm.

    With `levels_by_point` each source is a table of the sweep index v(idx), so that one DC sweep
    steps through the points; without it each is a DC source that `alter` sets."""
    out = []
    for n in ng.CODE_LINES:
        if levels_by_point is None:
            out.append(f"V{n:<6} {n}_s 0 0")
        else:
            seq = [lv[n] for lv in levels_by_point]
            knees = {0: seq[0], len(seq) - 1: seq[-1]}
            for i in range(1, len(seq)):
                if seq[i] != seq[i - 1]:
                    knees[i - 1], knees[i] = seq[i - 1], seq[i]
            if len(set(seq)) == 1:
                out.append(f"B{n:<6} {n}_s 0 V = v(vdd)*{seq[0]}")
            else:
                table = ", ".join(f"{i}, {y}" for i, y in sorted(knees.items()))
                out.append(f"B{n:<6} {n}_s 0 V = v(vdd)*pwl(v(idx), {table})")
        out.append(f"R{n:<6} {n}_s {n} 2k")
    return out


def deck_head(corner: ng.Corner, header: Path, title: str,
              levels_by_point: list[dict[str, int]] | None = None, fed: Path | None = None) -> str:
    """dco_core with its divider output loaded by div2 and the link's 150 fF on fclk; with `fed`,
    dco_core_fed from that file, the DAC stood in for by a current."""
    ports = " ".join(["vdd", "0", "en"] + ng.CODE_LINES + ["fclk", "ck_dv"])
    lines = [title,
             f".include {header}",
             f".include {corner.netlist}",
             f".include {ng.ROOT}/analog/pll_analog.spice"]
    if fed is not None:
        lines += [f".include {fed}", ".param " + " ".join(f"{k}={v:g}" for k, v in feed_params(0, 0.0).items())]
    lines += ["* the first Newton attempt of an operating point never converges here (see sweep_deck)",
              ".options method=trap noopiter",
              "",
              "* ---- supply and enable " + "-" * 55,
              "Vsup     vdd    0      {vdd}",
              "Ven      en_s   0      {vdd}",
              "Ren      en_s   en     2k",
              "",
              "* ---- loads " + "-" * 67,
              "Cload    fclk   0      150f",
              "xdiv2    vdd    0      ck_dv  q2  div2",
              "Cw_ck_dv ck_dv  0      2.75f",
              "Cw_q2    q2     0      2.75f",
              "",
              "* ---- thermometer " + "-" * 60,
              "Btemp    tsense 0      V = temper",
              "",
              "* ---- DAC lines " + "-" * 62]
    lines += line_sources(levels_by_point)
    if levels_by_point is not None:
        lines.append("Vidx     idx    0      0")
    lines += ["", "* ---- DCO " + "-" * 68, f"xp {ports} {'dco_core' if fed is None else 'dco_core_fed'}", ""]
    return "\n".join(lines) + "\n"


# ==============================================================================
# DC sweep: vn at every point
# ==============================================================================

def sweep_deck(corner: ng.Corner, header: Path, runs: list[tuple[float, int, int, str]],
               pts: list[tuple[int, int]], fed: Path) -> str:
    """DC sweeps of the bias and DAC over the points `pts` (band, code): each run (vdd, first,
    count, table) sweeps points first .. first + count - 1 at supply vdd and writes vn, vcmp, the
    simulated temperature and the DAC's summing current to `table`.

    The rest of dco_core is left out because Newton never converges in it from the last point (the
    replica loop), so every point of a whole-group sweep went through gmin stepping at 3 to 13 CPU-s.
    Its gates draw no current from vn, and every timed point checks vn against this sweep. The
    summing current is read from a copy of the summing stack held at vn by a voltage source."""
    ports = " ".join(["vdd", "0", "vcmp", "vpc"] + ng.CODE_LINES + ["vn"])
    lines = ["Plurell DCO tuning sweep",
             f".include {header}",
             f".include {corner.netlist}",
             f".include {fed}",
             "",
             "* ---- supply and enable " + "-" * 55,
             "Vsup     vdd    0      {vdd}",
             "Ven      en_s   0      {vdd}",
             "Ren      en_s   en     2k",
             "",
             "* ---- thermometer " + "-" * 60,
             "Btemp    tsense 0      V = temper",
             "",
             "* ---- DAC lines " + "-" * 62]
    lines += line_sources([ng.code_levels(b, c) for b, c in pts])
    lines += ["Vidx     idx    0      0",
              "",
              "* ---- bias and DAC, wired as in dco_core " + "-" * 38,
              "xbias    vdd    0      en     vcmp   vpc    bias",
              f"xdac {ports} dac",
              "",
              "* ---- summing current " + "-" * 56,
              "Ecopy    vcopy  0      vn     0      1",
              "xcopy    vcopy  0      dac_sum",
              ""]
    out = [".control", "set num_threads=1", "set wr_singlescale"]
    for vdd, first, count, table in runs:
        out += [f"alter vsup dc={vdd}", f"alter ven dc={vdd}",
                f"dc vidx {first} {first + count - 1} 1",
                f"wrdata {table} v(vn) v(vcmp) v(tsense) i(ecopy)",
                "destroy all"]
    out += [".endc", ".end"]
    return "\n".join(lines) + "\n" + "\n".join(out) + "\n"


def read_sweep(path: Path, pts: list[tuple[int, int]], first: int,
               temp: float) -> tuple[dict, dict, float]:
    """vn (V) and the summing current (A) at every point of a sweep table that starts at index
    `first`, and vcmp; fails on a short table, on vcmp moving with the code, or on a simulated
    temperature other than `temp`."""
    tab = raw.read_wrdata(path, ["vn", "vcmp", "temp", "icopy"])
    if len(tab.scale) != len(pts) or not np.allclose(tab.scale, first + np.arange(len(pts))):
        raise TuningError(f"{path}: {len(tab.scale)} sweep points, expected {len(pts)}")
    if np.any(np.abs(tab["temp"] - temp) > 1e-6):
        raise TuningError(f"{path}: simulated at {tab['temp'][0]:g} C, not {temp:g} C")
    if np.ptp(tab["vcmp"]) > 1e-3:
        raise TuningError(f"{path}: vcmp moves {np.ptp(tab['vcmp']) * 1e3:.2f} mV with the code")
    if np.any(tab["icopy"] >= 0):
        raise TuningError(f"{path}: the copy of the summing stack carries no current")
    return ({p: float(v) for p, v in zip(pts, tab["vn"])},
            {p: float(-i) for p, i in zip(pts, tab["icopy"])}, float(np.mean(tab["vcmp"])))


# ==============================================================================
# timed points
# ==============================================================================

@dataclass(frozen=True)
class Job:
    vdd: float
    band: int
    code: int
    start: dict                  # ring node voltages at t = 0 (.ic)
    f_est: float | None          # Hz; None: probe first
    read_s: float
    late_s: float | None = None  # second read (settling check)
    snapshot: bool = False       # echo the ring's node voltages at the last rising crossing
    isum: float | None = None    # summing current of the fed core (A); None: the whole DAC
    f_low: float | None = None   # Hz; lowest frequency the run must hold its read for (None: f_est)


def ic_card() -> str:
    """Every ring output held at a parameter until t = 0."""
    return (".param " + " ".join(f"ic_{n}=0" for n in RING_NODES) + "\n"
            + ".ic " + " ".join(f"v(xp.{n})={{ic_{n}}}" for n in RING_NODES) + "\n")


def timed_control(jobs: list[Job]) -> str:
    """Control block: each job is a transient from the operating point with the ring held at its
    start levels, read over PERIODS periods from read_s (and from late_s)."""
    out = [".control", "set num_threads=1", "save " + " ".join(f"v(xp.{n})" for n in RING_NODES)]
    for i, j in enumerate(jobs):
        # reset re-reads the deck, so every source is set again after it
        out += [f"alterparam ic_{n}={j.start[n]:.5f}" for n in RING_NODES]
        if j.isum is not None:
            out += [f"alterparam {k}={v:.6e}" for k, v in feed_params(j.band, j.isum).items()]
        out += ["reset", f"alter vsup dc={j.vdd}", f"alter ven dc={j.vdd}"]
        out += [f"alter v{n} dc={j.vdd if x else 0}" for n, x in ng.code_levels(j.band, j.code).items()]
        if j.f_est is None:
            out += [f"tran 1p {PROBE_S:.4e} 0 {PROBE_TMAX:.4e}",
                    "let vd = v(xp.p1) - v(xp.n1)",
                    f"meas tran pr{i} trig vd val=0 td={PROBE_S / 2:.4e} rise=1 "
                    f"targ vd val=0 td={PROBE_S / 2:.4e} rise=2",
                    f"let fe{i} = 1/pr{i}"]
        else:
            out.append(f"let fe{i} = {j.f_est:.6e}")
        last = j.late_s if j.late_s is not None else j.read_s
        span = f"fe{i}" if j.f_low is None else f"{j.f_low:.6e}"
        out += [f"let tm{i} = 1/({STEPS}*{MARGIN}*fe{i})",
                f"let ts{i} = {last:.4e} + {PERIODS + 1.5}*{MARGIN}/{span}",
                f"tran 1p $&ts{i} 0 $&tm{i}",
                "let vd = v(xp.p1) - v(xp.n1)"]
        names = []
        for k, td in enumerate([j.read_s] + ([j.late_s] if j.late_s is not None else [])):
            names.append(f"t{i}_{k}")
            out.append(f"meas tran {names[-1]} trig vd val=0 td={td:.5e} rise=1 "
                       f"targ vd val=0 td={td:.5e} rise={PERIODS + 1}")
        out.append(f"echo TIMED {i} {j.vdd} {j.band} {j.code} " + " ".join(f"$&{n}" for n in names))
        out += [f"meas tran vz{i} find v(xp.vn) at=0", f"echo VN {i} $&vz{i}"]
        if j.f_est is None:
            # the read of the first DCO bench, rises 5 to 9 after the kick, kept for comparison
            out += [f"meas tran e{i} trig vd val=0 rise=5 targ vd val=0 rise=9",
                    f"echo EARLY {i} $&e{i}"]
        if j.snapshot:
            out.append(f"meas tran z{i} when vd=0 rise=last")
            out += [f"meas tran s{i}_{n} find v(xp.{n}) at=$&z{i}" for n in RING_NODES]
            out.append(f"echo SNAP {i} " + " ".join(f"$&s{i}_{n}" for n in RING_NODES))
        out.append("destroy all")
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def parse_timed(log: str, jobs: list[Job]) -> list[tuple[float, float | None]]:
    """(period at the first read, period at the late read or None) of every job, in seconds.

    Fails where an estimated frequency was so low that the maximum step exceeded T/STEPS."""
    got: dict[int, tuple[float, float | None]] = {}
    for fields in ng.result_lines(log, "TIMED"):
        try:
            i = int(fields[0])
            j = jobs[i]
            same = (float(fields[1]) == j.vdd and int(fields[2]) == j.band
                    and int(fields[3]) == j.code)
            spans = [float(x) for x in fields[4:]]
        except (ValueError, IndexError) as exc:
            raise TuningError(f"garbled result line: TIMED {' '.join(fields)}") from exc
        if not same or len(spans) != (1 if j.late_s is None else 2):
            raise TuningError(f"garbled result line: TIMED {' '.join(fields)}")
        if i in got:
            raise TuningError(f"two result lines for timed point {i}")
        if min(spans) <= 0:
            raise TuningError(f"no oscillation at {j.vdd} V, band {j.band}, code {j.code}")
        if j.f_est is not None and PERIODS / min(spans) > MARGIN * j.f_est:
            raise TuningError(f"maximum step above T/{STEPS} at {j.vdd} V, band {j.band}, "
                              f"code {j.code}: estimate {j.f_est:.4g} Hz")
        got[i] = (spans[0] / PERIODS, None if j.late_s is None else spans[1] / PERIODS)
    missing = [i for i in range(len(jobs)) if i not in got]
    if missing:
        j = jobs[missing[0]]
        raise TuningError(f"{len(missing)} of {len(jobs)} timed points gave no period, first at "
                          f"{j.vdd} V, band {j.band}, code {j.code}")
    return [got[i] for i in range(len(jobs))]


def parse_vn(log: str, jobs: list[Job]) -> list[float]:
    """vn (V) at the operating point of every job."""
    got: dict[int, float] = {}
    for fields in ng.result_lines(log, "VN"):
        try:
            i, value = int(fields[0]), float(fields[1])
        except (ValueError, IndexError) as exc:
            raise TuningError(f"garbled result line: VN {' '.join(fields)}") from exc
        if len(fields) != 2 or not 0 <= i < len(jobs) or i in got:
            raise TuningError(f"garbled result line: VN {' '.join(fields)}")
        got[i] = value
    if len(got) != len(jobs):
        raise TuningError(f"{len(jobs) - len(got)} of {len(jobs)} timed points gave no vn")
    return [got[i] for i in range(len(jobs))]


def parse_snapshot(log: str, index: int) -> dict[str, float]:
    """The ring's node voltages that job `index` echoed."""
    for fields in ng.result_lines(log, "SNAP"):
        if fields and fields[0] == str(index):
            try:
                values = [float(x) for x in fields[1:]]
            except ValueError as exc:
                raise TuningError(f"garbled result line: SNAP {' '.join(fields)}") from exc
            if len(values) != len(RING_NODES):
                raise TuningError(f"garbled result line: SNAP {' '.join(fields)}")
            return dict(zip(RING_NODES, values))
    raise TuningError(f"no snapshot of the ring from timed point {index}")


# ==============================================================================
# interpolation
# ==============================================================================

def exact_polynomial(x, y):
    """The polynomial of degree len(x) - 1 through every (x, y), on a scaled axis."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size < 2 or x.shape != y.shape:
        raise TuningError("need at least two points of equal length")
    if np.unique(x).size != x.size:
        raise TuningError("two points at the same abscissa")
    return np.polynomial.Polynomial.fit(x, y, x.size - 1)


def vn_table(vn: dict[tuple[int, int], float]):
    """vn at any (band, code) of one supply from the swept grid: at a swept band the polynomial
    through its swept codes, and between swept bands the polynomial through them."""
    bands = sorted({b for b, _ in vn})
    codes = sorted({c for _, c in vn})
    if any((b, c) not in vn for b in bands for c in codes):
        raise TuningError("the swept grid is not complete")
    along = {b: exact_polynomial(codes, [vn[(b, c)] for c in codes]) for b in bands}

    def at(band: int, code: int) -> float:
        if not (bands[0] <= band <= bands[-1] and codes[0] <= code <= codes[-1]):
            raise TuningError(f"band {band}, code {code} outside the swept grid")
        if band in along:
            return float(along[band](code))
        return float(exact_polynomial(bands, [along[b](code) for b in bands])(band))

    return at


def shifted_table(ref_at, shift: dict[tuple[int, int], float]):
    """vn at a further supply: the reference supply's vn plus a shift swept at fewer bands."""
    delta = vn_table(shift)
    return lambda band, code: ref_at(band, code) + delta(band, code)


# ==============================================================================
# the tuning curve
# ==============================================================================

@dataclass
class Point:
    vdd: float
    band: int
    code: int
    vn: float
    f_hz: float                        # settled read
    role: str                          # "anchor" or "check"
    start: str                         # "kick" or "settled"
    settle_pct: float | None = None    # period at the late read against the first
    interp_pct: float | None = None    # check: interpolated against read


@dataclass
class Tuning:
    """The DCO's settled tuning curve at one corner and temperature."""

    corner: str
    temp: float
    vdd: float                                    # supply of f_hz() without one
    supplies: tuple[float, ...]
    points: list[Point]
    cpu_s: float
    vn_at: dict = field(repr=False, default_factory=dict)
    vn_gap_uv: float | None = None                # worst vn of the sweep against the group's
    early_hz: float | None = None                 # band 0, code 0 read 5 to 9 rises after the kick
    curve: dict = field(repr=False, default_factory=dict)

    @property
    def settle_pct_max(self) -> float:
        values = [p.settle_pct for p in self.points if p.settle_pct is not None]
        if not values:
            raise TuningError("no settling check was made")
        return max(values)

    @property
    def interp_pct_max(self) -> float:
        values = [abs(p.interp_pct) for p in self.points if p.interp_pct is not None]
        if not values:
            raise TuningError("no interpolation check was made")
        return max(values)

    def vn(self, band: int, code: int, vdd: float | None = None) -> float:
        return self.vn_at[self._supply(vdd)](band, code)

    def f_hz(self, band: int, code: int, vdd: float | None = None) -> float:
        """Frequency (Hz) at any band 0..31 and fine code 0..1023, at a measured supply."""
        if not (0 <= band < BANDS and 0 <= code < CODES):
            raise TuningError(f"band {band}, code {code} outside the ladder")
        v = self._supply(vdd)
        return float(self.curve[v](self.vn_at[v](band, code)))

    def fit(self) -> None:
        """f against vn at every supply: a cubic spline through the reference supply's anchors,
        and at a further supply that curve times the polynomial through its own anchors' ratios
        to it (its anchors are fewer)."""
        def anchors(v):
            return sorted((p for p in self.points if p.vdd == v and p.role == "anchor"),
                          key=lambda p: p.vn)

        at_ref = anchors(self.vdd)
        x, y = [p.vn for p in at_ref], [p.f_hz for p in at_ref]
        if len(x) < 4 or np.any(np.diff(x) <= 0):
            raise TuningError("need four anchors at distinct vn at the reference supply")
        ref = CubicSpline(x, y)
        self.curve = {self.vdd: ref}
        for v in self.supplies:
            if v != self.vdd:
                at_v = anchors(v)
                ratio = exact_polynomial([p.vn for p in at_v], [p.f_hz / ref(p.vn) for p in at_v])
                self.curve[v] = lambda x, ratio=ratio: ref(x) * ratio(x)
        for p in self.points:
            if p.role == "check":
                p.interp_pct = (self.f_hz(p.band, p.code, p.vdd) - p.f_hz) / p.f_hz * 100

    def _supply(self, vdd: float | None) -> float:
        v = self.vdd if vdd is None else round(vdd, 4)
        if v not in self.vn_at:
            raise TuningError(f"no measurement at {vdd} V (measured: {self.supplies})")
        return v


def depth_between(low: tuple[float, dict], high: tuple[float, dict], vn: float) -> dict:
    """Ring node depths below VDD, in units of V_CM, at `vn`: linear between two snapshots."""
    (x0, d0), (x1, d1) = low, high
    w = (vn - x0) / (x1 - x0)
    return {n: (1 - w) * d0[n] + w * d1[n] for n in RING_NODES}


# ==============================================================================
# the measurement
# ==============================================================================

def measure_tuning(corner: ng.Corner, name: str, temp: float | None = None,
                   vdd: float | None = None, supplies: tuple[float, ...] = (),
                   checks: bool = True) -> Tuning:
    """Measure f(band, code) of the DCO, settled, at `corner`.

    temp overrides the corner's temperature, vdd its supply (the supply of f_hz() without one);
    supplies are further supplies to measure (the DCO bench adds the ends of the range). checks=False
    leaves out the direct reads that only judge the interpolation (a third of the timed runs). Raises
    TuningError (a SimulationError) when a simulation fails or its output cannot be read."""
    temp = corner.temp if temp is None else float(temp)
    ref = round(corner.vdd if vdd is None else float(vdd), 4)
    others = sorted({round(float(v), 4) for v in supplies} - {ref})
    every = [ref] + others
    header = corner_header(corner, temp, corner.run_dir / f"{name}_header.spice")
    cpu = 0.0

    fed = fed_core(corner.run_dir / f"{name}_fed.spice")
    top = (BANDS - 1, CODES - 1)
    todo = [(ref, b, c, "anchor") for b, c in ANCHORS_REF if (b, c) not in ((0, 0), top)]
    for v in others:
        todo += [(v, b, c, "anchor") for b, c in ANCHORS_OTHER]
    fed_ref = [(0, 0), top] + [(b, c) for v, b, c, _ in todo if v == ref]
    fed_other = list(ANCHORS_OTHER)

    # ---- vn over the grid, and the summing current at every fed point ---------------------
    shift_pts = [(b, c) for b in SHIFT_BANDS for c in GRID_CODES]
    grid = shift_pts + [(b, c) for b in GRID_BANDS for c in GRID_CODES if b not in SHIFT_BANDS]
    pts = grid + fed_ref + fed_other
    runs = []
    for k, v in enumerate(every):
        runs.append((v, 0, len(grid) if v == ref else len(shift_pts), f"{name}_sweep{k}.txt"))
        runs.append((v, len(grid), len(fed_ref), f"{name}_feed{k}.txt") if v == ref else
                    (v, len(grid) + len(fed_ref), len(fed_other), f"{name}_feed{k}.txt"))
    log, t = ng.run(sweep_deck(corner, header, runs, pts, fed), f"{name}_sweep", corner.run_dir)
    cpu += t
    vn_at, vcm, isum = {}, {}, {}
    for v, first, count, table in runs:
        vn, cur, vcmp = read_sweep(corner.run_dir / table, pts[first:first + count], first, temp)
        if first >= len(grid):
            isum.update({(v, b, c): i for (b, c), i in cur.items()})
            continue
        vcm[v] = v - vcmp
        if v == ref:
            vn_at[v] = vn_table(vn)
            vn_ref = vn
        else:
            vn_at[v] = shifted_table(vn_at[ref], {p: vn[p] - vn_ref[p] for p in shift_pts})

    def levels(v: float, depth: dict) -> dict:
        return {n: v - depth[n] * vcm[v] for n in RING_NODES}

    # ---- both ends at the reference supply: a kick, then a settled start ----------------
    jobs = [Job(ref, 0, 0, levels(ref, KICK_DEPTH), None, KICK_READ_S, KICK_LATE_S, snapshot=True,
                isum=isum[(ref, 0, 0)])]
    deck = deck_head(corner, header, f"Plurell DCO tuning, kick at {ref} V", fed=fed) + ic_card()
    log, t = ng.run(deck + timed_control(jobs), f"{name}_kick", corner.run_dir)
    cpu += t
    gaps = check_vn(log, jobs, vn_at)
    (ta, tb), = parse_timed(log, jobs)
    points = [Point(ref, 0, 0, vn_at[ref](0, 0), 1 / ta, "anchor", "kick", abs(ta - tb) / tb * 100)]
    early = [float(f[1]) for f in ng.result_lines(log, "EARLY") if len(f) == 2 and f[0] == "0"]
    if len(early) != 1 or early[0] <= 0:
        raise TuningError("no early read of band 0, code 0 after the kick")
    low = (points[0].vn, {n: (ref - x) / vcm[ref] for n, x in parse_snapshot(log, 0).items()})

    jobs = [Job(ref, *top, levels(ref, low[1]), RATIO_MAX * points[0].f_hz, START_READ_S,
                snapshot=True, isum=isum[(ref, *top)], f_low=RATIO_MIN * points[0].f_hz)]
    deck = deck_head(corner, header, f"Plurell DCO tuning, top at {ref} V", fed=fed) + ic_card()
    log, t = ng.run(deck + timed_control(jobs), f"{name}_top", corner.run_dir)
    cpu += t
    gaps += check_vn(log, jobs, vn_at)
    (ta, _), = parse_timed(log, jobs)
    points.append(Point(ref, *top, vn_at[ref](*top), 1 / ta, "anchor", "settled"))
    high = (points[1].vn, {n: (ref - x) / vcm[ref] for n, x in parse_snapshot(log, 0).items()})

    # ---- every other anchor from a settled start, then the checks on the whole DAC ---------
    slope = (points[1].f_hz - points[0].f_hz) / (points[1].vn - points[0].vn)
    checks_todo = [(ref, b, c, "check") for b, c in (CHECKS_REF if checks else ())]
    if checks and others:
        checks_todo += [(others[0], b, c, "check") for b, c in CHECKS_OTHER]

    def job(i: int, todo_list: list, whole: bool) -> Job:
        v, b, c, _ = todo_list[i]
        x = vn_at[v](b, c)
        first_at_supply = not whole and (i == 0 or todo_list[i - 1][0] != v)
        return Job(v, b, c, levels(v, depth_between(low, high, x)),
                   points[0].f_hz + slope * (x - points[0].vn), START_READ_S,
                   START_LATE_S if first_at_supply else None,
                   isum=None if whole else isum[(v, b, c)])

    for todo_list, whole, tag in ((todo, False, "points"), (checks_todo, True, "checks")):
        if not todo_list:
            continue
        jobs = [job(i, todo_list, whole) for i in range(len(todo_list))]
        title = "Plurell DCO tuning, " + ("checks on the whole DAC" if whole else "settled starts")
        deck = deck_head(corner, header, title, fed=None if whole else fed) + ic_card()
        log, t = ng.run(deck + timed_control(jobs), f"{name}_{tag}", corner.run_dir)
        cpu += t
        gaps += check_vn(log, jobs, vn_at)
        for (v, b, c, role), (ta, tb) in zip(todo_list, parse_timed(log, jobs)):
            points.append(Point(v, b, c, vn_at[v](b, c), 1 / ta, role, "settled",
                                None if tb is None else abs(ta - tb) / tb * 100))

    tuning = Tuning(corner.name, temp, ref, tuple(every), points, cpu, vn_at, vn_gap_uv=max(gaps) * 1e6,
                    early_hz=PERIODS / early[0])
    tuning.fit()
    return tuning


def check_vn(log: str, jobs: list[Job], vn_at: dict) -> list[float]:
    """|vn of the whole group at each job's operating point - vn from the sweep| (V); fails
    beyond VN_GAP, which only a bias or DAC wired unlike dco_core would give."""
    gaps = [abs(x - vn_at[j.vdd](j.band, j.code)) for j, x in zip(jobs, parse_vn(log, jobs))]
    for j, g in zip(jobs, gaps):
        if g > VN_GAP:
            raise TuningError(f"vn of dco_core and of the bias and DAC sweep differ by {g * 1e3:.2f} mV "
                              f"at {j.vdd} V, band {j.band}, code {j.code}")
    return gaps
