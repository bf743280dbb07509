"""The logic's self-checking Icarus benches (tests/rtl): each bench is compiled with the
RTL of rtl/ and run; any failed check, a missing summary or a missing tool fails the test."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
TBDIR = ROOT / "tests" / "rtl"
BENCHES = ["tb_filter", "tb_decode", "tb_regs", "tb_lock", "tb_search", "tb_watch"]


def run_bench(name, workdir, rtl=RTL, cwd=None):
    """Compile tests/rtl/NAME.sv with the given RTL files, run it (in cwd), return its output."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is required and was not found"
    vvp = pathlib.Path(workdir) / f"{name}.vvp"
    comp = subprocess.run(
        ["iverilog", "-g2012", "-o", str(vvp), "-I", str(TBDIR), str(TBDIR / f"{name}.sv"), *rtl],
        capture_output=True, text=True)
    assert comp.returncode == 0, comp.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=600,
                         cwd=cwd)
    assert run.returncode == 0, run.stderr
    return run.stdout


def bench_result(name, out):
    """(checks, errors) from a bench's summary line; None when it has none."""
    m = re.search(rf"^{name}: (\d+) checks, (\d+) errors$", out, re.M)
    return (int(m.group(1)), int(m.group(2))) if m else None


@pytest.mark.parametrize("name", BENCHES)
def test_bench(name, tmp_path):
    out = run_bench(name, tmp_path)
    res = bench_result(name, out)
    assert res is not None, out[-3000:]
    checks, errors = res
    assert checks > 0 and errors == 0, out[-3000:]
    assert re.search(r"^RESULT PASS$", out, re.M), out[-3000:]


def test_reset_no_unknown_output(tmp_path):
    out = run_bench("tb_reset", tmp_path)
    m = re.search(r"^unknown_outputs = (\d+)$", out, re.M)
    assert m, out[-3000:]
    assert int(m.group(1)) == 0, out


def test_bench_summary_parser():
    assert bench_result("tb_x", "tb_x: 12 checks, 0 errors\n") == (12, 0)
    assert bench_result("tb_x", "tb_x: 12 checks, 3 errors\n") == (12, 3)
    assert bench_result("tb_x", "tb_y: 12 checks, 0 errors\n") is None
    assert bench_result("tb_x", "") is None
