# ==============================================================================
# preset_op.py                   the loop bench's preset operating point alone
# ==============================================================================
"""The operating point of the whole pll_analog level that the loop bench's run B starts from, run alone.

Takes a DCO bench run folder of signoff (header.spice, cells.spice, dco_points.csv), adds the cells that the
DCO bench does not list from analog/, and runs benches/loop.py's preset deck at the band and code nearest
1.0 GHz on that folder's tuning table. Prints whether the point converged, its CPU seconds and the
corrector's nodes.
"""
from __future__ import annotations

import argparse
import csv
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import loop  # noqa: E402
from plurell import ngspice as ng  # noqa: E402

LEVEL_CELLS = ("bias", "dac", "opamp", "replica", "ring", "d2s", "fcbuf", "dcc", "div2", "divn", "saff",
               "refbuf")
SHOWN = ("vc", "xr")


def lock_point(points: Path, vdd: float) -> tuple[int, int]:
    """Band and code for 1.0 GHz, in the band that holds it nearest mid-code (codes 0, 512, 1023
    read linearly between)."""
    table: dict[int, list[tuple[int, float]]] = {}
    with open(points) as fh:
        for row in csv.DictReader(fh):
            if abs(float(row["vdd"]) - vdd) < 1e-6:
                table.setdefault(int(row["band"]), []).append((int(row["code"]), float(row["f_hz"])))
    best = None
    for band, rows in sorted(table.items()):
        rows.sort()
        for (c0, f0), (c1, f1) in zip(rows, rows[1:]):
            if f0 <= loop.F_TARGET <= f1:
                code = c0 + (loop.F_TARGET - f0) / (f1 - f0) * (c1 - c0)
                if best is None or abs(code - 512) < abs(best[1] - 512):
                    best = (band, code)
    if best is None:
        raise ng.SimulationError(f"{points}: no band holds {loop.F_TARGET / 1e6:.0f} MHz")
    return best[0], int(round(best[1]))


def level_netlist(folder: Path, out: Path) -> Path:
    """cells.spice of the folder with every cell of pll_analog that it lacks, from analog/."""
    text = (folder / "cells.spice").read_text()
    have = set(re.findall(r"(?im)^\.subckt\s+(\S+)", text))
    for name in LEVEL_CELLS:
        if name not in have:
            text += f"\n* {name}\n" + (ng.ROOT / "analog" / f"{name}.spice").read_text()
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", type=Path, help="a DCO bench run folder (spec/dco/CORNER)")
    ap.add_argument("--out", type=Path, required=True, help="folder for the deck and its log")
    args = ap.parse_args(argv)

    header = args.folder / "header.spice"
    text = header.read_text()
    vdd = float(re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", text).group(1))
    temp = float(re.search(r"(?im)^\.temp\s+(\S+)", text).group(1))
    corner = text.splitlines()[0].lstrip("* ").strip()
    netlist = level_netlist(args.folder, args.out / "level.spice")
    c = ng.Corner(name=corner, process=corner, vdd=vdd, temp=temp, seed="", run_dir=args.out,
                  header=header, netlist=netlist)

    band, code = lock_point(args.folder / "dco_points.csv", vdd)
    log, cpu = ng.run(loop.preset_deck(c, band, code), "preset", args.out)
    ics = loop.preset_ics(log, vdd)
    print(f"corner = {corner}")
    print(f"temp = {temp:g}")
    print(f"band = {band}")
    print(f"code = {code}")
    print(f"dco_nodes = {len(ics)}")
    for node in SHOWN:
        m = re.search(rf"(?im)^\s*(?:v\()?xp\.xdco\.xdcc\.{node}\)?\s*=\s*(\S+)", log)
        if m:
            print(f"dcc_{node}_v = {float(m.group(1)):.4f}")
    print(f"cpu_s = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ng.SimulationError as exc:
        print(f"preset operating point failed: {exc}", file=sys.stderr)
        sys.exit(1)
