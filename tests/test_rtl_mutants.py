"""The logic's benches catch slips a designer could make. Each case copies rtl/ to a
temporary folder, plants one deliberate test bug (a text replacement, marked as such in the
first line of the changed file) and requires the named bench to fail."""
import pathlib
import re
import shutil

import pytest

from test_rtl import RTL, bench_result, run_bench
from test_rtl_twin import (make_vectors, scenario, scenario_droop, scenario_hop_droop, scenario_jump,
                           scenario_late_cal, scenario_low_p, scenario_relock)

# (file, original text, planted text, bench that must fail, what the slip is)
MUTANTS = [
    ("plurell_filter.sv", "$signed({3'b0, i_next}) - $signed({2'b0, kp})",
     "$signed({3'b0, integ}) - $signed({2'b0, kp})", "tb_filter",
     "proportional step on the old integral"),
    ("plurell_filter.sv", "assign i_sum  = pd ?", "assign i_sum  = !pd ?", "tb_filter",
     "integral sign swapped"),
    ("plurell_filter.sv", "{7'b0, integ[15:6]}", "{7'b0, integ[15:7], 1'b0}", "tb_filter",
     "lock position p with a wrong bit of I"),
    ("plurell_sd.sv", "assign y = s[16] ? 10'd1023 : s[15:6];", "assign y = s[15:6];", "tb_filter",
     "fine code not clamped at 1023"),
    ("plurell_sd.sv", "else        r <= s[5:0];", "else        r <= code[5:0];", "tb_filter",
     "residue without feedback"),
    ("plurell_therm.sv", "assign th[i] = (bin > W'(i));", "assign th[i] = (bin >= W'(i));",
     "tb_decode", "thermometer off by one"),
    ("plurell_lockdet.sv", "(run_n >= 10'(LOSS_RUN))", "(run_n >= 10'(LOSS_RUN - 1))", "tb_lock",
     "loss after 511 equal decisions"),
    ("plurell_lockdet.sv", "(window_run_n >= 8'(WINDOW_LOSS_RUN))",
     "(window_run_n >= 8'(WINDOW_LOSS_RUN + 3))", "tb_lock", "loss after 73 window decisions"),
    ("plurell_lockdet.sv", "(window_run_n >= 8'(WINDOW_LOSS_RUN))",
     "(window_run_n >= 8'(WINDOW_LOSS_RUN + 1))", "tb_twin", "loss after 71 window decisions"),
    ("plurell_lockdet.sv", "|| (droop_time_n >= 9'(DROOP_LOSS_CYCLES))", "", "tb_lock",
     "no limit on the droop gear's time"),
    ("plurell_ctrl.sv", ".droop_on(droop != 2'd0)", ".droop_on(outside_q)", "tb_lock",
     "droop gear's time restarts on every decision inside the window"),
    ("plurell_lockdet.sv", "(qn <= 5'd12)", "(qn <= 5'd13)", "tb_lock",
     "quarter density bound 13/16"),
    ("plurell_lockdet.sv", "({2'b0, span} < {kp, 1'b0})", "1'b1", "tb_lock",
     "no integral span test"),
    ("plurell_cyclecnt.sv", "slip      <= (diff != diff_prev);", "slip      <= 1'b0;", "tb_lock",
     "slip never seen"),
    ("plurell_ctrl.sv", "if (wait_cnt == BIAS_WAIT_LAST) begin",
     "if (wait_cnt == BIAS_WAIT_LAST - 9'd1) begin", "tb_lock", "BIAS_WAIT one cycle short"),
    ("plurell_ctrl.sv", "      locked_q  <= 1'b0;\n", "", "tb_reset", "locked flop without reset"),
    ("plurell_regs.sv", "A_GAIN_TRK_I: ki_trk      <= pwdata;", "A_GAIN_TRK_I: kp_trk      <= pwdata;",
     "tb_regs", "GAIN_TRK_I writes the wrong register"),
    ("plurell_ctrl.sv", "state_n = S_HOP;\n            hop_now = 1'b1;\n            hop_up  = 1'b1;",
     "state_n = S_HOP;\n            hop_now = 1'b1;\n            hop_up  = 1'b0;", "tb_search",
     "drift hop toward the wrong rail"),
    ("plurell_ctrl.sv", "integ > HOP_HIGH && band_cur != 5'd31", "integ > HOP_HIGH", "tb_search",
     "hop above band 31"),
    ("plurell_ctrl.sv", "((ev && d[3]) ? (5'd1 << sbit)", "((ev && !d[3]) ? (5'd1 << sbit)", "tb_search",
     "band search reads the sign the wrong way"),
    ("plurell_ctrl.sv", "assign pos_fin   = {1'b0, base} + q1_fin[14:0];",
     "assign pos_fin   = q1_fin[14:0];", "tb_search", "landing drops the bracket's base"),
    ("plurell_ctrl.sv", "assign c_raw     = $signed({1'b0, pos_fin}) - $signed",
     "assign c_raw     = $signed({1'b0, pos_fin}) + $signed", "tb_twin",
     "second chord taken above the first landing"),
    ("plurell_ctrl.sv", "(slew && !balanced && slew_cnt_n != 8'hFF)", "1'b0", "tb_twin",
     "slew gear ends without a balanced block"),
    ("plurell_ctrl.sv", "(tmr_n < 9'd16);", "(tmr_n < 9'd15);", "tb_twin",
     "hop boost one cycle short"),
    ("plurell_ctrl.sv", "drift_boost ? kp_drift : kp_acq", "drift_boost ? kp_hop : kp_acq", "tb_twin",
     "drift hop boost with the calibration hop's kp"),
    ("plurell_ctrl.sv", "p_shift  <= drift_boost ? tmr_n[4:3] :", "p_shift  <= 1'b0 ? tmr_n[4:3] :",
     "tb_twin", "drift hop boost without its taper"),
    ("plurell_ctrl.sv", "(droop_n != 2'd0) ? droop_n - 2'd1 : 2'd0;", "2'd0;", "tb_twin",
     "droop gear without its taper"),
    ("plurell_ctrl.sv", "droop_n = droop_balanced ? droop + 2'd1 : droop;", "droop_n = droop + 2'd1;", "tb_twin",
     "droop gear steps on without a balanced block"),
    ("plurell_ctrl.sv", "else if (droop != 2'd0 || outside_q) ;", "else if (1'b0) ;", "tb_twin",
     "a calibration or drift hop while the droop gear runs"),
    ("plurell_ctrl.sv", "kp_gain  <= (droop_n != 2'd0) ? kp_drift :", "kp_gain  <= (droop_n != 2'd0) ? kp_hop :",
     "tb_twin", "droop gear with the calibration hop's kp"),
    ("plurell_ctrl.sv", "outside_q <= outside;", "outside_q <= 1'b0;", "tb_twin",
     "window decision never captured"),
    ("plurell_ctrl.sv", "assign f_run = running && !(state == S_HOP && tmr == 9'd0)",
     "assign f_run = running", "tb_twin", "filter steps on the decision taken before a drift hop"),
    ("plurell_ctrl.sv", "else if (!cal_done && (cal_up || cal_down)) begin",
     "else if (1'b0) begin", "tb_twin", "no calibration after a lock where none fitted"),
    ("plurell_ctrl.sv", "      if (sar == 5'd30) fail_set = 1'b1;", "      if (sar == 5'd31) fail_set = 1'b1;",
     "tb_twin", "no FAIL above band 31 on the first pass"),
    ("plurell_ctrl.sv", "p0_load  = 1'b1;\n                  p0_value = (p0_raw", "p0_load  = 1'b0;\n"
     "                  p0_value = (p0_raw", "tb_twin", "the measured gain never reaches P0"),
    ("plurell_ctrl.sv", "p0_value = (warm_p0 < 0) ? 16'd0 : warm_p0[15:0];", "p0_value = p0;", "tb_twin",
     "a warm start keeps the P0 it had"),
    ("plurell_ctrl.sv", "if (tmr == RELOCK_HOLD_LAST) begin", "if (1'b1) begin", "tb_twin",
     "relock restarts the divider without holding it"),
    ("plurell_ctrl.sv", "else if (loss) relock = 1'b1;", "else if (loss) fault = 1'b1;", "tb_twin",
     "a loss searches at once"),
    ("plurell_ctrl.sv", "if (hop_window && state_n == S_LOCKED) droop_n = 2'd1;",
     "if (1'b0) droop_n = 2'd1;", "tb_twin", "a hop ended by a window decision without the droop gear"),
    ("plurell_ctrl.sv", "              hop_now = 1'b1;\n              hop_up  = !hup;\n            end else",
     "              hop_now = 1'b0;\n              hop_up  = !hup;\n            end else", "tb_twin",
     "a droop in a calibration hop's first leg kept in its far band"),
    ("plurell_regs.sv", "if (warm_clear && !(wr && paddr == A_CTRL)) warm <= 1'b0;", "", "tb_filter",
     "warm stays set after the warm start"),
]


@pytest.mark.parametrize("fname,orig,planted,bench,what", MUTANTS, ids=[m[4] for m in MUTANTS])
def test_bench_catches(fname, orig, planted, bench, what, tmp_path):
    rtl_dir = tmp_path / "rtl"
    rtl_dir.mkdir()
    for p in RTL:
        shutil.copy(p, rtl_dir)
    target = rtl_dir / fname
    text = target.read_text()
    assert text.count(orig) == 1, f"the text to replace is not found once in {fname}"
    target.write_text(f"// deliberate test bug: {what}\n" + text.replace(orig, planted))
    rtl = sorted(str(p) for p in rtl_dir.glob("*.sv"))
    if bench == "tb_twin":
        # the first scenario that catches the slip settles the case, so the rest are not run
        errors = 0
        for which in (scenario, scenario_low_p, scenario_late_cal, scenario_relock, scenario_droop,
                      scenario_jump, scenario_hop_droop):
            events, n, dco, *window = which()
            text = make_vectors(events, n, dco, window_ps=window[0] if window else None)[0]
            (tmp_path / "twin.vec").write_text(text)
            res = bench_result(bench, run_bench(bench, tmp_path, rtl=rtl, cwd=tmp_path))
            errors += 1 if res is None else res[1]
            if errors:
                break
        assert errors > 0, f"tb_twin missed: {what}"
        return
    out = run_bench(bench, tmp_path, rtl=rtl, cwd=tmp_path)
    if bench == "tb_reset":
        m = re.search(r"^unknown_outputs = (\d+)$", out, re.M)
        assert m and int(m.group(1)) > 0, f"tb_reset missed: {what}"
    else:
        res = bench_result(bench, out)
        assert res is not None and res[1] > 0, f"{bench} missed: {what}"
