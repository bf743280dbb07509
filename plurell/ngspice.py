# ===========================================================================
# ngspice.py                     ngspice runs of the command benches
# ===========================================================================
"""Running ngspice for Plurell's command benches.

A command bench (signoff's `command = ...` with `cell = [...]`) is started once a corner and sample with
SIGNOFF_CORNER, _PROCESS, _VDD, _TEMP, _SEED, _DIR, _HEADER and _NETLIST set. This module reads that
environment, writes decks into the run folder, runs ngspice there with one thread, and fails loudly: any
ngspice error, a missing result line or a missing variable raises, so that the bench exits non-zero.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Lines of an ngspice log that void a run (checked case-insensitively, whole log).
_ERROR_PATTERNS = [
    r"^\s*error",
    r"fatal",
    r"timestep too small",
    r"singular matrix",
    r"no such vector",
    r"could not find a valid modelname",
    r"unknown subckt",
    r"unable to find definition",
    r"simulation interrupted",
    r"measure.*failed",
    r"is not a known",
]


class SimulationError(RuntimeError):
    """An ngspice run that failed, or whose output could not be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    seed: str
    run_dir: Path
    header: Path
    netlist: Path

    @classmethod
    def from_env(cls, env: dict | None = None) -> "Corner":
        env = os.environ if env is None else env
        need = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER",
                "SIGNOFF_NETLIST"]
        missing = [k for k in need if not env.get(k)]
        if missing:
            raise SimulationError("missing environment from signoff: " + ", ".join(missing))
        header, netlist = Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])
        for p in (header, netlist):
            if not p.is_file():
                raise SimulationError(f"no such file: {p}")
        return cls(name=env["SIGNOFF_CORNER"], process=env.get("SIGNOFF_PROCESS", ""),
                   vdd=float(env["SIGNOFF_VDD"]), temp=float(env["SIGNOFF_TEMP"]),
                   seed=env.get("SIGNOFF_SEED", ""), run_dir=Path(env["SIGNOFF_DIR"]),
                   header=header, netlist=netlist)


def log_errors(log: str) -> list[str]:
    """Lines of an ngspice log that void the run."""
    bad = []
    # A deck's own "stop when" pauses a run and ngspice reports it as an interruption; as many of those
    # as stops met are the deck's (the detector bench stops once a decision is latched).
    stops = len(re.findall(r"condition met: stop", log, flags=re.IGNORECASE))
    for line in log.splitlines():
        low = line.lower()
        if any(re.search(p, low) for p in _ERROR_PATTERNS):
            # ngspice prints this harmless note for every unconnected kit option; it is not an error.
            if "warning" in low and "error" not in low:
                continue
            if low.strip() == "tran simulation interrupted" and stops > 0:
                stops -= 1
                continue
            bad.append(line.strip())
    return bad


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def run(deck: str, name: str, run_dir: Path, timeout_s: float = 3600.0) -> tuple[str, float]:
    """Write DECK as RUN_DIR/NAME.sp, run ngspice in batch mode there; return (log, cpu seconds).

    The CPU seconds are this child's own, so runs made side by side (together()) count right.
    Raises SimulationError on a non-zero exit, an error line in the log, or a time-out.
    """
    exe = shutil.which("ngspice")
    if exe is None:
        raise SimulationError("ngspice is not on PATH")
    run_dir.mkdir(parents=True, exist_ok=True)
    init = run_dir / ".spiceinit"
    if not init.is_file() or init.read_text() != SPICEINIT:
        tmp = run_dir / f".spiceinit.{name}"
        tmp.write_text(SPICEINIT)
        os.replace(tmp, init)
    deck_path = run_dir / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = run_dir / f"{name}.log"
    out_path, err_path = run_dir / f"{name}.stdout", run_dir / f"{name}.stderr"
    with _RUNNING, open(out_path, "w") as out, open(err_path, "w") as err:
        proc = subprocess.Popen([exe, "-b", deck_path.name], cwd=run_dir, stdout=out, stderr=err,
                                stdin=subprocess.DEVNULL)
        expired = threading.Event()

        def stop() -> None:
            expired.set()
            proc.kill()
        timer = threading.Timer(timeout_s, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
    proc.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    log = out_path.read_text(errors="replace") + "\n" + err_path.read_text(errors="replace")
    out_path.unlink()
    err_path.unlink()
    log_path.write_text(log)
    if expired.is_set():
        raise SimulationError(f"ngspice {name} timed out after {timeout_s} s")
    if proc.returncode != 0:
        raise SimulationError(f"ngspice {name} exited with {proc.returncode}; see {log_path}")
    bad = log_errors(log)
    if bad:
        raise SimulationError(f"ngspice {name}: {bad[0]} (and {len(bad) - 1} more); see {log_path}")
    return log, cpu


def result_lines(log: str, tag: str) -> list[list[str]]:
    """Fields of the lines 'TAG f1 f2 ...' that a deck echoed."""
    return [ln.split()[1:] for ln in log.splitlines() if ln.startswith(tag + " ")]


# ---- DAC code lines -------------------------------------------------------------------------------

BAND_LINES = [f"bt{i}" for i in range(31)]
FINE_TH_LINES = [f"ft{i}" for i in range(31)]
FINE_BIN_LINES = [f"fb{i}" for i in range(5)]
CODE_LINES = BAND_LINES + FINE_TH_LINES + FINE_BIN_LINES


def code_levels(band: int, fine: int) -> dict[str, int]:
    """Logic level (0 or 1) of every DAC line for band 0..31 and fine code 0..1023.

    band_th is thermometer from bt0 up; fine_th (thermometer from ft0 up) carries the 5 MSBs, fine_bin
    the 5 LSBs (architecture section 2; the logic's decoders do the same).
    """
    if not 0 <= band <= 31:
        raise ValueError(f"band {band} outside 0..31")
    if not 0 <= fine <= 1023:
        raise ValueError(f"fine code {fine} outside 0..1023")
    lv = {}
    for i, n in enumerate(BAND_LINES):
        lv[n] = int(i < band)
    msb, lsb = fine >> 5, fine & 31
    for i, n in enumerate(FINE_TH_LINES):
        lv[n] = int(i < msb)
    for i, n in enumerate(FINE_BIN_LINES):
        lv[n] = (lsb >> i) & 1
    return lv


# ---- independent simulations side by side ----------------------------------------------------------

SIDE_BY_SIDE = 3

# Measurements run side by side may run their own runs side by side in turn; this keeps the
# ngspice runs of one process to SIDE_BY_SIDE at a time, whatever the nesting.
_RUNNING = threading.BoundedSemaphore(SIDE_BY_SIDE)


def together(calls: list, workers: int = SIDE_BY_SIDE) -> list:
    """Run independent measurements side by side, each making its own ngspice runs (one thread each) in
    its own folder; return their results in order. Every call is waited for, then the first failure in
    order is raised."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(f) for f in calls]
        wait(futures)
    for f in futures:
        exc = f.exception()
        if exc is not None:
            raise exc
    return [f.result() for f in futures]
