* refbuf: reference buffer of Plurell. Ports: vdd vss in out.
* in = REF_IN after the pad (50 ohm source, 1 pF, edges of 0.5 to 1 ns); out = ref, a rail-to-rail
* clock for saff.clk and the logic's clk_ref, same polarity as the input.
* Four inverters tapered by about 2: the first is small so that its crowbar current during the slow
* input edge costs little, the last drives about 35 fF (saff clock input, the logic's clock input and
* the wire) with edges well under 100 ps, so little of the reference's timing is left to noise on a
* slow edge. Total switched capacitance is under 0.1 pF, so the power
* at 62.5 MHz is tens of uW.
.subckt refbuf vdd
+ vss in out
XMn1 x1 in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ first stage: small, crowbar during the 0.5-1 ns edge stays low
XMp1 x1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ P/N about 2.3 puts the threshold near VDD/2
XMn2 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper about 2
XMp2 x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper about 2
XMn3 x3 x2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper about 2
XMp3 x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper about 2
XMn4 out x3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output: about 35 fF load (saff clk about 24 fF, route, logic), edges 40-75 ps
XMp4 out x3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ output PMOS: 2x the NMOS, rise within 1.5x the fall
* ---- estimated wire loads (0.5 fF + 0.15 fF/um on met1/met2) ----
Cw_x1 x1 vss 0.8f $ about 2 um
Cw_x2 x2 vss 0.8f $ about 2 um
Cw_x3 x3 vss 1.1f $ about 4 um
.ends refbuf
