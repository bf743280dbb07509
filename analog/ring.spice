* ==============================================================================
* ring.spice                          three-stage differential ring of the DCO
* ==============================================================================
.subckt ring vdd vss vr vn p1 n1 p2 n2 p3 n3

* Each stage is eight of the first ring's stages side by side, on a tail of 42 short tail units (TU)
* against the 30 long TU of the DAC's summing stack. The short TU (nfet W=4.4 L=0.6 below,
* nfet_01v8_lvt W=4 L=0.25 above, gates on vn) carries what a long TU carries near the middle of the
* ladder (0.83 to 1.13 of it at -40 C, 1.09 to 1.24 at 105 C) on a fifth of its gate area, so vn's
* load stays small and the band step settles within 20 ns at ss. Its noise barely reaches
* the frequency, because the replica's current sets the loads through vr. The lvt device holds the
* bottom device's drain near 0.2 V, so the tail current hardly follows the tail node.

* ---- stage 1: (n3, p3) -> (p1, n1) -------------------------------------------
* symmetric loads
XLD1n  n1  n1  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=89.6  L=0.7   nf=16 ad=14.616  as=14.616  pd=106.02 ps=106.02  $ eight of the first ring's loads: lvt, since the regular pfet is off at V_SG = V_CM
XLC1n  n1  vr  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=89.6  L=0.7   nf=16 ad=14.616  as=14.616  pd=106.02 ps=106.02
XLD1p  p1  p1  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=89.6  L=0.7   nf=16 ad=14.616  as=14.616  pd=106.02 ps=106.02
XLC1p  p1  vr  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=89.6  L=0.7   nf=16 ad=14.616  as=14.616  pd=106.02 ps=106.02
* input pair
XIN1n  n1  n3  t1   vss  sky130_fd_pr__nfet_01v8_lvt  W=64    L=0.3   nf=16 ad=10.44   as=10.44   pd=77.22  ps=77.22  $ lvt lifts the tail node 0.1 V for the cascode; L twice minimum for flicker
XIN1p  p1  p3  t1   vss  sky130_fd_pr__nfet_01v8_lvt  W=64    L=0.3   nf=16 ad=10.44   as=10.44   pd=77.22  ps=77.22
* tail, 42 short TU
XTC1   t1  vn  u1   vss  sky130_fd_pr__nfet_01v8_lvt  W=168   L=0.25  nf=42 ad=25.52   as=25.52   pd=188.76 ps=188.76  $ cascode of every TU: W/L 16 on 1 um^2 a unit, since its gate area loads vn and slows the band step
XTB1   u1  vn  vss  vss  sky130_fd_pr__nfet_01v8      W=184.8 L=0.6   nf=42 ad=28.072  as=28.072  pd=206.36 ps=206.36  $ 42 short TU, 1.4 times I_sum a stage

* ---- stage 2: (p1, n1) -> (p2, n2) -------------------------------------------
XLD2n  n2  n2  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=89.6  L=0.7   nf=16 ad=14.616  as=14.616  pd=106.02 ps=106.02
XLC2n  n2  vr  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=89.6  L=0.7   nf=16 ad=14.616  as=14.616  pd=106.02 ps=106.02
XLD2p  p2  p2  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=89.6  L=0.7   nf=16 ad=14.616  as=14.616  pd=106.02 ps=106.02
XLC2p  p2  vr  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=89.6  L=0.7   nf=16 ad=14.616  as=14.616  pd=106.02 ps=106.02
XIN2n  n2  p1  t2   vss  sky130_fd_pr__nfet_01v8_lvt  W=64    L=0.3   nf=16 ad=10.44   as=10.44   pd=77.22  ps=77.22
XIN2p  p2  n1  t2   vss  sky130_fd_pr__nfet_01v8_lvt  W=64    L=0.3   nf=16 ad=10.44   as=10.44   pd=77.22  ps=77.22
XTC2   t2  vn  u2   vss  sky130_fd_pr__nfet_01v8_lvt  W=168   L=0.25  nf=42 ad=25.52   as=25.52   pd=188.76 ps=188.76
XTB2   u2  vn  vss  vss  sky130_fd_pr__nfet_01v8      W=184.8 L=0.6   nf=42 ad=28.072  as=28.072  pd=206.36 ps=206.36

* ---- stage 3: (p2, n2) -> (p3, n3) -------------------------------------------
XLD3n  n3  n3  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=89.6  L=0.7   nf=16 ad=14.616  as=14.616  pd=106.02 ps=106.02
XLC3n  n3  vr  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=89.6  L=0.7   nf=16 ad=14.616  as=14.616  pd=106.02 ps=106.02
XLD3p  p3  p3  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=89.6  L=0.7   nf=16 ad=14.616  as=14.616  pd=106.02 ps=106.02
XLC3p  p3  vr  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=89.6  L=0.7   nf=16 ad=14.616  as=14.616  pd=106.02 ps=106.02
XIN3n  n3  p2  t3   vss  sky130_fd_pr__nfet_01v8_lvt  W=64    L=0.3   nf=16 ad=10.44   as=10.44   pd=77.22  ps=77.22
XIN3p  p3  n2  t3   vss  sky130_fd_pr__nfet_01v8_lvt  W=64    L=0.3   nf=16 ad=10.44   as=10.44   pd=77.22  ps=77.22
XTC3   t3  vn  u3   vss  sky130_fd_pr__nfet_01v8_lvt  W=168   L=0.25  nf=42 ad=25.52   as=25.52   pd=188.76 ps=188.76
XTB3   u3  vn  vss  vss  sky130_fd_pr__nfet_01v8      W=184.8 L=0.6   nf=42 ad=28.072  as=28.072  pd=206.36 ps=206.36

* ---- wire loads -----------------------------------------------------------------
Cw_p1  p1  vss  8f    $ 50 um along a stage's 16 load fingers to the next stage
Cw_n1  n1  vss  8f
Cw_p2  p2  vss  8f
Cw_n2  n2  vss  8f
Cw_p3  p3  vss  8f
Cw_n3  n3  vss  8f
Cw_t1  t1  vss  5f    $ 30 um across the 42 tail fingers
Cw_t2  t2  vss  5f
Cw_t3  t3  vss  5f
Cw_u1  u1  vss  3.5f  $ 20 um
Cw_u2  u2  vss  3.5f
Cw_u3  u3  vss  3.5f
Cw_vr  vr  vss  18.5f $ 120 um spine over the three stages
Cw_vn  vn  vss  18.5f $ 120 um spine
.ends ring
