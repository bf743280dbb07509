* d2s: differential-to-single-ended converter of the Plurell ring (one on each ring stage: forwarded clock,
* divider, dummy). Input: a ring stage's outputs, levels about VDD and VDD - V_CM (0.4-0.6 V swing at speed).
* Each input is AC-coupled (MIM) into a self-biased inverter (feedback resistor): the inverter sits at its own
* trip point whatever V_CM, supply and corner are, so no level matching is needed. The p and n paths are
* restored by a second inverter each and tied by a cross-coupled pair: the p path's rise/fall skew and
* the n path's opposite skew average out, which holds the duty near 50 % at every corner.
* PMOS are lvt (L >= 0.35): their drive tracks the nfet over temperature and supply better than the
* regular pfet (|Vt| ~0.7-1 V), which keeps the rise/fall balance, and so the duty, across corners.
* out is high when inp > inn. dum (the n path's output) carries a gate load like out's next stage.
* Input load per side: ~34 fF MIM in series with ~3 fF of gate (about 3 fF effective on the ring).
* Measured (schematic): benches/ring.sp prints the duty of the three instances at the corner.
.subckt d2s vdd vss inp inn out
XCp inp gp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 $ coupling cap ~34 fF: >10x the inverter's input, loses <10 % of the swing
XCn inn gn sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 $ as XCp
XRp hp gp vss sky130_fd_pr__res_xhigh_po_0p35 l=27 $ self-bias ~200 kohm: RC ~7 ns, high-pass ~25 MHz, far below 0.7 GHz
XRn hn gn vss sky130_fd_pr__res_xhigh_po_0p35 l=27 $ as XRp
XI1pn hp gp vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ first inverter, biased at its trip point: W for gain at 1.9 GHz at ss, -40 C (0.84 failed there)
XI1pp hp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.8 L=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ its PMOS: lvt, W sets the trip point near VDD/2
XI1nn hn gn vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XI1pn
XI1np hn gn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.8 L=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ as XI1pp
XI2pn kp hp vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second inverter: restores rail levels; stronger than the cross-coupled pair so it flips it
XI2pp kp hp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.6 L=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ its PMOS
XI2nn kn hn vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XI2pn
XI2np kn hn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.6 L=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ as XI2pp
XKAn kn kp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross-coupled pair, half the second inverters' strength: each node's edge lands midway between the p and n paths' edges
XKAp kn kp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its PMOS
XKBn kp kn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XKAn
XKBp kp kn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XKAp
XOAn out kn vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output inverter (from the n path: out follows inp): drives ~10 fF
XOAp out kn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ its PMOS: W set for 50 % duty at tt, 1 GHz
XOBn dum kp vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy output inverter: loads kp as XOA loads kn
XOBp dum kp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ its PMOS
XDLn vss dum vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load on dum like out's next stage input
XDLp vdd dum vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its PMOS half
Cw_gp gp vss 0.8f $ wire: ~2 um
Cw_gn gn vss 0.8f $ wire: ~2 um
Cw_hp hp vss 1.1f $ wire: ~4 um
Cw_hn hn vss 1.1f $ wire: ~4 um
Cw_kp kp vss 1.4f $ wire: ~6 um
Cw_kn kn vss 1.4f $ wire: ~6 um
Cw_dum dum vss 2f $ wire: as out's ~10 um
.ends d2s
