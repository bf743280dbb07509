# ==============================================================================
# logic_cases.py                 cocotb cases of the logic around the model
# ==============================================================================
"""cocotb test module of the logic bench (run by benches/logic.py)."""

from __future__ import annotations

import json
import math
import os
import re
import sys
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import logic_plant as lp  # noqa: E402
from plurell.model import FAIL_BOUND_CYCLES  # noqa: E402
from plurell.model import WINDOW_PS as WINDOW_DELAY_PS  # noqa: E402
from plurell.model import DROOP_LOSS_CYCLES  # noqa: E402

# ---- reference and plant -----------------------------------------------------
T_REF_PS    = 16000          # 62.5 MHz
PD_DELAY_PS = 150            # saff output after the reference edge
READ_PS     = 10             # flop outputs read after their edge
OFFSET_PS   = 2.3            # detector bench, nominal, tt (schematic)
NOISE_PS    = 1.0            # upper detector noise of the model's gain table
WINDOW_PS   = (-2000, 200)   # divider bench: first edge 14.0 to 16.2 ns after the release

# ---- register map and states -------------------------------------------------
CTRL, STATUS, BAND, FINE = 0x0, 0x1, 0x2, 0x3
GAIN_ACQ_P, GAIN_ACQ_I, GAIN_TRK_P, GAIN_TRK_I = 0x4, 0x5, 0x6, 0x7
P0, HOP_OFFSET, LOCK_TIME, SLEW, PMEAS, DROOP = 0x8, 0x9, 0xA, 0xB, 0xC, 0xD

RESET_VALUES = {
    CTRL:       0x0003,
    BAND:       16,
    FINE:       32768,
    GAIN_ACQ_P: 760,
    GAIN_ACQ_I: 48,
    GAIN_TRK_P: 180,
    GAIN_TRK_I: 11,
    P0:         14000,
    HOP_OFFSET: 32768,
    SLEW:       128,
    PMEAS:      0,
    0xD:        0,
    0xE:        0,
    0xF:        0,
}
READ_ONLY = (STATUS, LOCK_TIME, PMEAS, DROOP)

S_BIAS_WAIT, S_BAND_SEARCH, S_FINE_SEARCH, S_CAL_HOP = 1, 2, 3, 4
S_PHASE_ACQ, S_LOCKED, S_HOP, S_FAIL = 5, 6, 7, 8
STATUS_LOST, STATUS_FAIL, STATUS_REF_LOST = 1 << 5, 1 << 6, 1 << 7

# ---- bounds of the cases -----------------------------------------------------
LOCK_BOUND_CYCLES  = 1250    # lock_time row: 20 us from reset
FAIL_BOUND         = FAIL_BOUND_CYCLES   # the sequencer's own bound, from the release of rst_n
HOLD_CYCLES        = 400     # lock held after it is reached
STEP_BOUND_PS      = 50      # phase error that ends a recovery
RECOVERY_BOUND_NS  = 10000

FITS = lp.load_fits()


class Loop:
    """The logic's loops closed around the model's plant, one reference cycle a step.

    The plant (plurell.model.Plant) keeps the DCO, the divider and the detector; this class
    turns its phase into div_clk edges and its decisions into pd at their times, reads the
    code lines back into it, and hosts the APB. With twin=True the model's Twin is stepped
    with the same inputs and compared with the RTL every cycle. outside_ps is the window
    detector's delay (None: no window detector, `outside` held low)."""

    def __init__(self, dut, dco, *, f_ref: float = 62.5e6, seed: int = 1, twin: bool = False,
                 offset_ps: float = OFFSET_PS, noise_ps: float = NOISE_PS,
                 window_ps: tuple[int, int] = WINDOW_PS, outside_ps: float | None = None):
        from plurell import model

        self.dut = dut
        self.model = model
        self.steps: list[tuple[int, float]] = []
        self.plant = model.Plant(dco, 16, f_ref=f_ref,
                                 window_ns=(window_ps[0] * 1e-3, window_ps[1] * 1e-3),
                                 offset_ps=offset_ps, noise_ps=noise_ps,
                                 ref_phase_ps=self.ref_phase, seed=seed, window_ps=outside_ps)
        self.now_ps = int(get_sim_time("ps"))
        self.origin_ps = self.now_ps + 1000
        self.pending: list[tuple[float, int]] = []
        self.on_cycle = None
        self.k = 0
        self.band, self.fine, self.N = 0, 0, 16
        self.apb_ops: list = []
        self.apb_phase = 0
        self.want_twin = twin
        self.twin = None
        self.twin_misses: list[str] = []
        self.log = {name: [] for name in ("pd", "e_ps", "band", "fine", "N", "state",
                                          "status", "locked", "div_rst_n", "droop")}
        self.errors: list[str] = []

        for name in ("clk_ref", "div_clk", "pd", "outside", "psel", "penable", "pwrite", "paddr",
                     "pwdata"):
            getattr(dut, name).value = 0

    @property
    def dco(self):
        return self.plant.dco

    def ref_phase(self, k: int) -> float:
        return sum(ps for k0, ps in self.steps if k >= k0)

    def step_reference(self, ps: float) -> None:
        """Move every later reference edge by ps (positive: later)."""
        self.steps.append((self.k, ps))

    # ---- time ------------------------------------------------------------------

    def ps(self, t_s: float) -> int:
        return self.origin_ps + round(t_s * 1e12)

    async def goto(self, t_ps: int) -> None:
        if t_ps > self.now_ps:
            await Timer(t_ps - self.now_ps, unit="ps")
            self.now_ps = t_ps

    async def drive(self, edges, events, clocks: tuple[int, ...]) -> None:
        """Divided-clock edges (plant time, level) and other events (ps, action), in time order."""
        todo = [(lp.edge_ps(t + self.origin_ps * 1e-12, clocks), 0, level) for t, level in edges]
        todo += [(t_ps, 1, action) for t_ps, action in events]
        for t_ps, kind, what in sorted(todo, key=lambda x: (x[0], x[1])):
            await self.goto(max(t_ps, self.now_ps))
            if kind == 0:
                self.dut.div_clk.value = what
            else:
                what()

    # ---- one reference cycle -------------------------------------------------

    async def step(self) -> None:
        dut, pl = self.dut, self.plant
        k = self.k
        if self.on_cycle is not None:
            self.on_cycle(self)
        pl.N = self.N

        # to the reference rise: detector decision, counts. A reference edge that a step
        # brought earlier than the plant has run moves the plant back; the divided edges it
        # had made after that edge were not driven yet.
        t_k = pl.t_ref(k)
        if t_k < pl.t:
            if k and t_k < pl.t_ref(k - 1) + pl.T / 2 - 1e-15:
                raise ValueError(f"cycle {k}: a reference step before the last falling edge")
            lp.rewind(pl, t_k)
            self.pending = [(t, level) for t, level in self.pending if t <= t_k]
        rise_ps, fall_ps = self.ps(t_k), self.ps(t_k + pl.T / 2)
        th0, f0, t0, run0 = pl.theta, pl.f, pl.t, pl.running
        n_rise, pd = pl.samples(k)
        outside = pl.outside
        edges = self.pending + (lp.transitions(th0, pl.theta, t0, f0, pl.duty) if run0 else [])
        await self.drive(edges, [], (rise_ps,))
        await self.goto(rise_ps)
        e_ps = None if math.isnan(pl.error) else pl.error * 1e12

        # reference rise
        write = self.apb_write_now()
        if self.want_twin and self.twin is None and int(dut.rst_ref_n.value) == 1:
            self.twin = self.model.Twin()
        dut.clk_ref.value = 1
        if self.twin is not None:
            self.twin.rise(n_rise, write, int(dut.u_cyclecnt.ref_lost.value))

        # rising-edge outputs, divider release or hold
        await self.goto(rise_ps + READ_PS)
        div_rst_n = int(dut.div_rst_n.value)
        self.read_m()
        t_mid = pl.t
        n_fall = pl.half(k, div_rst_n)
        if not pl.running:
            dut.div_clk.value = 0
        edges = lp.transitions(pl.theta - pl.f * (pl.t - t_mid), pl.theta, t_mid, pl.f,
                               pl.duty) if pl.running else []

        def drive_pd():
            dut.pd.value = pd
            dut.outside.value = outside
        await self.drive(edges, [(rise_ps + PD_DELAY_PS, drive_pd)], (fall_ps,))

        # reference fall, APB phase, code lines back into the plant
        await self.goto(fall_ps)
        dut.clk_ref.value = 0
        self.apb_fall()
        if self.twin is not None:
            self.twin.fall(pd, n_fall, outside)
        await self.goto(fall_ps + READ_PS)
        self.read_codes()
        t_half = pl.t
        pl.finish(k, self.band, self.fine)
        self.pending = lp.transitions(pl.theta - pl.f * (pl.t - t_half), pl.theta, t_half,
                                      pl.f, pl.duty) if pl.running else []
        self.apb_read()
        if self.twin is not None:
            self.compare_twin()

        log = self.log
        log["pd"].append(pd)
        log["e_ps"].append(e_ps)
        log["band"].append(self.band)
        log["fine"].append(self.fine)
        log["N"].append(self.N)
        log["state"].append(self.state())
        log["status"].append(int(dut.status.value))
        log["locked"].append(int(dut.locked.value))
        log["div_rst_n"].append(div_rst_n)
        log["droop"].append(int(dut.droop.value))
        self.k += 1

    def read_m(self) -> None:
        try:
            self.N = lp.M_TO_N[int(self.dut.m.value)]
        except (KeyError, ValueError):
            self.errors.append(f"cycle {self.k}: m = {self.dut.m.value} is no divide ratio")

    def read_codes(self) -> None:
        dut = self.dut
        try:
            self.band, self.fine, _ = lp.decode(int(dut.band_th.value), int(dut.fine_th.value),
                                                int(dut.fine_bin.value), int(dut.m.value))
        except ValueError as exc:
            self.errors.append(f"cycle {self.k}: {exc}")

    def state(self) -> int:
        return int(self.dut.state.value)

    # ---- the twin beside the RTL ---------------------------------------------

    def compare_twin(self) -> None:
        dut, tw = self.dut, self.twin
        pairs = (("state", self.state(), tw.state),
                 ("band", self.band, tw.band_out),
                 ("fine", self.fine, tw.fine_out),
                 ("locked", int(dut.locked.value), tw.locked),
                 ("STATUS", int(dut.status.value), tw.status()),
                 ("div_rst_n", int(dut.div_rst_n.value), tw.div_rst_n),
                 ("en_bias", int(dut.en_bias.value), tw.en_bias),
                 ("en_dco", int(dut.en_dco.value), tw.en_dco),
                 ("m", int(dut.m.value), tw.m),
                 ("droop gear", int(dut.droop.value), tw.droop))
        for name, rtl, twin in pairs:
            if rtl != twin and len(self.twin_misses) < 20:
                self.twin_misses.append(f"cycle {self.k}: {name} RTL {rtl} twin {twin}")

    # ---- APB host: phases change on the reference's falling edge -------------

    def apb_write_now(self):
        """(address, data) of a write whose access phase completes at this rising edge."""
        if self.apb_phase == 2 and self.apb_ops[0]["write"]:
            return self.apb_ops[0]["addr"], self.apb_ops[0]["data"]
        return None

    def apb_fall(self) -> None:
        dut = self.dut
        if self.apb_phase == 2:
            op = self.apb_ops.pop(0)
            op["done"] = True
            dut.psel.value = 0
            dut.penable.value = 0
            dut.pwrite.value = 0
            self.apb_phase = 0
        elif self.apb_phase == 1:
            dut.penable.value = 1
            self.apb_phase = 2
        elif self.apb_ops:
            op = self.apb_ops[0]
            dut.psel.value = 1
            dut.penable.value = 0
            dut.pwrite.value = int(op["write"])
            dut.paddr.value = op["addr"]
            dut.pwdata.value = op.get("data", 0)
            self.apb_phase = 1

    def apb_read(self) -> None:
        if self.apb_phase == 2 and not self.apb_ops[0]["write"]:
            op = self.apb_ops[0]
            op["data"] = int(self.dut.prdata.value)
            if int(self.dut.pready.value) != 1:
                self.errors.append(f"cycle {self.k}: pready low")
            if self.twin is not None and op["data"] != self.twin.read(op["addr"]):
                self.twin_misses.append(f"cycle {self.k}: register {op['addr']:#x} RTL "
                                        f"{op['data']:#06x} twin {self.twin.read(op['addr']):#06x}")

    async def apb(self, write: bool, addr: int, data: int = 0) -> int:
        op = {"write": write, "addr": addr, "data": data, "done": False}
        self.apb_ops.append(op)
        while not op["done"]:
            await self.step()
        return op["data"]

    async def write(self, addr: int, data: int) -> None:
        await self.apb(True, addr, data)

    async def read(self, addr: int) -> int:
        return await self.apb(False, addr)

    # ---- runs ----------------------------------------------------------------

    async def run(self, cycles: int, until=None) -> int | None:
        """Step up to `cycles` cycles; with `until`, stop at the first cycle where it holds
        and return how many cycles that took (None if it never held)."""
        for i in range(cycles):
            await self.step()
            if until is not None and until(self):
                return i + 1
        return None

    async def reset(self, cycles: int = 4) -> None:
        self.dut.rst_n.value = 0
        await self.run(cycles)
        self.dut.rst_n.value = 1

    # ---- views of the log ----------------------------------------------------

    def phase_errors(self, last: int) -> list[float]:
        return [e for e in self.log["e_ps"][-last:] if e is not None]

    def locked(self) -> bool:
        return bool(self.log["locked"]) and self.log["locked"][-1] == 1


class Case:
    """Checks of one case; every miss is kept and reported at the end."""

    def __init__(self, dut, name: str):
        self.dut, self.name = dut, name
        self.misses: list[str] = []

    def check(self, ok: bool, what: str) -> None:
        if not ok:
            self.misses.append(what)
            self.dut._log.error("%s: %s", self.name, what)

    def done(self, loop: Loop | None = None) -> None:
        if loop is not None:
            for err in loop.errors[:5]:
                self.check(False, err)
            if loop.want_twin:
                self.check(loop.twin is not None, "the twin never started")
            for miss in loop.twin_misses[:5]:
                self.check(False, f"twin: {miss}")
            if self.misses and os.environ.get("LOGIC_TRACES"):
                trace = Path(os.environ["LOGIC_TRACES"]) / (re.sub(r"\W+", "_", self.name) + ".json")
                trace.write_text(json.dumps(loop.log))
        assert not self.misses, f"{self.name}: " + "; ".join(self.misses[:6])


def warm_preset(dco, n: int, f_ref: float = 62.5e6) -> tuple[int, int]:
    """(band, integral Q10.6) at which the DCO runs at n*f_ref, the code nearest mid-band."""
    pos = lp.position(dco, n * f_ref)
    band = int(min(31, max(0, round((pos - 512) / lp.BAND_STEP))))
    code = pos - lp.BAND_STEP * band
    if not 0 <= code <= 1023:
        raise ValueError(f"no band holds {n * f_ref / 1e6:.1f} MHz")
    return band, int(round(code * 64))


async def warm_lock(loop: Loop, case: Case, n_sel: int = 1,
                    band: int | None = None) -> int | None:
    """Reset, warm start at the lock point, run to LOCKED."""
    await loop.reset()
    n = lp.M_TO_N[n_sel]
    if band is None:
        band, integ = warm_preset(loop.dco, n)
    else:
        integ = int(round(64 * (lp.position(loop.dco, n * 62.5e6) - lp.BAND_STEP * band)))
    await loop.write(BAND, band)
    await loop.write(FINE, integ)
    await loop.write(CTRL, 0x1 | (n_sel << 1) | 0x8)
    took = await loop.run(LOCK_BOUND_CYCLES, until=lambda lo: lo.locked())
    case.check(took is not None, f"no lock within {LOCK_BOUND_CYCLES} cycles of a warm start")
    return took


def tt_curve():
    return lp.curve(FITS["tt_25"])


# ==============================================================================
# Registers
# ==============================================================================

@cocotb.test()
async def register_reset_values(dut):
    case = Case(dut, "register_reset_values")
    loop = Loop(dut, tt_curve())
    await loop.reset()
    await loop.run(4)
    case.check(loop.state() == S_BIAS_WAIT, f"state {loop.state()} after reset, not BIAS_WAIT")
    pins = {"en_bias": 1, "div_rst_n": 0, "locked": 0, "m": 1,
            "band_th": (1 << 16) - 1, "fine_th": (1 << 16) - 1, "fine_bin": 0}
    for pin, want in pins.items():
        got = int(getattr(dut, pin).value)
        case.check(got == want, f"{pin} is {got:#x} after reset, not {want:#x}")
    status = await loop.read(STATUS)
    case.check(status == S_BIAS_WAIT, f"STATUS reads {status:#06x} in BIAS_WAIT")
    for addr, want in RESET_VALUES.items():
        got = await loop.read(addr)
        case.check(got == want, f"register {addr:#x} reads {got:#06x} after reset, not {want:#06x}")
    case.done(loop)


@cocotb.test()
async def register_writes(dut):
    case = Case(dut, "register_writes")
    loop = Loop(dut, tt_curve())
    await loop.reset()
    # presets read back while BIAS_WAIT holds the codes at them
    for addr, value in ((GAIN_ACQ_P, 0x1234), (GAIN_ACQ_I, 0x00A5), (GAIN_TRK_P, 0xBEEF),
                        (GAIN_TRK_I, 0x0042), (P0, 0x2468), (HOP_OFFSET, 0x7E01), (SLEW, 0x005A),
                        (BAND, 0x0007), (FINE, 0x4321)):
        await loop.write(addr, value)
        got = await loop.read(addr)
        case.check(got == value, f"register {addr:#x} reads {got:#06x} after writing {value:#06x}")
    for addr in READ_ONLY:
        before = await loop.read(addr)
        await loop.write(addr, before ^ 0xFF00)
        after = await loop.read(addr)
        case.check((after ^ before) & 0xFF00 == 0, f"read-only {addr:#x} took a write")
    await loop.write(CTRL, 0x0007)
    got = await loop.read(CTRL)
    case.check(got & 0x6 == 0x2, f"CTRL reads {got:#06x} after a write of n_sel = 11")
    case.check(got & 0x10 == 0, "CTRL.restart does not read 0")
    case.done(loop)


# ==============================================================================
# Warm start, phase step and phase jump
# ==============================================================================

@cocotb.test()
async def warm_start(dut):
    case = Case(dut, "warm_start")
    loop = Loop(dut, tt_curve())
    await warm_lock(loop, case)
    await loop.run(HOLD_CYCLES)
    case.check(all(loop.log["locked"][-HOLD_CYCLES:]), "lock not held after a warm start")
    e = loop.phase_errors(200)
    case.check(e and max(abs(x) for x in e) < 50, f"phase error up to {max(map(abs, e)):.1f} ps in lock")
    case.done(loop)


@cocotb.test()
@cocotb.parametrize(step_ps=(200, 300, -300, 400))
async def phase_step(dut, step_ps):
    """Reference phase step in the tracking gear after a cold start, with the window detector:
    no loss of lock, and a step of 300 ps or less never leaves the tracking gear."""
    case = Case(dut, f"phase_step {step_ps} ps")
    loop = Loop(dut, tt_curve(), seed=3, outside_ps=WINDOW_DELAY_PS)
    await cold_lock(loop, case, 16)
    await loop.run(600)
    loop.step_reference(step_ps)
    k0 = loop.k
    await loop.run(1200)
    case.check(all(loop.log["locked"][k0:]), f"lock lost after a {step_ps} ps step")
    status = await loop.read(STATUS)
    case.check(not status & STATUS_LOST, f"STATUS.lost set by a {step_ps} ps step")
    e = loop.log["e_ps"][k0:]
    late = [i for i, x in enumerate(e) if x is None or abs(x) >= STEP_BOUND_PS]
    rec = (late[-1] + 1) * T_REF_PS / 1000 if late else 0.0
    case.check(rec < RECOVERY_BOUND_NS, f"recovery {rec:.0f} ns")
    droop = await loop.read(DROOP)
    if abs(step_ps) <= 300:
        case.check(not any(loop.log["droop"][k0:]) and droop == 0,
                   f"the droop gear ran after a {step_ps} ps step (DROOP {droop:#06x})")
    dut._log.info("%d ps step: recovery %.0f ns, largest error %.0f ps, DROOP %#06x", step_ps,
                  rec, max(abs(x) for x in e if x is not None), droop)
    case.done(loop)


@cocotb.test()
async def frequency_step(dut):
    """DCO 0.5% fast in one step while locked, with no window detector: LOST, then lock
    again."""
    from plurell.model import BlendDco

    case = Case(dut, "frequency_step")
    dco = BlendDco(tt_curve(), lp.curve(FITS["tt_25"], 1.005))
    loop = Loop(dut, dco, seed=5)
    await cold_lock(loop, case, 16)
    await loop.run(300)
    dco.x = 1.0
    lost = await loop.run(1000, until=lambda lo: not lo.locked())
    case.check(lost is not None, "no loss of lock after a 0.5% frequency step")
    back = await loop.run(2 * LOCK_BOUND_CYCLES, until=lambda lo: lo.locked())
    case.check(back is not None, "no lock again after a 0.5% frequency step")
    status = await loop.read(STATUS)
    case.check(bool(status & STATUS_LOST), "STATUS.lost not set by the frequency step")
    if back is not None:
        await loop.run(HOLD_CYCLES)
        check_held(loop, case)
    dut._log.info("0.5%% frequency step: lost after %s cycles, locked again after %s", lost, back)
    case.done(loop)


# ==============================================================================
# Supply droop
# ==============================================================================

# the DCO's settled step for 5% of the supply, down and up (model bench reads, schematic)
DROOP_STEPS  = {"tt": (-0.0049, 0.0043), "ss": (-0.0061, 0.0054), "ff": (-0.0035, 0.0036)}
DROOP_FITS   = ("tt_25", "tt_m40", "tt_105", "ss_m40", "ss_105", "ff_m40", "ff_105")
DROOP_CYCLES = 1000
DROOP_BOUND_PS = 2000


@cocotb.test()
@cocotb.parametrize(fit=DROOP_FITS, direction=("down", "up"))
async def supply_droop(dut, fit, direction):
    """The corner's DCO step for a 5% supply droop or rise, in a 100 ns ramp, while locked at
    N = 16 with the window detector: `locked` stays high, the droop gear runs once and hands
    back to the tracking gear (ss at -40 C down beside the twin)."""
    import numpy as np
    from plurell.model import droop_profile

    name = f"supply_droop {fit} {direction}"
    case = Case(dut, name)
    twin = fit == "ss_m40" and direction == "down"
    loop = Loop(dut, lp.curve(FITS[fit]), seed=43 + DROOP_FITS.index(fit), twin=twin,
                outside_ps=WINDOW_DELAY_PS)
    took = await cold_lock(loop, case, 16)
    await loop.run(300)
    step = DROOP_STEPS[FITS[fit]["corner"]][direction == "up"]
    k0 = loop.k
    loop.plant.dco_y = droop_profile(step, k0 + DROOP_CYCLES + 200, k0 + 0.3)
    await loop.run(DROOP_CYCLES)
    case.check(took is not None and all(loop.log["locked"][k0:]), "`locked` fell in the droop")
    droop = await loop.read(DROOP)
    case.check(droop == 1, f"DROOP reads {droop:#06x} after the droop, not one entry and off")
    gear = loop.log["droop"][k0:]
    case.check(any(gear) and not any(gear[-200:]), "the droop gear never ran, or still runs")
    e = [abs(x) for x in loop.log["e_ps"][k0:] if x is not None]
    worst = max(e, default=float("inf"))
    case.check(len(e) == len(gear) and worst < DROOP_BOUND_PS, f"phase error up to {worst:.0f} ps")
    check_held(loop, case, 200)
    dut._log.info("%s (%+.2f%%): %d cycles in the droop gear, largest error %.0f ps", name,
                  100 * step, int(np.count_nonzero(gear)), worst)
    case.done(loop)


# A warm start at (band, code) of a fit scaled to lock there at N = 16: a lock outside the skip
# window calibrates from PHASE_ACQ, and one beyond the drift window then hops at once.
HOP_DROOP_FITS  = {"tt_25": (600, 905), "ss_m40": (420, 120), "ss_105": (600, 120),
                   "ff_105": (420, 905)}
HOP_DROOP_STARTS = ("HOP + 1", "HOP + 2", "HOP + 10", "HOP + 20", "CAL_HOP + 1", "CAL_HOP + 10")
HOP_DROOP_TWINS = (("ss_105", "CAL_HOP + 1", "down"), ("tt_25", "HOP + 2", "up"))


def fit_at(fit: str, code: float, n: int = 16):
    """The fit scaled so that n * 62.5 MHz lies at `code` of the band nearest its own lock point,
    and that band."""
    base = lp.curve(FITS[fit])
    band = round((lp.position(base, n * 62.5e6) - code) / lp.BAND_STEP)
    return lp.curve(FITS[fit], n * 62.5e6 / base.f_hz(band, code)), band


@cocotb.test()
@cocotb.parametrize(fit=tuple(HOP_DROOP_FITS), start=HOP_DROOP_STARTS, direction=("down", "up"))
async def supply_droop_in_a_hop(dut, fit, start, direction):
    """The corner's droop step from a calibration hop's or a drift hop's first cycle + 1 to 20
    cycles, with the window detector: the hop ends into the droop gear, `locked` stays high, no
    relock or search runs, a drift hop keeps its new band and HOP_OFFSET, and the loop settles
    (two cases beside the twin)."""
    from plurell.model import droop_profile

    name = f"supply_droop_in_a_hop {fit} {start} {direction}"
    case = Case(dut, name)
    hop, delay = start.split(" + ")
    state = S_CAL_HOP if hop == "CAL_HOP" else S_HOP
    dco, band = fit_at(fit, HOP_DROOP_FITS[fit][state == S_HOP])
    loop = Loop(dut, dco, seed=59 + len(name), twin=(fit, start, direction) in HOP_DROOP_TWINS,
                outside_ps=WINDOW_DELAY_PS)
    await warm_lock(loop, case, band=band)
    took = await loop.run(LOCK_BOUND_CYCLES, until=lambda lo: lo.state() == state)
    case.check(took is not None or loop.state() == state, f"no {hop} after the warm start")
    k0 = len(loop.log["state"]) - 1
    k_droop = k0 + int(delay)
    step = DROOP_STEPS[FITS[fit]["corner"]][direction == "up"]
    loop.plant.dco_y = droop_profile(step, k_droop + DROOP_CYCLES + 200, k_droop)
    offset = await loop.read(HOP_OFFSET)
    await loop.run(k_droop + DROOP_CYCLES - loop.k)

    states, locked = loop.log["state"][k0:], loop.log["locked"][k0:]
    gear, errors = loop.log["droop"][k_droop:], loop.log["e_ps"][k_droop:]
    unlocked = locked.count(0)
    case.check(not unlocked, f"`locked` low for {unlocked} cycles")
    seen = {S_BAND_SEARCH, S_FINE_SEARCH, S_PHASE_ACQ} & set(states)
    case.check(not seen, f"states {sorted(seen)} after the droop")
    droop = await loop.read(DROOP)
    case.check(any(gear) and not any(gear[-200:]) and droop >> 8 == 0 and droop & 0xFF >= 1,
               f"the droop gear never ran, or still runs (DROOP {droop:#06x})")
    if state == S_HOP:
        case.check(loop.band == loop.log["band"][k0 + 2], f"band {loop.band} after the droop, not "
                   f"the hop's {loop.log['band'][k0 + 2]}")
        after = await loop.read(HOP_OFFSET)
        case.check(after == offset, f"HOP_OFFSET {offset / 64:.1f} refined to {after / 64:.1f} LSB")
    e = [abs(x) for x in errors if x is not None]
    worst = max(e, default=float("inf"))
    case.check(len(e) == len(gear) and worst < DROOP_BOUND_PS, f"phase error up to {worst:.0f} ps")
    check_held(loop, case, 200)
    back = [i for i, (st, g) in enumerate(zip(states[k_droop - k0:], gear)) if st != S_LOCKED or g]
    dut._log.info("%s (%+.2f%%): peak %.0f ps, %d cycles unlocked, %d in the droop gear, tracking "
                  "after %s cycles", name, 100 * step, worst, unlocked,
                  sum(1 for g in gear if g), back[-1] + 1 if back else 0)
    case.done(loop)


def relock_cycles(loop: Loop, k0: int) -> int | None:
    """Cycles from k0 to the end of the last stretch out of LOCKED or 50 ps or more off; None
    when the loop is not locked within 50 ps at the end."""
    states, errors = loop.log["state"][k0:], loop.log["e_ps"][k0:]
    off = [i for i, (st, e) in enumerate(zip(states, errors))
           if st != S_LOCKED or e is None or abs(e) >= STEP_BOUND_PS]
    if off and off[-1] == len(states) - 1:
        return None
    return off[-1] + 1 if off else 0


@cocotb.test()
@cocotb.parametrize(sign=(1, -1), seed=(9, 10, 11, 12))
async def phase_jump_half_period(dut, sign, seed):
    """Reference jumps half a period either way while locked, with the window detector: `locked`
    falls within DROOP_LOSS_CYCLES (a slip, or the droop gear's window run or time), then
    relocks from the band and code held, within 20 us of the jump, with no search (seed 10
    beside the twin)."""
    case = Case(dut, f"phase_jump_half_period {'+' if sign > 0 else '-'} seed {seed}")
    loop = Loop(dut, tt_curve(), seed=seed, twin=(seed == 10), outside_ps=WINDOW_DELAY_PS)
    await cold_lock(loop, case, 16)
    await loop.run(300 + seed)
    loop.step_reference(sign * T_REF_PS // 2)
    k0 = loop.k
    await loop.run(LOCK_BOUND_CYCLES + HOLD_CYCLES)
    low = [i for i, x in enumerate(loop.log["locked"][k0:]) if not x]
    fall = low[0] if low else None
    case.check(fall is not None and fall <= DROOP_LOSS_CYCLES,
               f"`locked` fell {fall} cycles after the jump (bound {DROOP_LOSS_CYCLES})")
    took = relock_cycles(loop, k0)
    case.check(took is not None and took <= LOCK_BOUND_CYCLES,
               f"relock {took} cycles after the jump (bound {LOCK_BOUND_CYCLES})")
    case.check(S_BAND_SEARCH not in loop.log["state"][k0:], "a search after the jump")
    if took is not None:
        check_held(loop, case)
    dut._log.info("half-period jump %+d ps: `locked` fell after %s cycles, %s in the droop gear, "
                  "relock after %s cycles, states %s", sign * T_REF_PS // 2, fall,
                  sum(1 for x in loop.log["droop"][k0:k0 + (fall or 0)] if x), took,
                  sorted(set(loop.log["state"][k0:])))
    case.done(loop)


@cocotb.test()
async def reference_stopped(dut):
    """The reference stops 10 us while locked: `locked` falls within the watchdog's bound of
    divided cycles, STATUS.REF_LOST is set, and the loop relocks after the return."""
    from cocotb.triggers import FallingEdge, RisingEdge

    case = Case(dut, "reference_stopped")
    bound = lp.watchdog_bound()
    loop = Loop(dut, tt_curve(), seed=43, twin=True)
    await cold_lock(loop, case, 16)
    await loop.run(300)
    last_rise_ps = loop.ps(loop.plant.t_ref(loop.k - 1))
    fall_at, div_rises = [], []

    async def watch_locked():
        await FallingEdge(dut.locked)
        fall_at.append(get_sim_time("ps"))

    async def count_div():
        while not fall_at:
            await RisingEdge(dut.div_clk)
            div_rises.append(get_sim_time("ps"))

    cocotb.start_soon(watch_locked())
    cocotb.start_soon(count_div())
    loop.step_reference(10_000_000)
    k0 = loop.k
    await loop.run(LOCK_BOUND_CYCLES + HOLD_CYCLES)
    case.check(bool(fall_at), "locked never fell")
    if fall_at:
        n_div = sum(1 for t in div_rises if last_rise_ps < t <= fall_at[0])
        case.check(fall_at[0] < last_rise_ps + 10_000_000 and n_div <= bound,
                   f"locked fell {n_div} divided cycles after the last reference edge (bound {bound})")
        dut._log.info("reference stopped: locked fell %d divided cycles (%.0f ns) after the last "
                      "reference edge", n_div, (fall_at[0] - last_rise_ps) / 1000)
    took = relock_cycles(loop, k0)
    case.check(took is not None and took <= LOCK_BOUND_CYCLES,
               f"relock {took} cycles after the return (bound {LOCK_BOUND_CYCLES})")
    status = await loop.read(STATUS)
    case.check(bool(status & STATUS_REF_LOST), "STATUS.REF_LOST not set")
    await loop.write(STATUS, STATUS_REF_LOST)
    status = await loop.read(STATUS)
    case.check(not status & STATUS_REF_LOST, "STATUS.REF_LOST not cleared by writing 1")
    if took is not None:
        check_held(loop, case)
    dut._log.info("reference stopped 10 us: relock %s cycles after the return", took)
    case.done(loop)


@cocotb.test()
@cocotb.parametrize(off=(1, -1))
async def warm_start_band_off(dut, off):
    """Warm start with the preset one band off the lock point (code 512): the warm pass fails
    by its cold exits and a search locks."""
    case = Case(dut, f"warm_start_band_off {off:+d}")
    loop = Loop(dut, tt_curve(), seed=47 + off, twin=True)
    await loop.reset()
    band, _ = warm_preset(loop.dco, 16)
    await loop.write(BAND, band + off)
    await loop.write(FINE, 512 * 64)
    await loop.write(CTRL, 0x1 | (1 << 1) | 0x8)
    took = await loop.run(2 * FAIL_BOUND, until=lambda lo: lo.state() == S_LOCKED)
    case.check(took is not None, "no lock after a warm start one band off")
    if took is not None:
        await loop.run(HOLD_CYCLES)
        check_held(loop, case)
        ctrl = await loop.read(CTRL)
        case.check(not ctrl & 0x8, "CTRL.warm still set after the warm pass")
    dut._log.info("warm start one band off (%+d): lock after %s cycles in band %d", off, took, loop.band)
    case.done(loop)


@cocotb.test()
async def warm_start_then_n_change(dut):
    """Warm start at the N = 16 lock point, then CTRL written with n_sel = 18 and warm set: the
    preset serves no longer, and the logic locks at N = 18 (or fails), never hangs."""
    case = Case(dut, "warm_start_then_n_change")
    loop = Loop(dut, tt_curve(), seed=53, twin=True)
    await warm_lock(loop, case)
    await loop.run(100)
    ctrl = await loop.read(CTRL)
    case.check(not ctrl & 0x8, "CTRL.warm still set in lock")
    await loop.write(CTRL, (ctrl & ~0x6) | 0x8 | (2 << 1))
    await loop.run(4)
    case.check(loop.state() == S_BIAS_WAIT, f"state {loop.state()} after the n_sel change")
    took = await loop.run(2 * FAIL_BOUND, until=lambda lo: lo.state() in (S_LOCKED, S_FAIL))
    case.check(took is not None and loop.state() == S_LOCKED and loop.N == 18,
               f"state {loop.state()} at N = {loop.N} after the n_sel change")
    if took is not None and loop.state() == S_LOCKED:
        await loop.run(HOLD_CYCLES)
        check_held(loop, case)
    dut._log.info("warm start, then n_sel = 18: lock after %s cycles", took)
    case.done(loop)


@cocotb.test()
@cocotb.parametrize(seed=(1, 2, 3))
async def cold_start_band_edge(dut, seed):
    """1.0 GHz halfway between two band centres (band 8 code 768), three restart draws."""
    case = Case(dut, f"cold_start_band_edge seed {seed}")
    base = tt_curve()
    loop = Loop(dut, lp.curve(FITS["tt_25"], 16 * 62.5e6 / base.f_hz(8, 768)), seed=seed)
    took = await cold_lock(loop, case, 16)
    if took is not None:
        await loop.run(HOLD_CYCLES)
        check_held(loop, case)
    dut._log.info("band edge, seed %d: lock after %s cycles in band %d, code %d", seed, took,
                  loop.band, loop.fine)
    case.done(loop)


# ==============================================================================
# Cold start at every corner's fit
# ==============================================================================

CORNER_FITS = ("tt_m40", "tt_105", "ss_m40", "ss_105", "ff_m40", "ff_105")
N_SEL = {14: 0, 16: 1, 18: 2}


async def cold_lock(loop: Loop, case: Case, n: int) -> int | None:
    """Reset, n_sel written when N is not 16, run to the state LOCKED; cycles from the reset
    release (the lock_time row counts the same way)."""
    await loop.reset()
    k0 = loop.k
    if n != 16:
        await loop.write(CTRL, 0x1 | (N_SEL[n] << 1))
    left = LOCK_BOUND_CYCLES - (loop.k - k0)
    took = await loop.run(left, until=lambda lo: lo.state() == S_LOCKED)
    case.check(took is not None, f"no lock within {LOCK_BOUND_CYCLES} cycles of reset at N = {n}")
    return None if took is None else loop.k - k0


def check_held(loop: Loop, case: Case, cycles: int = HOLD_CYCLES, bound_ps: float = 50.0) -> None:
    """Lock held, no FAIL, and the phase error inside bound_ps over the last `cycles`."""
    case.check(all(loop.log["locked"][-cycles:]), f"lock not held for {cycles} cycles")
    case.check(not any(s & STATUS_FAIL for s in loop.log["status"][-cycles:]), "STATUS.fail set")
    e = loop.phase_errors(cycles)
    worst = max((abs(x) for x in e), default=float("inf"))
    case.check(len(e) == cycles and worst < bound_ps,
               f"phase error up to {worst:.1f} ps in lock (bound {bound_ps:.0f})")


@cocotb.test()
@cocotb.parametrize(fit=CORNER_FITS, n=(14, 16, 18))
async def cold_start(dut, fit, n):
    case = Case(dut, f"cold_start {fit} N {n}")
    loop = Loop(dut, lp.curve(FITS[fit]), seed=7 * n + CORNER_FITS.index(fit))
    took = await cold_lock(loop, case, n)
    if took is not None:
        await loop.run(HOLD_CYCLES)
        check_held(loop, case)
        lock_time = await loop.read(LOCK_TIME)
        case.check(took - 8 <= lock_time <= took,
                   f"LOCK_TIME reads {lock_time}, LOCKED came {took} cycles after reset")
        dut._log.info("cold start %s N %d: lock after %d cycles (%.2f us), band %d, code %d",
                      fit, n, took, took * T_REF_PS * 1e-6, loop.band, loop.fine)
    case.done(loop)


@cocotb.test()
@cocotb.parametrize(window=((-2200, 0), (-1100, 1100)))
async def cold_start_window(dut, window):
    """Cold start with the divider's first edge anywhere in a 2.2 ns window, both ends."""
    case = Case(dut, f"cold_start_window {window[0]} to {window[1]} ps")
    loop = Loop(dut, tt_curve(), seed=41, window_ps=window)
    took = await cold_lock(loop, case, 16)
    if took is not None:
        await loop.run(HOLD_CYCLES)
        check_held(loop, case)
    dut._log.info("restart window %s ps: lock after %s cycles", window, took)
    case.done(loop)


# ==============================================================================
# Reference outside every band
# ==============================================================================

def fail_latched(loop: Loop) -> bool:
    return bool(loop.log["status"]) and bool(loop.log["status"][-1] & STATUS_FAIL)


async def out_of_range(dut, name: str, fit: str, ratio: float) -> None:
    """Reference at `ratio` times the band edge of the fit at N = 16: FAIL within the bound,
    never locked, and the code lines parked."""
    case = Case(dut, name)
    dco = lp.curve(FITS[fit])
    edge = dco.f_hz(0, 0) if ratio < 1 else dco.f_hz(31, 1023)
    loop = Loop(dut, dco, f_ref=edge * ratio / 16)
    await loop.reset()
    k0 = loop.k
    took = await loop.run(FAIL_BOUND, until=fail_latched)
    case.check(took is not None, f"no FAIL within {FAIL_BOUND} cycles")
    await loop.run(200)
    status = await loop.read(STATUS)
    case.check(bool(status & STATUS_FAIL), "STATUS.fail not readable")
    case.check(not any(loop.log["locked"][k0:]), "locked asserted on a reference outside every band")
    parked = {(b, c) for b, c in zip(loop.log["band"][-150:], loop.log["fine"][-150:])}
    case.check(parked == {(0, 0)}, f"code lines at {sorted(parked)[:3]} after FAIL, not band 0 code 0")
    case.check(loop.state() == S_FAIL and not any(loop.log["div_rst_n"][-150:]),
               f"state {loop.state()} after FAIL, or the divider released")
    dut._log.info("%s: FAIL after %s cycles, parked at %s", name, took, sorted(parked)[:2])
    case.done(loop)


@cocotb.test()
async def reference_below_every_band(dut):
    await out_of_range(dut, "reference_below_every_band", "ff_m40", 0.99)


@cocotb.test()
async def reference_above_every_band(dut):
    await out_of_range(dut, "reference_above_every_band", "ss_105", 1.01)


# ==============================================================================
# Temperature ramp, hop limits
# ==============================================================================

RAMP_CYCLES   = 937500 // 4   # -40 to 105 C at four times the rate of the 15 ms ramp
HOP_THRESHOLD = 896           # fine code above which the logic hops a band up


def hops(loop: Loop) -> int:
    return loop.log["status"][-1] >> 8 & 0xFF if loop.log["status"] else 0


def blend_at(cold, hot, target: float, n: int = 16) -> float:
    """Point x of the ramp from `cold` to `hot` where the lock position is `target`."""
    from plurell.model import BlendDco

    def pos(x):
        return lp.position(BlendDco(cold, hot, x), n * 62.5e6)
    x = 0.0
    for _ in range(30):
        slope = (pos(x + 0.002) - pos(x)) / 0.002
        x += (target - pos(x)) / slope
    return x


def landing(cold, hot, code: float, n: int = 16) -> tuple[float, int]:
    """Point x of the ramp from `cold` to `hot`, and the band, where the lock code is `code`."""
    from plurell.model import BlendDco

    start = lp.position(BlendDco(cold, hot, 0.0), n * 62.5e6)
    band = int((start - code) // lp.BAND_STEP) + 1
    return blend_at(cold, hot, lp.BAND_STEP * band + code, n), band


def start_ramp(loop: Loop, dco, x0: float) -> int:
    """Move the blend from x0 toward 105 C at the ramp's rate from this cycle on."""
    k0 = loop.k

    def advance(lo: Loop) -> None:
        dco.x = min(1.0, x0 + (lo.k - k0) / RAMP_CYCLES)
    loop.on_cycle = advance
    return k0


@cocotb.test()
async def temperature_ramp(dut):
    """Cold start at tt, -40 C side of the ramp, landing 156 LSB below the hop threshold,
    then the ramp until the lock point lies 128 LSB past the second threshold (42 000 cycles
    or more): two hops or more with the learnt HOP_OFFSET."""
    from plurell.model import BlendDco

    case = Case(dut, "temperature_ramp")
    cold, hot = lp.curve(FITS["tt_m40"]), lp.curve(FITS["tt_105"])
    x0, band = landing(cold, hot, 740.0)
    x1 = blend_at(cold, hot, lp.BAND_STEP * (band + 1) + HOP_THRESHOLD + 128)
    cycles = max(42000, math.ceil((x1 - x0) * RAMP_CYCLES))
    dco = BlendDco(cold, hot, x0)
    loop = Loop(dut, dco, seed=11)
    took = await cold_lock(loop, case, 16)
    learnt = await loop.read(HOP_OFFSET)
    case.check(abs(learnt / 64 - 512) <= 5, f"HOP_OFFSET {learnt / 64:.1f} LSB after the calibration hop")
    k0 = start_ramp(loop, dco, x0)
    await loop.run(cycles)
    case.check(all(loop.log["locked"][k0:]), "lock lost during the ramp")
    status = await loop.read(STATUS)
    case.check(not status & STATUS_LOST, "STATUS.lost set during the ramp")
    e = [x for x in loop.log["e_ps"][k0:] if x is not None]
    worst = max(abs(x) for x in e)
    case.check(worst <= 100, f"phase error up to {worst:.0f} ps during the ramp")
    n_hops = hops(loop)
    case.check(n_hops >= 2, f"{n_hops} band hops during the ramp, not 2 or more")
    offset = await loop.read(HOP_OFFSET)
    case.check(abs(offset / 64 - 512) <= 5, f"HOP_OFFSET {offset / 64:.1f} LSB after the ramp")
    dut._log.info("ramp: lock after %s cycles in band %d, HOP_OFFSET %.1f then %.1f LSB, %d hops "
                  "in %d cycles, worst phase error %.0f ps", took, band, learnt / 64, offset / 64,
                  n_hops, cycles, worst)
    case.done(loop)


@cocotb.test()
async def hop_offset_wrong(dut):
    """Warm start 96 LSB below the hop threshold with HOP_OFFSET written 16 LSB wrong, then the
    ramp: the hop completes in lock and its residual refines HOP_OFFSET."""
    from plurell.model import BlendDco

    case = Case(dut, "hop_offset_wrong")
    cold, hot = lp.curve(FITS["tt_m40"]), lp.curve(FITS["tt_105"])
    x0, band = landing(cold, hot, 800.0)
    dco = BlendDco(cold, hot, x0)
    loop = Loop(dut, dco, seed=37)
    await warm_lock(loop, case, band=band)
    # the warm start calibrates first: HOP_OFFSET is written once that is over
    done = await loop.run(LOCK_BOUND_CYCLES, until=lambda lo: lo.state() == S_LOCKED)
    case.check(done is not None, "no LOCKED after the warm start's calibration hop")
    await loop.write(HOP_OFFSET, (512 + 16) * 64)
    case.check(await loop.read(HOP_OFFSET) == (512 + 16) * 64, "HOP_OFFSET not taken")
    k0 = start_ramp(loop, dco, x0)
    took = await loop.run(12000, until=lambda lo: hops(lo) >= 1 or not lo.locked())
    case.check(took is not None and hops(loop) == 1, "the hop did not complete in lock")
    await loop.run(500)
    case.check(all(loop.log["locked"][k0:]), "lock lost in the hop")
    e = [x for x in loop.log["e_ps"][k0:] if x is not None]
    worst = max(abs(x) for x in e)
    case.check(worst <= 100, f"phase error up to {worst:.0f} ps in the hop")
    offset = await loop.read(HOP_OFFSET)
    case.check(abs(offset / 64 - 512) <= 8, f"HOP_OFFSET {offset / 64:.1f} LSB after the hop, not refined")
    dut._log.info("hop with HOP_OFFSET 16 LSB wrong: %s cycles, HOP_OFFSET %.1f LSB, worst %.0f ps",
                  took, offset / 64, worst)
    case.done(loop)


async def hop_limit(dut, name: str, band: int, code: int, rate: float) -> None:
    """Lock in an end band, then drift the DCO by `rate` fine LSB a cycle toward the rail
    (positive: the code must rise) until the next hop would leave the ladder: FAIL, and no
    band past the end."""
    from plurell.model import BlendDco

    case = Case(dut, name)
    scale = 16 * 62.5e6 / lp.curve(FITS["tt_25"]).f_hz(band, code)
    start = lp.curve(FITS["tt_25"], scale)
    cycles = 20000
    end = lp.curve(FITS["tt_25"], scale * math.exp(-rate * cycles * lp.lsb_rel(start, band, code)))
    dco = BlendDco(start, end)
    loop = Loop(dut, dco, seed=13)
    await warm_lock(loop, case, band=band)
    case.check(loop.band == band, f"warm start in band {loop.band}, not {band}")
    k0 = loop.k

    def advance(lo: Loop) -> None:
        dco.x = min(1.0, (lo.k - k0) / cycles)
    loop.on_cycle = advance
    took = await loop.run(cycles + 4000, until=fail_latched)
    case.check(took is not None, "no FAIL when the hop would leave the ladder")
    bands = set(loop.log["band"][k0:])
    case.check(max(bands) <= 31 and min(bands) >= 0 and hops(loop) == 0,
               f"bands {sorted(bands)} and {hops(loop)} hops after the drift")
    dut._log.info("%s: FAIL after %s cycles of drift", name, took)
    case.done(loop)


@cocotb.test()
async def hop_limit_band_31(dut):
    await hop_limit(dut, "hop_limit_band_31", 31, 850, 0.02)


@cocotb.test()
async def hop_limit_band_0(dut):
    await hop_limit(dut, "hop_limit_band_0", 0, 100, -0.01)


# ==============================================================================
# Restart and n_sel change
# ==============================================================================

@cocotb.test()
async def restart_and_n_change(dut):
    case = Case(dut, "restart_and_n_change")
    loop = Loop(dut, lp.curve(FITS["tt_25"]), seed=17)
    took = await cold_lock(loop, case, 16)
    await loop.run(200)
    await loop.write(CTRL, 0x1 | (1 << 1) | 0x10)
    await loop.run(4)
    case.check(not loop.locked(), "locked still high after a restart")
    case.check(loop.state() in (S_BIAS_WAIT, S_BAND_SEARCH), f"state {loop.state()} after a restart")
    again = await loop.run(LOCK_BOUND_CYCLES, until=lambda lo: lo.state() == S_LOCKED)
    case.check(again is not None, "no lock after a restart")
    await loop.write(CTRL, 0x1 | (0 << 1))
    await loop.run(4)
    case.check(not loop.locked(), "locked still high after an n_sel change")
    case.check(loop.state() in (S_BIAS_WAIT, S_BAND_SEARCH), f"state {loop.state()} after n_sel = 14")
    n14 = await loop.run(LOCK_BOUND_CYCLES, until=lambda lo: lo.state() == S_LOCKED)
    case.check(n14 is not None, "no lock at N = 14 after the n_sel change")
    if n14 is not None:
        await loop.run(HOLD_CYCLES)
        check_held(loop, case)
        case.check(loop.N == 14, f"divider at {loop.N} after n_sel = 14")
    dut._log.info("restart: first lock %s, again %s, at N 14 %s cycles", took, again, n14)
    case.done(loop)


# ==============================================================================
# Twin agreement
# ==============================================================================

@cocotb.test()
async def twin_cold_start(dut):
    """Search, calibration hop, lock and tracking at N = 18, ss at -40 C."""
    case = Case(dut, "twin_cold_start")
    loop = Loop(dut, lp.curve(FITS["ss_m40"]), seed=19, twin=True)
    took = await cold_lock(loop, case, 18)
    await loop.run(300)
    dut._log.info("twin cold start: lock after %s cycles, %d mismatches", took, len(loop.twin_misses))
    case.done(loop)


@cocotb.test()
async def twin_register_traffic(dut):
    """Every register written and read back, restart and n_sel changes, warm start."""
    case = Case(dut, "twin_register_traffic")
    loop = Loop(dut, tt_curve(), seed=23, twin=True)
    await loop.reset()
    for addr in range(16):
        await loop.read(addr)
    for addr, value in ((GAIN_ACQ_P, 700), (GAIN_ACQ_I, 40), (GAIN_TRK_P, 200), (GAIN_TRK_I, 12),
                        (P0, 12345), (HOP_OFFSET, 31000), (SLEW, 100), (STATUS, 0xFFFF),
                        (LOCK_TIME, 0x1234), (0xF, 0xFFFF)):
        await loop.write(addr, value)
        await loop.read(addr)
    await loop.write(GAIN_ACQ_P, RESET_VALUES[GAIN_ACQ_P])
    await loop.write(GAIN_ACQ_I, RESET_VALUES[GAIN_ACQ_I])
    await loop.write(GAIN_TRK_P, RESET_VALUES[GAIN_TRK_P])
    await loop.write(GAIN_TRK_I, RESET_VALUES[GAIN_TRK_I])
    await loop.write(SLEW, RESET_VALUES[SLEW])
    await loop.run(50)
    await loop.write(CTRL, 0x1 | (2 << 1))
    await loop.run(500)
    await loop.write(CTRL, 0x1 | (2 << 1) | 0x10)
    await loop.run(100)
    await loop.write(CTRL, 0x0)
    await loop.run(20)
    band, integ = warm_preset(loop.dco, 16)
    await loop.write(BAND, band)
    await loop.write(FINE, integ)
    await loop.write(CTRL, 0x1 | (1 << 1) | 0x8)
    await loop.run(LOCK_BOUND_CYCLES, until=lambda lo: lo.locked())
    await loop.run(100)
    for addr in range(16):
        await loop.read(addr)
    await loop.write(STATUS, 1 << 5)
    await loop.read(STATUS)
    dut._log.info("twin register traffic: %d mismatches", len(loop.twin_misses))
    case.done(loop)


@cocotb.test()
async def twin_fail_and_hop(dut):
    """A reference below every band to FAIL, then a warm start in band 30 with a drift that
    makes the logic hop up and then rail in band 31."""
    from plurell.model import BlendDco

    case = Case(dut, "twin_fail_and_hop")
    dco = lp.curve(FITS["tt_25"])
    loop = Loop(dut, dco, f_ref=dco.f_hz(0, 0) * 0.99 / 16, seed=29, twin=True)
    await loop.reset()
    await loop.run(FAIL_BOUND, until=fail_latched)
    case.check(fail_latched(loop), "no FAIL below every band")

    scale = 16 * 62.5e6 / dco.f_hz(30, 870)
    start = lp.curve(FITS["tt_25"], scale)
    end = lp.curve(FITS["tt_25"], scale * math.exp(-0.04 * 8000 * lp.lsb_rel(start, 30, 870)))
    ramp_dco = BlendDco(start, end)
    loop = Loop(dut, ramp_dco, seed=31, twin=True)
    await warm_lock(loop, case, band=30)
    k0 = loop.k

    def advance(lo: Loop) -> None:
        ramp_dco.x = min(1.0, (lo.k - k0) / 8000)
    loop.on_cycle = advance
    await loop.run(9000, until=fail_latched)
    case.check(hops(loop) >= 1, "no hop in the twin's drift")
    dut._log.info("twin FAIL and hop: %d hops, %d mismatches", hops(loop), len(loop.twin_misses))
    case.done(loop)
