* ==============================================================================
* dcc.spice                     duty-cycle corrector of the forwarded clock
* ==============================================================================
* The integrator holds the averages of two opposite phases of the sliced clock equal, and its output
* steers a small differential current into the coupled nodes (gp, gn) of the forwarded-clock d2s. A sink
* on gp and a source on gn move both self-bias points off their trip points so that the high time shortens.
* The trim is held at zero while fclk is stopped. A stopped clock leaves the sense inverters at their own
* trip points, and their mismatch alone would drive the trim to a level that keeps the d2s stopped.
.subckt dcc vdd vss fclk gp gn

* ---- bias -------------------------------------------------------------------------
XRb   vdd nb vss  sky130_fd_pr__res_xhigh_po_0p35 l=55                      $ ~400 kohm: ~2.7 uA at tt
XMb   nb  nb vss vss sky130_fd_pr__nfet_01v8     W=1   L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58   $ long L for matched mirrors

* ---- slicer and its complement ------------------------------------------------------
XSn   y  fclk vss vss sky130_fd_pr__nfet_01v8     W=3   L=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58   $ sharp edges into a light load
XSp   y  fclk vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.2 L=0.35 ad=1.218 as=1.218 pd=8.98 ps=8.98   $ lvt at L=0.35: trip near VDD/2, as fcbuf
XQn   yc y    vss vss sky130_fd_pr__nfet_01v8     W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XQp   yc y    vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.4 L=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38   $ its skew centres the duty over corners

* ---- coupled phases -------------------------------------------------------------------
* Each phase is coupled into a self-biased inverter, so the loop has no DC path through the d2s latch
* (F67, F145). The coupling follows the slicer, whose sharp edges make the self-bias level harmless (F146).
XCa   y  ay       sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1                   $ ~20 fF: recentres in ~3 ns after a start (F149)
XRa   oy ay vss   sky130_fd_pr__res_xhigh_po_0p35 l=13.7                    $ ~100 kohm
XAn   oy ay vss vss sky130_fd_pr__nfet_01v8      W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ at half width the duty spread by 0.76 % sigma at ss (F149)
XAp   oy ay vdd vdd sky130_fd_pr__pfet_01v8_lvt  W=2   L=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58
XCb   yc ayc      sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XRc   oyc ayc vss sky130_fd_pr__res_xhigh_po_0p35 l=13.7
XBn   oyc ayc vss vss sky130_fd_pr__nfet_01v8    W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XBp   oyc ayc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2   L=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58

* ---- sense ------------------------------------------------------------------------
XRs1  oyc s1  vss sky130_fd_pr__res_xhigh_po_0p35 l=13.7                    $ ~100 kohm: large against the inverter's on-resistance
XCs1  s1  vss     sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1                   $ ~9 fF
XRs2  s1  s2  vss sky130_fd_pr__res_xhigh_po_0p35 l=6.8                     $ ~50 kohm into the pair's gate: second pole
XRs1b oy  s1b vss sky130_fd_pr__res_xhigh_po_0p35 l=13.7
XCs1b s1b vss     sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XRs2b s1b s2b vss sky130_fd_pr__res_xhigh_po_0p35 l=6.8

* ---- integrator -------------------------------------------------------------------
XMt1  t1 nb  vss vss sky130_fd_pr__nfet_01v8     W=2   L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58   $ 2x: ~5.4 uA
XM1   x1 s2b t1  vss sky130_fd_pr__nfet_01v8     W=4   L=1    ad=1.16  as=1.16  pd=8.58 ps=8.58   $ its offset is the loop's duty error
XM2   vc s2  t1  vss sky130_fd_pr__nfet_01v8     W=4   L=1    ad=1.16  as=1.16  pd=8.58 ps=8.58
XP1   x1 x1  vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2   L=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58   $ lvt: x1 near 1.25 V keeps the trim tail in saturation
XP2   vc x1  vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2   L=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58
XCi   vc vss      sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1                 $ ~1.6 pF: no overshoot at tt (1.2 pF overshot)

* ---- zero-trim reference and leak --------------------------------------------------
* xr is x1 at balance, drawn from a replica of the diode, so that neither the leak nor the trim pair's
* reference follows the input pair, and the mirror sides see equal voltages at zero trim (F147).
XMt3  xr nb  vss vss sky130_fd_pr__nfet_01v8     W=1   L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58   $ 1x: one side of the pair
XP3   xr xr  vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2   L=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58
XRl   vc xr  vss      sky130_fd_pr__res_xhigh_po_0p35 l=27                  $ ~200 kohm: DC gain 6 to 9, loop gain about 20

* ---- trim currents into the d2s ---------------------------------------------------
XMt2  t2 nb vss vss sky130_fd_pr__nfet_01v8      W=2   L=2    ad=0.58  as=0.58  pd=4.58 ps=4.58   $ 2x: up to ~2.7 uA each way
XM3   gp vc t2 vss  sky130_fd_pr__nfet_01v8      W=1   L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58   $ small drains on the coupled nodes
XM4   gn xr t2 vss  sky130_fd_pr__nfet_01v8      W=1   L=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
XMpb  pb nb vss vss sky130_fd_pr__nfet_01v8      W=1   L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XPpb  pb pb vdd vdd sky130_fd_pr__pfet_01v8      W=1   L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XPp   gp pb vdd vdd sky130_fd_pr__pfet_01v8      W=1   L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58   $ returns the pair's common current
XPn   gn pb vdd vdd sky130_fd_pr__pfet_01v8      W=1   L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58

* ---- clock detector and zero-trim hold ----------------------------------------------
* A pump charges h on every cycle of fclk and a small sink drains it, so run is high about 7 ns after
* the first edges (dcc bench at ss) and falls some tens of ns after the last. While run is low the sense
* nodes are tied and vc is tied to xr. A stopped clock then rests at zero trim, from which every d2s
* starts, and the integrator stays biased, so it takes over without a kick (F401).
XCk   y   k       sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1                   $ ~9 fF: k reaches ~1.5 V each cycle at ss
XKa   k  fclk vss vss sky130_fd_pr__nfet_01v8    W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ empties k while fclk is high
XKb   h  fclk k   vdd sky130_fd_pr__pfet_01v8    W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ shares k into h while fclk is low
XCh   h   vss     sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1                   $ ~20 fF
XKl   h  nb  vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=4    ad=0.12 as=0.12 pd=1.42 ps=1.42   $ ~0.5 uA: h 1.3 to 1.4 V at ss while running
XDn   hb  h  vss vss sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ strong nfet: trips well below h's level
XDp   hb  h  vdd vdd sky130_fd_pr__pfet_01v8     W=0.42 L=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
XEn   run hb vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEp   run hb vdd vdd sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTn   s2  hb  s2b vss sky130_fd_pr__nfet_01v8    W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ ties the sense nodes while run is low
XTp   s2  run s2b vdd sky130_fd_pr__pfet_01v8    W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XZp   vc  run xr  vdd sky130_fd_pr__pfet_01v8    W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ and vc to xr: zero trim, the pair biased

* ---- wires ------------------------------------------------------------------------
Cw_nb  nb  vss 2f
Cw_y   y   vss 0.8f
Cw_yc  yc  vss 0.8f
Cw_ay  ay  vss 0.8f
Cw_ayc ayc vss 0.8f
Cw_oy  oy  vss 0.8f
Cw_oyc oyc vss 0.8f
Cw_s1  s1  vss 0.8f
Cw_s2  s2  vss 1.1f
Cw_s1b s1b vss 0.8f
Cw_s2b s2b vss 1.1f
Cw_t1  t1  vss 0.8f
Cw_x1  x1  vss 1.1f
Cw_xr  xr  vss 1.1f
Cw_vc  vc  vss 1.4f
Cw_t2  t2  vss 0.8f
Cw_pb  pb  vss 1.1f
Cw_k   k   vss 0.8f
Cw_h   h   vss 0.8f
Cw_hb  hb  vss 0.8f
Cw_run run vss 0.8f
.ends dcc
