* ==============================================================================
* opamp.spice                     two-stage amplifier of the replica loop
* ==============================================================================
* The op-amp drives vr (the gates of the ring's and the replica's control PMOS) so that the replica's
* output rep equals vcmp (= VDD - V_CM from the bias).
* Polarity: inp = rep, inn = vcmp. A rise of vr lowers the control PMOS current and so lowers rep (an
* inversion in the replica); the op-amp is non-inverting from inp to out, so the loop is negative.
* Stage 1 is an NMOS pair (inputs sit at 0.9 to 1.2 V, too high for a PMOS pair) with a PMOS mirror, its
* output the drain on the inp side. Stage 2 is a PMOS common source with an NMOS sink. Self-biased from
* its own kit-resistor branch: 5 uA reference, 10 uA tail, 15 uA in stage 2 (28 uA in all at tt).
* The input pair's flicker reaches vr at the loop's full gain, so the pair is W=8 L=2 (16 um2 a device).
* A longer pair puts its gate capacitance on the tail node and costs phase: W=16 L=4 gave 38 deg at tt
* with the 0.85 pF Miller capacitor, and W=8 L=2 gave 57 deg at ff, so the capacitor is now 1.1 pF.
* Measured (schematic, signoff sim opamp): pm_min 74.8 tt, 75.0 ss, 68.0 ff deg; settle 42/58/31 ns;
* rep_err 0.082/0.095/0.081 mV.
* The ring's period was within 0.05 % about 20 ns after its start at tt with the 0.85 pF capacitor; the
* larger capacitor slows the loop, and that read was not repeated.
.subckt opamp vdd vss inp inn out
XRB vdd nb vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ reference resistor: ~220 kohm, (VDD - Vgs)/R ~ 5 uA
XMB nb nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference diode: long L for a quiet, matched mirror
XMT tl nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail: 2x the reference (~10 uA); long L for output resistance
XM1 x inp tl vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input (rep side): W/L=4 near weak inversion; 16 um2 for flicker
XM2 d2 inn tl vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input (vcmp side)
XP2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode on the inn side: x falls as inp rises
XP1 x d2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output: stage-1 output x
XM5 out x vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stage 2: PMOS common source, 4x the mirror's W at the same L; gm2 ~0.25 mS puts the output pole (vr's ~0.6 pF of gates) above 2x the crossover
XM6 out nb vss vss sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stage-2 sink: 3x the reference (~15 uA), long L for gain; 3x (not 4x) because M5 at V_SD ~0.9 V carries more than 4x the mirror: with 3x, x sits within 5 mV of d2 and the systematic offset is under 0.1 mV (4x gave 1.1 mV)
XRZ x z vss sky130_fd_pr__res_high_po_0p35 l=12 $ nulling resistor ~16 kohm (> 1/gm2 ~4 kohm): the Miller zero moves into the left half plane near the crossover and lifts the margin at the highest I_BIAS (l=2.5 gave 8 deg, l=6 gave 52)
XCC z out sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 $ Miller capacitor ~1.1 pF: GBW = gm1/(2 pi Cc), loop crossover 9-53 MHz over corners and I_BIAS (14x14 gave 48 MHz and 8 deg at the top)
Cw_nb nb vss 1.5f $ wire: ~7 um
Cw_tl tl vss 1.1f $ wire: ~4 um
Cw_d2 d2 vss 1.1f $ wire: ~4 um
Cw_x x vss 1.4f $ wire: ~6 um
Cw_z z vss 0.8f $ wire: ~2 um
Cw_out out vss 2f $ wire: ~10 um inside the block (vr to the ring is the level above's)
.ends opamp
