* ==============================================================================
* pll_analog.spice             analog levels of Plurell with wire loads
* ==============================================================================
* pll_analog: the analog half of Plurell, joining the leaf blocks with estimated wire loads.
* This file holds levels, never listed cells: the benches .include it and signoff supplies the leaves.
* Block diagram and ports: Plurell architecture, sections 1 and 2. Wire loads follow its section 2
* (0.5 fF + 0.15 fF/um on met1/met2, ring stage outputs at least 4 fF).
* pll_analog ports: supply, the reference from the pad, the logic's control lines (en = en_bias;
* band_th = bt0..bt30, fine_th = ft0..ft30, fine_bin = fb0..fb4; m0 m1 = n_sel; div_rst_n), and the
* outputs fclk (forwarded clock), ref (clk_ref to the logic), div (div_clk to the logic), pd (decision).
* Three group levels (dco_core, divider, detector) let a bench-only deck put a behavioural stand-in in
* place of one group while the others stay transistors.

* dco_core: bias, DAC, replica loop, ring, three d2s, the forwarded-clock buffer and its corrector (a level).
.subckt dco_core
+ vdd vss en bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8
+ bt9 bt10 bt11 bt12 bt13 bt14 bt15 bt16 bt17 bt18 bt19 bt20
+ bt21 bt22 bt23 bt24 bt25 bt26 bt27 bt28 bt29 bt30 ft0 ft1
+ ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13
+ ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25
+ ft26 ft27 ft28 ft29 ft30 fb0 fb1 fb2 fb3 fb4 fclk ck_dv
* bias: the V_SG/R loop; vcmp = VDD - V_CM biases the DAC's units, the band cells and the replica's target, vpc the DAC's cascodes
xbias vdd vss en vcmp vpc bias
xdac
+ vdd vss vcmp vpc bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7
+ bt8 bt9 bt10 bt11 bt12 bt13 bt14 bt15 bt16 bt17 bt18 bt19
+ bt20 bt21 bt22 bt23 bt24 bt25 bt26 bt27 bt28 bt29 bt30 ft0
+ ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12
+ ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24
+ ft25 ft26 ft27 ft28 ft29 ft30 fb0 fb1 fb2 fb3 fb4 vn
+ dac
* replica loop: the op-amp sets vr so that the replica's load drop equals V_CM (rep = vcmp)
xrep vdd vss vr vn rep replica
xamp vdd vss rep vcmp vr opamp
xring vdd vss vr vn p1 n1 p2 n2 p3 n3 ring
* three d2s, one a stage, so that the stages are loaded equally
xd2s_fc vdd vss p1 n1 ck_fc fc_gp fc_gn d2s
xd2s_dv vdd vss p2 n2 ck_dv dv_gp dv_gn d2s
xd2s_dm vdd vss p3 n3 ck_dm dm_gp dm_gn d2s
xfcbuf vdd vss ck_fc fclk fcbuf
* duty-cycle corrector: trims the forwarded-clock d2s from the duty at fclk. Its sense is coupled through
* capacitors and it holds zero trim while fclk is stopped, so the level's operating point needs no .ic
* and is at zero trim in every sample (F145, F400).
xdcc vdd vss fclk fc_gp fc_gn dcc
* dummy load on the third d2s: about the clock input of div2 (a kit inverter pair)
XMdmn ck_dmo ck_dm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ dummy load like div2's input
XMdmp ck_dmo ck_dm vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ dummy load like div2's input
Cw_ck_dmo ck_dmo vss 0.95f $ dummy inverter output: about 3 um on met1/met2
Cw_vcmp vcmp vss 18.50f $ bias to the DAC's unit gates, the band cells and the op-amp input: about 120 um on met1/met2
Cw_vpc vpc vss 18.50f $ bias to the DAC's cascode gates: about 120 um on met1/met2
Cw_vn vn vss 18.50f $ DAC diode to the three ring tails and the replica tail: about 120 um on met1/met2
Cw_vr vr vss 12.50f $ op-amp output to the six ring control loads and the replica: about 80 um on met1/met2
Cw_rep rep vss 3.50f $ replica to the op-amp input: about 20 um on met1/met2
Cw_p1 p1 vss 6.50f $ ring stage 1 output to the next stage and its d2s: about 40 um on met1/met2
Cw_n1 n1 vss 6.50f $ ring stage 1 output to the next stage and its d2s: about 40 um on met1/met2
Cw_p2 p2 vss 6.50f $ ring stage 2 output to the next stage and its d2s: about 40 um on met1/met2
Cw_n2 n2 vss 6.50f $ ring stage 2 output to the next stage and its d2s: about 40 um on met1/met2
Cw_p3 p3 vss 6.50f $ ring stage 3 output to the next stage and its d2s: about 40 um on met1/met2
Cw_n3 n3 vss 6.50f $ ring stage 3 output to the next stage and its d2s: about 40 um on met1/met2
Cw_ck_fc ck_fc vss 2.75f $ d2s to fcbuf: about 15 um on met1/met2
Cw_ck_dm ck_dm vss 2.00f $ dummy d2s output: about 10 um on met1/met2
Cw_fc_gp fc_gp vss 1.25f $ corrector trim to the d2s: about 5 um on met1/met2
Cw_fc_gn fc_gn vss 1.25f $ corrector trim to the d2s: about 5 um on met1/met2
.ends dco_core

* divider: TSPC divide-by-2 and the TSPC counter of 7, 8 or 9, which retimes the release and its
* output on the DCO clock (a level).
.subckt divider vdd vss ck_dv div_rst_n m0 m1 div
xdiv2 vdd vss ck_dv q2 div2
xdivn vdd vss ck_dv q2 div_rst_n m0 m1 div divn
Cw_q2 q2 vss 2.75f $ div2 to divn: about 15 um on met1/met2
Cw_ck_dn ck_dv vss 1.55f $ DCO clock on to divn's buffer: about 7 um on met1/met2
.ends divider

* detector: reference buffer and sense-amplifier flip-flop (a level).
.subckt detector vdd vss ref_in ref div pd
xrefbuf vdd vss ref_in ref refbuf
xsaff vdd vss ref div pd pdb saff
Cw_pdb pdb vss 1.25f $ detector's unused output: about 5 um on met1/met2
.ends detector

.subckt pll_analog vdd
+ vss ref_in en m0 m1 div_rst_n bt0 bt1 bt2 bt3 bt4 bt5
+ bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14 bt15 bt16 bt17
+ bt18 bt19 bt20 bt21 bt22 bt23 bt24 bt25 bt26 bt27 bt28 bt29
+ bt30 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10
+ ft11 ft12 ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22
+ ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30 fb0 fb1 fb2 fb3
+ fb4 fclk ref div pd
xdco
+ vdd vss en bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8
+ bt9 bt10 bt11 bt12 bt13 bt14 bt15 bt16 bt17 bt18 bt19 bt20
+ bt21 bt22 bt23 bt24 bt25 bt26 bt27 bt28 bt29 bt30 ft0 ft1
+ ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13
+ ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25
+ ft26 ft27 ft28 ft29 ft30 fb0 fb1 fb2 fb3 fb4 fclk ck_dv
+ dco_core
xdiv vdd vss ck_dv div_rst_n m0 m1 div divider
xdet vdd vss ref_in ref div pd detector
Cw_ck_dv ck_dv vss 2.75f $ d2s to div2: about 15 um on met1/met2
Cw_div div vss 6.50f $ divn to the detector and the logic: about 40 um on met1/met2
Cw_ref ref vss 9.50f $ refbuf to the detector and the logic's clock input: about 60 um on met1/met2
Cw_pd pd vss 5.00f $ detector to the logic: about 30 um on met1/met2
Cw_fclk fclk vss 3.50f $ forwarded-clock buffer to the output pin (the 150 fF load is the link's): about 20 um on met1/met2
Cw_ref_in ref_in vss 3.50f $ pad to refbuf: about 20 um on met1/met2
Cw_en en vss 5.00f $ logic to the bias enable: about 30 um on met1/met2
Cw_m0 m0 vss 5.00f $ logic to divider control: about 30 um on met1/met2
Cw_m1 m1 vss 5.00f $ logic to divider control: about 30 um on met1/met2
Cw_div_rst_n div_rst_n vss 5.00f $ logic to divider control: about 30 um on met1/met2
Cw_bt0 bt0 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt1 bt1 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt2 bt2 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt3 bt3 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt4 bt4 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt5 bt5 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt6 bt6 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt7 bt7 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt8 bt8 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt9 bt9 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt10 bt10 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt11 bt11 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt12 bt12 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt13 bt13 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt14 bt14 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt15 bt15 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt16 bt16 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt17 bt17 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt18 bt18 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt19 bt19 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt20 bt20 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt21 bt21 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt22 bt22 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt23 bt23 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt24 bt24 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt25 bt25 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt26 bt26 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt27 bt27 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt28 bt28 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt29 bt29 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_bt30 bt30 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft0 ft0 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft1 ft1 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft2 ft2 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft3 ft3 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft4 ft4 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft5 ft5 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft6 ft6 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft7 ft7 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft8 ft8 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft9 ft9 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft10 ft10 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft11 ft11 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft12 ft12 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft13 ft13 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft14 ft14 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft15 ft15 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft16 ft16 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft17 ft17 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft18 ft18 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft19 ft19 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft20 ft20 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft21 ft21 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft22 ft22 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft23 ft23 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft24 ft24 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft25 ft25 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft26 ft26 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft27 ft27 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft28 ft28 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft29 ft29 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_ft30 ft30 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_fb0 fb0 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_fb1 fb1 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_fb2 fb2 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_fb3 fb3 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
Cw_fb4 fb4 vss 6.50f $ logic to the DAC control line: about 40 um on met1/met2
.ends pll_analog
