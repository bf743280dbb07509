Plurell DAC bench
* ==============================================================================
* dac.sp                                 transfer, steps and settling of the DAC
* ==============================================================================

* vn carries a stand-in for the ring's 126 short tail units and the replica's 42 long ones (drains at
* 1.2 V). I_sum is read on a 30-TU copy of the summing stack whose drain follows vn, so the probe draws
* nothing from vn.
* Transient I_sum is read from v(vn): a branch current rings under trap by more than the 0.1 % or 1 LSB
* asked. A current tolerance becomes a voltage one through the slope of the static points band 15 to 16
* at code 0. The band step runs at 0.2 ns maximum step, since at 1 ns trap left a false 2-LSB tail at ff.

.option method=trap
Vdd vdd 0 {vdd}
Ven ens 0 dc {vdd} pwl(0 0 100n 0 100.1n {vdd})
Ren ens en 2k
XB vdd 0 en vcmp vpc bias
Vmd vdd vddd 0
XD vddd 0 vcmp vpc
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
Vst15 sst15 sbt15 dc 0 pwl(0 0 1 0)
Rbt15 sst15 bt15 2k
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
* ring and replica tails stand-in: 126 short and 42 long self-cascode TU at gate vn, drains at 1.2 V
XTL   utl  vn  0    0  sky130_fd_pr__nfet_01v8      W=554.4   L=0.6    nf=126  ad=81.664   as=81.664   pd=600.32   ps=600.32
XTLC  tl   vn  utl  0  sky130_fd_pr__nfet_01v8_lvt  W=504  L=0.25    nf=126  ad=74.24  as=74.24  pd=549.12  ps=549.12
XTR   utr  vn  0    0  sky130_fd_pr__nfet_01v8      W=296.94  L=1.77   nf=42   ad=45.107   as=45.107   pd=323.84   ps=323.84
XTRC  tl   vn  utr  0  sky130_fd_pr__nfet_01v8_lvt  W=168     L=0.25    nf=42   ad=25.52    as=25.52    pd=188.76   ps=188.76
Vtl   tl   0   1.2
Cvn vn 0 56f
* I_sum probe: 30-TU copy of the summing stack, drain held at v(vn)
XPR   upr  vn  0    0  sky130_fd_pr__nfet_01v8      W=212.1   L=1.77   nf=30   ad=32.805   as=32.805   pd=235.52   ps=235.52
XPRC  pr   vn  upr  0  sky130_fd_pr__nfet_01v8_lvt  W=120     L=0.25    nf=30   ad=18.56    as=18.56    pd=137.28   ps=137.28
Epr   pr   0   vn   0  1
.control
set num_threads=1
op
let tmp = v(vdd)
set vh = "$&tmp"
setplot const
compose pb values 0 31 0 1 15 15 16 30 30 31 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose pt values 0 31 31 0 0 31 0 0 31 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose pn values 0 31 31 0 0 31 0 0 31 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 31 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
let isum = vector(103)*0
let isumt = vector(6)*0
let vnv = vector(103)*0
let p = 0
while p < 103
  let cb = const.pb[p]
  let ct = const.pt[p]
  let cn = const.pn[p]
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
  let const.isum[const.p] = -i(epr)
  let const.vnv[const.p] = v(vn)
  let p = const.p + 1
end
let cb = 15
let ct = 16
let cn = 0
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
setplot const
let gvn = ( const.vnv[6] - const.vnv[4] ) / ( const.isum[6] - const.isum[4] )
let dvlsb = ( const.vnv[6] - const.vnv[4] ) * ( const.isum[2] - const.isum[0] ) / 1023 / ( const.isum[6] - const.isum[4] )
tran 10n 12u
let vv = v(vn)
let k = length(vv) - 1
let sw = 0
let sv = 0
while time[k-1] >= 12e-6 - 100e-9
  let sw = sw + (time[k] - time[k-1])
  let sv = sv + 0.5*(vv[k] + vv[k-1])*(time[k] - time[k-1])
  let k = k - 1
end
let vf15 = sv/sw
let k = length(vv) - 1
let t01 = 0
while k > 0
  if abs(vv[k] - vf15) > 0.0005*(const.isum[4] + const.isum[5])*const.gvn
    let t01 = time[k]
    break
  end
  let k = k - 1
end
let tmp = (t01 - 100e-9)*1e6
set ts01 = "$&tmp"
let vv = v(vn)
let k = length(vv) - 1
let sw = 0
let sv = 0
while time[k-1] >= 12e-6 - 100e-9
  let sw = sw + (time[k] - time[k-1])
  let sv = sv + 0.5*(vv[k] + vv[k-1])*(time[k] - time[k-1])
  let k = k - 1
end
let vf15b = sv/sw
let k = length(vv) - 1
let t1 = 0
while k > 0
  if abs(vv[k] - vf15b) > 0.005*(const.isum[4] + const.isum[5])*const.gvn
    let t1 = time[k]
    break
  end
  let k = k - 1
end
let tmp = (t1 - 100e-9)*1e6
set ts1 = "$&tmp"
let cb = 16
let ct = 16
let cn = 0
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
let tmp = i(vmd)*1e6
set idd = "$&tmp"
let tmp = -i(epr)
set i512 = "$&tmp"
tran 10n 12u
let vv = v(vn)
let k = length(vv) - 1
let sw = 0
let sv = 0
while time[k-1] >= 12e-6 - 100e-9
  let sw = sw + (time[k] - time[k-1])
  let sv = sv + 0.5*(vv[k] + vv[k-1])*(time[k] - time[k-1])
  let k = k - 1
end
let vf512 = sv/sw
let k = length(vv) - 1
let t512 = 0
while k > 0
  if abs(vv[k] - vf512) > 0.001*$i512*const.gvn
    let t512 = time[k]
    break
  end
  let k = k - 1
end
let tmp = (t512 - 100e-9)*1e6
set ts512 = "$&tmp"
let cb = 16
let ct = 16
let cn = 31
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
tran 10n 12u
let vv = v(vn)
let k = length(vv) - 1
let sw = 0
let sv = 0
while time[k-1] >= 12e-6 - 100e-9
  let sw = sw + (time[k] - time[k-1])
  let sv = sv + 0.5*(vv[k] + vv[k-1])*(time[k] - time[k-1])
  let k = k - 1
end
let vf543 = sv/sw
let k = length(vv) - 1
let t543 = 0
while k > 0
  if abs(vv[k] - vf543) > 0.001*$i512*const.gvn
    let t543 = time[k]
    break
  end
  let k = k - 1
end
let tmp = (t543 - 100e-9)*1e6
set ts543 = "$&tmp"
let cb = 15
let ct = 16
let cn = 0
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
alter @ven[pwl] = [ 0 $vh 1 $vh ]
alter @vst15[pwl] = [ 0 0 100n 0 100.1n $vh ]
tran 0.1n 300n 0 0.2n
let vv = v(vn)
let k = length(vv) - 1
let sw = 0
let sv = 0
while time[k-1] >= 300e-9 - 100e-9
  let sw = sw + (time[k] - time[k-1])
  let sv = sv + 0.5*(vv[k] + vv[k-1])*(time[k] - time[k-1])
  let k = k - 1
end
let vfb = sv/sw
let k = length(vv) - 1
let tb = 0
while k > 0
  if abs(vv[k] - vfb) > const.dvlsb
    let tb = time[k]
    break
  end
  let k = k - 1
end
let tmp = (tb - 100e-9)*1e9
set tbs = "$&tmp"
alter @vst15[pwl] = [ 0 0 1 0 ]
let q = 0
option temp = -40
let cb = 15
let ct = 0
let cn = 0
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
let const.isumt[0] = -i(epr)
let cb = 15
let ct = 31
let cn = 31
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
let const.isumt[1] = -i(epr)
let cb = 16
let ct = 0
let cn = 0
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
let const.isumt[2] = -i(epr)
option temp = 105
let cb = 15
let ct = 0
let cn = 0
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
let const.isumt[3] = -i(epr)
let cb = 15
let ct = 31
let cn = 31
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
let const.isumt[4] = -i(epr)
let cb = 16
let ct = 0
let cn = 0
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
let const.isumt[5] = -i(epr)
setplot const
let isum_min_ua = isum[0]*1e6
let isum_max_ua = isum[1]*1e6
let vn_max_v = vnv[1]
let isum_settle_1pct_us = $ts1
let isum_settle_01pct_us = $ts01
let settle_us = $ts543
let settle_c512_us = $ts512
let idd_dac_ua = $idd
let band_settle_ns = $tbs
let vn_min_v = vnv[0]
let lsb0 = (isum[2] - isum[0])/1023
let lsb_na = lsb0*1e9
let band_step_b0_lsb = (isum[3] - isum[0]) / ((isum[2] - isum[0])/1023)
let band_step_b15_lsb = (isum[6] - isum[4]) / ((isum[5] - isum[4])/1023)
let band_step_b30_lsb = (isum[9] - isum[7]) / ((isum[8] - isum[7])/1023)
let band_step_lsb = (band_step_b0_lsb + band_step_b15_lsb + band_step_b30_lsb)/3
let band_step_m40_lsb = (isumt[2] - isumt[0]) / ((isumt[1] - isumt[0])/1023)
let band_step_p105_lsb = (isumt[5] - isumt[3]) / ((isumt[4] - isumt[3])/1023)
let dnl_max_lsb = 0
let monotonic = 1
compose shi values 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90 91 92 93 94 95 96 97 98 99 100 101 102
compose slo values 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 0 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90 91 92 93 94 95 96 97 98 99 100 101
let s = 0
while s < 62
  let ih = shi[s]
  let il = slo[s]
  let st = isum[ih] - isum[il]
  let d = abs(st/lsb0 - 1)
  if d > dnl_max_lsb
    let dnl_max_lsb = d
  end
  if st <= 0
    let monotonic = 0
  end
  let s = s + 1
end
print isum_min_ua
print isum_max_ua
print lsb_na
print band_step_lsb
print band_step_b0_lsb
print band_step_b15_lsb
print band_step_b30_lsb
print band_step_m40_lsb
print band_step_p105_lsb
print dnl_max_lsb
print monotonic
print vn_min_v
print vn_max_v
print isum_settle_1pct_us
print isum_settle_01pct_us
print settle_us
print settle_c512_us
print idd_dac_ua
print band_settle_ns
.endc
.end
