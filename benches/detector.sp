detector: aperture offset, decision time and timing noise of saff, driven by refbuf and divn's output stage
* ==============================================================================
* detector.sp                 aperture offset, decision and noise of saff
* ==============================================================================
* Prints offset_ps, decision_ps, noise_ps and d_slope_mv_per_ps (schematic, one mismatch sample a run).
* ref: a 0.8 ns edge through the pad (50 ohm, 1 pF) into refbuf, which drives saff.clk, the logic's
*      clock input (a small kit inverter) and the route.
* d:   divn's last two stages, copied at its sizes: the AOI22 that selects the retimed edge and the
*      output inverter, with o2 from the output inverter of divn's flop; they drive saff.d, the logic's div_clk input and the route. The counter ahead of them sets only when the edge comes, and the skew is read at the
*      saff pins, so it is left to the divider bench. A restart of the whole divider cost 200 CPU-s a
*      run and over an hour a CI (failure note F133).
* offset_ps: the skew (d's rising crossing of VDD/2 at saff.d minus ref's at saff.clk) at which the
*      decision flips; positive means d must arrive later than ref. One run aligns the two crossings,
*      then ten runs bisect d's delay over +-40 ps (0.08 ps). If the bracket does not hold the flip,
*      no offset is printed and the run fails.
* decision_ps: ref's crossing at saff.clk to pd's crossing, d 20 ps ahead of the flip.
* noise_ps: an estimate from .noise (see the note before it), not a transient noise run.
* Wire loads: those of analog/pll_analog.spice on ref_in, ref, div, pd and pdb.
Vdd vdd 0 {vdd}
.param dly=0

* ---- reference through the pad ----
Vref src 0 pwl(0 0 0.2n 0 1n {vdd})
Rs src ref_in 50
Cpad ref_in 0 1p
Cw_ref_in ref_in 0 3.5f
xrb vdd 0 ref_in ref refbuf
Cw_ref ref 0 9.5f
XLn lo ref 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLp lo ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Cw_lo lo 0 1f

* ---- divn's output stage ----
* o2 rises with ph2 high, so divb falls through the series pair
Vo1 o1 0 {vdd}
Vph2 ph2 0 {vdd}
Vphb phb 0 0
Vdiv x3 0 pwl(0 {vdd} {0.5n+dly} {vdd} {0.55n+dly} 0)
XMPq  o2   x3   vdd  vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNq  o2   x3   0    0    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_o2 o2 0 1.1f
XMPm1 mp1  o2   vdd  vdd  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPm2 mp1  ph2  vdd  vdd  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPm3 divb o1   mp1  vdd  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPm4 divb phb  mp1  vdd  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNm1 divb ph2  mn1  0    sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNm2 mn1  o2   0    0    sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNm3 divb phb  mn2  0    sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNm4 mn2  o1   0    0    sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_divb divb 0 1f
XOn div divb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOp div divb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cw_div div 0 7.3f
XKn lk div 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKp lk div vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Cw_lk lk 0 1f

* ---- the detector, loaded by the logic's pd input and the route ----
xs vdd 0 ref div pd pdb saff
Cw_pd pd 0 5f
XPn lp pd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPp lp pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Cw_lp lp 0 1f
Cw_pdb pdb 0 1.25f
* Every run starts from the decision pd = 0, as after a cycle with d late. From pd = 1 the flip moves
* 1.6 ps later (tt, nominal sample), which the loop averages.
.ic v(pd)=0 v(pdb)={vdd}

* ---- a second saff for .noise: clk and d from DC sources, its own supply ----
Vddn vddn 0 {vdd}
Vnc nclk 0 0
Vnd nd 0 dc 0.9 ac 1
xn vddn 0 nclk nd nq nqb saff
* The set-reset latch holds either decision while o1 and o2 integrate. Its state is pinned to q = 1,
* whose load on o1 and o2 gives the larger noise estimate (3 to 5 %); unpinned, the operating point took
* either state (F159).
.nodeset v(nq)={vdd} v(nqb)=0
Cw_nq nq 0 5f
Cw_nqb nqb 0 1.25f
.options method=trap

.control
set num_threads=1

* ---- alignment of d's crossing onto ref's ----
tran 5p 2.2n
let vh = v(vdd)[0]/2
meas tran a_ref when v(ref)=$&vh rise=1 > /dev/null
meas tran a_div when v(div)=$&vh rise=1 > /dev/null
let da = a_ref - a_div
let te = a_ref + 0.9n
let vlo = v(vdd)[0]/6
set da_s = "$&da"
set te_s = "$&te"
set vh_s = "$&vh"
set vlo_s = "$&vlo"
destroy all
setplot const
let base = $da_s
let lo = base - 40p
let hi = base + 40p
let k = 0
let n1 = 0
let n0 = 0
let sk1 = 0
let sk0 = 0

* ---- bisection: pd = 1 while d comes early ----
* pd is read 0.8 ns after ref's crossing, so a run ends 0.9 ns after it. A run stops sooner once the
* decision is latched until clk falls: pd past VDD/2, or o2 below VDD/6 (o1 then stays high and pd
* low). A stop before d's crossing is resumed.
while k < 10
  setplot const
  let mid = (lo + hi)/2
  alterparam dly = $&mid
  reset
  stop when v(pd) > $vh_s
  stop when v(xs.o2) < $vlo_s
  tran 2p $te_s
  delete all
  let vh = v(vdd)[0]/2
  let b_div = -1
  meas tran b_div when v(div)=$&vh rise=1 > /dev/null
  if b_div < 0
    resume
  end
  meas tran b_ref when v(ref)=$&vh rise=1 > /dev/null
  meas tran b_div when v(div)=$&vh rise=1 > /dev/null
  let tq = b_ref + 0.8n
  let nt = length(time)
  let b_q = v(pd)[nt-1]
  if time[nt-1] >= tq
    meas tran b_q find v(pd) at=$&tq > /dev/null
  end
  let s = b_div - b_ref
  set s_s = "$&s"
  set q_s = "$&b_q"
  destroy all
  setplot const
  let s = $s_s
  let qv = $q_s
  if qv > $vh_s
    let lo = mid
    let sk1 = s
    let n1 = n1 + 1
  else
    let hi = mid
    let sk0 = s
    let n0 = n0 + 1
  end
  let k = k + 1
end

* ---- a clear decision: its time, the integration time and d's slope ----
* The run stops once pd is past 0.9 VDD; every time below is read before that.
let dd = lo - 20p
alterparam dly = $&dd
reset
let vst = 1.8*$vh_s
stop when v(pd) > $&vst
tran 2p 2.2n
delete all
let vh = v(vdd)[0]/2
let vo = v(vdd)[0] - 0.4
let v3 = v(vdd)[0]*0.3
let v7 = v(vdd)[0]*0.7
meas tran c_ref when v(ref)=$&vh rise=1 > /dev/null
meas tran c_q when v(pd)=$&vh rise=1 from=c_ref > /dev/null
meas tran c_tr trig v(div) val=$&v3 rise=1 targ v(div) val=$&v7 rise=1 > /dev/null
meas tran c_o1 when v(xs.o1)=$&vo fall=1 from=c_ref > /dev/null
let c_sl = 0.4*v(vdd)[0]/c_tr
let dec = (c_q - c_ref)*1e12
let tint = c_o1 - c_ref
let fnb = 1/(2*tint)
let slm = c_sl*1e-9
set dec_s = "$&dec"
set sl_s = "$&c_sl"
set slm_s = "$&slm"
set fnb_s = "$&fnb"
destroy all
setplot const

* The noise is an ESTIMATE from .noise: ngspice has no periodic noise analysis, and KLU breaks .noise, so
* the default sparse solver runs it. The second saff is held in its integrating state (clk at DC 0.7
* VDD/1.8: tail and pair conduct while the precharge devices hold o1 and o2 near VDD). The DC transfer
* from d to o1 - o2 must be monotonic there (latch loop gain below one), else clk steps down by 0.05
* VDD/1.8 to 0.5. d sits where o1 = o2 (this sample's own balance). The noise of the db inverter, the
* pair, the latch devices and the loads is referred to d, integrated from 100 kHz to 1/(2 T_int)
* (T_int: ref's crossing to o1 falling 0.4 V below VDD in the decision run) and divided by d's slope
* (30 % to 70 % of VDD). The pair carries less current here than while it integrates, so the estimate
* errs high.
* Slow and cold, no level from 0.7 down serves, since the tail conducts too little and then not at
* all (failure note F140). The search then steps up from 0.72 to 0.8 by 0.02.
compose clk_levels values 0.7 0.65 0.6 0.55 0.5 0.72 0.74 0.76 0.78 0.8
* The first saff and its drivers are switched off for the operating points below. signoff runs ngspice in
* HSPICE mode, which solves every point of a DC sweep from scratch, and with them on the sweep took 15 of
* the run's 22 CPU-s at ff (F155). The second saff has its own supply, so none of its points changes.
alter Vdd dc = 0
let gpos = 1
let nl = 0
while gpos > 0
  let vcf = clk_levels[nl]
  op
  let vdv = v(vddn)
  let vc = vcf*vdv/1.8
  alter Vnc dc = $&vc
  let dlo = 0.38*vdv
  let dhi = 0.62*vdv
  dc Vnd $&dlo $&dhi 1m
  let g = deriv(v(xn.o1)-v(xn.o2))
  meas dc n_gp max g > /dev/null
  meas dc n_bal when v(xn.o1)=v(xn.o2) > /dev/null
  set gp_s = "$&n_gp"
  set bal_s = "$&n_bal"
  destroy all
  setplot const
  let gpos = $gp_s
  let nl = nl + 1
  if nl > 9
    break
  end
end
alter Vnd dc = $bal_s
noise v(xn.o1,xn.o2) Vnd dec 20 1e5 $fnb_s
setplot noise2
let nps = inoise_total/$sl_s*1e12
set nps_s = "$&nps"
setplot const

* ---- figures ----
if n1 > 0
  if n0 > 0
    let offset_ps = (sk1 + sk0)/2*1e12
    echo "offset_ps = $&offset_ps"
    echo "decision_ps = $dec_s"
    echo "d_slope_mv_per_ps = $slm_s"
  end
end
if gpos < 0
  echo "noise_ps = $nps_s"
end
.endc
.end
