* ring: three-stage differential ring oscillator of the Plurell DCO.
* Maneatis symmetric loads (per side a diode-connected PMOS in parallel with an equal PMOS whose gate is vr),
* NMOS input pairs, each stage's tail K = 4 tail units (TU = nfet_01v8 W=4 L=1, gate vn), so the stage tail
* current is I_sum*4/16 = I_sum/4 (I_sum: the DAC's sum into its 16-TU diode). The replica (analog/replica.spice)
* and the op-amp set vr so that a fully switched side sits at vcmp = VDD - V_CM: the swing is V_CM.
* Stage k drives (pk, nk); pk rises when its input pair's positive input rises. Stage 1 takes (n3, p3): the one
* inversion that makes the three non-inverting differential stages oscillate.
* Loads: each output also carries one d2s input (benches/ring.sp prints f and the d2s duty).
.subckt ring vdd vss vr vn p1 n1 p2 n2 p3 n3
* stage 1: inputs (n3, p3) -> outputs (p1, n1)
XLD1n n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=11.2 L=0.7 nf=2 ad=3.248 as=3.248 pd=23.56 ps=23.56 $ diode load: lvt (the regular pfet has |Vt| ~0.9 V and is off at V_SG = V_CM); at V_CM it carries ~0.6 of the band-0 tail and ~0.3 of the top tail; L = 2x the lvt minimum (flicker)
XLC1n n1 vr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=11.2 L=0.7 nf=2 ad=3.248 as=3.248 pd=23.56 ps=23.56 $ control load: equal to the diode (symmetric load); vr from the op-amp
XLD1p p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=11.2 L=0.7 nf=2 ad=3.248 as=3.248 pd=23.56 ps=23.56 $ as XLD1n
XLC1p p1 vr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=11.2 L=0.7 nf=2 ad=3.248 as=3.248 pd=23.56 ps=23.56 $ as XLC1n
XIN1n n1 n3 t1 vss sky130_fd_pr__nfet_01v8 W=8 L=0.3 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ input pair: L = 2x min (flicker); W for gm/I ~ 15 so the stage gain stays > 2 at the lowest current at ss
XIN1p p1 p3 t1 vss sky130_fd_pr__nfet_01v8 W=8 L=0.3 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ as XIN1n
XT1u0 t1 vn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit 1 of K = 4 (TU, matches the DAC's diode units)
XT1u1 t1 vn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit 2 of K = 4 (TU, matches the DAC's diode units)
XT1u2 t1 vn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit 3 of K = 4 (TU, matches the DAC's diode units)
XT1u3 t1 vn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit 4 of K = 4 (TU, matches the DAC's diode units)
Cw_p1 p1 vss 4f $ wire: stage output to next stage and d2s, ~25 um (>= 4 fF floor)
Cw_n1 n1 vss 4f $ wire: as p1
Cw_t1 t1 vss 1.7f $ wire: tail node, ~8 um
* stage 2: inputs (p1, n1) -> outputs (p2, n2)
XLD2n n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=11.2 L=0.7 nf=2 ad=3.248 as=3.248 pd=23.56 ps=23.56 $ diode load: lvt (the regular pfet has |Vt| ~0.9 V and is off at V_SG = V_CM); at V_CM it carries ~0.6 of the band-0 tail and ~0.3 of the top tail; L = 2x the lvt minimum (flicker)
XLC2n n2 vr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=11.2 L=0.7 nf=2 ad=3.248 as=3.248 pd=23.56 ps=23.56 $ control load: equal to the diode (symmetric load); vr from the op-amp
XLD2p p2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=11.2 L=0.7 nf=2 ad=3.248 as=3.248 pd=23.56 ps=23.56 $ as XLD2n
XLC2p p2 vr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=11.2 L=0.7 nf=2 ad=3.248 as=3.248 pd=23.56 ps=23.56 $ as XLC2n
XIN2n n2 p1 t2 vss sky130_fd_pr__nfet_01v8 W=8 L=0.3 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ input pair: L = 2x min (flicker); W for gm/I ~ 15 so the stage gain stays > 2 at the lowest current at ss
XIN2p p2 n1 t2 vss sky130_fd_pr__nfet_01v8 W=8 L=0.3 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ as XIN2n
XT2u0 t2 vn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit 1 of K = 4 (TU, matches the DAC's diode units)
XT2u1 t2 vn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit 2 of K = 4 (TU, matches the DAC's diode units)
XT2u2 t2 vn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit 3 of K = 4 (TU, matches the DAC's diode units)
XT2u3 t2 vn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit 4 of K = 4 (TU, matches the DAC's diode units)
Cw_p2 p2 vss 4f $ wire: stage output to next stage and d2s, ~25 um (>= 4 fF floor)
Cw_n2 n2 vss 4f $ wire: as p2
Cw_t2 t2 vss 1.7f $ wire: tail node, ~8 um
* stage 3: inputs (p2, n2) -> outputs (p3, n3)
XLD3n n3 n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=11.2 L=0.7 nf=2 ad=3.248 as=3.248 pd=23.56 ps=23.56 $ diode load: lvt (the regular pfet has |Vt| ~0.9 V and is off at V_SG = V_CM); at V_CM it carries ~0.6 of the band-0 tail and ~0.3 of the top tail; L = 2x the lvt minimum (flicker)
XLC3n n3 vr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=11.2 L=0.7 nf=2 ad=3.248 as=3.248 pd=23.56 ps=23.56 $ control load: equal to the diode (symmetric load); vr from the op-amp
XLD3p p3 p3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=11.2 L=0.7 nf=2 ad=3.248 as=3.248 pd=23.56 ps=23.56 $ as XLD3n
XLC3p p3 vr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=11.2 L=0.7 nf=2 ad=3.248 as=3.248 pd=23.56 ps=23.56 $ as XLC3n
XIN3n n3 p2 t3 vss sky130_fd_pr__nfet_01v8 W=8 L=0.3 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ input pair: L = 2x min (flicker); W for gm/I ~ 15 so the stage gain stays > 2 at the lowest current at ss
XIN3p p3 n2 t3 vss sky130_fd_pr__nfet_01v8 W=8 L=0.3 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ as XIN3n
XT3u0 t3 vn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit 1 of K = 4 (TU, matches the DAC's diode units)
XT3u1 t3 vn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit 2 of K = 4 (TU, matches the DAC's diode units)
XT3u2 t3 vn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit 3 of K = 4 (TU, matches the DAC's diode units)
XT3u3 t3 vn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit 4 of K = 4 (TU, matches the DAC's diode units)
Cw_p3 p3 vss 4f $ wire: stage output to next stage and d2s, ~25 um (>= 4 fF floor)
Cw_n3 n3 vss 4f $ wire: as p3
Cw_t3 t3 vss 1.7f $ wire: tail node, ~8 um
Cw_vr vr vss 6.5f $ wire: vr spine over the three stages, ~40 um
Cw_vn vn vss 6.5f $ wire: vn spine over the three stages, ~40 um
.ends ring
