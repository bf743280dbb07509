* ==============================================================================
* bias.spice                     V_SG/R bias of the DCO, vcmp and vpc
* ==============================================================================
.subckt bias vdd vss en vcmp vpc

* The loop forces the V_SG of XMP1 (8 DAC units) across XR1, so I_R = V_CM/R1, and mirrors I_R/6 back
* into XMP1. Every DAC unit at V_SG = V_CM then carries V_CM/(48 R1), and I/V_CM follows 1/R1 only.
* XR1 is n-diffusion (TC1 +1.42e-3/C), so I/V_CM falls about 20 % from -40 to 105 C.
* vcmp is a separate diode (XMPD, 128 units) outside the loop, so the DAC's 0.4 nF of unit gates
* never enters the loop. vpc sits I*R2 below vcmp and gates the DAC's cascodes. R2/R1 = 1/8 makes
* the drop V_CM/3 at every temperature and corner.

* ---- core: V_CM across XR1, I_R/6 into XMP1 ---------------------------------------
XR1    vdd  a    vss  sky130_fd_pr__res_generic_nd  w=1  l=130                                                            ; 15.2 kohm, positive TC
XMP1   b    a    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=57.6   L=10   nf=8    ad=10.44  as=10.44  pd=74.9   ps=74.9   ; 8 DAC units
XMP2   c    g2   a    a    sky130_fd_pr__pfet_01v8_lvt  W=115.2  L=0.5  nf=16   ad=18.79  as=18.79  pd=134.8  ps=134.8  ; follower, body at source
XMNF   vdd  b    g2   vss  sky130_fd_pr__nfet_03v3_nvt  W=1      L=0.8   nf=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; level shift: lifts b one V_GS above g2
XMN6   g2   c    vss  vss  sky130_fd_pr__nfet_01v8      W=28.8   L=10   nf=4    ad=6.26   as=6.26   pd=44.9   ps=44.9   ; I_R/6 for XMNF
XMN3   c    c    vss  vss  sky130_fd_pr__nfet_01v8      W=172.8  L=10   nf=24   ad=27.14  as=27.14  pd=194.7  ps=194.7  ; diode of I_R, 2 uA a finger
XMN4   b    c    vss  vss  sky130_fd_pr__nfet_01v8      W=28.8   L=10   nf=4    ad=6.26   as=6.26   pd=44.9   ps=44.9   ; I_R/6 into XMP1; saturated: b sits 0.5 V above g2
XCC    b    vdd  sky130_fd_pr__cap_mim_m3_1  W=40  L=40  MF=1                                                          ; 3.3 pF: dominant pole, 75 deg

* ---- output: vcmp at the density of XMP1, vpc below it --------------------------------
XMN5   c5   c    vss  vss  sky130_fd_pr__nfet_01v8      W=460.8  L=10   nf=64   ad=69.0   as=69.0   pd=494.2  ps=494.2  ; 8/3 I_R = 126 uA into XMPD
XMN5C  vpc  c    c5   vss  sky130_fd_pr__nfet_01v8_lvt  W=460.8  L=0.5  nf=64   ad=69.0   as=69.0   pd=494.2  ps=494.2  ; self-cascode: vpc follows VDD, c5 does not
XR2    vcmp vpc  vss  sky130_fd_pr__res_generic_nd  w=1  l=16.25                                                          ; R1/8: drop 8/3 I_R R2 = V_CM/3
XMPD   vcmp vcmp vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=921.6  L=10   nf=128  ad=135.4  as=135.4  pd=971.1  ps=971.1  ; 128 DAC units: V_SG = V_CM

* ---- enable ----------------------------------------------------------------------------
XMEIP  enb  en   vdd  vdd  sky130_fd_pr__pfet_01v8      W=1      L=0.15  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMEIN  enb  en   vss  vss  sky130_fd_pr__nfet_01v8      W=0.5    L=0.15  nf=1   ad=0.145  as=0.145  pd=1.58   ps=1.58
XMOFA  a    en   vdd  vdd  sky130_fd_pr__pfet_01v8      W=2      L=0.15  nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMOFV  vcmp en   vdd  vdd  sky130_fd_pr__pfet_01v8      W=4      L=0.15  nf=1   ad=1.16   as=1.16   pd=8.58   ps=8.58   ; off: DAC units and cascodes off
XMOFB  b    en   vdd  vdd  sky130_fd_pr__pfet_01v8      W=1      L=0.15  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMOFC  c    enb  vss  vss  sky130_fd_pr__nfet_01v8      W=1      L=0.15  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

* ---- start-up ----------------------------------------------------------------------------
* With no current c is low, st rises and pulls g2 down, which opens XMP2; once I_R flows c holds st low.
XMSU1  st   enb  vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42   L=10    nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; about 1 uA; L=20 has a negative Pclm in the ss model
XMSU2  st   c    vss  vss  sky130_fd_pr__nfet_01v8      W=2      L=1     nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSU3  g2   st   vss  vss  sky130_fd_pr__nfet_01v8      W=1      L=1     nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSU4  st   enb  vss  vss  sky130_fd_pr__nfet_01v8      W=1      L=0.15  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

* ---- wire loads --------------------------------------------------------------------------
Cw_a     a     vss  3.5f   ; 20 um
Cw_b     b     vss  3.5f   ; 20 um
Cw_g2    g2    vss  1.25f  ; 5 um
Cw_c     c     vss  5f     ; 30 um
Cw_c5    c5    vss  2f     ; 10 um
Cw_st    st    vss  1.25f  ; 5 um
Cw_enb   enb   vss  1.25f  ; 5 um
Cw_vcmp  vcmp  vss  6.5f   ; 40 um
Cw_vpc   vpc   vss  3.5f   ; 20 um
.ends bias
