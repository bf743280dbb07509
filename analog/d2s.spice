* ==============================================================================
* d2s.spice                  ring stage to rail-to-rail clock converter
* ==============================================================================
* Each input is AC-coupled into a self-biased inverter, so the trip point needs no level matching. The
* p and n paths are restored by a second inverter each and tied by a cross-coupled pair, so the rise/fall
* skew of one path cancels the opposite skew of the other. out is high when inp > inn.
* gp and gn are the coupled nodes. The duty-cycle corrector trims them by a few uA (on the forwarded-clock
* instance only), and the other instances leave them open.
.subckt d2s vdd vss inp inn out gp gn

* ---- coupling and self-bias ----------------------------------------------------
XCp   inp gp     sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1                   $ ~34 fF: >10x the inverter input
XCn   inn gn     sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
XRp   hp  gp vss sky130_fd_pr__res_xhigh_po_0p35 l=27                      $ ~200 kohm: high-pass ~25 MHz
XRn   hn  gn vss sky130_fd_pr__res_xhigh_po_0p35 l=27

* ---- first inverters, at their own trip point ---------------------------------
XI1pn hp gp vss vss sky130_fd_pr__nfet_01v8     W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ gain at 1.9 GHz, ss, -40 C (0.84 failed)
XI1pp hp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.8  L=0.35 ad=0.522  as=0.522  pd=4.18 ps=4.18  $ lvt tracks the nfet over temperature
XI1nn hn gn vss vss sky130_fd_pr__nfet_01v8     W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XI1np hn gn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.8  L=0.35 ad=0.522  as=0.522  pd=4.18 ps=4.18

* ---- restoring inverters -------------------------------------------------------
XI2pn kp hp vss vss sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stronger than the latch, so it flips it
XI2pp kp hp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.6  L=0.35 ad=0.464  as=0.464  pd=3.78 ps=3.78
XI2nn kn hn vss vss sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2np kn hn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.6  L=0.35 ad=0.464  as=0.464  pd=3.78 ps=3.78

* ---- cross-coupled pair ----------------------------------------------------------
XKAn  kn kp vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ half strength: edges land between the paths
XKAp  kn kp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29   as=0.29   pd=2.58 ps=2.58
XKBn  kp kn vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKBp  kp kn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29   as=0.29   pd=2.58 ps=2.58

* ---- output and its twin --------------------------------------------------------
XOAn  out kn vss vss sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives ~10 fF
XOAp  out kn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2  L=0.35 ad=0.348  as=0.348  pd=2.98 ps=2.98 $ W for 50 % duty at tt, 1 GHz
XOBn  dum kp vss vss sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ loads kp as XOA loads kn
XOBp  dum kp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2  L=0.35 ad=0.348  as=0.348  pd=2.98 ps=2.98
XDLn  vss dum vss vss sky130_fd_pr__nfet_01v8    W=1    L=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ next-stage gate load on dum
XDLp  vdd dum vdd vdd sky130_fd_pr__pfet_01v8    W=2    L=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* ---- wires ------------------------------------------------------------------------
Cw_gp  gp  vss 0.8f
Cw_gn  gn  vss 0.8f
Cw_hp  hp  vss 1.1f
Cw_hn  hn  vss 1.1f
Cw_kp  kp  vss 1.4f
Cw_kn  kn  vss 1.4f
Cw_dum dum vss 2f
.ends d2s
