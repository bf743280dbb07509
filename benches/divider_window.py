# ==============================================================================
# divider_window.py           divider bench's restart window at N = 16
# ==============================================================================
"""Divider window bench (signoff command bench `divider_window`): the restart sweep of the divider
bench at N = 16, from the divider bench's own deck with its other sweeps left out."""
from __future__ import annotations

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from plurell import ngspice as ng  # noqa: E402

DECK = ng.ROOT / "benches" / "divider.sp"
FIGURES = ("rst_latency_edges", "window16_early_ps", "window16_late_ps", "window16_width_ps",
           "window16_centre_ps", "window16_width_ui")


def section_start(lines: list[str], title: str) -> int:
    """Index of the ruled line above the section title that starts with `title`."""
    found = [i for i, line in enumerate(lines) if line.startswith(title)]
    if len(found) != 1 or not lines[found[0] - 1].startswith("* ====="):
        raise ng.SimulationError(f"{DECK.name}: expected one ruled section '{title}'")
    return found[0] - 1


def window_deck(c: ng.Corner) -> str:
    """The divider bench at this corner with its toggle and temperature sweeps cut out and its mode
    loop stopped after N = 16, the first mode. Every mode starts with a reset, so the N = 16 run is
    the divider bench's own."""
    title, body = DECK.read_text().split("\n", 1)
    lines = body.splitlines()
    cut_from = section_start(lines, "* ---- 2. toggle limit")
    cut_to = section_start(lines, "* ---- figures")
    lines = lines[:cut_from] + lines[cut_to:]
    modes = [i for i, line in enumerate(lines) if line.strip() == "let nmode = 3"]
    if len(modes) != 1:
        raise ng.SimulationError(f"{DECK.name}: expected one line 'let nmode = 3'")
    lines[modes[0]] = "let nmode = 1"
    return "\n".join([title, f".include {c.header}", f".include {c.netlist}"] + lines) + "\n"


def main() -> int:
    c = ng.Corner.from_env()
    log, cpu = ng.run(window_deck(c), "divider_window", c.run_dir)
    fig = {}
    for line in log.splitlines():
        m = re.match(r"^(\w+) = (\S+)\s*$", line)
        if m and m.group(1) in FIGURES:
            fig[m.group(1)] = m.group(2)
    for name in FIGURES:
        if name in fig:
            print(f"{name} = {fig[name]}")
        else:
            print(f"divider window bench: no {name} (a release landed outside half a reference period)",
                  file=sys.stderr)
    print(f"cpu_s = {cpu:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ng.SimulationError as exc:
        print(f"divider window bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
