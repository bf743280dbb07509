* bias: V_CM-referenced bias (V_SG/R self-biased loop) with start-up and enable, for the Plurell DCO
* (schematic, estimated wire loads)
*
* vcmp = VDD - V_CM. The core forces the V_SG of XMP1 (8 DAC units) across XR1, so I_R = V_CM/R, and mirrors
* I_R/6 back into XMP1: every unit at V_SG = V_CM then carries I_u = V_CM/(48*R). I_u/V_CM = 1/(48*R) holds
* over supply and process by device ratios; over temperature it follows 1/R only. XR1 is n-diffusion
* (TC1 +1.42e-3/C): I/V_CM falls about 18 % from -40 to 105 C (drift wanted 12-40 %), where a beta multiplier
* with any kit resistor drifts 60 % or more (V_CM falls 1.2 mV/C while its I rises).
* vcmp itself is the gate of the lvt diode XMPD (128 units) fed by a copy of I_R: it drives the DAC's 0.4 nF of
* unit gates as a plain diode, outside the core loop, at the same current density as XMP1 (same V_SG).
* At tt, 25 C: V_CM = 0.72 V, I_u = 0.99 uA, I_R = 47 uA, I(XMPD) = 126 uA; V_CM 0.84 V at -40 C, 0.56 V at 105 C.
* en high: on. en low: vcmp, a, b to vdd and c to vss: every current off (the DAC's units with them).
* vpc: no cascode is used (the DAC's units have L=10); vpc is held at vss by an on nfet so the net is defined.
.subckt bias vdd vss en vcmp vpc
* core: V_CM across XR1, I_R/6 into XMP1
XR1 vdd a vss sky130_fd_pr__res_generic_nd w=1 l=130  ; 15.2 kohm: I_R = V_CM/R = 47 uA at tt; positive TC
XMP1 b a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=57.6 L=10 nf=8 ad=10.44 as=10.44 pd=74.9 ps=74.9  ; 8 DAC units (W=7.2 L=10 a finger): V_SG = V_CM at 8*I_u
XMP2 c b a a sky130_fd_pr__pfet_01v8_lvt W=115.2 L=0.5 nf=16 ad=18.79 as=18.79 pd=134.8 ps=134.8  ; follower, body at its source and W/L=230: V_SG about 0.5 V keeps b high enough for XMN4 at 1.71 V
XMN3 c c vss vss sky130_fd_pr__nfet_01v8 W=172.8 L=10 nf=24 ad=27.14 as=27.14 pd=194.7 ps=194.7  ; diode of I_R, 24 fingers: 2 uA a finger, V_DSsat about 0.12 V
XMN4 b c vss vss sky130_fd_pr__nfet_01v8 W=28.8 L=10 nf=4 ad=6.26 as=6.26 pd=44.9 ps=44.9  ; 4 fingers: I_R/6 into XMP1; saturated down to b = 0.15 V (1.71 V, ss, -40 C); L=10: b moves with VDD
XCC b vdd sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1  ; 3.3 pF: dominant pole at b, loop phase margin about 75 deg
* output diode: vcmp at the same current density as XMP1
XMN5 vcmp c vss vss sky130_fd_pr__nfet_01v8 W=460.8 L=10 nf=64 ad=69.0 as=69.0 pd=494.2 ps=494.2  ; 64 fingers: 8/3*I_R = 126 uA into XMPD
XMPD vcmp vcmp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=921.6 L=10 nf=128 ad=135.4 as=135.4 pd=971.1 ps=971.1  ; 128 DAC units: V_SG = V_CM; 126 uA slews the DAC's gate line
* enable
XMEIP enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; en inverter
XMEIN enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOFA a en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; en low: a to vdd (no current in XR1)
XMOFV vcmp en vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; en low: vcmp to vdd, the DAC off
XMOFB b en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; en low: b to vdd, XMP2 off
XMOFC c enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; en low: c to vss, mirrors off
* start-up: with no current c is low, st rises and pulls b down, which opens XMP2; once I_R flows c holds st low
XMSU1 st enb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; weak pull-up, about 1 uA (L=20 has a negative Pclm in the ss model)
XMSU2 st c vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; running: c (0.76-0.86 V) holds st low
XMSU3 b st vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; the kick; off while running
XMSU4 st enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; en low: no kick
XMVPC vpc vdd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; holds the unused vpc at vss
* estimated wire loads (0.5 fF + 0.15 fF/um, met1/met2)
Cw_a a vss 3.5f  ; 20 um
Cw_b b vss 3.5f  ; 20 um
Cw_c c vss 5f  ; 30 um
Cw_st st vss 1.25f  ; 5 um
Cw_enb enb vss 1.25f  ; 5 um
Cw_vcmp vcmp vss 6.5f  ; 40 um inside the bias
.ends bias
