divider bench: div2 -> divn -> detector input; count, toggle limit, reset latency, power
* A rail-to-rail clock from kit inverters (the d2s output's edges, 30-60 ps) drives div2; div2's q clocks
* divn; divn's div drives a stand-in of the detector's d input (analog/saff.spice: its db inverter,
* nfet 1 / pfet 2, and one input-pair nfet gate of W = 3).
* Prints (schematic, estimated wire loads, at the corner's supply and temperature):
*   div_ok             1 if, at 1.0 GHz and N = 16 (m = 01), every one of 6 divided periods is 16 input
*                      periods and no extra div edge appears; div14_ok (m = 00, 875 MHz), div18_ok (m = 10,
*                      1.125 GHz) the same for N = 14 and 18
*   fmax_toggle_mhz    highest input frequency at which the N = 16 and 18 counts both hold, by bisection
*                      from 1.0 to 4.0 GHz (4.0, then 2.0 GHz, then 5 halvings: 63 MHz or finer;
*                      4000 means at least 4.0 GHz)
*   toggle2g_cold_ok   1 if N = 18 holds at 2.0 GHz input at -40 C; toggle2g_hot_ok the same at 105 C
*   rst_latency_cycles div2-q (divn clk) rising edges from rst_n's rise (50%) to the first div rise, the edge
*                      that launches div included (1.0 GHz, N = 16): divn's design value is the count M, 8;
*                      rst_latency14_cycles (875 MHz, M = 7) and rst_latency18_cycles (1.125 GHz, M = 9)
*                      the same. rst_n's 50% crossing is placed 12.8 input periods after the start, half an
*                      input period from either phase div2 can start in: the divn clk edge that first samples
*                      rst_n high (an edge no more than about 60 ps before that crossing, at every corner)
*                      is then the first one after it, and the count reads M
*   rst_delay_ns       rst_n's rise (50%) to the first div rise (50%) at 1.0 GHz
*   rst_edge_to_div_ns the M-th divn clk rising edge (50%) to the first div rise (50%) at 1.0 GHz
*   duty16_pct         div's high time over its period at N = 16
*   power_uw           div2 + divn supply power at 1.0 GHz, N = 16, over 4 divided periods
* Edge counts are means times lengths, rounded to the nearest whole number (unrounded, 4 can read
* 3.9999 and fail "at least 4").
* Maximum time step: one 51st of the input period. At T/50 the grid meets the clock source's
* breakpoints to within a rounding error and ngspice 45 stops with "timestep too small".
.param fin=1e9 tr=50p mm0=1 mm1=0 trel=12.8n
.options method=trap
Vdd vdd 0 {vdd}
* ammeter: the dividers' own supply
Vdiv vdd vddd 0
* clock: source through 50 ohm, two kit inverters (the second sized like a d2s output stage)
Vclk src 0 pulse(0 {vdd} 0 {tr} {tr} {0.5/fin-tr} {1/fin})
Rclk src a 50
XMPa b a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNa b a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPb clk b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNb clk b 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_clk clk 0 2f
* reset from the logic: CMOS through 2 kohm, 100 ps edge, released at trel
Vrst rsts 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})
Rrst rsts rst_n 2k
* mode lines, static, through 2 kohm
Vm0 m0s 0 {mm0*vdd}
Rm0 m0s m0 2k
Vm1 m1s 0 {mm1*vdd}
Rm1 m1s m1 2k
* the blocks
Xdiv2 vddd 0 clk q div2
Cw_q q 0 3.5f
Xdivn vddd 0 q rst_n m0 m1 div divn
* detector input stand-in (saff's d: db inverter and one pair gate) and its route
XMPl dl div vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNl dl div 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNg 0 div 0 0 sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_div div 0 3.5f

.control
set num_threads=1
* every vector that carries state across analyses is made here, in the constants plot
let flo = 1e9
let fhi = 4e9
let ftry = 4e9
let okall = 1
let j = 0
let fmaxok = 0
let fmax_mhz = 0
let i = 0
let ok0 = 0
let ok1 = 0
let ok2 = 0
let tcold = -1
let thot = -1
let tk = 0
let okt = 0

* ---- 1. N = 16, 14, 18 at their nominal frequencies, 6 divided periods each (the check is written out twice: nutmeg has no functions)
let nmode = 3
let fmode = vector(3)
let nmodev = vector(3)
let m0v = vector(3)
let m1v = vector(3)
let okv = vector(3)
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
let latency = -1
let latv = vector(3)
let delayns = -1
let edgens = -1
let duty = -1
let pw = -1
let i = 0
while i lt nmode
  let f = fmode[i]
  let nn = nmodev[i]
  let tp = 1/f
  let trl = 12.8*tp
  let tstep = tp/51
  let tstop = trl + (12 + 7*nn)*tp
  let mz = m0v[i]
  let mo = m1v[i]
  alterparam fin = $&f
  alterparam trel = $&trl
  alterparam mm0 = $&mz
  alterparam mm1 = $&mo
  reset
  tran $&tstep $&tstop 0 $&tstep
  let vh = 0.5*vecmax(v(vdd))
  let b = v(div) gt vh
  let nb = length(b)
  let nedge = floor(mean(((b[1,nb-1] - b[0,nb-2]) gt 0.5)*(time[1,nb-1] gt trl))*(nb-1) + 0.5)
  let okrun = 1
  if nedge lt 7
    let okrun = 0
  end
  let k = 1
  while k lt 7
    let ta = -1
    let tb = -1
    let kk = k + 1
    meas tran ta when v(div)=$&vh rise=$&k td=$&trl > /dev/null
    meas tran tb when v(div)=$&vh rise=$&kk td=$&trl > /dev/null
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
  * reset latency: count q rising edges from rst_n's 50% crossing to the first div rise
  let latv[i] = -1
  let trr = -1
  let t1 = -1
  meas tran trr when v(rst_n)=$&vh rise=1 > /dev/null
  meas tran t1 when v(div)=$&vh rise=1 td=$&trl > /dev/null
  if trr gt 0
    if t1 gt trr
      let qb = v(q) gt vh
      let nq = length(qb)
      let qe = (qb[1,nq-1] - qb[0,nq-2]) gt 0.5
      let tt = time[1,nq-1]
      let inwin = (tt gt trr) * (tt lt t1)
      let latv[i] = floor(mean(qe*inwin)*(nq-1) + 0.5)
      if i eq 0
        let latency = latv[0]
        let delayns = (t1 - trr)*1e9
        * the last q rise before div's: the M-th edge
        let nth = floor(mean(qe*(tt lt t1))*(nq-1) + 0.5)
        let tq = -1
        meas tran tq when v(q)=$&vh rise=$&nth > /dev/null
        if tq gt trr
          let edgens = (t1 - tq)*1e9
        end
      end
    end
  end
  if i eq 0
    * duty and power over 4 divided periods
    let ta = -1
    let tb = -1
    let tf = -1
    meas tran ta when v(div)=$&vh rise=3 td=$&trl > /dev/null
    meas tran tb when v(div)=$&vh rise=7 td=$&trl > /dev/null
    meas tran tf when v(div)=$&vh fall=3 td=$&trl > /dev/null
    let idd = 0
    if ta gt 0
      if tb gt ta
        meas tran idd avg i(Vdiv) from=$&ta to=$&tb > /dev/null
        let pw = idd*2*vh*1e6
        if tf gt ta
          let duty = 100*(tf - ta)/((tb - ta)/4)
        end
      end
    end
  end
  let i = i + 1
end

* ---- 2. toggle limit: bisection on the input frequency; the N = 16 and N = 18 counts must hold
* (3 divided periods each). N = 18 runs all five flops and the s5 branch of the feedback gate; N = 14's
* s3 branch is the same series pair fed one flop earlier, and N = 14 is checked at 875 MHz above.
* first try the top of the range (if it passes, the limit is at least 4.0 GHz), then 2.0 GHz, then halve
let flo = 1e9
let fhi = 4e9
let ftry = 4e9
let j = 0
while j lt 7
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
    alterparam trel = $&trl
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
    let i = i + 2
    if okall eq 0
      let i = nmode
    end
  end
  if okall eq 1
    let flo = ftry
    if ftry eq fhi
      let j = 7
    end
  else
    let fhi = ftry
  end
  let ftry = 0.5*(flo + fhi)
  if j eq 0
    let ftry = 2e9
  end
  let j = j + 1
end
let fmaxok = flo
if okv[0] eq 0
  let fmaxok = 0
end

* ---- 3. both ends of the temperature range: N = 18 at 2.0 GHz input, at -40 C and at 105 C
while tk lt 2
  let okt = 1
  let nn = 18
  let tp = 0.5e-9
  let trl = 12.3*tp
  let tstep = tp/51
  let tstop = trl + (12 + 4*nn)*tp
  alterparam fin = 2e9
  alterparam trel = $&trl
  alterparam mm0 = 0
  alterparam mm1 = 1
  reset
  * after reset, which re-reads the deck's .temp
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
  let tk = tk + 1
end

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
let lat14 = latv[1]
let lat18 = latv[2]
if latency gt 0
  echo "rst_latency_cycles = $&latency"
  echo "rst_delay_ns = $&delayns"
end
if lat14 gt 0
  echo "rst_latency14_cycles = $&lat14"
end
if lat18 gt 0
  echo "rst_latency18_cycles = $&lat18"
end
if edgens gt 0
  echo "rst_edge_to_div_ns = $&edgens"
end
if duty gt 0
  echo "duty16_pct = $&duty"
end
if pw gt 0
  echo "power_uw = $&pw"
end
.endc
.end
