"""d_cosim path of the transistor loop bench: benches/cosim/smoke.sp runs plurell_ctrl in
Icarus inside ngspice around a bench-only ideal DCO stand-in and must lock. Nothing is
skipped: without ngspice or Icarus the test fails."""
import pathlib
import re
import resource
import shutil
import subprocess

import pytest

from test_rtl import RTL

ROOT = pathlib.Path(__file__).resolve().parents[1]
COSIM = ROOT / "benches" / "cosim"
SIM_US = 8.0                         # simulated time of smoke.sp


def figures(text):
    """name = number lines printed by the deck's .control section."""
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}


def test_figures_parser():
    assert figures("a = 1.5e+00\nb = -2\nc = \n") == {"a": 1.5, "b": -2.0}


def test_wrapper_ports_fit_the_icarus_shim():
    # ngspice's Icarus shim carries one 32-bit word a port: a wider port hangs the run.
    src = (COSIM / "plurell_cosim.sv").read_text()
    ports = re.findall(r"^\s*(input|output)\s+wire\s+\[(\d+):(\d+)\]\s+(\w+)", src, re.M)
    assert [p[3] for p in ports] == ["din", "dout0", "dout1", "dout2"]
    widths = [int(p[1]) - int(p[2]) + 1 for p in ports]
    assert all(w <= 32 for w in widths)
    assert widths[0] == 4 and sum(widths[1:]) == 75


WARM_FULL = {"WARM_BAND": 20, "WARM_FINE": 33280, "WARM_P0": 14000, "WARM_KP_ACQ": 700,
             "WARM_KI_ACQ": 20, "WARM_KP_TRK": 120, "WARM_KI_TRK": 7, "WARM_NSEL": 2}
WARM_MIN = {"WARM_BAND": 9, "WARM_FINE": 12352, "WARM_P0": 15000}


@pytest.mark.parametrize("warm", [WARM_FULL, WARM_MIN], ids=["full", "required-only"])
def test_wrapper_in_icarus(warm, tmp_path):
    """The wrapper's host, node order and lost line, in Icarus alone (tests/rtl/tb_cosim_wrap.sv)."""
    run_wrapper_bench(tmp_path, warm, "tb_cosim_wrap")


def run_wrapper_bench(tmp_path, defines: dict, bench: str) -> str:
    """Compile the wrapper, the RTL and tests/rtl/BENCH.sv with these warm.svh defines, run it in
    Icarus, require its closing count of checks with no error, and return its output."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is required and was not found"
    (tmp_path / "warm.svh").write_text("".join(f"`define {k} {v}\n" for k, v in defines.items()))
    vvp = tmp_path / f"{bench}.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(vvp),
                           str(COSIM / "plurell_cosim.sv"), *RTL,
                           str(ROOT / "tests" / "rtl" / f"{bench}.sv")],
                          capture_output=True, text=True)
    assert comp.returncode == 0, comp.stderr
    out = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=300).stdout
    m = re.search(rf"^{bench}: (\d+) checks, (\d+) errors$", out, re.M)
    assert m and int(m.group(1)) > 0 and int(m.group(2)) == 0, out[-3000:]
    return out


# the loop bench's preset: fine code 200 lies below the calibration hop's skip window, so PHASE_ACQ
# hops before LOCKED, cold or warm (a warm PHASE_ACQ keeps the cold rules)
PRESET = {"WARM_BAND": 12, "WARM_FINE": 200 * 64, "WARM_P0": 15000}


@pytest.mark.parametrize("cold", [True, False], ids=["cold", "warm"])
def test_wrapper_preset(cold, tmp_path):
    """START_IN_LOCK presets PHASE_ACQ with CTRL.warm = 0 under START_COLD, else 1; the cal_hop line
    follows CAL_HOP (tests/rtl/tb_cosim_preset.sv)."""
    defs = dict(PRESET, START_IN_LOCK="", **({"START_COLD": ""} if cold else {}))
    out = run_wrapper_bench(tmp_path, defs, "tb_cosim_preset")
    assert re.search(r"^CAL_HOP_SEEN = 1$", out, re.M), out[-3000:]


def test_wrapper_needs_the_required_values(tmp_path):
    (tmp_path / "warm.svh").write_text("`define WARM_BAND 9\n`define WARM_P0 15000\n")
    comp = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(tmp_path / "w.vvp"),
                           str(COSIM / "plurell_cosim.sv"), *RTL], capture_output=True, text=True)
    assert comp.returncode != 0


def test_smoke_deck_locks(tmp_path):
    for tool in ("ngspice", "iverilog", "make"):
        assert shutil.which(tool), f"{tool} is required and was not found"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["make", "-s", "-C", str(COSIM), "smoke", f"BUILD={tmp_path}"],
                         capture_output=True, text=True, timeout=900)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    out = run.stdout + run.stderr
    assert run.returncode == 0, out[-3000:]
    fig = figures(run.stdout)
    for name in ("t_locked_us", "locked_end", "lost_end", "p_warm", "p_err_lsb"):
        assert name in fig, f"{name} missing:\n{out[-3000:]}"
    # every band and fine line reached SPICE: band 16, fine 512 over P0 = 14000
    assert abs(fig["p_warm"] - (14000 + 512 * 16 + 512)) < 0.01
    assert 5.2 < fig["t_locked_us"] < 11.5       # after BIAS_WAIT (320 cycles), before the end
    assert fig["locked_end"] > 0.99
    assert fig["lost_end"] < 0.01
    assert abs(fig["p_err_lsb"]) < 1.0           # mean fine code on the stand-in's target
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"cpu_s_per_us = {cpu / SIM_US:.2f}")
