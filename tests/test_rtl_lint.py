"""Lint and synthesis of rtl/: Verilator -Wall clean (each waiver is commented beside it in
the source), Yosys read_slang + synth -top plurell_ctrl with no latch, no initial block."""
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))


def test_rtl_files_present():
    names = {pathlib.Path(p).name for p in RTL}
    assert {"plurell_ctrl.sv", "plurell_filter.sv", "plurell_sd.sv", "plurell_therm.sv",
            "plurell_regs.sv", "plurell_lockdet.sv", "plurell_cyclecnt.sv"} <= names


def test_verilator_lint_clean():
    assert shutil.which("verilator"), "verilator is required and was not found"
    r = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "plurell_ctrl", *RTL],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "%Warning" not in r.stderr and "%Error" not in r.stderr, r.stderr


def test_waivers_are_only_unused_signals():
    for p in RTL:
        for m in re.finditer(r"lint_off\s+(\w+)", pathlib.Path(p).read_text()):
            assert m.group(1) == "UNUSEDSIGNAL", f"{p}: waiver {m.group(1)}"


def test_yosys_synth_no_latch(tmp_path):
    assert shutil.which("yosys"), "yosys is required and was not found"
    script = (f"read_slang {' '.join(RTL)} --top plurell_ctrl; synth -top plurell_ctrl; "
              "check -assert; select -assert-none t:$dlatch* t:$_DLATCH*; "
              f"tee -o {tmp_path / 'stat.txt'} stat")
    r = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=600)
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    stat = (tmp_path / "stat.txt").read_text()
    assert re.search(r"\$_DFF", stat), stat          # it synthesised to flops and gates


def test_no_initial_block():
    for p in RTL:
        text = re.sub(r"//.*", "", pathlib.Path(p).read_text())
        assert not re.search(r"\binitial\b", text), f"{p} has an initial block"
