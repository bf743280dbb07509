Plurell divider bench
* ==============================================================================
* divider.sp                  count, toggle limit, restart window, power
* ==============================================================================
* The clock is a pulse source through 50 ohm and two kit inverters, the second sized like a d2s
* output stage (30-60 ps edges). div drives a stand-in of saff's d input (its db inverter and one
* input-pair gate). The release comes as the logic sends it: a reference edge, the flop's clock to
* output, then a 100 ps edge through 2 kohm.
* Edge counts are means times lengths, rounded (unrounded, 4 can read 3.9999 and fail "at least 4").
* Maximum time step T/51: at T/50 the grid meets the source's breakpoints within a rounding error
* and ngspice stops with "timestep too small".
.param fin=1e9 tr=50p mm0=1 mm1=0 td=12.8n pw=0.5 per=1
.param tlaunch=380p                                 $ sky130_fd_sc_hd dfrtp_4 clock to Q at tt, 5 fF
.options method=trap klu

* ---- supply -------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Vdiv  vdd  vddd 0                                   $ ammeter: the divider's own supply

* ---- DCO-like clock ---------------------------------------------------------
Vclk  src  0    pulse(0 {vdd} 0 {tr} {tr} {0.5/fin-tr} {1/fin})
Rclk  src  a    50
XMPa  b    a    vdd  vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNa  b    a    0    0   sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPb  clk  b    vdd  vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNb  clk  b    0    0   sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_clk clk 0    2.75f

* ---- release and mode lines from the logic ----------------------------------
* Seven releases at td + k*per (the 50% points of the source's edges), each high for pw but the
* last; the reference edge that launched each is tlaunch earlier.
Vrst  rsts 0    pwl(0 0
+ {td-50p} 0 {td+50p} {vdd} {td+pw-50p} {vdd} {td+pw+50p} 0
+ {td+1*per-50p} 0 {td+1*per+50p} {vdd} {td+1*per+pw-50p} {vdd} {td+1*per+pw+50p} 0
+ {td+2*per-50p} 0 {td+2*per+50p} {vdd} {td+2*per+pw-50p} {vdd} {td+2*per+pw+50p} 0
+ {td+3*per-50p} 0 {td+3*per+50p} {vdd} {td+3*per+pw-50p} {vdd} {td+3*per+pw+50p} 0
+ {td+4*per-50p} 0 {td+4*per+50p} {vdd} {td+4*per+pw-50p} {vdd} {td+4*per+pw+50p} 0
+ {td+5*per-50p} 0 {td+5*per+50p} {vdd} {td+5*per+pw-50p} {vdd} {td+5*per+pw+50p} 0
+ {td+6*per-50p} 0 {td+6*per+50p} {vdd})
Rrst  rsts rst_n 2k
Cw_rst rst_n 0  5f
Vm0   m0s  0    {mm0*vdd}
Rm0   m0s  m0   2k
Vm1   m1s  0    {mm1*vdd}
Rm1   m1s  m1   2k
Cw_m0 m0   0    5f
Cw_m1 m1   0    5f

* ---- divider, as its level in pll_analog ------------------------------------
Xdiv2 vddd 0 clk q div2
Xdivn vddd 0 clk q rst_n m0 m1 div divn
Cw_q   q   0    2.75f
Cw_ckn clk 0    1.55f

* ---- detector input stand-in ------------------------------------------------
XMPl  dl   div  vdd  vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNl  dl   div  0    0   sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNg  0    div  0    0   sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_div div 0    6.5f

.control
set num_threads=1
save v(div) v(clk) v(rst_n) v(vdd) i(Vdiv)

* ---- state kept across analyses -------------------------------------------
* Every run's plot is destroyed once read, so that each let below and in the loops lands in
* the constants plot: a vector made in a run's plot is out of sight after the next run.
let flo = 1e9
let fhi = 4e9
let ftry = 4e9
let okall = 1
let j = 0
let fmaxok = 0
let fmax_mhz = 0
let i = 0
let tcold = -1
let thot = -1
let tk = 0
let okt = 0
let nmode = 3
let fmode = vector(3)
let nmodev = vector(3)
let m0v = vector(3)
let m1v = vector(3)
let okv = vector(3)
let latv = vector(3)
let early = vector(3)
let late = vector(3)
let width = vector(3)
let centre = vector(3)
let wui = vector(3)
let nland = vector(3)
let fmode[0] = 1e9
let fmode[1] = 0.875e9
let fmode[2] = 1.125e9
let nmodev[0] = 16
let nmodev[1] = 14
let nmodev[2] = 18
let m0v[0] = 1
let m1v[0] = 0
let m0v[1] = 0
let m1v[1] = 0
let m0v[2] = 0
let m1v[2] = 1
let delayns = -1
let edgens = -1
let duty = -1
let pwr = -1
let nsweep = 7
let tlv = 380e-12

* ==============================================================================
* ---- 1. restart window, latency, count, duty and power at each N ---------------
* ==============================================================================
* Seven releases, each 2T/7 later in the DCO's phase than the one before, so that together they
* cover one div2 period (2T) and seven distinct phases within one DCO period. The first comes about
* 0.75 T after a DCO edge, so that the edge that samples it is the next one (latency). Before each
* release rst_n is low for N + 2.3 periods, and the first comes N + 2.8 periods after the start. With
* N + 0.3 periods, div rose at once after one release in seven at N = 14 (F157). A landing is the first
* div rise after a release less the ideal reference edge: the launching reference edge plus N input
* periods. After the last release, 6 divided periods must each be N input periods.
let i = 0
while i lt nmode
  let f = fmode[i]
  let nn = nmodev[i]
  let tp = 1/f
  let tstep = tp/51
  let nper = nn + 2
  let pp = (2*nper + 2/nsweep)*tp
  let phigh = (nn + 2)*tp
  let tfirst = (nn + 2.8)*tp
  let tlast = tfirst + (nsweep - 1)*pp
  let tstop = tlast + (7*nn + 4)*tp
  let mz = m0v[i]
  let mo = m1v[i]
  alterparam fin = $&f
  alterparam td = $&tfirst
  alterparam pw = $&phigh
  alterparam per = $&pp
  alterparam mm0 = $&mz
  alterparam mm1 = $&mo
  reset
  tran $&tstep $&tstop 0 $&tstep
  let vh = 0.5*vecmax(v(vdd))

  * landings
  let lmin = 1
  let lmax = -1
  let nok = 0
  let k = 0
  while k lt nsweep
    let tsrc = tfirst + k*pp
    let ideal = tsrc - tlv + nn*tp
    let ta = -1
    meas tran ta when v(div)=$&vh rise=1 td=$&tsrc > /dev/null
    if ta gt 0
      let land = ta - ideal
      if abs(land) lt 0.5*nn*tp
        let nok = nok + 1
        if land lt lmin
          let lmin = land
        end
        if land gt lmax
          let lmax = land
        end
      end
    end
    let k = k + 1
  end
  let nland[i] = nok
  let early[i] = lmin*1e12
  let late[i] = lmax*1e12
  let width[i] = (lmax - lmin)*1e12
  let centre[i] = 0.5*(lmax + lmin)*1e12
  let wui[i] = (lmax - lmin)/tp

  * latency of the first release: DCO clock rising edges from rst_n's crossing to the first div rise
  let latv[i] = -1
  let trr = -1
  let t1 = -1
  meas tran trr when v(rst_n)=$&vh rise=1 > /dev/null
  meas tran t1 when v(div)=$&vh rise=1 td=$&tfirst > /dev/null
  if trr gt 0
    if t1 gt trr
      let cb = v(clk) gt vh
      let nc = length(cb)
      let ce = (cb[1,nc-1] - cb[0,nc-2]) gt 0.5
      let tt = time[1,nc-1]
      let inwin = (tt gt trr) * (tt lt t1)
      let latv[i] = floor(mean(ce*inwin)*(nc-1) + 0.5)
      if i eq 0
        let delayns = (t1 - trr)*1e9
        let nth = floor(mean(ce*(tt lt t1))*(nc-1) + 0.5)
        let tq = -1
        meas tran tq when v(clk)=$&vh rise=$&nth > /dev/null
        if tq gt trr
          let edgens = (t1 - tq)*1e9
        end
      end
    end
  end

  * count after the last release
  let b = v(div) gt vh
  let nb = length(b)
  let nedge = floor(mean(((b[1,nb-1] - b[0,nb-2]) gt 0.5)*(time[1,nb-1] gt tlast))*(nb-1) + 0.5)
  let okrun = 1
  if nedge lt 7
    let okrun = 0
  end
  let k = 1
  while k lt 7
    let ta = -1
    let tb = -1
    let kk = k + 1
    meas tran ta when v(div)=$&vh rise=$&k td=$&tlast > /dev/null
    meas tran tb when v(div)=$&vh rise=$&kk td=$&tlast > /dev/null
    if ta lt 0
      let okrun = 0
    end
    if tb lt 0
      let okrun = 0
    end
    if abs((tb - ta)/tp - nn) gt 0.1
      let okrun = 0
    end
    let k = k + 1
  end
  let okv[i] = okrun

  * duty and power over 4 divided periods
  if i eq 0
    let ta = -1
    let tb = -1
    let tf = -1
    meas tran ta when v(div)=$&vh rise=3 td=$&tlast > /dev/null
    meas tran tb when v(div)=$&vh rise=7 td=$&tlast > /dev/null
    meas tran tf when v(div)=$&vh fall=3 td=$&tlast > /dev/null
    let idd = 0
    if ta gt 0
      if tb gt ta
        meas tran idd avg i(Vdiv) from=$&ta to=$&tb > /dev/null
        let pwr = idd*2*vh*1e6
        if tf gt ta
          let duty = 100*(tf - ta)/((tb - ta)/4)
        end
      end
    end
  end
  destroy all
  let i = i + 1
end

* ==============================================================================
* ---- 2. toggle limit -------------------------------------------------------------
* ==============================================================================
* Bisection on the input frequency; the N = 16 and N = 18 counts must hold (3 divided periods
* each). N = 18 runs all five flops and the s5 branch of the feedback gate; N = 14's s3 branch is
* the same series pair one flop earlier, and N = 14 is held at 875 MHz above. 4.0 GHz first (a
* pass means at least 4.0 GHz), then 3.0 GHz, then halvings until the bracket is 250 MHz wide.
let flo = 1e9
let fhi = 4e9
let ftry = 4e9
let j = 0
while j lt 5
  let okall = 1
  let i = 0
  while i lt nmode
    let nn = nmodev[i]
    let tp = 1/ftry
    let trl = 12.3*tp
    let tstep = tp/51
    let tstop = trl + (12 + 4*nn)*tp
    let mz = m0v[i]
    let mo = m1v[i]
    alterparam fin = $&ftry
    alterparam td = $&trl
    alterparam pw = 0.5
    alterparam per = 1
    alterparam mm0 = $&mz
    alterparam mm1 = $&mo
    reset
    tran $&tstep $&tstop 0 $&tstep
    let vh = 0.5*vecmax(v(vdd))
    let b = v(div) gt vh
    let nb = length(b)
    let nedge = floor(mean(((b[1,nb-1] - b[0,nb-2]) gt 0.5)*(time[1,nb-1] gt trl))*(nb-1) + 0.5)
    if nedge lt 4
      let okall = 0
    end
    let k = 1
    while k lt 4
      let ta = -1
      let tb = -1
      let kk = k + 1
      meas tran ta when v(div)=$&vh rise=$&k td=$&trl > /dev/null
      meas tran tb when v(div)=$&vh rise=$&kk td=$&trl > /dev/null
      if ta lt 0
        let okall = 0
      end
      if tb lt 0
        let okall = 0
      end
      if abs((tb - ta)/tp - nn) gt 0.1
        let okall = 0
      end
      let k = k + 1
    end
    destroy all
    let i = i + 2
    if okall eq 0
      let i = nmode
    end
  end
  if okall eq 1
    let flo = ftry
    if ftry eq fhi
      let j = 5
    end
  else
    let fhi = ftry
  end
  let ftry = 0.5*(flo + fhi)
  if j eq 0
    let ftry = 3e9
  end
  if fhi - flo lt 0.26e9
    let j = 5
  end
  let j = j + 1
end
let fmaxok = flo
if okv[0] eq 0
  let fmaxok = 0
end

* ==============================================================================
* ---- 3. both ends of the temperature range at 2.0 GHz, N = 18 ----------------
* ==============================================================================
while tk lt 2
  let okt = 1
  let nn = 18
  let tp = 0.5e-9
  let trl = 12.3*tp
  let tstep = tp/51
  let tstop = trl + (12 + 4*nn)*tp
  alterparam fin = 2e9
  alterparam td = $&trl
  alterparam pw = 0.5
  alterparam per = 1
  alterparam mm0 = 0
  alterparam mm1 = 1
  reset
  * set after reset, which re-reads the deck's .temp
  if tk eq 0
    option temp = -40
  else
    option temp = 105
  end
  tran $&tstep $&tstop 0 $&tstep
  let vh = 0.5*vecmax(v(vdd))
  let k = 1
  while k lt 4
    let ta = -1
    let tb = -1
    let kk = k + 1
    meas tran ta when v(div)=$&vh rise=$&k td=$&trl > /dev/null
    meas tran tb when v(div)=$&vh rise=$&kk td=$&trl > /dev/null
    if ta lt 0
      let okt = 0
    end
    if tb lt 0
      let okt = 0
    end
    if abs((tb - ta)/tp - nn) gt 0.1
      let okt = 0
    end
    let k = k + 1
  end
  if tk eq 0
    let tcold = okt
  else
    let thot = okt
  end
  destroy all
  let tk = tk + 1
end

* ==============================================================================
* ---- figures -------------------------------------------------------------------
* ==============================================================================
let fmax_mhz = fmaxok/1e6
let ok0 = okv[0]
let ok1 = okv[1]
let ok2 = okv[2]
echo "div_ok = $&ok0"
echo "div14_ok = $&ok1"
echo "div18_ok = $&ok2"
echo "fmax_toggle_mhz = $&fmax_mhz"
echo "toggle2g_cold_ok = $&tcold"
echo "toggle2g_hot_ok = $&thot"
let lat16 = latv[0]
let lat14 = latv[1]
let lat18 = latv[2]
if lat16 gt 0
  echo "rst_latency_edges = $&lat16"
  echo "rst_delay_ns = $&delayns"
end
if lat14 gt 0
  echo "rst_latency14_edges = $&lat14"
end
if lat18 gt 0
  echo "rst_latency18_edges = $&lat18"
end
if edgens gt 0
  echo "rst_edge_to_div_ns = $&edgens"
end
if duty gt 0
  echo "duty16_pct = $&duty"
end
if pwr gt 0
  echo "power_uw = $&pwr"
end

* restart window, only where all seven releases landed within half a reference period
if nland[0] eq nsweep
  let e = early[0]
  let l = late[0]
  let w = width[0]
  let c = centre[0]
  let u = wui[0]
  echo "window16_early_ps = $&e"
  echo "window16_late_ps = $&l"
  echo "window16_width_ps = $&w"
  echo "window16_centre_ps = $&c"
  echo "window16_width_ui = $&u"
end
if nland[1] eq nsweep
  let e = early[1]
  let l = late[1]
  let w = width[1]
  let c = centre[1]
  let u = wui[1]
  echo "window14_early_ps = $&e"
  echo "window14_late_ps = $&l"
  echo "window14_width_ps = $&w"
  echo "window14_centre_ps = $&c"
  echo "window14_width_ui = $&u"
end
if nland[2] eq nsweep
  let e = early[2]
  let l = late[2]
  let w = width[2]
  let c = centre[2]
  let u = wui[2]
  echo "window18_early_ps = $&e"
  echo "window18_late_ps = $&l"
  echo "window18_width_ps = $&w"
  echo "window18_centre_ps = $&c"
  echo "window18_width_ui = $&u"
end
.endc
.end
