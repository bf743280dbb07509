# ==============================================================================
# phase_noise.py                 phase-noise plot from a jitter bench run
# ==============================================================================
"""Plot doc/phase_noise_tt.png from a jitter bench run folder.

    python3 doc/phase_noise.py RUN_DIR doc/phase_noise_tt.png "run name"
"""
from __future__ import annotations

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# ---- curves ------------------------------------------------------------------
OPEN = [("open_ring_thermal_dbc", "ring thermal", "C0"),
        ("open_ring_flicker_dbc", "ring flicker", "C1"),
        ("open_dac_bias_dbc",     "DAC and bias (vn)", "C2"),
        ("open_opamp_replica_dbc", "op-amp and replica (vr)", "C3")]
LOOP = [("loop_all_dbc",  "loop, all sources", "k"),
        ("loop_none_dbc", "loop, no device noise (dither)", "0.5")]


def read(path: Path, columns):
    d = np.genfromtxt(path, delimiter=",", names=True)
    if d.size == 0 or "offset_hz" not in d.dtype.names:
        raise SystemExit(f"{path}: no offsets")
    missing = [c for c, _, _ in columns if c not in d.dtype.names]
    if missing:
        raise SystemExit(f"{path}: no column {missing[0]}")
    return d


def main(argv) -> int:
    if len(argv) != 3:
        raise SystemExit(__doc__)
    run, out, name = Path(argv[0]), Path(argv[1]), argv[2]
    free = read(run / "phase_noise.csv", OPEN)
    loop = read(run / "loop_spectra.csv", LOOP)

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for col, label, color in OPEN:
        ax.semilogx(free["offset_hz"], free[col], color=color, lw=1.0, label=f"free DCO: {label}")
    for col, label, color in LOOP:
        ax.semilogx(loop["offset_hz"], loop[col], color=color, lw=0.8, label=label)
    ax.axvspan(100e3, 31.25e6, color="0.93", zorder=0)
    ax.set_xlim(1e4, 31.25e6)
    ax.set_ylim(-180, -20)
    ax.set_xlabel("offset from 1.0 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"Phase noise by source at tt, estimate (schematic .noise, ISF, loop model)\n{name}",
                 fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(out)
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
