refbuf: edges, delay and power of the reference buffer through the pad, loaded by saff and the logic
* Prints rise_ps, fall_ps (10-90% at saff.clk), delay_ps (rising: refbuf input 50% to output 50%),
* power_uw (refbuf's own supply, 62.5 MHz, charging its load included) and saff_power_uw (the detector's
* supply with d toggling at 62.5 MHz). Schematic. Each figure is the worst of three runs: the corner's
* temperature, -40 C and 105 C (edges and delay grow with temperature, power is nearly flat).
* A kit NMOS probe (gate 0.6 V, drain 1 V) shows that each temperature took effect: if its current
* does not move by 5% between -40 C and 105 C, no figure is printed (the run fails).
* Source: 0.8 ns edges (0-100%), 50 ohm into the pad's 1 pF; wire loads are those of
* analog/pll_analog.spice on ref_in and ref.
Vdd vdd 0 {vdd}
* ---- reference through the pad ----
Vref src 0 pulse(0 {vdd} 2n 0.8n 0.8n 7.2n 16n)
Rs src ref_in 50
Cpad ref_in 0 1p
Cw_ref_in ref_in 0 3.5f
* ---- refbuf on its own supply branch (0 V ammeter) ----
Vrb vdd vdd_rb 0
xrb vdd_rb 0 ref_in ref refbuf
Cw_ref ref 0 9.5f
* ---- loads: saff's clock input (d toggling, its own supply branch) and the logic's clock input ----
Vsa vdd vdd_sa 0
Vd dsrc 0 pulse(0 {vdd} 6n 0.2n 0.2n 7.8n 16n)
XDn dd dsrc 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDp dd dsrc vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
Cw_dd dd 0 6.5f
xs vdd_sa 0 ref dd pd pdb saff
Cw_pd pd 0 5f
Cw_pdb pdb 0 1.25f
XLn lo ref 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLp lo ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Cw_lo lo 0 1f
* ---- temperature probe: a kit NMOS near threshold, its current follows temperature ----
Vtp tp 0 1
Vtg tg 0 0.6
XMtp tp tg tpx 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vtpa tpx 0 0
.options method=trap
.control
set num_threads=1
let rmax = 0
let fmax = 0
let dmax = 0
let pmax = 0
let smax = 0
let ip = vector(3)
let k = 0
* first run at the corner's temperature, then -40 C and 105 C
while k < 3
  reset
  if k = 1
    option temp = -40
  end
  if k = 2
    option temp = 105
  end
  tran 5p 34n
  let vh = v(vdd)[0]/2
  let v1 = v(vdd)[0]*0.1
  let v9 = v(vdd)[0]*0.9
  meas tran m_r trig v(ref) val=$&v1 rise=2 targ v(ref) val=$&v9 rise=2 > /dev/null
  meas tran m_f trig v(ref) val=$&v9 fall=2 targ v(ref) val=$&v1 fall=2 > /dev/null
  meas tran m_d trig v(ref_in) val=$&vh rise=2 targ v(ref) val=$&vh rise=2 > /dev/null
  meas tran m_i avg i(Vrb) from=18n to=34n > /dev/null
  meas tran m_s avg i(Vsa) from=18n to=34n > /dev/null
  meas tran m_t avg i(Vtpa) from=18n to=34n > /dev/null
  let r = m_r*1e12
  let f = m_f*1e12
  let d = m_d*1e12
  let p = m_i*v(vdd)[0]*1e6
  let sp = m_s*v(vdd)[0]*1e6
  set r_s = "$&r"
  set f_s = "$&f"
  set d_s = "$&d"
  set p_s = "$&p"
  set sp_s = "$&sp"
  set t_s = "$&m_t"
  destroy all
  setplot const
  let ip[k] = $t_s
  if $r_s > rmax
    let rmax = $r_s
  end
  if $f_s > fmax
    let fmax = $f_s
  end
  if $d_s > dmax
    let dmax = $d_s
  end
  if $p_s > pmax
    let pmax = $p_s
  end
  if $sp_s > smax
    let smax = $sp_s
  end
  let k = k + 1
end
* the probe current must move by more than 5% between the two temperature ends
let tmove = abs(ip[2] - ip[1])/abs(ip[0])
if tmove > 0.05
  echo "rise_ps = $&rmax"
  echo "fall_ps = $&fmax"
  echo "delay_ps = $&dmax"
  echo "power_uw = $&pmax"
  echo "saff_power_uw = $&smax"
end
.endc
.end
