# ==============================================================================
# logic.py                       logic bench: cocotb and Icarus runner
# ==============================================================================
"""Logic bench: runs benches/logic_cases.py on rtl/ in Icarus and prints failures and cases."""

from __future__ import annotations

import argparse
import os
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "plurell_ctrl"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))


def results(xml_path: Path) -> list[tuple[str, bool]]:
    """(case, passed) for every case of a cocotb results file; a missing or empty file raises."""
    if not xml_path.is_file():
        raise RuntimeError(f"no results file {xml_path}: the simulation stopped early")
    cases = []
    for tc in ET.parse(xml_path).getroot().iter("testcase"):
        failed = tc.find("failure") is not None or tc.find("error") is not None
        skipped = tc.find("skipped") is not None
        cases.append((tc.get("name", "?"), not (failed or skipped)))
    if not cases:
        raise RuntimeError(f"{xml_path} holds no case")
    return cases


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the RTL")
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    ap.add_argument("--build", default=str(work / "logic"), help="work folder")
    ap.add_argument("--filter", default=None, help="regular expression of case names")
    args = ap.parse_args(argv)

    from cocotb_tools.runner import get_runner

    rtl = sorted(Path(args.rtl).glob("*.sv"))
    if not rtl:
        raise RuntimeError(f"no RTL in {args.rtl}")
    build = Path(args.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    xml_path = build / "results.xml"
    if xml_path.exists():
        xml_path.unlink()

    # ---- build and run --------------------------------------------------------
    t0 = time.process_time()
    c0 = os.times()
    runner = get_runner("icarus")
    runner.build(sources=rtl, hdl_toplevel=TOP, build_args=["-g2012"], build_dir=build,
                 timescale=("1ns", "1ps"), always=True, log_file=build / "build.log")
    runner.test(hdl_toplevel=TOP, test_module="logic_cases", test_dir=ROOT / "benches",
                build_dir=build, results_xml=str(xml_path), test_filter=args.filter, seed=1,
                log_file=build / "sim.log",
                extra_env={"PYTHONHASHSEED": "0", "LOGIC_TRACES": str(build)})
    c1 = os.times()

    # ---- figures --------------------------------------------------------------
    import logic_plant as lp
    bound = lp.watchdog_bound(Path(args.rtl) / "plurell_ctrl.sv")
    cases = results(xml_path)
    misses = [name for name, ok in cases if not ok]
    for name in misses:
        print(f"miss: {name}")
    print(f"failures = {len(misses)}")
    print(f"cases = {len(cases)}")
    print(f"watchdog_bound_cycles = {bound}")
    cpu = (c1.children_user + c1.children_system - c0.children_user - c0.children_system
           + time.process_time() - t0)
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # noqa: BLE001 (a bench that cannot run fails)
        print(f"logic bench could not run: {exc}", file=sys.stderr)
        sys.exit(1)
