* ==============================================================================
* dcc.spice                     duty-cycle corrector of the forwarded clock
* ==============================================================================
* The slicer's average is held at mid-supply by an integrator, whose output steers a small differential
* current into the coupled nodes (gp, gn) of the forwarded-clock d2s. A sink on gp and a source on gn
* move both self-bias points off their trip points in the direction that shortens the high time.
.subckt dcc vdd vss fclk gp gn

* ---- bias -------------------------------------------------------------------------
XRb   vdd nb vss  sky130_fd_pr__res_xhigh_po_0p35 l=55                      $ ~400 kohm: ~2.7 uA at tt
XMb   nb  nb vss vss sky130_fd_pr__nfet_01v8     W=1   L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58   $ long L for matched mirrors

* ---- slicer -------------------------------------------------------------------------
XSn   y fclk vss vss sky130_fd_pr__nfet_01v8     W=3   L=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58   $ sharp edges into a light load
XSp   y fclk vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.2 L=0.35 ad=1.218 as=1.218 pd=8.98 ps=8.98   $ lvt at L=0.35: trip near VDD/2, as fcbuf

* ---- sense and mid-supply reference -------------------------------------------------
XRs1  y   s1 vss  sky130_fd_pr__res_xhigh_po_0p35 l=13.7                    $ ~100 kohm: large against the slicer's on-resistance
XCs1  s1 vss      sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1                   $ ~9 fF
XRs2  s1  s2 vss  sky130_fd_pr__res_xhigh_po_0p35 l=6.8                     $ ~50 kohm into the pair's gate: second pole
XRm1  vdd vm vss  sky130_fd_pr__res_xhigh_po_2p85 l=95                      $ ~67 kohm, 270 um2: 0.28 % sigma, vm within ~2 mV
XRm2  vm vss vss  sky130_fd_pr__res_xhigh_po_2p85 l=95
XCm   vm vss      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1                   $ ~50 fF: supply steps reach vm as they reach s2

* ---- integrator -------------------------------------------------------------------
XMt1  t1 nb vss vss sky130_fd_pr__nfet_01v8      W=2   L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58   $ 2x: ~5.4 uA
XM1   x1 vm t1 vss  sky130_fd_pr__nfet_01v8      W=4   L=1    ad=1.16  as=1.16  pd=8.58 ps=8.58   $ its offset is the loop's duty error
XM2   vc s2 t1 vss  sky130_fd_pr__nfet_01v8      W=4   L=1    ad=1.16  as=1.16  pd=8.58 ps=8.58
XP1   x1 x1 vdd vdd sky130_fd_pr__pfet_01v8      W=2   L=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58   $ short L: mirror pole far above the crossover
XP2   vc x1 vdd vdd sky130_fd_pr__pfet_01v8      W=2   L=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58
XCi   vc vss      sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1                 $ ~1.6 pF: no overshoot at tt (1.2 pF overshot)

* ---- trim currents into the d2s ---------------------------------------------------
XMt2  t2 nb vss vss sky130_fd_pr__nfet_01v8      W=2   L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58   $ 2x: up to ~2.7 uA each way
XM3   gp vc t2 vss  sky130_fd_pr__nfet_01v8      W=1   L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58   $ small drains on the coupled nodes
XM4   gn vm t2 vss  sky130_fd_pr__nfet_01v8      W=1   L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XMpb  pb nb vss vss sky130_fd_pr__nfet_01v8      W=1   L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XPpb  pb pb vdd vdd sky130_fd_pr__pfet_01v8      W=1   L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XPp   gp pb vdd vdd sky130_fd_pr__pfet_01v8      W=1   L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58   $ returns the pair's common current
XPn   gn pb vdd vdd sky130_fd_pr__pfet_01v8      W=1   L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58

* ---- wires ------------------------------------------------------------------------
Cw_nb nb vss 2f
Cw_y  y  vss 0.8f
Cw_s1 s1 vss 0.8f
Cw_s2 s2 vss 1.1f
Cw_vm vm vss 1.4f
Cw_t1 t1 vss 0.8f
Cw_x1 x1 vss 1.1f
Cw_vc vc vss 1.4f
Cw_t2 t2 vss 0.8f
Cw_pb pb vss 1.1f
* ---- start --------------------------------------------------------------------
* The loop closes only through the oscillating clock, so its DC point is not unique and a transient's
* operating point diverged from the ring's kick (F67). The integrator starts near mid-supply instead.
.ic v(vc)=0.9 v(s1)=0.9 v(s2)=0.9 v(y)=0.9
.ends dcc
