* ==============================================================================
* bias.spice                     V_SG/R bias of the DCO, vcmp and vpc
* ==============================================================================
.subckt bias vdd vss en vcmp vpc

* The loop forces the V_SG of XMP1 (8 DAC units) across XR1, so I_R = V_CM/R1, and mirrors I_R/6 back
* into XMP1. Every DAC unit at V_SG = V_CM then carries V_CM/(48 R1), and I/V_CM follows 1/R1 only.
* XR1 is n-diffusion (TC1 +1.42e-3/C), so I/V_CM falls about 20 % from -40 to 105 C.
* The output diode (XMPD, 128 units) sets vcmp_raw outside the loop, and vpc_raw sits I*R2 below it.
* R2/R1 = 1/8 makes the drop V_CM/3 at every temperature and corner.
*
* vcmp and vpc reach the DAC through RC filters of about 2 kHz and 4 kHz. Most of the capacitance is the
* DAC's unit and cascode gates themselves (about 0.46 nF and 45 pF), which sit on VDD through source and
* well, as XCFC and XCFP do, so a supply step moves vcmp with VDD and the units' V_SG holds. The filter
* resistors are the 300 ohm/sq poly: the kit's xhigh_po body is a voltage-dependent expression that
* ngspice gives no thermal noise, so .noise and the jitter bench would miss it.
*
* Start-up runs from the bias's own state. Once I_R flows, XMTD discharges hold from VDD. Until hold
* falls to about 1 V, a copy of the output branch (two more diodes and sinks) drives vcmp directly and
* triples the slew current and g_m. The copy is then cut off at vcmp and its sinks stop, while the
* output diode still drives vcmp through the bypass. Near 0.4 V, 2.3 to 4 us later, the bypass opens.
* Copy and bypass are off in the DC solution.

* ---- core: V_CM across XR1, I_R/6 into XMP1 ---------------------------------------
XR1    vdd  a    vss  sky130_fd_pr__res_generic_nd  w=1  l=130                                                            ; 15.2 kohm, positive TC
XMP1   b    a    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=57.6   L=10   nf=8    ad=10.44  as=10.44  pd=74.9   ps=74.9   ; 8 DAC units
XMP2   c    g2   a    a    sky130_fd_pr__pfet_01v8_lvt  W=115.2  L=0.5  nf=16   ad=18.79  as=18.79  pd=134.8  ps=134.8  ; follower, body at source
XMNF   vdd  b    g2   vss  sky130_fd_pr__nfet_03v3_nvt  W=1      L=0.8   nf=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; level shift: lifts b one V_GS above g2
XMN6   g2   c    vss  vss  sky130_fd_pr__nfet_01v8      W=28.8   L=10   nf=4    ad=6.26   as=6.26   pd=44.9   ps=44.9   ; I_R/6 for XMNF
XMN3   c    c    vss  vss  sky130_fd_pr__nfet_01v8      W=172.8  L=10   nf=24   ad=27.14  as=27.14  pd=194.7  ps=194.7  ; diode of I_R, 2 uA a finger
XMN4   b    c    vss  vss  sky130_fd_pr__nfet_01v8      W=28.8   L=10   nf=4    ad=6.26   as=6.26   pd=44.9   ps=44.9   ; I_R/6 into XMP1; saturated: b sits 0.5 V above g2
XCC    b    vdd  sky130_fd_pr__cap_mim_m3_1  W=40  L=40  MF=1                                                          ; 3.3 pF: dominant pole, 75 deg

* ---- output: vcmp_raw at the density of XMP1, vpc_raw below it ------------------------
XMN5   c5        c         vss  vss  sky130_fd_pr__nfet_01v8      W=460.8  L=10    nf=64   ad=69.0   as=69.0   pd=494.2  ps=494.2  ; 8/3 I_R = 126 uA into XMPD
XMN5C  vpc_raw   c         c5   vss  sky130_fd_pr__nfet_01v8_lvt  W=460.8  L=0.5   nf=64   ad=69.0   as=69.0   pd=494.2  ps=494.2  ; self-cascode: vpc follows VDD, c5 does not
XR2    vcmp_raw  vpc_raw   vss  sky130_fd_pr__res_generic_nd  w=1  l=16.25                                                    ; R1/8: drop 8/3 I_R R2 = V_CM/3
XMPD   vcmp_raw  vcmp_raw  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=921.6  L=10    nf=128  ad=135.4  as=135.4  pd=971.1  ps=971.1  ; 128 DAC units: V_SG = V_CM

* ---- filters and their bypass ------------------------------------------------------------
XRFC   vcmp_raw  vcmp      vss  sky130_fd_pr__res_high_po_0p35  l=214.5                                                ; 200 kohm: 1.6 kHz on the 0.46 nF of unit gates and XCFC, 0.8 kHz on twice that
XCFC   vcmp      vdd       sky130_fd_pr__cap_mim_m3_1  W=100  L=100  MF=1                                                  ; 20 pF to VDD: holds vcmp against the op-amp's input charge where no DAC is attached
XRFP   vpc_raw   vpc       vss  sky130_fd_pr__res_high_po_0p35  l=1073                                                 ; 1 Mohm: about 3 kHz with XCFP and the cascode gates
XCFP   vpc       vdd       sky130_fd_pr__cap_mim_m3_1  W=70  L=70  MF=1                                                    ; 10 pF to VDD
XMBCP  vcmp_raw  bypass_n  vcmp  vdd  sky130_fd_pr__pfet_01v8_lvt  W=20  L=0.35  nf=1  ad=5.8   as=5.8   pd=40.58  ps=40.58  ; about 150 ohm: small against 1/g_m of the diode
XMBCN  vcmp_raw  bypass    vcmp  vss  sky130_fd_pr__nfet_01v8_lvt  W=10  L=0.15  nf=1  ad=2.9   as=2.9   pd=20.58  ps=20.58  ; cancels part of the pfet's charge at release
XMBPP  vpc_raw   bypass_n  vpc   vdd  sky130_fd_pr__pfet_01v8_lvt  W=4   L=0.35  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
XMBPN  vpc_raw   bypass    vpc   vss  sky130_fd_pr__nfet_01v8_lvt  W=4   L=0.15  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58

* ---- start-up copy of the output branch -----------------------------------------------------
* The copy must match XMPD, XMN5 and R2 finger for finger: a copy 1 % off leaves vcmp 0.5 mV off
* when it is cut, which is ten times the 0.1 % of I_sum that the DAC's start is judged on.
XMPS0  copy      copy      vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=921.6  L=10    nf=128  ad=135.4  as=135.4  pd=971.1  ps=971.1  ; 128 units, as XMPD
XMPS1  copy      copy      vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=921.6  L=10    nf=128  ad=135.4  as=135.4  pd=971.1  ps=971.1
XRS    copy      copy_low  vss  sky130_fd_pr__res_generic_nd  w=1  l=8.125                                                  ; R2/2: the sinks' drains sit at vpc as XMN5C's
XMNS0  cs0       copy_gate vss  vss  sky130_fd_pr__nfet_01v8      W=460.8  L=10    nf=64   ad=69.0   as=69.0   pd=494.2  ps=494.2  ; as XMN5
XMNSC0 copy_low  copy_gate cs0  vss  sky130_fd_pr__nfet_01v8_lvt  W=460.8  L=0.5   nf=64   ad=69.0   as=69.0   pd=494.2  ps=494.2
XMNS1  cs1       copy_gate vss  vss  sky130_fd_pr__nfet_01v8      W=460.8  L=10    nf=64   ad=69.0   as=69.0   pd=494.2  ps=494.2
XMNSC1 copy_low  copy_gate cs1  vss  sky130_fd_pr__nfet_01v8_lvt  W=460.8  L=0.5   nf=64   ad=69.0   as=69.0   pd=494.2  ps=494.2

* Stop the sinks by cutting their gate from c before it is pulled down, never by their drains: a falling
* drain pulls c through 150 pF of gate and kicked vcmp by 17 mV.
XMGP   c         fast      copy_gate  vss  sky130_fd_pr__nfet_01v8  W=4  L=0.15  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMGN   copy_gate stop      vss  vss  sky130_fd_pr__nfet_01v8       W=1  L=0.15  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* copy to vcmp: the middle is held at vcmp_raw once open, so the idle copy near VDD leaks nothing into
* the filtered node (an lvt switch alone moved V_CM by 3.4 mV at 105 C)
XMCP1  copy      fast_n    copy_mid  vdd  sky130_fd_pr__pfet_01v8_lvt  W=40  L=0.35  nf=1  ad=11.6  as=11.6  pd=80.58  ps=80.58  ; 2 x 100 ohm: at W=80 the cut kicked I_sum past 0.1 %
XMCN1  copy      fast      copy_mid  vss  sky130_fd_pr__nfet_01v8_lvt  W=20  L=0.15  nf=1  ad=5.8   as=5.8   pd=40.58  ps=40.58
XMCP2  copy_mid  fast_n    vcmp      vdd  sky130_fd_pr__pfet_01v8_lvt  W=40  L=0.35  nf=1  ad=11.6  as=11.6  pd=80.58  ps=80.58
XMCN2  copy_mid  fast      vcmp      vss  sky130_fd_pr__nfet_01v8_lvt  W=20  L=0.15  nf=1  ad=5.8   as=5.8   pd=40.58  ps=40.58
XMCG   copy_mid  fast      vcmp_raw  vdd  sky130_fd_pr__pfet_01v8_lvt  W=4   L=0.35  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   ; a pfet: an nfet guard had 0.47 V of drive at ff, 105 C

* ---- timer ------------------------------------------------------------------------------------
* hold starts at VDD (en low, or coupled up by XCT as VDD ramps) and falls at about 0.25 V/us once I_R
* flows. The copy is cut about 5 us (tt) to 7 us (ss) after en and the bypass opens 2.3 to 4 us later.
* fast falls first (copy cut at vcmp, sink gates off c), stop rises one gate later (sink gates down).
XMTR   hold      en        vdd  vdd  sky130_fd_pr__pfet_01v8  W=1     L=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMTD   hold      c         vss  vss  sky130_fd_pr__nfet_01v8  W=1.5   L=10    nf=1  ad=0.435  as=0.435  pd=3.58  ps=3.58   ; about I_R/70: the copy must outlast the doubled DAC's start at ss
XCT    hold      vdd       sky130_fd_pr__cap_mim_m3_1  W=30  L=30  MF=1                                                  ; 1.9 pF
XMAP   fast_n    hold      vdd  vdd  sky130_fd_pr__pfet_01v8  W=2     L=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58   ; trips near 1 V
XMAN   fast_n    hold      vss  vss  sky130_fd_pr__nfet_01v8  W=0.42  L=1     nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XMAIP  fast      fast_n    vdd  vdd  sky130_fd_pr__pfet_01v8  W=0.84  L=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XMAIN  fast      fast_n    vss  vss  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XMASP  stop      fast      vdd  vdd  sky130_fd_pr__pfet_01v8  W=0.84  L=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XMASN  stop      fast      vss  vss  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XMBP   bypass_n  hold      vdd  vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=2     nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42   ; trips near 0.4 V
XMBN   bypass_n  hold      vss  vss  sky130_fd_pr__nfet_01v8  W=2     L=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58
XMBIP  bypass    bypass_n  vdd  vdd  sky130_fd_pr__pfet_01v8  W=0.84  L=0.15  nf=1  ad=0.244  as=0.244  pd=2.26  ps=2.26
XMBIN  bypass    bypass_n  vss  vss  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42

* ---- enable ----------------------------------------------------------------------------
XMEIP  enb  en   vdd  vdd  sky130_fd_pr__pfet_01v8      W=1      L=0.15  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMEIN  enb  en   vss  vss  sky130_fd_pr__nfet_01v8      W=0.5    L=0.15  nf=1   ad=0.145  as=0.145  pd=1.58   ps=1.58
XMOFA  a    en   vdd  vdd  sky130_fd_pr__pfet_01v8      W=2      L=0.15  nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMOFV  vcmp_raw en   vdd  vdd  sky130_fd_pr__pfet_01v8      W=4      L=0.15  nf=1   ad=1.16   as=1.16   pd=8.58   ps=8.58   ; off: DAC units and cascodes off
XMOFB  b    en   vdd  vdd  sky130_fd_pr__pfet_01v8      W=1      L=0.15  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMOFC  c    enb  vss  vss  sky130_fd_pr__nfet_01v8      W=1      L=0.15  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

* ---- start-up ----------------------------------------------------------------------------
* With no current c is low, st rises and pulls g2 down, which opens XMP2; once I_R flows c holds st low.
* XMSU5 charges c directly while st is high, because the copy's sinks triple c's gate load.
XMSU1  st   enb  vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42   L=10    nf=1   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; about 1 uA; L=20 has a negative Pclm in the ss model
XMSU2  st   c    vss  vss  sky130_fd_pr__nfet_01v8      W=2      L=1     nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSU3  g2   st   vss  vss  sky130_fd_pr__nfet_01v8      W=1      L=1     nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSU4  st   enb  vss  vss  sky130_fd_pr__nfet_01v8      W=1      L=0.15  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSU5  vdd  st   c    vss  sky130_fd_pr__nfet_01v8      W=6      L=1     nf=1   ad=1.74   as=1.74   pd=12.58  ps=12.58  ; off once c passes V_T and st falls

* ---- wire loads --------------------------------------------------------------------------
Cw_a     a     vss  3.5f   ; 20 um
Cw_b     b     vss  3.5f   ; 20 um
Cw_g2    g2    vss  1.25f  ; 5 um
Cw_c     c     vss  5f     ; 30 um
Cw_c5    c5    vss  2f     ; 10 um
Cw_st    st    vss  1.25f  ; 5 um
Cw_enb   enb   vss  1.25f  ; 5 um
Cw_vcmp  vcmp_raw  vss  6.5f   ; 40 um
Cw_vpc   vpc_raw   vss  3.5f   ; 20 um
.ends bias
