* fcbuf: forwarded-clock buffer, d2s output (rail to rail) -> 150 fF at 1.0 GHz (to 1.125 GHz).
* Four inverters (even: out follows in), tapered by 2.5 a stage from a first stage of about a d2s output's
* own size up to the 150 fF load.
* Duty: each PMOS is pfet_01v8_lvt at L = 0.35 and each NMOS nfet_01v8 at L = 0.15. The regular pfet_01v8's
* trip point moves by about 80 mV from -40 to 105 C at ss (its |Vt| and mobility track the nfet's badly),
* and the d2s output's slow rising edge turns that into about 1.5 % of duty; the lvt PMOS at L = 0.35 moves
* the trip point by under 10 mV over temperature (measured, scratch DC sweep), the same choice as the d2s.
* With one device type in every stage the stages' rise/fall skews alternate in sign and cancel over corners;
* the last stage's P/N ratio (1.19) centres the remaining skew. Measured (schematic, benches/buffer.sp, real
* DCO at 1.0 GHz, duty at the 150 fF load less the d2s output's): +0.11 % tt, -0.21 % ss (105 C),
* -0.04 % ff (-40 C); the regular-pfet chain of the same taper added -1.7 to -0.3 % over the corners and
* both temperature ends (scratch deck, d2s driven by a 0.5 V differential sine). Mismatch (20 samples, tt,
* last-stage ratio 1.15): sigma 0.26 % of duty added, against the d2s's own 1.38 %.
* Input load: about 5.6 fF with its wire (a nfet 1 / pfet 2 inverter: 3.8 fF).
* Power at tt, 1.0 GHz: about 1.06 mW, of which the 150 fF load takes 0.49 mW (1.18 mW at ff, 0.96 at ss).
* Diffusion: one finger ad = as = W*0.29, pd = ps = 2*(W+0.29); nf fingers share inner diffusions,
* ad = as = (W/nf)*0.29*ceil((nf+1)/2), pd = ps = ceil((nf+1)/2)*2*(W/nf+0.29).
.subckt fcbuf vdd
+ vss in out
* stage 1: the d2s output's load (about 6 fF with its wire)
XMP1 a in vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.4 L=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
* ^ lvt PMOS, W/Wn = 1.4: trip point within 40 mV of VDD/2 at every corner
XMN1 a in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ 1 um: input load near that of a d2s output inverter (the d2s is tuned with about 5 fF on it)
* stage 2: x2.5
XMP2 b a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3.5 L=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
* ^ 2.5 x stage 1, same P/N ratio 1.4
XMN2 b a vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* ^ 2.5 x stage 1
* stage 3: x2.5
XMP3 c b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8.8 L=0.35 nf=2 ad=2.552 as=2.552 pd=18.72 ps=18.72
* ^ 2.5 x stage 2, ratio 1.4; two fingers of 4.4 um
XMN3 c b vss vss sky130_fd_pr__nfet_01v8 W=6.3 L=0.15 nf=2 ad=1.827 as=1.827 pd=13.76 ps=13.76
* ^ 2.5 x stage 2; two fingers of 3.15 um
* stage 4: x2.5, drives the 150 fF load
XMP4 out c vdd vdd sky130_fd_pr__pfet_01v8_lvt W=18.5 L=0.35 nf=4 ad=4.024 as=4.024 pd=29.49 ps=29.49
* ^ ratio 1.19 (not 1.4): centres the chain's added duty over corners; four fingers of 4.625 um
XMN4 out c vss vss sky130_fd_pr__nfet_01v8 W=15.6 L=0.15 nf=4 ad=3.393 as=3.393 pd=25.14 ps=25.14
* ^ 2.5 x stage 3: 20-80 % fall about 40 ps into 150 fF at tt; four fingers of 3.9 um
* estimated wire loads, 0.5 fF + 0.15 fF/um (met1)
Cw_in in vss 0.8f
* ^ 2 um from the pin to stage 1
Cw_a a vss 0.95f
* ^ 3 um
Cw_b b vss 1.25f
* ^ 5 um
Cw_c c vss 2f
* ^ 10 um along stage 4's fingers
Cw_out out vss 2f
* ^ 10 um inside the block (the route to the pad is the level above's, in the 150 fF)
.ends fcbuf
