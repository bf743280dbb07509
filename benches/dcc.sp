Plurell corrector bench: start-up of the duty-cycle loop from the operating point
* ==============================================================================
* dcc.sp                    duty-cycle corrector start-up, ring stand-in drive
* ==============================================================================
.option method=trap

* ---- supply -------------------------------------------------------------------
Vdd   vdd 0 {vdd}

* ---- ring stand-in --------------------------------------------------------------
* Ring stage 1 as a 1.0 GHz trapezoid, 0.5 V swing below VDD, with a slow rise and a fast fall so that
* the d2s alone gives about 45 % duty. 400 ohm and 15 fF stand for the wide stage's output and its wire.
Vp    sp  0  pulse({vdd-0.55} {vdd-0.05} 0 0.45n 0.25n 0.2n 1n)
Vn    sn  0  pulse({vdd-0.05} {vdd-0.55} 0 0.45n 0.25n 0.2n 1n)
Rp    sp  inp 400
Rn    sn  inn 400
Cp    inp 0  15f
Cn    inn 0  15f

* ---- d2s, fcbuf, corrector, 150 fF -------------------------------------------
XS    vdd 0 inp inn ck gp gn d2s
Cw_ck ck  0 2f
XF    vdd 0 ck fclk fcbuf
Cl    fclk 0 150f
XDCC  vdd 0 fclk gp gn dcc
Cw_gp gp  0 1.25f
Cw_gn gn  0 1.25f

.control
set num_threads=1
tran 20p 600n 0 20p

* ---- duty every 20 ns, 5 periods each ------------------------------------------
let hv = v(vdd)[0]/2
let nw = 29
let dk = vector(nw)*0
let w = 0
while w lt nw
  let t0 = 20n*w + 20n
  meas tran ra when v(fclk)=hv rise=1 td=$&t0 > /dev/null
  meas tran rb when v(fclk)=hv rise=6 td=$&t0 > /dev/null
  meas tran fa when v(fclk)=hv fall=1 td=ra > /dev/null
  meas tran fb when v(fclk)=hv fall=6 td=ra > /dev/null
  let dk[w] = 100*((fa + fb)/2 - (ra + rb)/2)/((rb - ra)/5)
  let w = w + 1
end

* ---- settling: last window outside 0.1 % of the final duty ----------------------
let dfin = dk[nw-1]
let tset = 20n
let w = 0
while w lt nw
  if abs(dk[w] - dfin) gt 0.1
    let tset = 20n*w + 40n
  end
  let w = w + 1
end
let dstart = dk[0]
let settle_ns = tset*1e9
echo "duty_start_pct = $&dstart"
echo "duty_pct = $&dfin"
echo "settle_ns = $&settle_ns"
.endc
.end
