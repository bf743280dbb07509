detector: aperture offset, decision time and timing noise of saff, driven by refbuf and div2 -> divn
* ==============================================================================
* detector.sp                 aperture offset, decision and noise of saff
* ==============================================================================
* Prints offset_ps, decision_ps, noise_ps (schematic, one mismatch sample per run).
* ref: a 62.5 MHz source with 0.8 ns edges through the pad (50 ohm, 1 pF) into refbuf, which drives
*      saff.clk, the logic's clock input (a small kit inverter) and the route.
* div: a 1 GHz clock with 50 ps edges through a kit inverter (the d2s output stage) into div2, then
*      divn at N = 16 (m1 m0 = 01), reset released through 2 kohm; divn drives saff.d, the logic's
*      div_clk input and the route.
* offset_ps: the skew (div's rising crossing of VDD/2 at saff.d minus ref's at saff.clk) at which the
*      decision flips; positive means div must arrive later than ref. The run first aligns ref's
*      second rising edge with div's first rising edge (moving the ref source once), then bisects the
*      delay of the whole d path (the 1 GHz source and the reset together) over +-40 ps in 9 steps (0.16 ps);
*      each step is one transient of about two reference cycles (divn's reset and restart latency). The skew is measured in every step at the
*      saff pins. If the bracket does not hold the flip, no offset is printed (the run fails).
* decision_ps: ref's crossing at saff.clk to q's crossing, d 20 ps before ref (a clear decision).
* noise_ps: an estimate from .noise (see the comment at the end of .control), not a transient noise run.
* Wire loads: those of analog/pll_analog.spice on ref, div, pd, pdb, ref_in.
Vdd vdd 0 {vdd}
.param dly=0 rdly=0
* ---- reference through the pad ----
Vref src 0 pulse(0 {vdd} {1.9n+rdly} 0.8n 0.8n 7.2n 16n)
Rs src ref_in 50
Cpad ref_in 0 1p
Cw_ref_in ref_in 0 3.5f
xrb vdd 0 ref_in ref refbuf
Cw_ref ref 0 9.5f
XLn lo ref 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLp lo ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Cw_lo lo 0 1f
* ---- divided clock: 1 GHz through a kit inverter, div2, divn (N = 16) ----
Vck cks 0 pulse({vdd} 0 {dly} 50p 50p 450p 1n)
XCn ck cks 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCp ck cks vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
Cw_ck ck 0 2.75f
Vrst rsts 0 pwl(0 0 {15n+dly} 0 {15.1n+dly} {vdd})
Rrst rsts rst_n 2k
Cw_rst rst_n 0 5f
Vm0 m0 0 {vdd}
Vm1 m1 0 0
xd2 vdd 0 ck q2 div2
xdn vdd 0 ck q2 rst_n m0 m1 div divn
Cw_q2 q2 0 2.75f
Cw_ckn ck 0 1.55f
Cw_div div 0 6.5f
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
* ---- a second saff, biased for .noise only: clk and d from DC sources ----
Vnc nclk 0 0
Vnd nd 0 dc 0.9 ac 1
xn vdd 0 nclk nd nq nqb saff
Cw_nq nq 0 5f
Cw_nqb nqb 0 1.25f
.options method=trap
.control
set num_threads=1
* -- alignment: ref's second edge onto div's first (rst_n is low for 7 divn clock edges, then div's
* -- first edge comes about one reference period later) --
tran 10p 38n
let vh = v(vdd)[0]/2
meas tran ta_div when v(div)=$&vh rise=1 > /dev/null
meas tran ta_ref when v(ref)=$&vh rise=2 > /dev/null
let ra = ta_div - ta_ref
let tstop = ta_div + 2.5n
let tq = tstop - 0.1n
set ra_s = "$&ra"
set tstop_s = "$&tstop"
set tq_s = "$&tq"
destroy all
setplot const
let rdly_v = $ra_s
alterparam rdly = $&rdly_v
let lo = -40p
let hi = 40p
let k = 0
let nq1 = 0
let nq0 = 0
let sk1 = 0
let sk0 = 0
* -- bisection on the d path's delay: q = 1 for small delay (div early) --
while k < 9
  setplot const
  let mid = (lo + hi)/2
  alterparam dly = $&mid
  reset
  tran 10p $tstop_s
  let vh = v(vdd)[0]/2
  meas tran b_div when v(div)=$&vh rise=1 > /dev/null
  meas tran b_ref when v(ref)=$&vh rise=2 > /dev/null
  meas tran b_q find v(pd) at=$tq_s > /dev/null
  let s = b_div - b_ref
  set s_s = "$&s"
  set q_s = "$&b_q"
  set vh_s = "$&vh"
  destroy all
  setplot const
  let s = $s_s
  let qv = $q_s
  if qv > $vh_s
    let lo = mid
    let sk1 = s
    let nq1 = nq1 + 1
  else
    let hi = mid
    let sk0 = s
    let nq0 = nq0 + 1
  end
  let k = k + 1
end
* -- decision time: d 20 ps ahead of the flip; also d's slope and the integration time --
let dd = lo - 20p
alterparam dly = $&dd
reset
tran 10p $tstop_s
let vh = v(vdd)[0]/2
let vo = v(vdd)[0] - 0.4
meas tran c_ref when v(ref)=$&vh rise=2 > /dev/null
meas tran c_div when v(div)=$&vh rise=1 > /dev/null
let v2 = v(vdd)[0]*0.3
let v8 = v(vdd)[0]*0.7
meas tran c_tr trig v(div) val=$&v2 rise=1 targ v(div) val=$&v8 rise=1 > /dev/null
let c_sl = 0.4*v(vdd)[0]/c_tr
meas tran c_o1 when v(xs.o1)=$&vo fall=1 from=c_div > /dev/null
meas tran c_q when v(pd)=$&vh rise=1 from=c_div > /dev/null
let dec = (c_q - c_ref)*1e12
let tint = c_o1 - c_ref
let fnb = 1/(2*tint)
set dec_s = "$&dec"
set sl_s = "$&c_sl"
set fnb_s = "$&fnb"
destroy all
* -- noise_ps, an ESTIMATE from .noise (ngspice has no periodic noise analysis; default Sparse solver,
* -- since KLU breaks .noise). The second saff is held in its integrating state: clk at DC 0.7 VDD/1.8,
* -- so the tail and the pair conduct while the precharge devices hold o1/o2 near VDD; the DC transfer
* -- from d to o1 - o2 must be monotonic there (latch loop gain below one), else clk is lowered in
* -- 0.05 VDD/1.8 steps down to 0.5. d sits where o1 = o2 (this sample's own balance). The noise of the
* -- db inverter, the pair, the latch devices and the loads (thermal and flicker) is referred to d and
* -- integrated from 100 kHz to 1/(2 T_int), T_int = ref's crossing to o1 falling 0.4 V below VDD in the
* -- decision run above (the integration window); divided by d's slope at its crossing (30% to 70% of
* -- VDD), it gives the rms timing noise. The pair carries less current here than while it integrates,
* -- so the estimate errs high. A 10 Gohm shunt on every node (option rshunt, this part only) lets the
* -- DC sweep converge where the dynamic nodes of div2 and divn float (ff, -40 C).
option rshunt = 1e10
let gpos = 1
let vcf = 0.7
while gpos > 0
  op
  let vdv = v(vdd)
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
  let vcf = vcf - 0.05
  if vcf < 0.5
    break
  end
end
alter Vnd dc = $bal_s
noise v(xn.o1,xn.o2) Vnd dec 20 1e5 $fnb_s
setplot noise2
let nps = inoise_total/$sl_s*1e12
set nps_s = "$&nps"
setplot const
if nq1 > 0
  if nq0 > 0
    let offset_ps = (sk1 + sk0)/2*1e12
    echo "offset_ps = $&offset_ps"
    echo "decision_ps = $dec_s"
  end
end
if gpos < 0
  echo "noise_ps = $nps_s"
end
.endc
.end
