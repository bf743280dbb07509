Plurell op-amp bench
* ==============================================================================
* opamp.sp                         phase margin and settling of the replica loop
* ==============================================================================

* vr carries six pfet_01v8_lvt W=89.6 L=0.7 with source, drain and body at vdd for the ring's control
* gates. In inversion they hold a little more capacitance than in the ring, so the margin read is the
* lower one. The loop is broken at the op-amp's input gate (1 MH carries the DC, 1 F injects the AC).
* A second op-amp (XOPI, its output unloaded) hangs on rep, so rep carries the input pair's gate
* capacitance that the break takes away from the loop.
* Settling is band 0 to 1 and band 30 to 31, the bt line with a 100 ps edge through 2 kohm, until vr
* stays within 2 % of its step.

.option method=trap
Vdd vdd 0 {vdd}
Vop vdd vdda 0
Ven ens 0 {vdd}
Ren ens en 2k
XB vdd 0 en vcmp vpc bias
XD vdd 0 vcmp vpc
+ bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11
+ bt12 bt13 bt14 bt15 bt16 bt17 bt18 bt19 bt20 bt21 bt22 bt23
+ bt24 bt25 bt26 bt27 bt28 bt29 bt30 ft0 ft1 ft2 ft3 ft4
+ ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15 ft16
+ ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28
+ ft29 ft30 fb0 fb1 fb2 fb3 fb4
+ vn dac
Vbt0 sbt0 0 pwl(0 0 100n 0 100.1n 0)
Rbt0 sbt0 bt0 2k
Vbt1 sbt1 0 0
Rbt1 sbt1 bt1 2k
Vbt2 sbt2 0 0
Rbt2 sbt2 bt2 2k
Vbt3 sbt3 0 0
Rbt3 sbt3 bt3 2k
Vbt4 sbt4 0 0
Rbt4 sbt4 bt4 2k
Vbt5 sbt5 0 0
Rbt5 sbt5 bt5 2k
Vbt6 sbt6 0 0
Rbt6 sbt6 bt6 2k
Vbt7 sbt7 0 0
Rbt7 sbt7 bt7 2k
Vbt8 sbt8 0 0
Rbt8 sbt8 bt8 2k
Vbt9 sbt9 0 0
Rbt9 sbt9 bt9 2k
Vbt10 sbt10 0 0
Rbt10 sbt10 bt10 2k
Vbt11 sbt11 0 0
Rbt11 sbt11 bt11 2k
Vbt12 sbt12 0 0
Rbt12 sbt12 bt12 2k
Vbt13 sbt13 0 0
Rbt13 sbt13 bt13 2k
Vbt14 sbt14 0 0
Rbt14 sbt14 bt14 2k
Vbt15 sbt15 0 0
Rbt15 sbt15 bt15 2k
Vbt16 sbt16 0 0
Rbt16 sbt16 bt16 2k
Vbt17 sbt17 0 0
Rbt17 sbt17 bt17 2k
Vbt18 sbt18 0 0
Rbt18 sbt18 bt18 2k
Vbt19 sbt19 0 0
Rbt19 sbt19 bt19 2k
Vbt20 sbt20 0 0
Rbt20 sbt20 bt20 2k
Vbt21 sbt21 0 0
Rbt21 sbt21 bt21 2k
Vbt22 sbt22 0 0
Rbt22 sbt22 bt22 2k
Vbt23 sbt23 0 0
Rbt23 sbt23 bt23 2k
Vbt24 sbt24 0 0
Rbt24 sbt24 bt24 2k
Vbt25 sbt25 0 0
Rbt25 sbt25 bt25 2k
Vbt26 sbt26 0 0
Rbt26 sbt26 bt26 2k
Vbt27 sbt27 0 0
Rbt27 sbt27 bt27 2k
Vbt28 sbt28 0 0
Rbt28 sbt28 bt28 2k
Vbt29 sbt29 0 0
Rbt29 sbt29 bt29 2k
Vbt30 sbt30 0 pwl(0 0 100n 0 100.1n 0)
Rbt30 sbt30 bt30 2k
Vft0 sft0 0 0
Rft0 sft0 ft0 2k
Vft1 sft1 0 0
Rft1 sft1 ft1 2k
Vft2 sft2 0 0
Rft2 sft2 ft2 2k
Vft3 sft3 0 0
Rft3 sft3 ft3 2k
Vft4 sft4 0 0
Rft4 sft4 ft4 2k
Vft5 sft5 0 0
Rft5 sft5 ft5 2k
Vft6 sft6 0 0
Rft6 sft6 ft6 2k
Vft7 sft7 0 0
Rft7 sft7 ft7 2k
Vft8 sft8 0 0
Rft8 sft8 ft8 2k
Vft9 sft9 0 0
Rft9 sft9 ft9 2k
Vft10 sft10 0 0
Rft10 sft10 ft10 2k
Vft11 sft11 0 0
Rft11 sft11 ft11 2k
Vft12 sft12 0 0
Rft12 sft12 ft12 2k
Vft13 sft13 0 0
Rft13 sft13 ft13 2k
Vft14 sft14 0 0
Rft14 sft14 ft14 2k
Vft15 sft15 0 0
Rft15 sft15 ft15 2k
Vft16 sft16 0 0
Rft16 sft16 ft16 2k
Vft17 sft17 0 0
Rft17 sft17 ft17 2k
Vft18 sft18 0 0
Rft18 sft18 ft18 2k
Vft19 sft19 0 0
Rft19 sft19 ft19 2k
Vft20 sft20 0 0
Rft20 sft20 ft20 2k
Vft21 sft21 0 0
Rft21 sft21 ft21 2k
Vft22 sft22 0 0
Rft22 sft22 ft22 2k
Vft23 sft23 0 0
Rft23 sft23 ft23 2k
Vft24 sft24 0 0
Rft24 sft24 ft24 2k
Vft25 sft25 0 0
Rft25 sft25 ft25 2k
Vft26 sft26 0 0
Rft26 sft26 ft26 2k
Vft27 sft27 0 0
Rft27 sft27 ft27 2k
Vft28 sft28 0 0
Rft28 sft28 ft28 2k
Vft29 sft29 0 0
Rft29 sft29 ft29 2k
Vft30 sft30 0 0
Rft30 sft30 ft30 2k
Vfb0 sfb0 0 0
Rfb0 sfb0 fb0 2k
Vfb1 sfb1 0 0
Rfb1 sfb1 fb1 2k
Vfb2 sfb2 0 0
Rfb2 sfb2 fb2 2k
Vfb3 sfb3 0 0
Rfb3 sfb3 fb3 2k
Vfb4 sfb4 0 0
Rfb4 sfb4 fb4 2k
XOP vdda 0 inpx vcmp vr opamp
XOPI vdd 0 rep vcmp vri opamp
XREP vdd 0 vr vn rep replica
Lbrk rep inpx 1e6
Cbrk inpx inj 1
Vinj inj 0 dc 0 ac 1
* the ring's control gates on vr (6 x W=89.6 L=0.7)
XG0 vdd vr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=89.6 L=0.7 nf=16 ad=14.616 as=14.616 pd=106.02 ps=106.02
XG1 vdd vr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=89.6 L=0.7 nf=16 ad=14.616 as=14.616 pd=106.02 ps=106.02
XG2 vdd vr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=89.6 L=0.7 nf=16 ad=14.616 as=14.616 pd=106.02 ps=106.02
XG3 vdd vr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=89.6 L=0.7 nf=16 ad=14.616 as=14.616 pd=106.02 ps=106.02
XG4 vdd vr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=89.6 L=0.7 nf=16 ad=14.616 as=14.616 pd=106.02 ps=106.02
XG5 vdd vr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=89.6 L=0.7 nf=16 ad=14.616 as=14.616 pd=106.02 ps=106.02
* the ring's 3 x 42 short tail units on vn, drains at the ring's tail level
XTU   utu  vn  0    0  sky130_fd_pr__nfet_01v8      W=554.4   L=0.6    nf=126  ad=81.664   as=81.664   pd=600.32   ps=600.32
XTUC  vtl  vn  utu  0  sky130_fd_pr__nfet_01v8_lvt  W=504  L=0.25    nf=126  ad=74.24  as=74.24  pd=549.12  ps=549.12
Vtl vtl 0 1.1
Cw_vr vr 0 31f
.control
set num_threads=1
op
let tmp = v(vdd)
set vh = "$&tmp"
* lowest current: band 0, code 0 (every line low)
op
let tmp = abs(v(rep) - v(vcmp))*1e3
set erlo = "$&tmp"
ac dec 20 1k 10g
let tl = -v(rep)/v(inpx)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac fu when tdb=0 > /dev/null
meas ac ph find tph at=fu > /dev/null
meas ac g0 find tdb at=1e3 > /dev/null
* the continuous phase can run a whole turn past the crossover's, so it is wrapped into (-360, 0]
let tmp = 180 + ph - 360*floor((ph + 360)/360)
set pmlo = "$&tmp"
let tmp = fu/1e6
set fulo = "$&tmp"
let tmp = g0
set g0lo = "$&tmp"
* highest current: band 31, code 1023
let j = 0
while j < 31
  alter vbt$&j dc = $vh
  alter vft$&j dc = $vh
  let j = j + 1
end
let j = 0
while j < 5
  alter vfb$&j dc = $vh
  let j = j + 1
end
op
let tmp = abs(v(rep) - v(vcmp))*1e3
set erhi = "$&tmp"
ac dec 20 1k 10g
let tl = -v(rep)/v(inpx)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac fu when tdb=0 > /dev/null
meas ac ph find tph at=fu > /dev/null
let tmp = 180 + ph - 360*floor((ph + 360)/360)
set pmhi = "$&tmp"
let tmp = fu/1e6
set fuhi = "$&tmp"
* error at mid range: band 16, code 512
let j = 0
while j < 31
  if j < 16
    alter vbt$&j dc = $vh
  else
    alter vbt$&j dc = 0
  end
  alter vft$&j dc = 0
  let j = j + 1
end
let j = 0
while j < 16
  alter vft$&j dc = $vh
  let j = j + 1
end
let j = 0
while j < 5
  alter vfb$&j dc = 0
  let j = j + 1
end
op
let tmp = (v(rep) - v(vcmp))*1e3
set errmv = "$&tmp"
let tmp = i(vop)*1e6
set iop = "$&tmp"
* input-referred noise of the op-amp's own devices at 1 MHz (point 10), white and flicker apart
noise v(vr) vinj dec 10 100k 10meg 1
setplot previous
let k = 10
let gain2 = (onoise_spectrum[k]/inoise_spectrum[k])^2
let nall = 0
let nfl = 0
foreach dev xmb.msky130_fd_pr__nfet_01v8 xmbp.msky130_fd_pr__nfet_01v8 xmpb.msky130_fd_pr__pfet_01v8 xmbc.msky130_fd_pr__nfet_01v8 xmpc.msky130_fd_pr__pfet_01v8 xcf.msky130_fd_pr__pfet_01v8_lvt xmt.msky130_fd_pr__nfet_01v8 xm1.msky130_fd_pr__nfet_01v8_lvt xm2.msky130_fd_pr__nfet_01v8_lvt xm3.msky130_fd_pr__pfet_01v8 xm4.msky130_fd_pr__pfet_01v8 xm5.msky130_fd_pr__pfet_01v8 xm6.msky130_fd_pr__pfet_01v8 xm9.msky130_fd_pr__nfet_01v8 xm10.msky130_fd_pr__nfet_01v8 xco1.msky130_fd_pr__pfet_01v8_lvt xco2.msky130_fd_pr__pfet_01v8_lvt xco3.msky130_fd_pr__pfet_01v8_lvt
  let nall = nall + onoise.m.xop.{$dev}[k]^2
  let nfl = nfl + onoise.m.xop.{$dev}.1overf[k]^2
end
foreach res xrb.x0.rend1 xrb.x0.rend2 xrc.x0.rend1 xrc.x0.rend2 xrf.x0.rend1 xrf.x0.rend2 xr9.x0.rbody xr9.x0.rhead xr10.x0.rbody xr10.x0.rhead xrz.x0.rbody xrz.x0.rhead
  let nall = nall + onoise_r.xop.{$res}[k]^2
  let nfl = nfl + onoise_r.xop.{$res}_1overf[k]^2
end
let tmp = frequency[k]
set fnoise = "$&tmp"
let tmp = sqrt((nall - nfl)/gain2)*1e9
set enw = "$&tmp"
let tmp = sqrt(nfl/gain2)*1e9
set enf = "$&tmp"
* settling: close the loop for the transient (the break's L and C made negligible)
alter lbrk = 1e-12
alter cbrk = 1e-18
let j = 0
while j < 31
  alter vbt$&j dc = 0
  alter vft$&j dc = 0
  let j = j + 1
end
let j = 0
while j < 5
  alter vfb$&j dc = 0
  let j = j + 1
end
alter vbt0 pwl = [ 0 0 100n 0 100.1n $vh ]
tran 0.2n 400n
meas tran va avg v(vr) from=90n to=100n > /dev/null
meas tran vb avg v(vr) from=380n to=400n > /dev/null
let tol = 0.02*abs(vb - va)
let hi = vb + tol
let lo = vb - tol
let ts = 0
let t1 = 0
if vb < va
  meas tran t1 when v(vr)=hi cross=last > /dev/null
else
  meas tran t1 when v(vr)=lo cross=last > /dev/null
end
let ts = t1
let tmp = (ts - 100.1e-9)*1e9
set stlo = "$&tmp"
let tmp = (vb - va)*1e3
set dvlo = "$&tmp"
alter vbt0 pwl = [ 0 $vh 100n $vh 100.1n $vh ]
let j = 1
while j < 30
  alter vbt$&j dc = $vh
  let j = j + 1
end
let j = 0
while j < 31
  alter vft$&j dc = $vh
  let j = j + 1
end
let j = 0
while j < 5
  alter vfb$&j dc = $vh
  let j = j + 1
end
alter vbt30 pwl = [ 0 0 100n 0 100.1n $vh ]
tran 0.2n 400n
meas tran va avg v(vr) from=90n to=100n > /dev/null
meas tran vb avg v(vr) from=380n to=400n > /dev/null
let tol = 0.02*abs(vb - va)
let hi = vb + tol
let lo = vb - tol
let ts = 0
let t1 = 0
if vb < va
  meas tran t1 when v(vr)=hi cross=last > /dev/null
else
  meas tran t1 when v(vr)=lo cross=last > /dev/null
end
let ts = t1
let tmp = (ts - 100.1e-9)*1e9
set sthi = "$&tmp"
let pm_lo_deg = $pmlo
let pm_hi_deg = $pmhi
let pm_min_deg = pm_lo_deg
if pm_hi_deg < pm_min_deg
  let pm_min_deg = pm_hi_deg
end
let fu_lo_mhz = $fulo
let fu_hi_mhz = $fuhi
let tgain_lo_db = $g0lo
let settle_lo_ns = $stlo
let settle_hi_ns = $sthi
let settle_ns = settle_lo_ns
if settle_hi_ns > settle_ns
  let settle_ns = settle_hi_ns
end
let stok = 1
if settle_lo_ns < 0
  let stok = 0
end
if settle_hi_ns < 0
  let stok = 0
end
let dvr_lo_mv = $dvlo
let err_mv = $errmv
let rep_err_mv = abs(err_mv)
if $erlo > rep_err_mv
  let rep_err_mv = $erlo
end
if $erhi > rep_err_mv
  let rep_err_mv = $erhi
end
let iop_ua = $iop
let noise_f_hz = $fnoise
let en_white_nv = $enw
let en_flicker_nv = $enf
print pm_lo_deg pm_hi_deg pm_min_deg fu_lo_mhz fu_hi_mhz tgain_lo_db
print dvr_lo_mv err_mv rep_err_mv iop_ua
print noise_f_hz en_white_nv en_flicker_nv
if stok > 0
  print settle_lo_ns settle_hi_ns settle_ns
else
  echo "settling not measured: vr never crossed its settling band"
end
.endc
.end
