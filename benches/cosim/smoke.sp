Plurell d_cosim smoke deck: plurell_ctrl in Icarus closes a loop around an ideal DCO stand-in
* Proves the d_cosim path of the transistor loop bench. NOT a signoff bench and no part of the IP:
* the DCO and divider here are a bench-only behavioural stand-in (B sources, an XSPICE d_dff):
*   f_DCO = FLSB * p,  p = P0 + 512*b + c, with b and c read back from the DAC lines,
*   the divided phase (cycles) integrates f_DCO/N on a capacitor, the divided clock is high
*   while sin(2*pi*phase) > 0, and pd is a d_dff sampling it on the reference's rise
*   (q = 1: divided clock early, DCO fast).
* The logic: d_cosim runs plurell_cosim.vvp (benches/cosim/plurell_cosim.sv + rtl/*.sv, with
* this run's warm.svh: band 16, fine 512, reset gains). Its inputs come through adc_bridge,
* its outputs leave through dac_bridge with 100 ps edges, each into 2 kohm and 20 fF.
* Run it from the folder that holds plurell_cosim.vvp: make -C benches/cosim smoke
.param vdd=1.8
.param fref=62.5e6
.param nn=16
.param p0=14000
* target lock position: band 16, fine code 520, 8 LSB above the warm start (fine 512)
.param ptgt=22712
* the stand-in's fine LSB, so that p = ptgt runs at 1.0 GHz
.param flsb={1e9/ptgt}
* divided phase held while div_rst_n is low: the first divided edge 0.32 ns after the release
.param phi0=-0.02

Vdd vdd 0 {vdd}

* reference 62.5 MHz, 100 ps edges, through 50 ohm
Vref refs 0 pulse(0 {vdd} 5n 100p 100p {0.5/fref-100p} {1/fref})
Rref refs ref 50
Cref ref 0 20f
* reset released at 97 ns, between reference edges
Vrst rsts 0 pwl(0 0 97n 0 97.1n {vdd})
Rrst rsts rst 50
Crst rst 0 20f

* ---- into the logic ----
Aadc [ref rst div] [d_ref d_rst d_div] adcm
.model adcm adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
Apd d_div d_ref null null d_pd d_pdn pdff
.model pdff d_dff clk_delay=50p set_delay=50p reset_delay=50p rise_delay=50p fall_delay=50p ic=0

* ---- the logic: input {clk_ref, rst_n, div_clk, pd}, outputs 75 lines (3 ports of <= 32) ----
* d_cal (the wrapper's bench line cal_hop) is left unread
Actrl [d_ref d_rst d_div d_pd]
+ [d_bt0 d_bt1 d_bt2 d_bt3 d_bt4 d_bt5 d_bt6 d_bt7 d_bt8 d_bt9
+ d_bt10 d_bt11 d_bt12 d_bt13 d_bt14 d_bt15 d_bt16 d_bt17 d_bt18 d_bt19
+ d_bt20 d_bt21 d_bt22 d_bt23 d_bt24 d_bt25 d_bt26 d_bt27 d_bt28 d_bt29
+ d_bt30 d_ft0 d_ft1 d_ft2 d_ft3 d_ft4 d_ft5 d_ft6 d_ft7 d_ft8
+ d_ft9 d_ft10 d_ft11 d_ft12 d_ft13 d_ft14 d_ft15 d_ft16 d_ft17 d_ft18
+ d_ft19 d_ft20 d_ft21 d_ft22 d_ft23 d_ft24 d_ft25 d_ft26 d_ft27 d_ft28
+ d_ft29 d_ft30 d_fb0 d_fb1 d_fb2 d_fb3 d_fb4 d_m0 d_m1 d_en_bias
+ d_en_dco d_rn d_locked d_lost d_cal]
+ ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["plurell_cosim.vvp"] delay=50p

* ---- out of the logic: 100 ps edges, each line 2 kohm into 20 fF ----
Adac
+ [d_bt0 d_bt1 d_bt2 d_bt3 d_bt4 d_bt5 d_bt6 d_bt7 d_bt8 d_bt9
+ d_bt10 d_bt11 d_bt12 d_bt13 d_bt14 d_bt15 d_bt16 d_bt17 d_bt18 d_bt19
+ d_bt20 d_bt21 d_bt22 d_bt23 d_bt24 d_bt25 d_bt26 d_bt27 d_bt28 d_bt29
+ d_bt30 d_ft0 d_ft1 d_ft2 d_ft3 d_ft4 d_ft5 d_ft6 d_ft7 d_ft8
+ d_ft9 d_ft10 d_ft11 d_ft12 d_ft13 d_ft14 d_ft15 d_ft16 d_ft17 d_ft18
+ d_ft19 d_ft20 d_ft21 d_ft22 d_ft23 d_ft24 d_ft25 d_ft26 d_ft27 d_ft28
+ d_ft29 d_ft30 d_fb0 d_fb1 d_fb2 d_fb3 d_fb4 d_m0 d_m1 d_en_bias
+ d_en_dco d_rn d_locked d_lost]
+ [a_bt0 a_bt1 a_bt2 a_bt3 a_bt4 a_bt5 a_bt6 a_bt7 a_bt8 a_bt9
+ a_bt10 a_bt11 a_bt12 a_bt13 a_bt14 a_bt15 a_bt16 a_bt17 a_bt18 a_bt19
+ a_bt20 a_bt21 a_bt22 a_bt23 a_bt24 a_bt25 a_bt26 a_bt27 a_bt28 a_bt29
+ a_bt30 a_ft0 a_ft1 a_ft2 a_ft3 a_ft4 a_ft5 a_ft6 a_ft7 a_ft8
+ a_ft9 a_ft10 a_ft11 a_ft12 a_ft13 a_ft14 a_ft15 a_ft16 a_ft17 a_ft18
+ a_ft19 a_ft20 a_ft21 a_ft22 a_ft23 a_ft24 a_ft25 a_ft26 a_ft27 a_ft28
+ a_ft29 a_ft30 a_fb0 a_fb1 a_fb2 a_fb3 a_fb4 a_m0 a_m1 a_en_bias
+ a_en_dco a_rn a_locked a_lost]
+ dacm
.model dacm dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1e-15 t_rise=100p t_fall=100p
.subckt line a y
R1 a y 2k
C1 y 0 20f
.ends
Xbt0 a_bt0 bt0 line
Xbt1 a_bt1 bt1 line
Xbt2 a_bt2 bt2 line
Xbt3 a_bt3 bt3 line
Xbt4 a_bt4 bt4 line
Xbt5 a_bt5 bt5 line
Xbt6 a_bt6 bt6 line
Xbt7 a_bt7 bt7 line
Xbt8 a_bt8 bt8 line
Xbt9 a_bt9 bt9 line
Xbt10 a_bt10 bt10 line
Xbt11 a_bt11 bt11 line
Xbt12 a_bt12 bt12 line
Xbt13 a_bt13 bt13 line
Xbt14 a_bt14 bt14 line
Xbt15 a_bt15 bt15 line
Xbt16 a_bt16 bt16 line
Xbt17 a_bt17 bt17 line
Xbt18 a_bt18 bt18 line
Xbt19 a_bt19 bt19 line
Xbt20 a_bt20 bt20 line
Xbt21 a_bt21 bt21 line
Xbt22 a_bt22 bt22 line
Xbt23 a_bt23 bt23 line
Xbt24 a_bt24 bt24 line
Xbt25 a_bt25 bt25 line
Xbt26 a_bt26 bt26 line
Xbt27 a_bt27 bt27 line
Xbt28 a_bt28 bt28 line
Xbt29 a_bt29 bt29 line
Xbt30 a_bt30 bt30 line
Xft0 a_ft0 ft0 line
Xft1 a_ft1 ft1 line
Xft2 a_ft2 ft2 line
Xft3 a_ft3 ft3 line
Xft4 a_ft4 ft4 line
Xft5 a_ft5 ft5 line
Xft6 a_ft6 ft6 line
Xft7 a_ft7 ft7 line
Xft8 a_ft8 ft8 line
Xft9 a_ft9 ft9 line
Xft10 a_ft10 ft10 line
Xft11 a_ft11 ft11 line
Xft12 a_ft12 ft12 line
Xft13 a_ft13 ft13 line
Xft14 a_ft14 ft14 line
Xft15 a_ft15 ft15 line
Xft16 a_ft16 ft16 line
Xft17 a_ft17 ft17 line
Xft18 a_ft18 ft18 line
Xft19 a_ft19 ft19 line
Xft20 a_ft20 ft20 line
Xft21 a_ft21 ft21 line
Xft22 a_ft22 ft22 line
Xft23 a_ft23 ft23 line
Xft24 a_ft24 ft24 line
Xft25 a_ft25 ft25 line
Xft26 a_ft26 ft26 line
Xft27 a_ft27 ft27 line
Xft28 a_ft28 ft28 line
Xft29 a_ft29 ft29 line
Xft30 a_ft30 ft30 line
Xfb0 a_fb0 fb0 line
Xfb1 a_fb1 fb1 line
Xfb2 a_fb2 fb2 line
Xfb3 a_fb3 fb3 line
Xfb4 a_fb4 fb4 line
Xm0 a_m0 m0 line
Xm1 a_m1 m1 line
Xen_bias a_en_bias en_bias line
Xen_dco a_en_dco en_dco line
Xrn a_rn rn line
Xlocked a_locked locked line
Xlost a_lost lost line

* ---- bench-only DCO and divider stand-in ----
Bpos pos 0 V = {p0} + (512*(v(bt0)+v(bt1)+v(bt2)+v(bt3)+v(bt4)+v(bt5)+v(bt6)+v(bt7)
+ +v(bt8)+v(bt9)+v(bt10)+v(bt11)+v(bt12)+v(bt13)+v(bt14)+v(bt15)
+ +v(bt16)+v(bt17)+v(bt18)+v(bt19)+v(bt20)+v(bt21)+v(bt22)+v(bt23)
+ +v(bt24)+v(bt25)+v(bt26)+v(bt27)+v(bt28)+v(bt29)+v(bt30)
+ ) + 32*(v(ft0)+v(ft1)+v(ft2)+v(ft3)+v(ft4)+v(ft5)+v(ft6)+v(ft7)
+ +v(ft8)+v(ft9)+v(ft10)+v(ft11)+v(ft12)+v(ft13)+v(ft14)+v(ft15)
+ +v(ft16)+v(ft17)+v(ft18)+v(ft19)+v(ft20)+v(ft21)+v(ft22)+v(ft23)
+ +v(ft24)+v(ft25)+v(ft26)+v(ft27)+v(ft28)+v(ft29)+v(ft30)
+ ) + v(fb0) + 2*v(fb1) + 4*v(fb2) + 8*v(fb3) + 16*v(fb4)) / {vdd}
Cphi phi 0 1n
Bphi 0 phi I = 1n*{flsb/nn}*v(pos)*v(rn)/{vdd} + (1 - v(rn)/{vdd})*({phi0} - v(phi))
Bdiv divs 0 V = {vdd}*0.5*(1 + tanh(40*sin(2*pi*v(phi))))
Rdiv divs div 50
Cdiv div 0 20f

.options method=trap
.csparam ptgt={ptgt}

.control
set num_threads=1
tran 20p 12u 0 50p
meas tran t_locked when v(locked)=0.9 rise=1
meas tran v_locked_end find v(locked) at=11.99u
meas tran v_lost_end find v(lost) at=11.99u
meas tran p_warm find v(pos) at=0.6u
meas tran p_end avg v(pos) from=10u to=12u
let t_locked_us = t_locked * 1e6
let locked_end = v_locked_end / 1.8
let lost_end = v_lost_end / 1.8
let p_err_lsb = p_end - ptgt
print t_locked_us
print locked_end
print lost_end
print p_warm
print p_err_lsb
rusage totcputime
.endc
.end
