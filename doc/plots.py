"""Plots of the datasheet, from the run folders of the benches (generator of doc/*.png).

    python3 doc/plots.py tuning RUN_DIR/dco_points.csv doc/tuning_tt.png
    python3 doc/plots.py lock RUN_DIR/run_a.raw doc/lock_tt.png

`tuning`: the DCO bench's frequencies against band and fine code at both supply ends (schematic).
`lock`: the loop bench's settling run (run A): phase error at the detector's inputs and the lock flag.
The figures name their source in the title; the plots are small PNGs and are committed with this script.
"""
from __future__ import annotations

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from plurell import measure as ms  # noqa: E402
from plurell import raw  # noqa: E402


def tuning(csv: Path, out: Path, title: str) -> None:
    d = np.genfromtxt(csv, delimiter=",", names=True)
    if d.size == 0:
        raise SystemExit(f"{csv}: no points")
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for v, style in ((1.71, "-"), (1.89, "--")):
        sel = d[np.isclose(d["vdd"], v)]
        for b in np.unique(sel["band"]):
            s = sel[sel["band"] == b]
            s = s[np.argsort(s["code"])]
            ax.plot(512 * b + s["code"], s["f_hz"] / 1e6, style, color="C0" if v < 1.8 else "C3", lw=0.8)
    ax.axhspan(875, 1125, color="0.9", zorder=0)
    ax.set_xlabel("lock position 512 * band + fine code (LSB)")
    ax.set_ylabel("f (MHz)")
    ax.set_title(title, fontsize=9)
    ax.plot([], [], "-", color="C0", label="1.71 V")
    ax.plot([], [], "--", color="C3", label="1.89 V")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def lock(rawfile: Path, out: Path, title: str) -> None:
    p = raw.read_plot(rawfile, "Transient")
    t = raw.vector(p, "time")
    tr = ms.crossings(t, raw.vector(p, "v(ref)"), 0.9)
    td = ms.crossings(t, raw.vector(p, "v(div)"), 0.9)
    te, err = ms.phase_error(tr, td)
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot(te * 1e6, err * 1e12, lw=0.8, label="phase error (ps)")
    ax.plot(t * 1e6, raw.vector(p, "v(locked)") * 100, lw=0.8, label="locked (x100)")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("ps")
    ax.set_ylim(-1000, 1000)
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def main(argv: list[str]) -> int:
    if len(argv) != 4 or argv[1] not in ("tuning", "lock"):
        print(__doc__)
        return 2
    src, out = Path(argv[2]), Path(argv[3])
    if not src.is_file():
        print(f"no such file: {src}", file=sys.stderr)
        return 1
    if argv[1] == "tuning":
        tuning(src, out, "DCO tuning at tt, 25 C, both supply ends (DCO bench, schematic)")
    else:
        lock(src, out, "Settling run of the loop bench at tt (run A: DCO and dividers fitted stand-ins)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
