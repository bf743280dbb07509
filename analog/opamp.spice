* ==============================================================================
* opamp.spice                     low-noise amplifier of the replica loop
* ==============================================================================
.subckt opamp vdd vss inp inn out

* inp = rep, inn = vcmp. A rise of vr lowers rep, so the amplifier is non-inverting from inp to out.
* One folded-cascode stage: the dominant pole is the capacitor on out, so no Miller capacitor.
* The resistor in series with that capacitor puts a zero near the pole of rep, which is loaded by
* the pair's gate capacitance (a few kohm behind the replica's diode at band 0).

* ---- reference ---------------------------------------------------------------------
XRB    vdd  nb   vss  sky130_fd_pr__res_xhigh_po_0p35  l=7                                                                    $ about 51 kohm: 20 uA at tt
XMB    nb   nb   vss  vss  sky130_fd_pr__nfet_01v8      W=8     L=2    nf=2    ad=2.32    as=2.32    pd=17.16    ps=17.16
XMBP   pb   nb   vss  vss  sky130_fd_pr__nfet_01v8      W=4     L=2    nf=1    ad=1.16    as=1.16    pd=8.58     ps=8.58     $ 10 uA into the sources' diode
XMPB   pb   pb   vdd  vdd  sky130_fd_pr__pfet_01v8      W=8     L=2    nf=2    ad=2.32    as=2.32    pd=17.16    ps=17.16
XMBC   pc   nb   vss  vss  sky130_fd_pr__nfet_01v8      W=4     L=2    nf=1    ad=1.16    as=1.16    pd=8.58     ps=8.58
XRC    vdd  pr   vss  sky130_fd_pr__res_xhigh_po_0p35  l=4                                                                    $ 10 uA x about 30 kohm sets the sources' V_SD near 0.3 V; it tracks XRB
XMPC   pc   pc   pr   vdd  sky130_fd_pr__pfet_01v8      W=10    L=0.5  nf=1    ad=2.9     as=2.9     pd=20.58    ps=20.58    $ the cascodes' density, so f1 and f2 sit one XRC drop below VDD

* The reference's own noise reaches the sources' gates in common mode, and the mirror cancels
* only part of it at 1 MHz. The RC below (about 160 kHz) keeps it under 0.3 nV/sqrt(Hz) at the input.
XRF    pb   pbf  vss  sky130_fd_pr__res_xhigh_po_0p35  l=13.5                                                                 $ about 100 kohm
XCF    vdd  pbf  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=400   L=4    nf=40   ad=60.9    as=60.9    pd=432.18   ps=432.18   $ about 10 pF to VDD, the sources' reference

* ---- input pair ----------------------------------------------------------------------
XMT    tl   nb   vss  vss  sky130_fd_pr__nfet_01v8      W=136   L=2    nf=34   ad=20.88   as=20.88   pd=154.44   ps=154.44   $ 17 x the reference: 340 uA
XM1    f1   inp  tl   vss  sky130_fd_pr__nfet_01v8_lvt  W=720   L=0.5  nf=72   ad=107.3   as=107.3   pd=761.46   ps=761.46   $ weak inversion for g_m/I: 2.25 nV/sqrt(Hz) each of the 3.66 at the input (tt)
XM2    f2   inn  tl   vss  sky130_fd_pr__nfet_01v8_lvt  W=720   L=0.5  nf=72   ad=107.3   as=107.3   pd=761.46   ps=761.46

* ---- folding sources and cascodes ----------------------------------------------------------
XM3    f1   pbf  vdd  vdd  sky130_fd_pr__pfet_01v8      W=160   L=2    nf=40   ad=24.36   as=24.36   pd=180.18   ps=180.18   $ 200 uA, 30 uA over the pair's share; V_ov about 0.3 V for low g_m within the headroom
XM4    f2   pbf  vdd  vdd  sky130_fd_pr__pfet_01v8      W=160   L=2    nf=40   ad=24.36   as=24.36   pd=180.18   ps=180.18
XM5    a    pc   f1   vdd  sky130_fd_pr__pfet_01v8      W=20    L=0.5  nf=2    ad=5.8     as=5.8     pd=41.16    ps=41.16
XM6    out  pc   f2   vdd  sky130_fd_pr__pfet_01v8      W=20    L=0.5  nf=2    ad=5.8     as=5.8     pd=41.16    ps=41.16

* ---- mirror ---------------------------------------------------------------------------
* Degenerated, so its thermal noise falls to about 0.25 nV/sqrt(Hz) each (1.5 undegenerated).
* The xhigh_po resistor found a false operating point here (source node at kilovolts), high_po did not.
XM9    a    a    s9   vss  sky130_fd_pr__nfet_01v8      W=40    L=4    nf=4    ad=8.7     as=8.7     pd=61.74    ps=61.74
XM10   out  a    s10  vss  sky130_fd_pr__nfet_01v8      W=40    L=4    nf=4    ad=8.7     as=8.7     pd=61.74    ps=61.74
XR9    s9   vss  vss  sky130_fd_pr__res_high_po_0p35   l=8                                                                    $ about 9 kohm: 0.27 V at 30 uA
XR10   s10  vss  vss  sky130_fd_pr__res_high_po_0p35   l=8

* ---- dominant pole on out ---------------------------------------------------------------
XRZ    out  nz   vss  sky130_fd_pr__res_high_po_5p73   l=3                                                                    $ about 190 ohm: zero near 11 MHz
XCO1   vdd  nz   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=1000  L=4    nf=100  ad=147.9   as=147.9   pd=1049.58  ps=1049.58  $ lvt to VDD: about 25 pF each at V_SG = 0.8 V
XCO2   vdd  nz   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=1000  L=4    nf=100  ad=147.9   as=147.9   pd=1049.58  ps=1049.58
XCO3   vdd  nz   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=1000  L=4    nf=100  ad=147.9   as=147.9   pd=1049.58  ps=1049.58

* ---- wire loads ------------------------------------------------------------------------
Cw_nb   nb   vss  1.5f  $ 7 um
Cw_pbf  pbf  vss  2f    $ 10 um
Cw_tl   tl   vss  2f    $ 10 um
Cw_f1   f1   vss  2f    $ 10 um
Cw_f2   f2   vss  2f    $ 10 um
Cw_a    a    vss  1.1f  $ 4 um
Cw_out  out  vss  2f    $ 10 um inside the block
.ends opamp
