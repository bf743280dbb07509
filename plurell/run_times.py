# ==============================================================================
# run_times.py                  wall time of each bench run folder
# ==============================================================================
"""Print the wall time of every run folder under a signoff output tree, from its files' times."""
from __future__ import annotations

import sys
from pathlib import Path


def run_folders(root: Path) -> list[Path]:
    return sorted({p.parent for p in root.rglob("*.log")
                   if p.parent.parent.parent.name == "spec"})


def group(root: Path, folder: Path) -> str:
    """The part of the tree that holds a run: spec, or the fault's folder (faults/NAME), whose
    copy of the project keeps its own spec tree."""
    above = folder.parent.parent.parent.relative_to(root).parts[:-1]
    return "/".join(p for p in above if p != "run") or "spec"


def file_times(folder: Path) -> list[float]:
    return [p.stat().st_mtime for p in folder.rglob("*") if p.is_file()]


def span_s(folder: Path) -> float:
    times = file_times(folder)
    return max(times) - min(times) if times else 0.0


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python3 -m plurell.run_times BUILD_DIR", file=sys.stderr)
        return 2
    folders = run_folders(Path(argv[0]))
    if not folders:
        print(f"no run folders under {argv[0]}", file=sys.stderr)
        return 1
    print("wall seconds of each run (first to last file written; runs share the cores):")
    root = Path(argv[0])
    for f in sorted(folders, key=lambda f: (group(root, f) != "spec", group(root, f), f)):
        print(f"  {group(root, f):<28} {f.parent.name:<12} {f.name:<20} {span_s(f):8.0f}")

    # each group from its first file to its last, the wait for a free core included
    spans: dict[str, list[float]] = {}
    for f in folders:
        spans.setdefault(group(root, f), []).extend(file_times(f))
    print("wall seconds of each group (first to last file written):")
    for name in sorted(spans, key=lambda g: (g != "spec", g)):
        print(f"  {name:<28} {max(spans[name]) - min(spans[name]):8.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
