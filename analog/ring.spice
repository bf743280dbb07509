* ==============================================================================
* ring.spice                          three-stage differential ring of the DCO
* ==============================================================================
.subckt ring vdd vss vr vn p1 n1 p2 n2 p3 n3

* Each stage tail is 6 tail units (TU) of the DAC's summing stack, so a stage carries 6/16 of I_sum.
* A TU is a self-cascode: nfet W=8 L=2 below, nfet_01v8_lvt W=8 L=0.5 above, both gates on vn. The
* lvt device's lower threshold holds the bottom device's drain near 0.2 V, so the tail current moves
* about 0.2 % instead of 1.3 % while the tail node follows VDD. The bottom device is L=2 because the
* flicker of the replica's and the summing stack's TUs reaches the frequency one to one; the ring's
* own tails use the same TU so that all three stay matched.

* ---- stage 1: (n3, p3) -> (p1, n1) ---------------------------------------------
* symmetric loads
XLD1n  n1  n1  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=11.2  L=0.7  nf=2  ad=3.248   as=3.248   pd=23.56   ps=23.56   $ lvt: the regular pfet is off at V_SG = V_CM; carries about 0.6 of the band-0 tail
XLC1n  n1  vr  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=11.2  L=0.7  nf=2  ad=3.248   as=3.248   pd=23.56   ps=23.56
XLD1p  p1  p1  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=11.2  L=0.7  nf=2  ad=3.248   as=3.248   pd=23.56   ps=23.56
XLC1p  p1  vr  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=11.2  L=0.7  nf=2  ad=3.248   as=3.248   pd=23.56   ps=23.56
* input pair
XIN1n  n1  n3  t1   vss  sky130_fd_pr__nfet_01v8_lvt  W=8     L=0.3  nf=2  ad=2.32    as=2.32    pd=17.16   ps=17.16   $ lvt lifts the tail node 0.1 V for the cascode; L twice minimum for flicker
XIN1p  p1  p3  t1   vss  sky130_fd_pr__nfet_01v8_lvt  W=8     L=0.3  nf=2  ad=2.32    as=2.32    pd=17.16   ps=17.16
* tail, 6 TU
XTC1   t1  vn  u1   vss  sky130_fd_pr__nfet_01v8_lvt  W=48    L=0.5  nf=6  ad=9.28    as=9.28    pd=66.32   ps=66.32   $ cascode half of the TU: 4x the bottom's W/L
XTB1   u1  vn  vss  vss  sky130_fd_pr__nfet_01v8      W=48    L=2    nf=6  ad=9.28    as=9.28    pd=66.32   ps=66.32

* ---- stage 2: (p1, n1) -> (p2, n2) ---------------------------------------------
XLD2n  n2  n2  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=11.2  L=0.7  nf=2  ad=3.248   as=3.248   pd=23.56   ps=23.56
XLC2n  n2  vr  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=11.2  L=0.7  nf=2  ad=3.248   as=3.248   pd=23.56   ps=23.56
XLD2p  p2  p2  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=11.2  L=0.7  nf=2  ad=3.248   as=3.248   pd=23.56   ps=23.56
XLC2p  p2  vr  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=11.2  L=0.7  nf=2  ad=3.248   as=3.248   pd=23.56   ps=23.56
XIN2n  n2  p1  t2   vss  sky130_fd_pr__nfet_01v8_lvt  W=8     L=0.3  nf=2  ad=2.32    as=2.32    pd=17.16   ps=17.16
XIN2p  p2  n1  t2   vss  sky130_fd_pr__nfet_01v8_lvt  W=8     L=0.3  nf=2  ad=2.32    as=2.32    pd=17.16   ps=17.16
XTC2   t2  vn  u2   vss  sky130_fd_pr__nfet_01v8_lvt  W=48    L=0.5  nf=6  ad=9.28    as=9.28    pd=66.32   ps=66.32
XTB2   u2  vn  vss  vss  sky130_fd_pr__nfet_01v8      W=48    L=2    nf=6  ad=9.28    as=9.28    pd=66.32   ps=66.32

* ---- stage 3: (p2, n2) -> (p3, n3) ---------------------------------------------
XLD3n  n3  n3  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=11.2  L=0.7  nf=2  ad=3.248   as=3.248   pd=23.56   ps=23.56
XLC3n  n3  vr  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=11.2  L=0.7  nf=2  ad=3.248   as=3.248   pd=23.56   ps=23.56
XLD3p  p3  p3  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=11.2  L=0.7  nf=2  ad=3.248   as=3.248   pd=23.56   ps=23.56
XLC3p  p3  vr  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=11.2  L=0.7  nf=2  ad=3.248   as=3.248   pd=23.56   ps=23.56
XIN3n  n3  p2  t3   vss  sky130_fd_pr__nfet_01v8_lvt  W=8     L=0.3  nf=2  ad=2.32    as=2.32    pd=17.16   ps=17.16
XIN3p  p3  n2  t3   vss  sky130_fd_pr__nfet_01v8_lvt  W=8     L=0.3  nf=2  ad=2.32    as=2.32    pd=17.16   ps=17.16
XTC3   t3  vn  u3   vss  sky130_fd_pr__nfet_01v8_lvt  W=48    L=0.5  nf=6  ad=9.28    as=9.28    pd=66.32   ps=66.32
XTB3   u3  vn  vss  vss  sky130_fd_pr__nfet_01v8      W=48    L=2    nf=6  ad=9.28    as=9.28    pd=66.32   ps=66.32

* ---- wire loads -----------------------------------------------------------------
Cw_p1  p1  vss  4f    $ 25 um, the 4 fF floor of a stage output
Cw_n1  n1  vss  4f
Cw_p2  p2  vss  4f
Cw_n2  n2  vss  4f
Cw_p3  p3  vss  4f
Cw_n3  n3  vss  4f
Cw_t1  t1  vss  1.7f  $ 8 um
Cw_t2  t2  vss  1.7f
Cw_t3  t3  vss  1.7f
Cw_u1  u1  vss  0.8f  $ 2 um
Cw_u2  u2  vss  0.8f
Cw_u3  u3  vss  0.8f
Cw_vr  vr  vss  6.5f  $ 40 um spine
Cw_vn  vn  vss  6.5f  $ 40 um spine
.ends ring
