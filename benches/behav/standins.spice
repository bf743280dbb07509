* Behavioural stand-ins of Plurell's analog groups, for bench-only decks (never part of the IP).
* They share the ports of the group levels in analog/pll_analog.spice, so that a deck can put one in place
* of dco_core, divider or detector while the others stay transistors (loop bench, behavioural closure).

* dco_behav: f = fl * (p0 + 512*band + fine), the DCO equation of the architecture (section 3), with fl the
* fine step in Hz and p0 the base in fine LSB, both fitted at the corner.
* The clock is an XSPICE d_osc, which integrates the phase exactly and places each edge at its time.
* Its control is p / 1e4 (about 1.6 V), and a floor of 0.001 LSB keeps the frequency above zero while
* en is low. The decks keep their T/50 maximum step: at T/5 the detector's static phase error moved 6 ps.
.subckt dco_behav
+ vdd vss en bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8
+ bt9 bt10 bt11 bt12 bt13 bt14 bt15 bt16 bt17 bt18 bt19 bt20
+ bt21 bt22 bt23 bt24 bt25 bt26 bt27 bt28 bt29 bt30 ft0 ft1
+ ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13
+ ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25
+ ft26 ft27 ft28 ft29 ft30 fb0 fb1 fb2 fb3 fb4 fclk ck_dv
+ params: p0=14000 fl=50e3
Bp p vss V = {p0} + 512*(u(v(bt0)-0.9)+u(v(bt1)-0.9)+u(v(bt2)-0.9)+u(v(bt3)-0.9)+u(v(bt4)-0.9)+u(v(bt5)-0.9)+u(v(bt6)-0.9)+u(v(bt7)-0.9)+u(v(bt8)-0.9)+u(v(bt9)-0.9)+u(v(bt10)-0.9)+u(v(bt11)-0.9)+u(v(bt12)-0.9)+u(v(bt13)-0.9)+u(v(bt14)-0.9)+u(v(bt15)-0.9)+u(v(bt16)-0.9)+u(v(bt17)-0.9)+u(v(bt18)-0.9)+u(v(bt19)-0.9)+u(v(bt20)-0.9)+u(v(bt21)-0.9)+u(v(bt22)-0.9)+u(v(bt23)-0.9)+u(v(bt24)-0.9)+u(v(bt25)-0.9)+u(v(bt26)-0.9)+u(v(bt27)-0.9)+u(v(bt28)-0.9)+u(v(bt29)-0.9)+u(v(bt30)-0.9))
+ + 32*(u(v(ft0)-0.9)+u(v(ft1)-0.9)+u(v(ft2)-0.9)+u(v(ft3)-0.9)+u(v(ft4)-0.9)+u(v(ft5)-0.9)+u(v(ft6)-0.9)+u(v(ft7)-0.9)+u(v(ft8)-0.9)+u(v(ft9)-0.9)+u(v(ft10)-0.9)+u(v(ft11)-0.9)+u(v(ft12)-0.9)+u(v(ft13)-0.9)+u(v(ft14)-0.9)+u(v(ft15)-0.9)+u(v(ft16)-0.9)+u(v(ft17)-0.9)+u(v(ft18)-0.9)+u(v(ft19)-0.9)+u(v(ft20)-0.9)+u(v(ft21)-0.9)+u(v(ft22)-0.9)+u(v(ft23)-0.9)+u(v(ft24)-0.9)+u(v(ft25)-0.9)+u(v(ft26)-0.9)+u(v(ft27)-0.9)+u(v(ft28)-0.9)+u(v(ft29)-0.9)+u(v(ft30)-0.9))
+ + 1*u(v(fb0)-0.9)+2*u(v(fb1)-0.9)+4*u(v(fb2)-0.9)+8*u(v(fb3)-0.9)+16*u(v(fb4)-0.9)
Bc cntl vss V = (v(p)*u(v(en)-0.9) + 0.001) * 1e-4
Aosc cntl ck_d osc_behav
Aout [ck_d] [ck_dv] dbr_osc
Efc fclk vss ck_dv vss 1
.model osc_behav d_osc(cntl_array=[0 10] freq_array=[0 {1e5*fl}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
.model dbr_osc dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p)
.ends dco_behav

* detector_behav: the reference squared at VDD/2 with 50 ps edges, and an ideal flip-flop that samples div
* on the reference's rising edge (pd = 1 when div rose first), 80 ps clock-to-q.
.subckt detector_behav vdd vss ref_in ref div pd
Aref [ref_in] [ref_d] abr_behav
Adiv [div] [div_d] abr_behav
Aff div_d ref_d NULL NULL pd_d pdb_d dff_behav
Aout [ref_d pd_d] [ref pd] dbr_behav
.model abr_behav adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dff_behav d_dff(clk_delay=80p set_delay=80p reset_delay=80p ic=0 rise_delay=1p fall_delay=1p)
.model dbr_behav dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p)
.ends detector_behav

* divider_behav: XSPICE frequency divider by n (n/2 cycles high), with divn's output stage in transistors. While div_rst_n is low its clock is gated off
* and its count holds; after the release the first rising edge of div comes on the `latency`-th rising edge of
* ck_dv (i_count = n + 1 - latency), as the transistor divider's restart latency, fitted from the divider bench.
* m0 and m1 are not read: the stand-in divides by the n it is given.
.subckt divider_behav vdd vss ck_dv div_rst_n m0 m1 div params: n=16 latency=16
Ain [ck_dv div_rst_n] [ck_d rst_d] abr_div
Agate [ck_d rst_d] ckg_d and_div
Adiv ckg_d div_d fdiv_div
Aout [div_d] [divpre] dbr_div
* the transistor divider's output stage (divn's two output inverters), so that the detector sees a real edge
XMni1 divb divpre vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpi1 divb divpre vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMno2 div divb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMpo2 div divb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Cw_divb divb vss 1f
.model abr_div adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model and_div d_and(rise_delay=1p fall_delay=1p)
.model fdiv_div d_fdiv(div_factor={n} high_cycles={n/2} i_count={n+1-latency} rise_delay=60p fall_delay=60p)
.model dbr_div dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p)
.ends divider_behav
