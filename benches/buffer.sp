Plurell buffer bench: DCO at 1.0 GHz, d2s + fcbuf + dcc into 150 fF, duty at the load
* ==============================================================================
* buffer.sp                  forwarded-clock duty at 1.0 GHz, corrector settled
* ==============================================================================
.option method=trap

* ---- supply, enable -----------------------------------------------------------
Vdd   vdd  0    {vdd}
Vafc  vdd  vddf 0                                      $ ammeter: fcbuf alone
Ven   ens  0    {vdd}
Ren   ens  en   2k

* ---- bias and DAC -------------------------------------------------------------
XB vdd 0 en vcmp vpc bias
XD vdd 0 vcmp vpc
+ bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11
+ bt12 bt13 bt14 bt15 bt16 bt17 bt18 bt19 bt20 bt21 bt22 bt23
+ bt24 bt25 bt26 bt27 bt28 bt29 bt30 ft0 ft1 ft2 ft3 ft4
+ ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15 ft16
+ ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28
+ ft29 ft30 fb0 fb1 fb2 fb3 fb4
+ vn dac

* ---- code lines, 0 / VDD through 2 kohm (set by alter) -----------------------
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

* ---- replica loop and ring ----------------------------------------------------
XOP   vdd 0 rep vcmp vr opamp
XREP  vdd 0 vr vn rep replica
XRING vdd 0 vr vn p1 n1 p2 n2 p3 n3 ring
Cw_p1 p1 0 1f
Cw_n1 n1 0 1f
Cw_p2 p2 0 1f
Cw_n2 n2 0 1f
Cw_p3 p3 0 1f
Cw_n3 n3 0 1f

* ---- three d2s, one a stage ----------------------------------------------------
XSFC  vdd 0 p1 n1 ckfc gfp gfn d2s
XSDV  vdd 0 p2 n2 ckdv gdp gdn d2s
XSDM  vdd 0 p3 n3 ckdm gmp gmn d2s

* ---- forwarded clock: fcbuf, corrector, 150 fF ------------------------------
Cw_ckfc ckfc 0 2f
XFC   vddf 0 ckfc fclk fcbuf
Cload fclk 0 150f
XDCC  vdd 0 fclk gfp gfn dcc
Cw_gfp  gfp 0 1.25f                                    $ trim devices beside the d2s: ~5 um
Cw_gfn  gfn 0 1.25f

* ---- divider and dummy loads: div2's clock inverter ---------------------------
Cw_ckdv ckdv 0 2f
XLdvn ldv ckdv 0   0   sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLdvp ldv ckdv vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cw_ckdm ckdm 0 2f
XLdmn ldm ckdm 0   0   sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLdmp ldm ckdm vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ---- kick, corrector start --------------------------------------------------
Ik p1 0 pulse(0 50u 0.1n 20p 20p 100p 1)
* The corrector's integrator and sense nodes start at mid-supply in every run, as if it had been running
* before the kick. Its own start from the operating point is the dcc bench's.
.ic v(xdcc.vc)={vdd/2} v(xdcc.s1)={vdd/2} v(xdcc.s2)={vdd/2}

.csparam vhp = {vdd}

.control
set num_threads=1
let tmp = vhp
set vh = "$&tmp"

* ---- search state (constants plot) ------------------------------------------
let nshort = 6
let pk = vector(8)*0
let fk = vector(8)*0
let k = 0
let nk = 0
let pnext = 4608
let found = 0
let ok = 1
let p0eq = 13570
let fmhz = -1
let duty = -1
let dutyin = -1
let pfc = -1
let dsettle = -1
let vcdrift = -1

* ---- 1. frequency search: 8 ns runs -------------------------------------------
* Each run reads 3 periods from 2.5 ns (down to 0.55 GHz). The first step comes from the DCO equation
* f ~ P0 + p, the others from the secant. A flat or falling secant (two equal frequencies, F33), or one
* that would not move the position, falls back to the equation, and a clamped position ends the search.
while k lt nshort
  let pp = floor(pnext + 0.5)
  if pp lt 0
    let pp = 0
  end
  if pp gt 16895
    let pp = 16895
  end
  let cb = floor((pp - 256)/512)
  if cb lt 0
    let cb = 0
  end
  if cb gt 31
    let cb = 31
  end
  let cc = pp - 512*cb
  if cc gt 1023
    let cc = 1023
  end
  let pq = 512*cb + cc
  if k gt 0
    if pq eq pk[k-1]
      let const.k = nshort
    end
  end
  if const.k lt nshort
    let const.pk[k] = pq
    let ct = floor(cc/32)
    let cn = cc - 32*ct
    let j = 0
    while j lt 31
      if j lt cb
        alter vbt$&j dc = $vh
      else
        alter vbt$&j dc = 0
      end
      if j lt ct
        alter vft$&j dc = $vh
      else
        alter vft$&j dc = 0
      end
      let j = j + 1
    end
    let j = 0
    while j lt 5
      let bit = floor(cn/(2^j)) - 2*floor(cn/(2^(j+1)))
      if bit gt 0.5
        alter vfb$&j dc = $vh
      else
        alter vfb$&j dc = 0
      end
      let j = j + 1
    end
    tran 20p 8n 0 20p
    let hv = $vh/2
    let ra = -1
    let rb = -1
    meas tran ra when v(fclk)=hv rise=1 td=2.5n > /dev/null
    meas tran rb when v(fclk)=hv rise=4 td=2.5n > /dev/null
    let fr = -1
    if ra gt 0
      if rb gt ra
        let fr = 3/(rb - ra)
      end
    end
    if fr le 0
      echo "error: no clock at the load at position $&pq"
      let const.ok = 0
      let const.k = nshort
    else
      let const.fk[k] = fr
      let const.nk = k + 1
      if abs(fr/1e9 - 1) lt 0.01
        let const.found = 1
        let const.k = nshort
      else
        let const.pnext = (p0eq + pk[k])*1e9/fr - p0eq
        if k gt 0
          let slope = (fr - fk[k-1])/(pk[k] - pk[k-1])
          if slope gt 1e3
            let pns = pk[k] + (1e9 - fr)/slope
            if abs(pns - pk[k]) ge 1
              let const.pnext = pns
            end
          end
        end
        let const.k = k + 1
      end
    end
    setplot const
  end
end
setplot const
if found lt 1
  let ok = 0
  echo "error: search ended $&nk steps without a position within 1 % of 1.0 GHz"
end

* ---- 2. read run: 85 ns from the found position -------------------------------
* The corrector comes within 0.1 % in 50 to 70 ns (nominal tt, ss, ff) and the replica loop in 40 ns,
* so duty is read over 65 to 85 ns, and the two halves of that window must agree (row duty_settled).
if ok gt 0
  tran 20p 85n 0 20p
  let hv = $vh/2
  let ra = -1
  let rb = -1
  meas tran ra when v(fclk)=hv rise=1 td=65n > /dev/null
  meas tran rb when v(fclk)=hv rise=19 td=65n > /dev/null
  let sh1 = 0
  let sh2 = 0
  let si = 0
  let m = 1
  while m lt 19
    let r1 = -1
    let f1 = -1
    let r2 = -1
    let f2 = -1
    meas tran r1 when v(fclk)=hv rise=$&m td=65n > /dev/null
    meas tran f1 when v(fclk)=hv fall=1 td=r1 > /dev/null
    meas tran r2 when v(ckfc)=hv rise=$&m td=65n > /dev/null
    meas tran f2 when v(ckfc)=hv fall=1 td=r2 > /dev/null
    if f1 le r1
      let const.ok = 0
    end
    if f2 le r2
      let const.ok = 0
    end
    if m lt 10
      let sh1 = sh1 + (f1 - r1)
    else
      let sh2 = sh2 + (f1 - r1)
    end
    let si = si + (f2 - r2)
    let m = m + 1
  end
  let rm = -1
  meas tran rm when v(fclk)=hv rise=10 td=65n > /dev/null
  let rc = -1
  let rd = -1
  meas tran rc when v(ckfc)=hv rise=1 td=65n > /dev/null
  meas tran rd when v(ckfc)=hv rise=19 td=65n > /dev/null
  meas tran ifc avg i(Vafc) from=$&ra to=$&rb > /dev/null
  meas tran vca find v(xdcc.vc) at=$&ra > /dev/null
  meas tran vcb find v(xdcc.vc) at=$&rb > /dev/null
  if rb le rm
    let const.ok = 0
  end
  if rm le ra
    let const.ok = 0
  end
  if rd le rc
    let const.ok = 0
  end
  if const.ok gt 0
    let d1 = 100*sh1/(rm - ra)
    let d2 = 100*sh2/(rb - rm)
    let const.fmhz = 18/(rb - ra)/1e6
    let const.duty = 100*(sh1 + sh2)/(rb - ra)
    let const.dsettle = abs(d2 - d1)
    let const.dutyin = 100*si/(rd - rc)
    let const.pfc = ifc*$vh*1e6
    let const.vcdrift = 1e3*abs(vcb - vca)
  else
    echo "error: the read run has a missing or reversed edge"
  end
  setplot const
  if abs(fmhz/1e3 - 1) gt 0.015
    let ok = 0
    echo "error: the read run is at $&fmhz MHz, over 1.5 % from 1.0 GHz"
  end
end

* ---- figures ----------------------------------------------------------------------
if ok gt 0
  echo "f_mhz = $&fmhz"
  echo "duty_pct = $&duty"
  echo "duty_settle_pct = $&dsettle"
  echo "d2s_duty_pct = $&dutyin"
  echo "dcc_drift_mv = $&vcdrift"
  echo "fcbuf_uw = $&pfc"
else
  echo "error: no figure from this run"
end
.endc
.end
