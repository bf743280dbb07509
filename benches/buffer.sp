Plurell buffer bench: DCO at 1.0 GHz, d2s + fcbuf + dcc into 150 fF, duty at the load
* ==============================================================================
* buffer.sp                  forwarded-clock duty at 1.0 GHz, corrector settled
* ==============================================================================
.option method=trap klu noopiter
* The first plain Newton attempt can run off in a kit resistor's body expression (F403).

* ---- supply, enable -----------------------------------------------------------
Vdd   vdd  0    {vdd}
Vafc  vdd  vddf 0                                      $ ammeter: fcbuf alone
Ven   ens  0    {vdd}
Ren   ens  en   2k

* ---- bias and the DAC's output --------------------------------------------------
* The DAC is static at a fixed code, so its 413 devices are left out and its output is stood in for by
* its summing stack, fed by the searched current Isum. Cdac and the Rcel-Ccel branch are the DAC's cells
* as vn sees them, fitted to a .ac of vn's admittance with and without the DAC at tt (bands 0 and 16):
* about 1140 fF at band 0 (bus wire, base cascodes, off switches) plus, for every band cell on, 120 fF
* behind 0.83 kohm (its cascode and switch drains through the switch, 100 ps). The bench sets the
* branch for the band count that the current would take at tt.
XB vdd 0 en vcmp vpc bias
Isum   vdd  vn   dc 620u
XMNSUM us   vn   0    0  sky130_fd_pr__nfet_01v8      W=212.1  L=1.77  nf=30  ad=32.805  as=32.805  pd=235.52  ps=235.52
XMNSUC vn   vn   us   0  sky130_fd_pr__nfet_01v8_lvt  W=120    L=0.25   nf=30  ad=18.56   as=18.56   pd=137.28  ps=137.28
Cdac   vn   0    1140f
Rcel   vn   cel  92
Ccel   cel  0    1080f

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

* ---- kick --------------------------------------------------------------------
* The corrector starts from its own operating point, where a stopped clock holds it at zero trim.
Ik p1 0 pulse(0 50u 0.1n 20p 20p 100p 1)

.csparam vhp = {vdd}

.control
set num_threads=1
save v(fclk) v(ckfc) v(xdcc.vc) i(vafc)
let tmp = vhp
set vh = "$&tmp"

* ---- search state (constants plot) ------------------------------------------
let nshort = 6
let ik = vector(8)*0
let fk = vector(8)*0
let k = 0
let nk = 0
let inext = 620e-6
let found = 0
let ok = 1
let ioff = 40e-6
let fmhz = -1
let duty = -1
let dutyin = -1
let pfc = -1
let dsettle = -1
let vcdrift = -1

* ---- 1. frequency search on Isum: 10 ns runs ---------------------------------
* Each run reads 2 periods from 6 ns (down to 0.8 GHz). Before that the replica loop is still pulling
* vr, and edges from 4 ns read 0.9 % slow at ss. Two periods from 2 ns come first, so that no measure
* runs past the end: a slower clock is read there, for the next step only. The first step takes
* f ~ I_sum + 40 uA, the others the secant, and the search stops within 0.5 %, or when a clamped
* current would repeat. The band count for the Rcel-Ccel branch is (I_sum - 389 uA)/30 uA, the band
* current at tt.
while k lt nshort
  let ii = inext
  if ii lt 300e-6
    let ii = 300e-6
  end
  if ii gt 1800e-6
    let ii = 1800e-6
  end
  if k gt 0
    if abs(ii - ik[k-1]) lt 1e-9
      let const.k = nshort
    end
  end
  if const.k lt nshort
    let const.ik[k] = ii
    let nb = (ii - 389e-6)/30e-6
    if nb lt 0.02
      let nb = 0.02
    end
    if nb gt 31
      let nb = 31
    end
    let rc = 0.83e3/nb
    let cc = 120e-15*nb
    alter isum dc = $&ii
    alter rcel = $&rc
    alter ccel = $&cc
    tran 20p 10n 0 20p
    let hv = $vh/2
    let ra = -1
    let rb = -1
    let late = 0
    meas tran ra when v(fclk)=hv rise=1 td=2n > /dev/null
    meas tran rb when v(fclk)=hv rise=3 td=2n > /dev/null
    if rb gt ra
      if 6e-9 + 1.6*(rb - ra) lt 10e-9
        let late = 1
        meas tran ra when v(fclk)=hv rise=1 td=6n > /dev/null
        meas tran rb when v(fclk)=hv rise=3 td=6n > /dev/null
      end
    end
    let fr = -1
    if ra gt 0
      if rb gt ra
        let fr = 2/(rb - ra)
      end
    end
    echo "search step $&k: I_sum $&ii A, $&fr Hz"
    if fr le 0
      echo "error: no clock at the load at I_sum = $&ii A"
      let const.ok = 0
      let const.k = nshort
    else
      let const.fk[k] = fr
      let const.nk = k + 1
      let ferr = abs(fr/1e9 - 1)
      if late lt 1
        let ferr = 1
      end
      if ferr lt 0.005
        let const.found = 1
        let const.k = nshort
      else
        let const.inext = (ioff + ik[k])*1e9/fr - ioff
        if k gt 0
          let slope = (fr - fk[k-1])/(ik[k] - ik[k-1])
          if slope gt 1e9
            let const.inext = ik[k] + (1e9 - fr)/slope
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
  echo "error: search ended $&nk steps without a current within 0.5 % of 1.0 GHz"
end

* ---- 2. read run: 85 ns at the found current ---------------------------------
* The corrector comes within 0.1 % in 40 to 80 ns from its operating point (dcc bench at tt, ss, ff) and
* the replica loop in 40 ns, so duty is read over 65 to 85 ns, and the two halves of that window must
* agree (row duty_settled).
* The step is 10 ps: at 20 ps the step beats with the period and moves each cycle's duty by 0.1 %.
if ok gt 0
  tran 10p 85n 0 10p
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
