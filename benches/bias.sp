Plurell bias bench
* ==============================================================================
* bias.sp                                 start-up, drift and supply of the bias
* ==============================================================================

* I_BIAS is read on a copy of the output diode (128 units) behind its own cascode on vpc, drain at 0.8 V,
* the DAC's vn level. vcmp and vpc carry a stand-in for the DAC: 8 cascoded groups of 120 units.
* isv_supply_sens is |(d(I/V_CM)/(I/V_CM))/(dVDD/VDD)| over 1.71 to 1.89 V, and ioff_na is read at 105 C.
* startup_01pct_us is the last time I_BIAS lies outside 0.1 % of its value at 20 us, and
* bias_wait_margin_us its distance to the logic's BIAS_WAIT of 5.12 us.
* The noise densities of vcmp and vpc (nV/sqrt(Hz)) are read against VDD on the settled bias, through its
* filters and on the stand-in's gates.

.option method=trap
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Ven ens 0 dc {vdd} pwl(0 0 1u {vdd})
Ren ens en 2k
Cen en 0 5f
XB vdd 0 en vcmp vpc bias
XLD0 vlc0 vcmp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=864 L=10 nf=120 ad=127.4 as=127.4 pd=904.8 ps=904.8
XLC0 vld vpc vlc0 vdd sky130_fd_pr__pfet_01v8_lvt W=864 L=1 nf=120 ad=127.4 as=127.4 pd=904.8 ps=904.8
XLD1 vlc1 vcmp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=864 L=10 nf=120 ad=127.4 as=127.4 pd=904.8 ps=904.8
XLC1 vld vpc vlc1 vdd sky130_fd_pr__pfet_01v8_lvt W=864 L=1 nf=120 ad=127.4 as=127.4 pd=904.8 ps=904.8
XLD2 vlc2 vcmp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=864 L=10 nf=120 ad=127.4 as=127.4 pd=904.8 ps=904.8
XLC2 vld vpc vlc2 vdd sky130_fd_pr__pfet_01v8_lvt W=864 L=1 nf=120 ad=127.4 as=127.4 pd=904.8 ps=904.8
XLD3 vlc3 vcmp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=864 L=10 nf=120 ad=127.4 as=127.4 pd=904.8 ps=904.8
XLC3 vld vpc vlc3 vdd sky130_fd_pr__pfet_01v8_lvt W=864 L=1 nf=120 ad=127.4 as=127.4 pd=904.8 ps=904.8
XLD4 vlc4 vcmp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=864 L=10 nf=120 ad=127.4 as=127.4 pd=904.8 ps=904.8
XLC4 vld vpc vlc4 vdd sky130_fd_pr__pfet_01v8_lvt W=864 L=1 nf=120 ad=127.4 as=127.4 pd=904.8 ps=904.8
XLD5 vlc5 vcmp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=864 L=10 nf=120 ad=127.4 as=127.4 pd=904.8 ps=904.8
XLC5 vld vpc vlc5 vdd sky130_fd_pr__pfet_01v8_lvt W=864 L=1 nf=120 ad=127.4 as=127.4 pd=904.8 ps=904.8
XLD6 vlc6 vcmp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=864 L=10 nf=120 ad=127.4 as=127.4 pd=904.8 ps=904.8
XLC6 vld vpc vlc6 vdd sky130_fd_pr__pfet_01v8_lvt W=864 L=1 nf=120 ad=127.4 as=127.4 pd=904.8 ps=904.8
XLD7 vlc7 vcmp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=864 L=10 nf=120 ad=127.4 as=127.4 pd=904.8 ps=904.8
XLC7 vld vpc vlc7 vdd sky130_fd_pr__pfet_01v8_lvt W=864 L=1 nf=120 ad=127.4 as=127.4 pd=904.8 ps=904.8
XLN vld vld 0 0 sky130_fd_pr__nfet_01v8 W=64 L=1 nf=16 ad=10.44 as=10.44 pd=77.22 ps=77.22
XPR ypr vcmp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=921.6 L=10 nf=128 ad=135.4 as=135.4 pd=971.1 ps=971.1
XPC vpr vpc ypr vdd sky130_fd_pr__pfet_01v8_lvt W=921.6 L=1 nf=128 ad=135.4 as=135.4 pd=971.1 ps=971.1
Vpr vpr 0 dc 0.8 pwl(0 0 1u 0.8)
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k
.control
set num_threads=1
op
let tmp = v(vdd)
set vnom = "$&tmp"
let tmp = i(vpr)
set ib0 = "$&tmp"
let tmp = v(vdd) - v(vcmp)
set vc0 = "$&tmp"
alter vdd dc = 1.71
alter ven dc = 1.71
op
let tmp = i(vpr)/(v(vdd)-v(vcmp))
set rlo = "$&tmp"
alter vdd dc = 1.89
alter ven dc = 1.89
op
let tmp = i(vpr)/(v(vdd)-v(vcmp))
set rhi = "$&tmp"
alter vdd dc = $vnom
alter ven dc = $vnom
noise v(vcmp) vnin dec 10 1k 10meg
setplot previous
let k = 0
while k < length(frequency)
  if abs(frequency[k]/1e5 - 1) < 1e-3
    let vcmp_noise_100k_nv = onoise_spectrum[k]*1e9
  end
  if abs(frequency[k]/1e6 - 1) < 1e-3
    let vcmp_noise_1m_nv = onoise_spectrum[k]*1e9
  end
  let k = k + 1
end
print vcmp_noise_100k_nv
print vcmp_noise_1m_nv
noise v(vpc) vnin dec 10 1k 10meg
setplot previous
let k = 0
while k < length(frequency)
  if abs(frequency[k]/1e5 - 1) < 1e-3
    let vpc_noise_100k_nv = onoise_spectrum[k]*1e9
  end
  if abs(frequency[k]/1e6 - 1) < 1e-3
    let vpc_noise_1m_nv = onoise_spectrum[k]*1e9
  end
  let k = k + 1
end
print vpc_noise_100k_nv
print vpc_noise_1m_nv
tran 5n 20u
let ip = i(vpr)
let np = length(ip)
let ifin = ip[np-1]
let startup_ok = 0
if ifin > 0.9 * $ib0
  let startup_ok = 1
end
let thr = 0.9*ifin
let k = 0
let tfound = -1
while k < np
  if ip[k] > thr
    let tfound = time[k]
    break
  end
  let k = k + 1
end
let k = np - 1
let tsettle = 0
while k > 0
  if abs(ip[k] - ifin) > 0.001*ifin
    let tsettle = time[k]
    break
  end
  let k = k - 1
end
let startup_01pct_us = tsettle*1e6
let bias_wait_margin_us = 5.12 - startup_01pct_us
let ibias_ua = $ib0 * 1e6
let vcm_v = $vc0
let isv_supply_sens = abs(( $rhi - $rlo ) / ( $ib0 / $vc0 ) / (0.18/1.8))
let startup_us = tfound*1e6
print ibias_ua
print vcm_v
print isv_supply_sens
print startup_ok
print startup_us
print startup_01pct_us
print bias_wait_margin_us
set rmax = 0
set rmin = 1
foreach t -40 -15 10 35 60 85 105
  option temp = $t
  op
  let rr = i(vpr)/(v(vdd)-v(vcmp))
  if rr > $rmax
    set rmax = "$&rr"
  end
  if rr < $rmin
    set rmin = "$&rr"
  end
  if $t = -40
    let ibias_m40_ua = i(vpr)*1e6
    let vcm_m40_v = v(vdd)-v(vcmp)
    print ibias_m40_ua
    print vcm_m40_v
  end
  if $t = 105
    let ibias_p105_ua = i(vpr)*1e6
    let vcm_p105_v = v(vdd)-v(vcmp)
    print ibias_p105_ua
    print vcm_p105_v
  end
end
let i_over_v_drift_pct = ( $rmax / $rmin - 1)*100
print i_over_v_drift_pct
alter ven dc = 0
op
let ioff_na = -i(vdd)*1e9
print ioff_na
.endc
.end
