* replica: half stage of the ring (analog/ring.spice) for the op-amp's swing loop.
* One symmetric load at half width carrying the tail of K/2 = 2 tail units (TU = nfet_01v8 W=4 L=1, gate vn):
* the current density of a ring side that carries its whole stage tail (K = 4 TU), so rep sits where a
* ring stage's low output level sits at full switched current. The op-amp drives vr so that rep = vcmp,
* which makes the ring's swing V_CM (f = I/(4*3*lambda*C*V_CM)).
.subckt replica vdd vss vr vn rep
XLD rep rep vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.7 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ diode load: half the ring's W=11.2 (half current, same density and L)
XLC rep vr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.7 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ control load: half the ring's W=11.2, gate vr
XIN rep vdd t vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the ring's on input device at half width, gate at the high level (VDD): same drop to the tail
XT1 t vn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit 1 of K/2 = 2
XT2 t vn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit 2 of K/2 = 2
Cw_rep rep vss 2f $ wire: rep to the op-amp input, ~10 um
Cw_t t vss 1.1f $ wire: tail node, ~4 um
.ends replica
