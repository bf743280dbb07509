* ==============================================================================
* replica.spice                        half stage of the ring for the op-amp
* ==============================================================================
.subckt replica vdd vss vr vn rep

* One ring side at full switched current: half-width loads on a tail of K/2 = 3 TU, so rep sits at a
* ring stage's low level. The tail is the ring's self-cascode TU, so the replica's tail current moves
* with VDD exactly as the ring's does.

* ---- load -----------------------------------------------------------------------
XLD  rep  rep  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=5.6  L=0.7  nf=1  ad=1.624  as=1.624  pd=11.78  ps=11.78  $ half the ring's W=11.2: same density
XLC  rep  vr   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=5.6  L=0.7  nf=1  ad=1.624  as=1.624  pd=11.78  ps=11.78

* ---- input device, on -------------------------------------------------------------
XIN  rep  vdd  t    vss  sky130_fd_pr__nfet_01v8_lvt  W=4    L=0.3  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ half the ring's pair device, gate at the high level

* ---- tail, 3 TU ---------------------------------------------------------------------
XTC  t    vn   u    vss  sky130_fd_pr__nfet_01v8_lvt  W=24   L=0.5  nf=3  ad=4.64   as=4.64   pd=33.16  ps=33.16
XTB  u    vn   vss  vss  sky130_fd_pr__nfet_01v8      W=12   L=1    nf=3  ad=2.32   as=2.32   pd=17.16  ps=17.16

* ---- wire loads -------------------------------------------------------------------
Cw_rep  rep  vss  2f    $ 10 um to the op-amp input
Cw_t    t    vss  1.1f  $ 4 um
Cw_u    u    vss  0.8f  $ 2 um
.ends replica
