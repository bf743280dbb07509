Plurell ring supply bench
* ==============================================================================
* ring_supply.sp                    ring-alone supply sensitivity, settled reads
* ==============================================================================
.option method=trap

* The DAC is replaced by a fixed current into a copy of its summing stack, and the bias sets vcmp.
* Any frequency change with VDD is then the ring's, its replica's and its op-amp's own, plus the
* bias's V_CM term (under 0.1 % of V_CM over the supply range). A fixed V_CM cannot serve every
* corner: 0.84 V at ff, -40 C asks more drop than the loads give at band 0, and vr rails.

* ---- supply and inputs ------------------------------------------------------------
Vdd    vdd   0     {vdd}
Vamr   vdd   vddr  0
Ven    ens   0     {vdd}
Ren    ens   en    2k                    $ a kit buffer's output resistance
XB     vdd   0     en    vcmp  vpc  bias
Cvpc   vpc   0     18.5f                 $ wire to the DAC's cascode gates
Isum   vdd   vn    389u                  $ I_sum of band 0 code 0 and band 31 code 1023 at tt, 25 C
XSC    vn    vn    us    0  sky130_fd_pr__nfet_01v8_lvt  W=120    L=0.25   nf=30  ad=18.56   as=18.56   pd=137.28  ps=137.28
XSB    us    vn    0     0  sky130_fd_pr__nfet_01v8      W=212.1  L=1.77  nf=30  ad=32.805  as=32.805  pd=235.52  ps=235.52
Cw_vn  vn    0     18.5f
Cw_us  us    0     1.5f

* ---- replica loop and ring ----------------------------------------------------------
XOP    vdd   0     rep   vcmp  vr  opamp
XREP   vddr  0     vr    vn    rep replica
XRING  vddr  0     vr    vn    p1  n1  p2  n2  p3  n3  ring
Cw_vr  vr    0     12.5f
Cw_rep rep   0     3.5f

* ---- d2s on every stage, each loaded like the fcbuf or div2 input ---------------------
XS1    vdd   0     p1    n1    o1  g1p g1n d2s
XS2    vdd   0     p2    n2    o2  g2p g2n d2s
XS3    vdd   0     p3    n3    o3  g3p g3n d2s
XL1n   vdd   o1    0     0     sky130_fd_pr__nfet_01v8  W=1  L=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XL1p   0     o1    vdd   vdd   sky130_fd_pr__pfet_01v8  W=2  L=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XL2n   vdd   o2    0     0     sky130_fd_pr__nfet_01v8  W=1  L=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XL2p   0     o2    vdd   vdd   sky130_fd_pr__pfet_01v8  W=2  L=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XL3n   vdd   o3    0     0     sky130_fd_pr__nfet_01v8  W=1  L=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XL3p   0     o3    vdd   vdd   sky130_fd_pr__pfet_01v8  W=2  L=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
Cw_o1  o1    0     2f
Cw_o2  o2    0     2f
Cw_o3  o3    0     2f

* ---- kick ------------------------------------------------------------------------------
Ik     p1    0     pulse(0 50u 0.1n 20p 20p 100p 1)

.control
set num_threads=1

* Periods are timed from 44 ns, after the replica loop has settled (it takes 24 to 45 ns). The run
* lasts 72 ns, so that ten periods and the wait for the first rise fit down to 0.4 GHz.
compose isums values 389u 1375u
compose vdds  values 1.71 1.89
let fk = vector(4)*0
let k = 0
let p = 0
while p < 2
  let ii = isums[p]
  alter isum dc = ii
  let q = 0
  while q < 2
    let vv = vdds[q]
    alter vdd dc = vv
    alter ven dc = vv
    tran 15p 72n 0 15p
    let vd = v(p1) - v(n1)
    meas tran ta when vd=0 rise=1 td=44n > /dev/null
    meas tran tb when vd=0 rise=11 td=44n > /dev/null
    let fk[k] = 10/(tb - ta)
    let k = k + 1
    let q = q + 1
  end
  let p = p + 1
end

let f_lo_171_mhz = fk[0]/1e6
let f_lo_189_mhz = fk[1]/1e6
let f_hi_171_mhz = fk[2]/1e6
let f_hi_189_mhz = fk[3]/1e6
let sens_lo = abs(fk[1] - fk[0]) / (0.5*(fk[1] + fk[0])) / 0.1
let sens_hi = abs(fk[3] - fk[2]) / (0.5*(fk[3] + fk[2])) / 0.1
let sens_max = sens_lo
if sens_hi > sens_max
  let sens_max = sens_hi
end
print f_lo_171_mhz f_lo_189_mhz f_hi_171_mhz f_hi_189_mhz
print sens_lo sens_hi sens_max
.endc
.end
