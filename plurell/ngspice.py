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


def run(deck: str, name: str, run_dir: Path, timeout_s: float = 3600.0) -> tuple[str, float]:
    """Write DECK as RUN_DIR/NAME.sp, run ngspice in batch mode there; return (log, cpu seconds).

    Raises SimulationError on a non-zero exit, an error line in the log, or a time-out.
    """
    exe = shutil.which("ngspice")
    if exe is None:
        raise SimulationError("ngspice is not on PATH")
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    deck_path = run_dir / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = run_dir / f"{name}.log"
    t0 = os.times()
    try:
        proc = subprocess.run([exe, "-b", deck_path.name], cwd=run_dir, capture_output=True, text=True,
                              timeout=timeout_s)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"ngspice {name} timed out after {timeout_s} s") from exc
    t1 = os.times()
    cpu = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
    log = proc.stdout + "\n" + proc.stderr
    log_path.write_text(log)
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

