* ==============================================================================
* replica.spice                        one ring side for the op-amp
* ==============================================================================
.subckt replica vdd vss vr vn rep

* A whole ring side at the density of a ring side that is on: the ring's loads and pair device on
* 42 long tail units (TU), so rep sits at a ring stage's low level. The long TU (nfet W=7.07 L=1.77
* below, nfet_01v8_lvt W=4 L=0.25 above) is the summing stack's, on twice the short TU's gate area,
* because the replica's current noise reaches the frequency through vr about twice over in power.

* ---- load -----------------------------------------------------------------------
XLD  rep  rep  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=89.6   L=0.7   nf=16  ad=14.616  as=14.616  pd=106.02  ps=106.02  $ the ring's own load
XLC  rep  vr   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=89.6   L=0.7   nf=16  ad=14.616  as=14.616  pd=106.02  ps=106.02

* ---- input device, on -------------------------------------------------------------
XIN  rep  vdd  t    vss  sky130_fd_pr__nfet_01v8_lvt  W=64     L=0.3   nf=16  ad=10.44   as=10.44   pd=77.22   ps=77.22   $ the ring's pair device, gate at the high level

* ---- tail, 42 long TU -----------------------------------------------------------------
XTC  t    vn   u    vss  sky130_fd_pr__nfet_01v8_lvt  W=168    L=0.25  nf=42  ad=25.52   as=25.52   pd=188.76  ps=188.76
XTB  u    vn   vss  vss  sky130_fd_pr__nfet_01v8      W=296.94 L=1.77  nf=42  ad=45.107  as=45.107  pd=323.84  ps=323.84  $ 42 long TU carry a stage's 42 short TU at -40 C; 37 left the ring's loads weak (F302)

* ---- wire loads -------------------------------------------------------------------
Cw_rep  rep  vss  5f    $ 30 um to the op-amp input
Cw_t    t    vss  5f    $ 30 um across the tail fingers
Cw_u    u    vss  3.5f  $ 20 um
.ends replica
