# ==============================================================================
# jitter.py                 integrated jitter of the loop at 1.0 GHz (estimate)
# ==============================================================================
"""Command bench `jitter`: ring ISF from charge kicks, device noise from .noise, loop model."""
from __future__ import annotations

import math
import os
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from plurell import model  # noqa: E402
from plurell import netlist as nl  # noqa: E402
from plurell import ngspice as ng  # noqa: E402
from plurell import phasenoise as pn  # noqa: E402
from plurell import raw  # noqa: E402
from plurell.measure import MeasureError, crossings  # noqa: E402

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
RESETTLE       = 20e-9            # after a code change, for the fine step only
READ_PERIODS   = 6

# ---- kicks -------------------------------------------------------------------
KICKS_OUTPUT   = 14               # on p1 (n1 by the half-period symmetry)
KICKS_INNER    = 8                # on each inner node of stage 1 (the tail)
Q_OUTPUT       = 0.2e-15          # about 1 % of the output node's swing charge
Q_INNER        = 0.5e-15          # the tail moves little, so it gets more
KICK_HALF      = 5e-12            # triangle of 10 ps at the base
KICK_SPACING   = 2.5              # periods between kicks, on average
KICK_LEAD      = 5e-9
GUARD          = 1.0              # periods left out after each kick
BIAS_POINTS    = 16
GRID           = 64

# ---- device noise and loop model ---------------------------------------------
NOISE_F        = (1e3, 1e10)
OFFSETS        = np.geomspace(1e3, 3.125e7, 60)
F_WHITE        = 1e9              # white level of a device read here
BAND_LO        = 100e3
BAND_HI        = 31.25e6
MODEL_SETTLE   = 2000
MODEL_CYCLES   = 16384
SEED           = 7

# ---- direct gains of the bias ports ------------------------------------------
I_REPLICA      = 0.3e-6           # into the replica's output: vr moves about 1.3 mV
I_VN           = 2e-6             # into vn: about 0.5 mV
GAIN_SPAN      = (2e-4, 5e-2)     # |df/f| that a gain read must fall within

# ---- trrandom cross-check ----------------------------------------------------
XCHECK_PERIODS = 30
XCHECK_LEAD    = 2e-9
TRR_STEP       = 20e-12           # flat to well past the fifth harmonic

# ---- names -------------------------------------------------------------------
MOS_PARTS      = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
                  "rd", "rg", "rs"}
OTHER_PARTS    = {"1overf", "thermal", "id", "rs"}
OUTPUTS        = ["p1", "n1", "p2", "n2", "p3", "n3"]
SUPPLIES       = {"vdd", "vss"}


# ---- decks -------------------------------------------------------------------

def dco_head(c: ng.Corner, title: str, band: int, code: int) -> list[str]:
    lines = [f"Plurell jitter bench: {title}",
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


# ---- 1. the code that gives 1.0 GHz ------------------------------------------

def read_frequency(plot, t_from: float) -> tuple[float, float]:
    """Frequency over the rises of p1 - n1 after t_from, and the change (%) between the
    first and the second half of them."""
    t = np.real(plot.data["time"])
    e = pn.differential_crossings(t, vec(plot, "xp.p1"), vec(plot, "xp.n1"), "rising")
    e = e[e >= t_from]
    if e.size < 5:
        raise ng.SimulationError(f"only {e.size} rises of p1 - n1 after {t_from:.3e} s")
    half = e.size // 2
    early = (e[half] - e[0]) / half
    late = (e[-1] - e[half]) / (e.size - 1 - half)
    return (e.size - 1) / (e[-1] - e[0]), abs(late - early) / late * 100


def probe(c: ng.Corner) -> tuple[int, int, float]:
    """Two kick-started points a quarter and three quarters up the ladder: a first estimate
    of the position p = 512 * band + code for 1.0 GHz and of the fine step (Hz a LSB)."""
    pts = [(N_BANDS // 4, 512), (3 * N_BANDS // 4, 512)]
    freqs = []
    for i, (b, k) in enumerate(pts):
        lines = dco_head(c, f"probe at band {b}, code {k}", b, k) + start_kick(c)
        lines += [".control", "set num_threads=1", "save v(xp.p1) v(xp.n1)",
                  "tran 20p 10n 0 20p", f"write probe{i}.raw", ".endc", ".end"]
        ng.run("\n".join(lines) + "\n", f"probe{i}", c.run_dir)
        f, _ = read_frequency(raw.read_plot(c.run_dir / f"probe{i}.raw", "Transient"), 4e-9)
        freqs.append(f)
    (b0, k0), (b1, k1) = pts
    p0, p1 = BAND_STEP * b0 + k0, BAND_STEP * b1 + k1
    slope = (freqs[1] - freqs[0]) / (p1 - p0)
    if slope <= 0:
        raise ng.SimulationError("probe: the frequency does not rise with the band")
    p = p0 + (F_TARGET - freqs[0]) / slope
    band = int(np.clip(round((p - 512) / BAND_STEP), 0, N_BANDS - 1))
    code = int(np.clip(round(p - BAND_STEP * band), 0, FINE_MAX))
    return band, code, slope


def settled_run(c: ng.Corner, name: str, band: int, code: int, ics: list[str], settle: float,
                f_est: float, extra: list[str] = ()) -> tuple[float, float, dict, object]:
    """A transient read after `settle`; returns frequency, settling change (%), snapshot and
    the plot of the read."""
    tmax = 1.0 / (STEPS_FREQ * 1.1 * f_est)
    tstop = settle + (READ_PERIODS + 0.5) / (0.95 * f_est)
    lines = dco_head(c, f"settled read at band {band}, code {code}", band, code) + ics
    lines += list(extra)
    lines += [".control", "set num_threads=1",
              f"tran {tmax:.4e} {tstop:.4e} {settle - 0.5e-9:.4e} {tmax:.4e}",
              f"write {name}.raw", ".endc", ".end"]
    ng.run("\n".join(lines) + "\n", name, c.run_dir)
    plot = raw.read_plot(c.run_dir / f"{name}.raw", "Transient")
    f, change = read_frequency(plot, settle)
    return f, change, read_snapshot(plot), plot


def find_code(c: ng.Corner) -> dict:
    band, code, slope = probe(c)

    # the probe's straight line can pick a band whose fine range ends short of 1.0 GHz
    for _ in range(2):
        f_a, change_a, snap_a, _ = settled_run(c, "run_a", band, code, start_kick(c), SETTLE,
                                               F_TARGET)
        code_b = int(np.clip(round(code + (F_TARGET - f_a) / slope), 0, FINE_MAX))
        if abs(code_b - code) < 64:
            code_b = int(np.clip(code + (64 if F_TARGET > f_a else -64), 0, FINE_MAX))
        f_b, change_b, snap_b, _ = settled_run(c, "run_b", band, code_b, snapshot_ics(snap_a),
                                               RESETTLE, F_TARGET)
        fine_step = (f_b - f_a) / (code_b - code)
        if fine_step <= 0:
            raise ng.SimulationError("the fine code does not raise the frequency")
        final = int(round(code_b + (F_TARGET - f_b) / fine_step))
        if 0 <= final <= FINE_MAX:
            break
        step = 1 if final > FINE_MAX else -1
        if not 0 <= band + step < N_BANDS:
            raise ng.SimulationError(f"1.0 GHz needs fine code {final} in band {band}")
        band, code = band + step, int(np.clip(final - step * BAND_STEP, 0, FINE_MAX))
    else:
        raise ng.SimulationError(f"1.0 GHz needs fine code {final} in band {band}")
    f_c, change_c, snap_c, plot_c = settled_run(c, "run_c", band, final, snapshot_ics(snap_b),
                                                SETTLE, F_TARGET)
    return {"band": band, "code": final, "fine_step_hz": fine_step, "snapshot": snap_c,
            "f": f_c, "settle_pct": max(change_a, change_b, change_c), "plot": plot_c}


# ---- 2. the ring: stage 1 and its nodes --------------------------------------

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


# ---- 3. kicks: the impulse sensitivity of p1 and the inner nodes -------------

def kick_plan(ring: Ring, t0: float, period: float):
    """(time, node, charge) of each kick: phases spread evenly over the cycle for each node."""
    nodes = ["p1"] * KICKS_OUTPUT + sum(([n] * KICKS_INNER for n in ring.inner1), [])
    count = {n: nodes.count(n) for n in set(nodes)}
    seen = {n: 0 for n in count}
    order = sorted(range(len(nodes)), key=lambda i: (i * 7919) % len(nodes))
    plan = []
    for slot, i in enumerate(order):
        n = nodes[i]
        phase = (seen[n] + 0.5) / count[n]
        seen[n] += 1
        t = t0 + slot * KICK_SPACING * period + phase * period
        plan.append((t, n, Q_OUTPUT if n == "p1" else Q_INNER))
    return sorted(plan)


def kick_run(c: ng.Corner, ring: Ring, fit: dict, period: float):
    plan = kick_plan(ring, KICK_LEAD, period)
    tstop = plan[-1][0] + 3 * period
    lines = dco_head(c, f"kicks at band {fit['band']}, code {fit['code']}", fit["band"],
                     fit["code"]) + snapshot_ics(fit["snapshot"])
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
    _, cpu = ng.run("\n".join(lines) + "\n", "kicks", c.run_dir)
    return raw.read_plot(c.run_dir / "kicks.raw", "Transient"), plan, cpu


def stage_series(plot, t_from: float) -> list[np.ndarray]:
    t = np.real(plot.data["time"])
    out = []
    for k in (1, 2, 3):
        for edge in ("rising", "falling"):
            e = pn.differential_crossings(t, vec(plot, f"xp.p{k}"), vec(plot, f"xp.n{k}"), edge)
            out.append(e[e >= t_from])
    return out


def isf_from_kicks(plot, plan, period_guess: float) -> dict:
    """h (s/C) of each kicked node on a grid of GRID phases, and the fit's figures."""
    series = stage_series(plot, KICK_LEAD - 2 * period_guess)
    times = np.array([t for t, _, _ in plan])
    steps, period, resid = pn.kick_steps(series, times, GUARD * period_guess)
    phases = pn.kick_phases(series[0], times)
    grid = np.arange(GRID) / GRID
    h = {}
    for node in sorted({n for _, n, _ in plan}):
        sel = [i for i, (_, n, _) in enumerate(plan) if n == node]
        q = np.array([plan[i][2] for i in sel])
        h[node] = pn.periodic_interp(phases[sel], steps[sel] / q, grid)
    h["n1"] = pn.shifted(h["p1"], 0.5)
    return {"h": h, "period": period, "resid": resid, "phases": phases, "steps": steps}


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


# ---- 4. device noise at the cycle's bias points ------------------------------

def device_noise(c: ng.Corner, ring: Ring, bias: dict) -> dict:
    """gm (A/V), white and flicker drain-current PSD (A^2/Hz) of every stage-1 device at every
    bias point, from copies held at the point's voltages (.noise, default solver)."""
    lines = ["Plurell jitter bench: stage-1 devices at the cycle's bias points",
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
    _, cpu = ng.run("\n".join(lines) + "\n", "devnoise", c.run_dir)
    gm_tab = raw.read_wrdata(c.run_dir / "gm.txt", names=[f"h{t}" for t in outs])
    plot = raw.read_plot(c.run_dir / "devnoise.raw", "Noise")
    f = np.real(plot.data["frequency"])
    res = {"f": f, "cpu": cpu, "gm": {}, "white": {}, "flicker": {}}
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


def direct_gains(c: ng.Corner, ring: Ring, fit: dict) -> dict:
    """y per volt of vr with vn held, and of vn with vr held (1/V), from settled reads with a
    DC current into the replica's output (the op-amp then moves vr alone) and into vn (the
    replica loop answers on vr, which the first gain takes out)."""
    core = nl.subckt(ng.ROOT / "analog" / "pll_analog.spice", "dco_core")
    replica = nl.subckt(c.netlist, "replica")
    inst = next((i for i in core.instances if i.model == "replica"), None)
    if inst is None or "rep" not in replica.ports:
        raise ng.SimulationError("dco_core holds no replica with an output rep")
    rep = inst.nodes[replica.ports.index("rep")]
    vr, vn = ring.probe_name("vr"), ring.probe_name("vn")
    base = (fit["f"], *(float(np.mean(vec(fit["plot"], n))) for n in (vr, vn)))
    runs = {"gain_vr": [f"Igain 0 xp.{rep} dc {I_REPLICA:g}"], "gain_vn": [f"Igain 0 {vn} dc {I_VN:g}"]}
    out: dict = {}

    def read(name):
        try:
            f, _, _, plot = settled_run(c, name, fit["band"], fit["code"],
                                        snapshot_ics(fit["snapshot"]), SETTLE, fit["f"], runs[name])
            out[name] = (f, *(float(np.mean(vec(plot, n))) for n in (vr, vn)))
        except Exception as exc:
            out[name] = exc

    threads = [threading.Thread(target=read, args=(n,)) for n in runs]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    for name, v in out.items():
        if isinstance(v, Exception):
            raise v
        rel = abs(v[0] / base[0] - 1)
        if not GAIN_SPAN[0] < rel < GAIN_SPAN[1]:
            raise ng.SimulationError(f"{name}: df/f = {rel:.2e} lies outside {GAIN_SPAN}")

    def y(f):
        return -(f - base[0]) / base[0]

    f_r, vr_r, _ = out["gain_vr"]
    g_vr = y(f_r) / (vr_r - base[1])
    f_n, vr_n, vn_n = out["gain_vn"]
    g_vn = (y(f_n) - g_vr * (vr_n - base[1])) / (vn_n - base[2])
    return {"vr": g_vr, "vn": g_vn}


# ---- 5. DAC, bias, replica and op-amp through the bias ports -----------------

def port_noise(c: ng.Corner, ring: Ring, fit: dict, gains: dict) -> dict:
    """S_y (1/Hz) on OFFSETS from every dco_core device through the bias ports of the ring, at
    the DC operating point of the final code (.noise, default solver)."""
    head = dco_head(c, "operating point for the port noise", fit["band"], fit["code"])
    ng.run("\n".join(head + [".control", "set num_threads=1", "op", "write portop.raw", ".endc",
                               ".end"]) + "\n", "portop", c.run_dir)
    op = raw.read_plot(c.run_dir / "portop.raw")
    nodesets = [f".nodeset v({n})={v:.9g}" for n, v in sorted(read_snapshot(op).items())]
    lines = dco_head(c, "noise through the bias ports", fit["band"], fit["code"]) + nodesets
    terms = " + ".join(f"({g:.9e})*v({ring.probe_name(p)})" for p, g in gains.items())
    lines += [f"By fy 0 V = {terms}", "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k",
              ".control", "set num_threads=1",
              f"noise v(fy) Vnin dec 10 {OFFSETS[0]:g} {OFFSETS[-1] * 1.01:g} 1",
              "setplot noise1", "write portnoise.raw", ".endc", ".end"]
    _, cpu = ng.run("\n".join(lines) + "\n", "portnoise", c.run_dir)
    plot = raw.read_plot(c.run_dir / "portnoise.raw", "Noise")
    f = np.real(plot.data["frequency"])
    groups = {"dac_bias": ("xp.xdac.", "xp.xbias."), "opamp_replica": ("xp.xamp.", "xp.xrep.")}
    out = {g: np.zeros(f.size) for g in groups}
    for name, v in plot.data.items():
        low = name.lower()
        if not low.startswith("onoise") or low == "onoise_spectrum":
            continue

        # one total a device: MOSFET parts end in .NAME, other devices' in _NAME
        if low.startswith("onoise.") and low.rsplit(".", 1)[-1] in MOS_PARTS:
            continue
        if low.startswith("onoise_") and low.rsplit("_", 1)[-1] in OTHER_PARTS:
            continue
        for g, keys in groups.items():
            if any(k in low for k in keys):
                out[g] += np.real(v) ** 2
    for g in groups:
        if not np.any(out[g] > 0):
            raise ng.SimulationError(f"port noise: no contribution from the {g} devices")
    return {g: pn.loglog_interp(OFFSETS, f, s) for g, s in out.items()} | {"cpu": cpu}


# ---- 6. detector and reference buffer ----------------------------------------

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
        div_rise = crossings(t, vec(plot, "div"), vh, "rising")
        ref_rise = crossings(t, vec(plot, "ref"), vh, "rising")
        if div_rise.size < 1 or ref_rise.size < 2:
            raise ng.SimulationError("detector timing: div or ref did not rise")
        if step == 0:
            delay = (div_rise[0] + 20e-12) - ref_rise[1]
    o1 = crossings(t, vec(plot, "xdet.xsaff.o1"), c.vdd - 0.4, "falling")
    o1 = o1[o1 > ref_rise[1]]
    if o1.size == 0:
        raise ng.SimulationError("detector timing: o1 never fell after ref")
    t_int = o1[0] - ref_rise[1]
    d30 = crossings(t, vec(plot, "div"), 0.3 * c.vdd, "rising")[0]
    d70 = crossings(t, vec(plot, "div"), 0.7 * c.vdd, "rising")[0]
    r30 = crossings(t, vec(plot, "ref_in"), 0.3 * c.vdd, "rising")[1]
    r70 = crossings(t, vec(plot, "ref_in"), 0.7 * c.vdd, "rising")[1]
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


# ---- 7. trrandom cross-check of the free-running period jitter ---------------

def node_white(ring: Ring, dev: dict, node: str) -> float:
    """Cycle-mean white current PSD (A^2/Hz) of the stage-1 devices whose drain or source is
    `node`."""
    total = 0.0
    for d in ring.devices:
        if node in (d.nodes[0], d.nodes[2]):
            total += float(np.mean(np.maximum(dev["white"][d.name], 0.0)))
    if total <= 0:
        raise ng.SimulationError(f"no white noise at node {node}")
    return total


def xcheck_run(c: ng.Corner, ring: Ring, fit: dict, period: float, s_node: float):
    sigma = math.sqrt(s_node / (2 * TRR_STEP))
    tmax = period / STEPS_JITTER
    tstop = XCHECK_LEAD + (XCHECK_PERIODS + 1.5) * period
    lines = dco_head(c, f"trrandom noise at band {fit['band']}, code {fit['code']}", fit["band"],
                     fit["code"]) + snapshot_ics(fit["snapshot"])
    for n in OUTPUTS:
        lines.append(f"Inz_{n} 0 xp.{ring.net[n]} dc 0 trrandom(2 {TRR_STEP:.3e} 0 {sigma:.6e} 0)")
    lines += [".control", "set num_threads=1", f"set rndseed={SEED}",
              "save v(xp.p1) v(xp.n1)",
              f"tran {tmax:.3e} {tstop:.4e} 0 {tmax:.3e}", "write xcheck.raw",
              ".endc", ".end"]
    _, cpu = ng.run("\n".join(lines) + "\n", "xcheck", c.run_dir)
    plot = raw.read_plot(c.run_dir / "xcheck.raw", "Transient")
    t = np.real(plot.data["time"])
    e = pn.differential_crossings(t, vec(plot, "xp.p1"), vec(plot, "xp.n1"), "rising")
    e = e[e >= XCHECK_LEAD]
    periods = np.diff(e)
    if periods.size < XCHECK_PERIODS // 2:
        raise ng.SimulationError(f"trrandom run: only {periods.size} periods")
    k = np.arange(periods.size)
    trend = np.polyval(np.polyfit(k, periods, 1), k)
    return float(np.std(periods - trend, ddof=2)), sigma, cpu


# ---- 8. the loop model in its tracking gear ----------------------------------

def loop_jitter(fit: dict, s_y: dict, det_s: float, ref_s: float):
    """Band rms of the output phase (ps) for all sources, for none, and for each alone."""
    p_lock = F_TARGET / fit["fine_step_hz"]
    n = MODEL_SETTLE + MODEL_CYCLES
    rng = np.random.default_rng(SEED)
    drift = {g: pn.synthesize(lambda f, s=s: pn.loglog_interp(f, OFFSETS, s), n + 1, F_REF, rng)
             for g, s in s_y.items()}
    ref_phase = 1e12 * ref_s * rng.standard_normal(n + 2)
    det_ps = 1e12 * det_s

    def run(dco, det, ref):
        prm = model.params_for(p_lock, N=N_DIV, f_ref=F_REF, noise_ps=det_ps if det else 0.0,
                               seed=SEED)
        d = sum((drift[g] for g in dco), np.zeros(n + 1))
        res = model.simulate(prm, n, gear="trk", ref_phase_ps=ref_phase if ref else None,
                             dco_drift=-d)
        x = res.output_phase_ps[MODEL_SETTLE:MODEL_SETTLE + MODEL_CYCLES]
        return pn.band_rms(x, F_REF, BAND_LO, BAND_HI), res, prm

    rms = {}
    rms["all"], res_all, prm = run(list(drift), True, True)
    rms["none"], res_none, _ = run([], False, False)
    for g in drift:
        rms[g], _, _ = run([g], False, False)
    rms["detector"], _, _ = run([], True, False)
    rms["refbuf"], _, _ = run([], False, True)

    residue = np.cumsum(res_none.code - 64 * res_none.y)
    sd_phase = -prm.lsb_ps * residue[MODEL_SETTLE:MODEL_SETTLE + MODEL_CYCLES] / 64
    rms["sigma_delta_open"] = pn.band_rms(sd_phase, F_REF, BAND_LO, BAND_HI)
    series = {"all": res_all.output_phase_ps[MODEL_SETTLE:MODEL_SETTLE + MODEL_CYCLES],
              "none": res_none.output_phase_ps[MODEL_SETTLE:MODEL_SETTLE + MODEL_CYCLES]}
    rms["loss_events"] = len(res_all.lost_at)
    return rms, series, p_lock


# ---- main --------------------------------------------------------------------

def main() -> int:
    c = ng.Corner.from_env()
    t_start = os.times()
    ring = Ring(c)
    fig: dict[str, float] = {}

    det = detector_noise(c)
    fit = find_code(c)
    period = 1.0 / fit["f"]
    plot, plan, _ = kick_run(c, ring, fit, period)
    isf = isf_from_kicks(plot, plan, period)
    period = isf["period"]
    bias = bias_points(plot, ring, period, plan[0][0] - KICK_HALF, c.vdd)
    dev = device_noise(c, ring, bias)
    spectra = ring_spectra(ring, isf["h"], dev)
    gains = direct_gains(c, ring, fit)
    missing = [p for p in ring.bias_ports if p not in gains]
    if missing:
        raise ng.SimulationError(f"no direct gain for bias port {missing[0]}")
    ports = port_noise(c, ring, fit, gains)

    parts = spectra["parts"]
    s_y = {"ring_thermal": sum(parts[f"{k}_thermal"] for k in ("pair", "load", "tail")),
           "ring_flicker": sum(parts[f"{k}_flicker"] for k in ("pair", "load", "tail")),
           "dac_bias": ports["dac_bias"], "opamp_replica": ports["opamp_replica"]}
    rms, series, p_lock = loop_jitter(fit, s_y, det["detector_s"], det["refbuf_s"])
    share = pn.loop_shares(rms, list(s_y) + ["detector", "refbuf"])

    s_node = node_white(ring, dev, "p1")
    h_p1 = isf["h"]["p1"]
    xc_isf = pn.period_jitter(6 * pn.white_fm(h_p1, np.full(GRID, s_node)), period)
    xc_tran, _, _ = xcheck_run(c, ring, fit, period, s_node)

    # figures
    fig["rms_ps"] = rms["all"]
    for g in list(s_y) + ["detector", "refbuf", "sigma_delta", "bang_bang"]:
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
    fig["rms_noiseless_ps"] = rms["none"]
    f0 = 1.0 / period
    total_y = sum(s_y.values())
    fig["dco_free_rms_ps"] = 1e12 * pn.band_rms_from_psd(
        OFFSETS, pn.excess_time_psd(OFFSETS, total_y), BAND_LO, BAND_HI)
    fig["dco_free_rms_above_1p5mhz_ps"] = 1e12 * pn.band_rms_from_psd(
        OFFSETS, pn.excess_time_psd(OFFSETS, total_y), 1.5e6, BAND_HI)
    fig["loss_events"] = rms["loss_events"]
    fig["dco_ref_cycle_jitter_ps"] = 1e12 * pn.accumulated_jitter(OFFSETS, total_y, 1.0 / F_REF)
    fig["dco_pn_1mhz_dbc"] = float(np.interp(np.log(1e6), np.log(OFFSETS),
                                             pn.dbc_per_hz(OFFSETS, total_y, f0)))
    fig["detector_noise_ps"] = 1e12 * det["detector_s"]
    fig["refbuf_noise_ps"] = 1e12 * det["refbuf_s"]
    fig["f_mhz"] = fit["f"] / 1e6
    fig["f_kicks_mhz"] = f0 / 1e6
    fig["band"] = fit["band"]
    fig["code"] = fit["code"]
    fig["lsb_khz"] = fit["fine_step_hz"] / 1e3
    fig["p_lock"] = p_lock
    fig["settle_pct_max"] = fit["settle_pct"]
    fig["isf_kicks"] = len(plan)
    fig["isf_fit_residual_fs"] = 1e15 * isf["resid"]
    fig["isf_p1_rms_s_per_fc"] = 1e-15 * float(np.sqrt(np.mean(h_p1 ** 2)))
    for p, g in gains.items():
        fig[f"gain_{p}_ppm_per_mv"] = 1e3 * g
        fig[f"gain_{p}_isf_ppm_per_mv"] = 1e3 * spectra["gains"][p]
    fig["xcheck_isf_fs"] = 1e15 * xc_isf
    fig["xcheck_tran_fs"] = 1e15 * xc_tran
    fig["xcheck_ratio"] = xc_tran / xc_isf
    t_end = os.times()
    fig["cpu_s"] = (t_end.children_user - t_start.children_user) + \
        (t_end.children_system - t_start.children_system) + \
        (t_end.user - t_start.user) + (t_end.system - t_start.system)

    write_spectra(c.run_dir, f0, s_y, parts, series)
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


def write_spectra(run_dir: Path, f0: float, s_y: dict, parts: dict, series: dict) -> None:
    """Free DCO's L(f) by source on OFFSETS (phase_noise.csv) and the loop model's output L(f)
    on its Welch bins (loop_spectra.csv), for doc/phase_noise.py; every column an estimate."""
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
