* ==============================================================================
* replica.spice                        half stage of the ring for the op-amp
* ==============================================================================
.subckt replica vdd vss vr vn rep

* Two ring sides at full switched current in parallel: loads of twice the ring's W on a tail of
* 2K = 12 TU, so rep sits at a ring stage's low level at the same current density. The tail is the
* ring's self-cascode TU, so the replica's tail current moves with VDD exactly as the ring's does.
* The replica is four times the half side it once was because its tail's flicker moves vr, which the
* ring follows at about 5000 ppm/mV; the area divides that noise power by four for 0.4 mW.

* ---- load -----------------------------------------------------------------------
XLD  rep  rep  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=22.4  L=0.7  nf=4   ad=4.872  as=4.872  pd=35.34   ps=35.34   $ twice the ring's W=11.2: same density
XLC  rep  vr   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=22.4  L=0.7  nf=4   ad=4.872  as=4.872  pd=35.34   ps=35.34

* ---- input device, on -------------------------------------------------------------
XIN  rep  vdd  t    vss  sky130_fd_pr__nfet_01v8_lvt  W=16    L=0.3  nf=4   ad=3.48   as=3.48   pd=25.74   ps=25.74   $ twice the ring's pair device, gate at the high level

* ---- tail, 12 TU --------------------------------------------------------------------
XTC  t    vn   u    vss  sky130_fd_pr__nfet_01v8_lvt  W=96    L=0.5  nf=12  ad=16.24  as=16.24  pd=116.06  ps=116.06
XTB  u    vn   vss  vss  sky130_fd_pr__nfet_01v8      W=96    L=2    nf=12  ad=16.24  as=16.24  pd=116.06  ps=116.06

* ---- wire loads -------------------------------------------------------------------
Cw_rep  rep  vss  2.8f  $ 15 um to the op-amp input
Cw_t    t    vss  2.3f  $ 12 um
Cw_u    u    vss  1.4f  $ 6 um
.ends replica
