Plurell ring bench
* ==============================================================================
* ring.sp                    ring, replica loop and d2s at three codes
* ==============================================================================
.option method=trap
Vdd vdd 0 {vdd}
Vamr vdd vddr 0
Vamd vdd vddd 0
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
Vbt0 sbt0 0 0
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
Vbt30 sbt30 0 0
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
* op-amp: inp = rep, inn = vcmp (see analog/opamp.spice)
XOP vdd 0 rep vcmp vr opamp
XREP vddr 0 vr vn rep replica
XRING vddr 0 vr vn p1 n1 p2 n2 p3 n3 ring
XS1 vddd 0 p1 n1 o1 gp1 gn1 d2s
XS2 vddd 0 p2 n2 o2 gp2 gn2 d2s
XS3 vddd 0 p3 n3 o3 gp3 gn3 d2s
XL1n vdd o1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1p 0 o1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_o1 o1 0 2f
XL2n vdd o2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2p 0 o2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_o2 o2 0 2f
XL3n vdd o3 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL3p 0 o3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_o3 o3 0 2f
* kick: released at the start of each transient
Ik p1 0 pulse(0 50u 0.1n 20p 20p 100p 1)
.control
set num_threads=1
op
let tmp = v(vdd)
set vh = "$&tmp"
setplot const
compose cbs values 0 16 31
compose ccs values 0 512 1023
let fk = vector(3)*0 - 1
let dk1 = vector(3)*0 - 1
let dk2 = vector(3)*0 - 1
let dk3 = vector(3)*0 - 1
let irk = vector(3)*0
let frk = vector(3)*0 - 1
let idk = vector(3)*0
let vrk = vector(3)*0
let vcmk = vector(3)*0
let p = 0
while p < 3
  let cb = const.cbs[p]
  let cc = const.ccs[p]
  let ct = floor(cc/32)
  let cn = cc - 32*ct
  let j = 0
  while j < 31
    if j < cb
      alter vbt$&j dc = $vh
    else
      alter vbt$&j dc = 0
    end
    if j < ct
      alter vft$&j dc = $vh
    else
      alter vft$&j dc = 0
    end
    let j = j + 1
  end
  let j = 0
  while j < 5
    let bit = floor(cn/(2^j)) - 2*floor(cn/(2^(j+1)))
    if bit > 0.5
      alter vfb$&j dc = $vh
    else
      alter vfb$&j dc = 0
    end
    let j = j + 1
  end
  op
  let const.vrk[p] = v(vr)
  let const.vcmk[p] = v(vdd) - v(vcmp)
  tran 12p 40n 0 12p
  let hv = v(vdd)[0]/2
  let fr = -1
  let ra = 0
  let rb = 0
  meas tran ra when v(o1)=hv rise=1 td=12n > /dev/null
  meas tran rb when v(o1)=hv rise=11 td=12n > /dev/null
  if rb > ra
    let fr = 10/(rb - ra)
    let const.fk[p] = fr/1e6
  end
  let vd = v(p1) - v(n1)
  let sa = 0
  let sb = 0
  meas tran sa when vd=0 rise=1 td=12n > /dev/null
  meas tran sb when vd=0 rise=11 td=12n > /dev/null
  if sb > sa
    let const.frk[p] = 10/(sb - sa)/1e6
  end
  meas tran fa1 when v(o1)=hv fall=1 td=ra > /dev/null
  meas tran fb1 when v(o1)=hv fall=11 td=ra > /dev/null
  meas tran qa2 when v(o2)=hv rise=1 td=12n > /dev/null
  meas tran qb2 when v(o2)=hv rise=11 td=12n > /dev/null
  meas tran fa2 when v(o2)=hv fall=1 td=qa2 > /dev/null
  meas tran fb2 when v(o2)=hv fall=11 td=qa2 > /dev/null
  meas tran qa3 when v(o3)=hv rise=1 td=12n > /dev/null
  meas tran qb3 when v(o3)=hv rise=11 td=12n > /dev/null
  meas tran fa3 when v(o3)=hv fall=1 td=qa3 > /dev/null
  meas tran fb3 when v(o3)=hv fall=11 td=qa3 > /dev/null
  if fr > 0
    let const.dk1[p] = 100*((fa1 + fb1)/2 - (ra + rb)/2)/((rb - ra)/10)
    let const.dk2[p] = 100*((fa2 + fb2)/2 - (qa2 + qb2)/2)/((qb2 - qa2)/10)
    let const.dk3[p] = 100*((fa3 + fb3)/2 - (qa3 + qb3)/2)/((qb3 - qa3)/10)
  end
  meas tran irr avg i(vamr) from=12n to=40n > /dev/null
  meas tran idd avg i(vamd) from=12n to=40n > /dev/null
  let const.irk[p] = irr*1e6
  let const.idk[p] = idd*1e6
  setplot const
  let p = p + 1
end
let vcm_v = vcmk[1]
let vr_b0c0_v = vrk[0]
let vr_b31c1023_v = vrk[2]
print vcm_v vr_b0c0_v vr_b31c1023_v
if fk[0] > 0
  let f_b0c0_mhz = fk[0]
  let duty_lo_pct = dk1[0]
  print f_b0c0_mhz duty_lo_pct
else
  echo "no oscillation at band 0 code 0"
end
if fk[1] > 0
  let f_b16c512_mhz = fk[1]
  let duty1_pct = dk1[1]
  let duty2_pct = dk2[1]
  let duty3_pct = dk3[1]
  let ring_ua = irk[1]
  let d2s_ua = idk[1]
  print f_b16c512_mhz duty1_pct duty2_pct duty3_pct ring_ua d2s_ua
else
  echo "no oscillation at band 16 code 512"
end
if fk[2] > 0
  let f_b31c1023_mhz = fk[2]
  let duty_hi_pct = dk1[2]
  print f_b31c1023_mhz duty_hi_pct
else
  echo "no oscillation at band 31 code 1023"
end

* ---- top code through the d2s ----------------------------------------------------
* The d2s passes the top code when its output runs at the ring's own frequency over the same ten
* periods: a dropped edge lowers the ratio by a tenth.
let d2s_top_clock = 0
if frk[2] > 0
  let top_clock_ratio = fk[2]/frk[2]
  if abs(top_clock_ratio - 1) < 0.002
    let d2s_top_clock = 1
  end
  print top_clock_ratio
else
  echo "the ring does not oscillate at band 31 code 1023"
end
print d2s_top_clock
.endc
.end
