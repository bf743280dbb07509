* ==============================================================================
* divn.spice                 TSPC counter of 7, 8 or 9, div2 domain
* ==============================================================================
* Diffusion of every device: one finger, ad = as = W*0.29, pd = ps = 2*(W+0.29).

* ---- flop: Yuan-Svensson TSPC, q = d one clk edge later -----------------------
.subckt divn_dff vdd vss clk d q
* sized for a 1.1 ns clk period with margin to 1.0 ns at ss, 1.71 V, 105 C
XMP1  s1   d    vdd  vdd  sky130_fd_pr__pfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series PMOS pair charges x1 within the low half-period (550 ps)
XMP2  x1   clk  s1   vdd  sky130_fd_pr__pfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1  x1   d    vss  vss  sky130_fd_pr__nfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a single NMOS discharges x1 with the whole low half-period to do it
XMP3  x2   clk  vdd  vdd  sky130_fd_pr__pfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ precharges x2 (about 2 fF) in the low half-period
XMN2  x2   x1   n2   vss  sky130_fd_pr__nfet_01v8_lvt   W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ the evaluating series pair is the flop's critical path at ss
XMN3  n2   clk  vss  vss  sky130_fd_pr__nfet_01v8_lvt   W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4  x3   x2   vdd  vdd  sky130_fd_pr__pfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ charges x3 right after x2 falls
XMN4  x3   clk  n3   vss  sky130_fd_pr__nfet_01v8_lvt   W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ series pair discharges x3 in the high half-period
XMN5  n3   x2   vss  vss  sky130_fd_pr__nfet_01v8_lvt   W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5  q    x3   vdd  vdd  sky130_fd_pr__pfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static output into the next flop and the feedback gate (about 4 fF)
XMN6  q    x3   vss  vss  sky130_fd_pr__nfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ edges equal to XMP5's
Cw_x1   x1   vss 0.8f  $ 2 um
Cw_x2   x2   vss 0.8f  $ 2 um
Cw_x3   x3   vss 0.8f  $ 2 um
Cw_s1   s1   vss 0.5f  $ diffusion-shared node, under 1 um
Cw_n2   n2   vss 0.5f  $ diffusion-shared node, under 1 um
Cw_n3   n3   vss 0.5f  $ diffusion-shared node, under 1 um
.ends divn_dff

* ==============================================================================
* ---- counter ------------------------------------------------------------------
* ==============================================================================
.subckt divn vdd vss ck clk rst_n m0 m1 div

* ---- DCO clock buffer ---------------------------------------------------------------
XMPc1 ckb  ck   vdd  vdd  sky130_fd_pr__pfet_01v8       W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ input load below div2's own clock input
XMNc1 ckb  ck   vss  vss  sky130_fd_pr__nfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPc2 ckd  ckb  vdd  vdd  sky130_fd_pr__pfet_01v8       W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ three flops and about 10 um of wire in 40 ps
XMNc2 ckd  ckb  vss  vss  sky130_fd_pr__nfet_01v8       W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* ---- release sampled by the DCO clock --------------------------------------------
* ra takes div_rst_n on a DCO rising edge, rf moves it to the falling edge after (call it F), half a
* period clear of the div2 edges, and the pipe below samples rf on the next div2 edge: one or two DCO
* edges after F, as div2's free-running phase falls. ph samples div2's q on every falling edge, and
* ph2 keeps the ph of the falling edge before F: q then was the opposite of q at F, so ph2 = 1 means
* div2 was low at F and the pipe starts on the first rising edge after F.
Xra   vdd  vss  ckd  rst_n ra  divn_dff
Xrf   vdd  vss  ckb  ra   rf   divn_dff
Xph   vdd  vss  ckb  clk  ph   divn_dff
Xph2  vdd  vss  ckb  phd  ph2  divn_dff
* q straight into ph: its clock-to-q at ss takes most of the half period, which leaves no room for a
* gate in front of the flop (the hold gate sits behind it, a whole period from its next change)
* phd = rf ? ph2 : ph
XMPi1 rfb  rf   vdd  vdd  sky130_fd_pr__pfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNi1 rfb  rf   vss  vss  sky130_fd_pr__nfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPh1 hp1  rf   vdd  vdd  sky130_fd_pr__pfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ AOI22, series pairs at twice the width
XMPh2 hp1  ph2  vdd  vdd  sky130_fd_pr__pfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPh3 phn  rfb  hp1  vdd  sky130_fd_pr__pfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPh4 phn  ph   hp1  vdd  sky130_fd_pr__pfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNh1 phn  rf   hn1  vss  sky130_fd_pr__nfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNh2 hn1  ph2  vss  vss  sky130_fd_pr__nfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNh3 phn  rfb  hn2  vss  sky130_fd_pr__nfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNh4 hn2  ph   vss  vss  sky130_fd_pr__nfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPh5 phd  phn  vdd  vdd  sky130_fd_pr__pfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNh5 phd  phn  vss  vss  sky130_fd_pr__nfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- restart pipe -------------------------------------------------------------
* Edge 1 is the first clk edge that samples rf high: s5 first rises on edge M - 1 (the mode waits
* for M - 6 pipe flops, then five counter flops).
Xr1   vdd  vss  clk  rf   r1   divn_dff
Xr2   vdd  vss  clk  r1   r2   divn_dff
Xr3   vdd  vss  clk  r2   r3   divn_dff

* rrb = not(r1 and (r2 or e7) and (r3 or m1b)), static after the release
XMNq1 rrb  r1   nq1  vss  sky130_fd_pr__nfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ three-high pull-down, rrb falls within a clk period after r1 rises (7: the only wait)
XMNq2 nq1  r2   nq2  vss  sky130_fd_pr__nfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNq3 nq1  e7   nq2  vss  sky130_fd_pr__nfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 7 skips r2
XMNq4 nq2  r3   vss  vss  sky130_fd_pr__nfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNq5 nq2  m1b  vss  vss  sky130_fd_pr__nfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 7 and 8 skip r3
XMPq1 rrb  r1   vdd  vdd  sky130_fd_pr__pfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ rrb rises only when rf falls, with a clk period to spare
XMPq2 pq2  r2   vdd  vdd  sky130_fd_pr__pfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ not reached (r2 falls one edge after r1)
XMPq3 rrb  e7   pq2  vdd  sky130_fd_pr__pfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPq4 pq4  r3   vdd  vdd  sky130_fd_pr__pfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ not reached (r3 falls two edges after r1)
XMPq5 rrb  m1b  pq4  vdd  sky130_fd_pr__pfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- mode decode --------------------------------------------------------------
XMPe1 pe   m1   vdd  vdd  sky130_fd_pr__pfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ e7 = nor(m1, m0) is static
XMPe0 e7   m0   pe   vdd  sky130_fd_pr__pfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNe1 e7   m1   vss  vss  sky130_fd_pr__nfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNe0 e7   m0   vss  vss  sky130_fd_pr__nfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPm  m1b  m1   vdd  vdd  sky130_fd_pr__pfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ m1b = not m1 is static
XMNm  m1b  m1   vss  vss  sky130_fd_pr__nfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPi  s2b  s2   vdd  vdd  sky130_fd_pr__pfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ s2b = not s2, needed a full clk period later
XMNi  s2b  s2   vss  vss  sky130_fd_pr__nfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- feedback gate --------------------------------------------------------------
* The Johnson ring s1..s5 runs s1 <= rr and not(s4 or x), with mode (m1 m0):
*   00   count 7, 3 of 7 high   x = s3
*   01   count 8, 4 of 8 high   x = not s2 and s3
*   10   count 9, 4 of 9 high   x = not s2 and s5    (11 counts 9 too)
* The plain Johnson forms are not self-correcting (s1 <= not s4 has a second 8-cycle with two
* edges a period): with these terms every one of the 32 states joins its mode's cycle within
* 10 clk edges, so a mode change or a disturbance ends in the right count without a reset.
* g = not(rrb or s4 or (e7 and s3) or (s2b and ((m1 and s5) or (m1b and s3)))), the next s1
* pull-down
XMNg1 g    rrb  vss  vss  sky130_fd_pr__nfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset holds g low
XMNg2 g    s4   vss  vss  sky130_fd_pr__nfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ single device, the fastest fall of g
XMNg3 g    e7   na   vss  sky130_fd_pr__nfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ (e7 and s3) branch
XMNg4 na   s3   vss  vss  sky130_fd_pr__nfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNg5 g    s2b  nb   vss  sky130_fd_pr__nfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ top of a three-high branch
XMNg6 nb   m1   nc   vss  sky130_fd_pr__nfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ m1 selects s5 (9)
XMNg7 nc   s5   vss  vss  sky130_fd_pr__nfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNg8 nb   m1b  nd   vss  sky130_fd_pr__nfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ m1b selects s3 (7, 8)
XMNg9 nd   s3   vss  vss  sky130_fd_pr__nfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up
XMPg1 p1   rrb  vdd  vdd  sky130_fd_pr__pfet_01v8       W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ up to five PMOS in series, g must rise within about 0.4 ns at ss
XMPg2 p2   e7   p1   vdd  sky130_fd_pr__pfet_01v8       W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPg3 p2   s3   p1   vdd  sky130_fd_pr__pfet_01v8       W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPg4 p3   s2b  p2   vdd  sky130_fd_pr__pfet_01v8       W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPg5 p4   m1   p2   vdd  sky130_fd_pr__pfet_01v8       W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPg6 p4   s5   p2   vdd  sky130_fd_pr__pfet_01v8       W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPg7 p3   m1b  p4   vdd  sky130_fd_pr__pfet_01v8       W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPg8 p3   s3   p4   vdd  sky130_fd_pr__pfet_01v8       W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPg9 g    s4   p3   vdd  sky130_fd_pr__pfet_01v8       W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ the input that moves most often sits next to the output

* ---- Johnson ring ----------------------------------------------------------------
Xf1   vdd  vss  clk  g    s1   divn_dff
Xf2   vdd  vss  clk  s1   s2   divn_dff
Xf3   vdd  vss  clk  s2   s3   divn_dff
Xf4   vdd  vss  clk  s3   s4   divn_dff
Xf5   vdd  vss  clk  s4   s5   divn_dff

* ---- output retiming on the DCO clock -----------------------------------------------
* o1 takes s5 one DCO edge after the div2 edge that moved it, o2 one edge later. The pipe started one
* edge earlier when ph2 = 1, so div = ph2 ? o2 : o1 rises on the same DCO edge either way: the N-th
* after the release, one DCO period of window.
Xo1   vdd  vss  ckd  s5   o1   divn_dff
Xo2   vdd  vss  ckd  o1   o2   divn_dff
XMPs1 phb  ph2  vdd  vdd  sky130_fd_pr__pfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNs1 phb  ph2  vss  vss  sky130_fd_pr__nfet_01v8       W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* divb = not((ph2 and o2) or (phb and o1))
XMPm1 mp1  o2   vdd  vdd  sky130_fd_pr__pfet_01v8       W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ AOI22 drives the output stage in about 40 ps
XMPm2 mp1  ph2  vdd  vdd  sky130_fd_pr__pfet_01v8       W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPm3 divb o1   mp1  vdd  sky130_fd_pr__pfet_01v8       W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPm4 divb phb  mp1  vdd  sky130_fd_pr__pfet_01v8       W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNm1 divb ph2  mn1  vss  sky130_fd_pr__nfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNm2 mn1  o2   vss  vss  sky130_fd_pr__nfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNm3 divb phb  mn2  vss  sky130_fd_pr__nfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNm4 mn2  o1   vss  vss  sky130_fd_pr__nfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output stage into the detector's input and its route
XMPo2 div  divb vdd  vdd  sky130_fd_pr__pfet_01v8       W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ about 40 ps edges
XMNo2 div  divb vss  vss  sky130_fd_pr__nfet_01v8       W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- wire loads, 0.5 fF + 0.15 fF/um ---------------------------------------------
Cw_clk  clk  vss 4.6f  $ 27 um: spine along eight flops
Cw_r1   r1   vss 1.1f  $ 4 um: to flop r2 and the reset gate
Cw_r2   r2   vss 1.1f  $ 4 um: to flop r3 and the reset gate
Cw_r3   r3   vss 0.8f  $ 2 um: to the reset gate
Cw_rrb  rrb  vss 1.1f  $ 4 um: to the feedback gate
Cw_nq1  nq1  vss 0.5f  $ diffusion-shared node
Cw_nq2  nq2  vss 0.5f  $ diffusion-shared node
Cw_pq2  pq2  vss 0.5f  $ diffusion-shared node
Cw_pq4  pq4  vss 0.5f  $ diffusion-shared node
Cw_pe   pe   vss 0.5f  $ diffusion-shared node
Cw_e7   e7   vss 1.1f  $ 4 um
Cw_m1b  m1b  vss 1.1f  $ 4 um
Cw_s2b  s2b  vss 1.1f  $ 4 um: to the feedback gate
Cw_g    g    vss 0.8f  $ 2 um
Cw_na   na   vss 0.5f  $ diffusion-shared node
Cw_nb   nb   vss 0.5f  $ diffusion-shared node
Cw_nc   nc   vss 0.5f  $ diffusion-shared node
Cw_nd   nd   vss 0.5f  $ diffusion-shared node
Cw_p1   p1   vss 0.5f  $ diffusion-shared node
Cw_p2   p2   vss 0.6f  $ diffusion-shared node, three drains
Cw_p3   p3   vss 0.6f  $ diffusion-shared node, three drains
Cw_p4   p4   vss 0.6f  $ diffusion-shared node, four drains
Cw_s1   s1   vss 0.8f  $ 2 um
Cw_s2   s2   vss 1.1f  $ 4 um: flop 3 and the s2b inverter
Cw_s3   s3   vss 1.4f  $ 6 um: on to flop 4 and back to the feedback gate
Cw_s4   s4   vss 1.4f  $ 6 um: flop 5 and the feedback gate
Cw_s5   s5   vss 1.7f  $ 8 um: the feedback gate and the retiming flop
Cw_ck   ck   vss 0.8f
Cw_ckb  ckb  vss 1.7f  $ 8 um: three flops and the second buffer
Cw_ckd  ckd  vss 1.7f  $ 8 um: three flops
Cw_ra   ra   vss 0.8f
Cw_rf   rf   vss 1.1f  $ 4 um: the pipe and the hold gate
Cw_rfb  rfb  vss 0.5f
Cw_ph   ph   vss 0.8f
Cw_ph2  ph2  vss 1.1f  $ 4 um: the hold gate and the output select
Cw_phb  phb  vss 0.5f
Cw_phn  phn  vss 0.5f
Cw_phd  phd  vss 0.5f
Cw_hp1  hp1  vss 0.5f
Cw_hn1  hn1  vss 0.5f
Cw_hn2  hn2  vss 0.5f
Cw_o1   o1   vss 0.8f
Cw_o2   o2   vss 0.8f
Cw_mp1  mp1  vss 0.5f
Cw_mn1  mn1  vss 0.5f
Cw_mn2  mn2  vss 0.5f
Cw_divb divb vss 0.8f
Cw_div  div  vss 0.8f  $ 2 um inside the block (the route to the detector is the level above's)
.ends divn
