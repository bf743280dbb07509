Design failures
===============

Each failure met while building Plurell: what was seen, why, what fixed it, and the run that shows it.
Runs named "scratch" were one-off decks outside the repository's benches; the bench named beside a fix
shows the fixed state and can be repeated with ``signoff sim signoff/plurell.toml BENCH --corner C``.
All figures are schematic unless a line says otherwise.

Bias
----

F1. Beta multiplier drifts too much over temperature
   *Symptom*: the first cut, a beta multiplier whose resistor was the kit's most positive-TC one
   (n-diffusion, TC1 about +1.4e-3/C), gave a 65.8% peak-to-peak drift of I_BIAS/V_CM over -40 to 105 C
   (bias bench at tt on that cut). *Cause*: I of a beta multiplier goes as 1/(mu R^2): mobility alone
   doubles it from 105 C to -40 C, R^2 of the best kit resistor recovers only 1.44 of it, and V_CM
   (= V_SG) falls 1.2 mV/C while I rises. *Fix*: a V_SG/R self-biased loop: the V_SG of eight DAC units
   stands across the n-diffusion resistor, so I/V_CM = 1/(48 R) and drifts only with R's TC: 20.9% at
   tt, 18.6% at ss, 20.8% at ff (bias bench, ``i_over_v_drift_pct``). The loop still sets I_BIAS and V_CM
   together from one node, vcmp, which biases the DAC's units, the band cells and the replica's target.

F2. Start-up stalls on the DAC's gate line
   *Symptom*: ``startup_ok = 0``, V_CM 0.49 V at 20 us (bias bench, first cut). *Cause*: the 0.4 nF of DAC
   unit gates on vcmp was slewed only by the start-up kick. *Fix*: a separate 127 uA output diode drives
   vcmp outside the core loop (bias bench: ``startup_ok = 1``).

F3. Core loop unstable with the gate line inside it
   *Symptom*: phase past -180 degrees (scratch AC run, loop broken). *Cause*: the gate line's pole inside
   the loop. *Fix*: the load out of the loop and 3.3 pF of MIM at node b: 69 to 79 degrees at all corners
   and temperatures (scratch AC runs).

F4. Drift out of the window at ss
   *Symptom*: 12.0% at ss (bias bench, first core sizing). *Cause*: at 1.71 V and -40 C node b fell to
   about 0.2 V and XMN4 left saturation. *Fix*: four times the fingers in XMN3 to XMN5: 18.6%.

F5. Bias and DAC settle in 3.7 to 4.6 us, not in the plan's 1 us
   *Symptom*: I_sum reaches 0.1% of its final value 3.68 us (tt), 4.57 us (ss), 3.04 us (ff) after en
   rises (dac bench, ``settle_us``); the plan's BIAS_WAIT was 64 reference cycles (1.02 us). *Cause*: the
   diode that drives vcmp has C/gm = 0.4 nF / 1 mS = 0.4 us, behind about 2 us of slewing at 127 uA.
   A fast-charge follower reached 0.84 us at tt but oscillated at ff (scratch runs), and was not kept.
   *Fix*: BIAS_WAIT is 320 cycles (5.12 us) in the logic; the project row ``dac_startup`` (at most
   5.0 us) keeps the bias inside it. Open: a faster bias would give back 4 us of lock time.

DAC
---

F6. Binary LSB sub-mirror 10% strong
   *Symptom*: DNL 2.49 LSB, ``monotonic = 0`` (dac bench, tt). *Cause*: unequal V_DS across the nfet
   mirror and drain-induced barrier lowering in the weak-inversion diode. *Fix*: a W=1.2 L=20 nfet mirror
   (dac bench: ``monotonic = 1``, DNL 0.84).

F7. NMOS steering switches starved at high vn
   *Symptom*: band step 345 LSB at band 30 and 219 LSB at -40 C (dac bench, regular nfet switches);
   467 LSB at ss and -40 C with nfet_lvt. *Cause*: with vn near 0.9 V the switch's gate drive is too
   small. *Fix*: pfet_lvt switches driven by the complements: 512.4 / 514.7 / 510.1 LSB at tt / ss / ff
   (dac bench, ``band_step_lsb``).

F8. Kit model bins
   *Symptom*: "Vsat not positive" for a pfet W=4 nf=2 L=4, no model above W = 1010 um, and a W=3.6 finger
   30% strong (DNL 1.41). *Cause*: the kit bins the lvt pfet by total W while the device uses W/nf.
   *Fix*: every unit-type PMOS has 7.2 um fingers in the widest bin, at most 140 fingers a device.

F9. Slow binary sub-mirror
   *Symptom*: with a binary bit set, I_sum settled 1 us later than without (4.65 against 3.67 us at tt,
   dac bench on the earlier cut). *Cause*: one unit pulled 14 pF of weak-inversion gates down at
   0.1 V/us. *Fix*: a four-unit reference, one finger a LSB at L=4: ``settle_us`` equals
   ``settle_c512_us`` at tt, ss and ff.

F10. Current probes ring under trap
   *Symptom*: -i() of a probe drifted by 30 LSB over microseconds while vn held to 1 uV, and jumped at the
   last time point (dac bench, earlier cut). *Fix*: the settling figures are read from v(vn).

Ring, replica, op-amp, d2s
-------------------------

F11. ``mult=`` on a kit device is ignored
   *Symptom*: an nfet W=4 L=1 with ``mult=16`` drew the same 49.2 uA as with ``mult=1`` (scratch deck).
   *Fix*: nf and W only, never mult.

F12. Regular pfet loads off at V_SG = V_CM
   *Symptom*: no current in the symmetric loads. *Cause*: |Vt| of 0.86 to 1.0 V at L >= 0.3 against
   V_CM of 0.65 to 0.8 V. *Fix*: pfet_01v8_lvt loads (and lvt DAC units, for the same reason).

F13. Loads too strong, then too weak
   *Symptom*: with W=12 L=0.35 loads vr went to the rail and the ring did not start; with W=16 L=0.5 and
   a narrow pair, f at 0.45 mA exceeded f at 0.7 mA at ss. *Fix*: input pairs W=8 for gm/I, diode load
   sized to carry about 0.6 of the band-0 tail at V_CM (ring bench at tt, ss, ff).

F14. d2s failures at ss
   *Symptom*: an lvt-PMOS pseudo-differential first stage failed at 1.2 GHz; an NMOS pair with resistor
   loads gave 48.8% duty at ss and failed at 1.75 GHz; a weak cross-coupled pair gave 51.7%. *Fix*:
   AC-coupled self-biased inverters with lvt PMOS, an L=0.15 cross-coupled pair: 49.87 to 50.03% at 1 GHz
   (ring bench, ``duty1_pct``).

F15. The replica loop's one-stage OTA left 3 to 4 mV between rep and vcmp
   *Symptom*: rep - vcmp 2.6 to 4.4 mV, and a DCO started from its operating point changed its period by
   5% over 40 ns (period at band 0 code 0, tt: 1197 to 1267 ps; scratch DCO transient) as the ring's
   coupling shifted vr. *Cause*: 44 dB of loop gain. *Fix*: a two-stage op-amp (Miller compensation with
   a series resistor): 0.10 mV at tt, 74 to 76 degrees (opamp bench, ``rep_err_mv``, ``pm_min_deg``).
   Still open: the period after a kick settles to 0.05% only in 15 to 20 ns (scratch run at tt), so the
   DCO bench's six-period read carries up to about 0.3% of start-up error.

F16. Op-amp static error and margin while it was redesigned
   *Symptom*: 1.1 mV with the output sink at 4 times the reference; 8 degrees with a 0.42 pF Miller cap.
   *Cause*: the output PMOS at about 0.9 V V_SD pulled stage 1 off balance; the output pole of the
   control gates below twice the crossover. *Fix*: sink at 3 times, 0.85 pF and about 16 kohm (opamp
   bench).

F17. Duty-cycle mismatch of the forwarded clock (corrector added, F60 to F66)
   *Symptom*: ``duty_cycle`` misses at tt: 3 sigma 44.74 to 53.50% (buffer bench, 20 samples), sigma
   1.46%. *Cause*: threshold mismatch of the minimum-length NMOS in the d2s (0.6 to 0.7% sigma of duty
   alone, scratch) and in the ring itself (0.5 to 0.6%, scratch, ten seeded DCO runs). Three d2s
   redesigns (a preamp before the coupling, a second self-biased stage, longer and larger devices) did
   not hold at ss: the last reached 0.29 to 0.37% at tt but 0.75% at ss and stopped toggling at 1.75 GHz.
   Open; listed in ``signoff/pending``.

Dividers and forwarded-clock buffer
-----------------------------------

F18. fcbuf duty drifted over corners
   *Symptom*: -1.7 to -0.3% added by the buffer (scratch). *Cause*: the regular pfet's trip point moves
   about 80 mV over temperature at ss. *Fix*: lvt PMOS at L=0.35 in every stage, last-stage ratio 1.19:
   +0.11 / -0.21 / -0.04% on the real DCO (buffer bench, nominal).

F19. divn's Johnson counter was not self-correcting
   *Symptom*: for 8, a second 8-cycle with two edges a period; for 9, a 3-cycle. *Fix*: a "not s2" term
   in the feedback for 8 and 9; every state reaches the right cycle within 10 edges (all 32 states
   enumerated; divider bench ``div_ok``).

F20. The divider's restart latency was not centred
   *Symptom*: the first divided edge came 5 div2 edges (8.7 to 10.6 ns) after the release of div_rst_n,
   about 6 ns before the next reference edge: a 6 ns phase error at the start of acquisition. No reset
   state of the five-flop Johnson counter can delay the first edge (a shift register that starts at 00000
   cannot stay low for M - 1 edges and then join its cycle). *Fix*: a pipe of three flops on rst_n feeding
   the counter's restart gate: the first edge comes on the M-th clock edge (M = 7, 8, 9), 14.0 to 16.2 ns
   after the release at 875 MHz, 1.0 GHz and 1.125 GHz (divider bench ``rst_latency_cycles`` = 8,
   ``rst_latency14_cycles`` = 7, ``rst_latency18_cycles`` = 9 at tt, ss, ff; scratch sweep of the release
   over one clock period). Cost: 11 uW at tt.

F20b. Divider bench stopped with "Timestep too small"
   *Symptom*: at 1 GHz the run stopped at 129.5 ns. *Cause*: a maximum step of exactly T/50 met the clock
   source's breakpoints within a rounding error. *Fix*: maximum step T/51 (divider bench).

Logic and loop
--------------

F21. Icarus shim drops bits past 31 of a d_cosim port
   *Symptom*: the d_cosim smoke deck reached 141 ns in 15 CPU-minutes and no band line moved (gdb: ngspice
   spinning in ivlng's step function). *Cause*: ngspice 45's Icarus shim keeps one 32-bit word a port.
   *Fix*: the wrapper's outputs in ports of 32 bits or fewer (``tests/test_cosim.py``).

F22. Two Icarus cosimulations in one ngspice run
   *Symptom*: "This VVP simulation has already run and can not be reused", then a crash (loop bench, run
   A with a Verilog divider stand-in). *Cause*: the shim holds one libvvp. *Fix*: the divider stand-in is
   XSPICE (d_fdiv behind a d_and gate), with i_count set for the restart latency.

F23. Tracking gains of the first RTL
   *Symptom*: (KI*p) >> 16 was zero for p < 8192 with KI_TRK = 8, and KP_TRK = 131 made recovery from the
   200 ps step jump between 3.5 and 5.1 us (second overshoot 42 to 60 ps on the 50 ps bound). *Fix*:
   KP_TRK 180, KI_TRK 11, KI_ACQ 48 (``python3 -m plurell.model``: tracking 1.24 to 1.36 MHz,
   acquisition 5.14 to 5.22 MHz, model).

F24. Warm start rang for 10 us
   *Symptom*: in the loop bench's run A at tt the phase error went -806, +1267, -553, +257 ps with a
   4.4 us period and no lock by 14 us. *Cause*: a warm start leaves up to about a nanosecond of phase
   error; slewing it out at the acquisition gear's 2.9 ps a cycle winds the integral up. *Fix*: a slew
   gear (8 x kp, 4 x ki of the acquisition gear) for the first 128 cycles of PHASE_ACQ (register SLEW);
   model: lock within 320 cycles for +-2 ns and +-25 LSB at p 19000 to 32000. With ki = 0 in the slew
   gear the loop drifted 500 ps after the gear change (run A, a 9 LSB frequency error of the stand-in),
   so the slew gear keeps an integral. Run A then locked at 8.2 us (loop bench).

F25. The whole transistor loop is too slow to simulate
   *Symptom*: 14 ms of CPU a time point for pll_analog (scratch timing: 1199 time points of a 14 ns DCO
   run in 17.7 s; the DAC's 345 devices take most of the device load time). 14 us of loop at 20 ps steps
   is about 2.8 CPU-hours. *Fix*: the specification's two-run form (loop bench): run A settles the loop
   with the DCO and dividers as stand-ins fitted at the corner, run B runs ten reference cycles on
   transistors alone, started in lock.

Detector and reference buffer
-----------------------------

F28. Detector compared d against VDD/2
   *Symptom*: offset +92 ps at tt (scratch bisection). *Cause*: a late d driven to VDD outpowers the 0.9 V
   reference side while the latch regenerates slowly. *Fix*: d against its own complement from one small
   inverter: +2.3 ps (detector bench, nominal, tt).

F29. A delayed complement chain
   *Symptom*: +20 ps with two inverters, -82 ps with three (scratch). *Cause*: the inputs stopped overlapping
   and the delay overshot the latch's lag. *Fix*: one small inverter and a faster latch (tail 12 um, pair
   3 um): mean +-3 sigma -3.3 to 7.7 ps at tt, -4.5 to 7.9 at ss, -2.7 to 8.8 at ff (detector bench, 20
   samples).

F30. Noise sweep hung at -40 C
   *Symptom*: one ff sample ran over 8 minutes in the noise part. *Cause*: the dividers' dynamic nodes float
   in a DC sweep at -40 C. *Fix*: ``option rshunt=1e10`` for the noise part only (detector bench).

F31. Loop's static phase error far from the detector's offset
   *Symptom*: run A of the loop bench at tt held a mean skew of -26.2 ps (and -21.2 ps in an earlier run)
   at the detector's inputs, while the detector bench puts its 50/50 point at +2.3 ps. *Cause under
   study*: the divider stand-in drove saff.d from an ideal bridge with 50 ps edges, and the detector's
   offset moves with d's edge rate (about 4 ps for a twice sharper edge, detector helper's scratch run).
   *Fix*: the stand-in's output goes through divn's two output inverters (benches/behav/standins.spice):
   run A at tt then held -11.1 ps (scratch run of the loop bench's run A with the same fit; the CI run's
   figure is in the README).

F33. Buffer bench stops at ff (fixed, F63)
   *Symptom*: in the CI run, 5 of the 20 ff samples of the buffer bench stop with "argument out of range
   for divide" in the deck's secant search for 1.0 GHz. *Cause*: two steps of the search gave the same
   frequency, so the secant's denominator was zero. *Fix*: not made yet (a guard that falls back to a
   bisection step); the duty_cycle row is pending anyway (F17).

F34. Supply sensitivity over 0.4 at -40 C (open)
   *Symptom*: 0.49 at ss, tt and ff at -40 C, 0.36 at tt, 25 C, 0.26 or less at 105 C (DCO bench, CI run).
   *Cause, as far as measured*: the ring's oscillation swing is 50 to 60% of V_CM and does not follow it
   exactly, most at -40 C, and the kick-started read of each point carries up to 2.4% of settling error.
   One attempt (the two-stage op-amp of F15) so far.

F35. DCO bench read its frequencies through the d2s
   *Symptom*: settle_pct_max 1.9 to 2.4% (DCO bench at tt, first version), and periods at the d2s output
   still moving 25% over the first five periods (scratch run at band 0 code 0). *Cause*: after the kick the
   d2s's AC coupling and the replica loop both settle for tens of ns. *Fix*: the bench times the zero
   crossings of ring stage 1 (p1 - n1) instead of the d2s output (DCO bench, CI run: 0.7 to 2.4%); the
   replica loop's part stays (F15).

F36. DCO bench could not run
   *Symptom*: "unknown subckt" for div2 at tt, then "measure out of interval" at tt, 105 C (signoff sim of
   the DCO bench). *Cause*: div2 (the divider output's load) was missing from the bench's cell list, and the
   first pass's 14 ns run held fewer than eight periods below 640 MHz. *Fix*: cells fcbuf and div2 listed;
   the first pass runs 22 ns (CI run: every DCO run measured).

F37. Loop bench's run B never oscillated
   *Symptom*: no DCO edge in 80 ns (run B at tt, first version). *Cause*: the operating point is solved
   before the logic's preset reaches the bridges, so the bias started off and needs 4 us. *Fix*: a preset
   run gives every node of the DCO group at the code, and run B starts from those voltages (.ic), with
   stage 1 kicked (loop bench, CI run: count_ok = 1 at tt, ss, ff).

F38. Run B's correction check read the slew gear wrongly
   *Symptom*: correction_ok = 0 while the phase error went from +106 to -91 ps (loop bench at tt). *Cause*:
   the check compared the first and last codes, which the slew gear's large kp swaps when pd changes sign.
   *Fix*: each decision is paired with the code that answers it 1.5 cycles later (loop bench, CI run:
   correction_ok = 1 at every corner).

Kit note
--------

F32. xhigh_po shows almost no temperature coefficient in ngspice here
   *Symptom*: its current moved 0.04% from -40 to 105 C (scratch deck). *Cause*: the body resistance is an
   expression in the terminal voltages and the model's tc1 appears unused. The bias does not rely on it
   (it uses the n-diffusion resistor, F1), but the premise of design-review finding R7 (TC1 about
   -2.5e-3/C) does not hold in this model; noted, not pursued.

Benches
-------

F26. ngspice measure lines read as figures
   *Symptom*: lines such as "ta = ..." from ``meas`` in ``.control`` were judged as figures. *Fix*: the
   decks send ``meas`` output to /dev/null and print figures with ``echo`` only.

F27. Temperature overridden in a deck
   *Symptom*: ``option temp`` lost after ``reset``. *Fix*: set it after ``reset`` and check "TEMP = -40"
   in the log (divider bench).

Duty-cycle corrector
--------------------

F60. The corrector settled on the average of its own load's edges
   *Symptom*: with the sense resistor on fclk itself, the loop settled at 51.15 % while the average of
   fclk was 50.09 % of VDD (scratch deck, d2s + fcbuf + corrector driven by a skewed 1.0 GHz trapezoid,
   tt). *Cause*: the 150 fF edges are not symmetric about their VDD/2 crossings, so the waveform's average
   and the crossing duty differ by about 1 %. *Fix*: a slicer inverter on fclk, whose light-load edges are
   sharp, feeds the sense instead (same scratch deck: 49.82 %).

F61. The slicer's drop into the sense resistor moved the average
   *Symptom*: 48.3 % settled (same scratch deck, slicer of 1 um NMOS into a 30 kohm sense resistor).
   *Cause*: the slicer's PMOS and NMOS on-resistances differ, and against 30 kohm they shift the high and
   low levels unequally, by about 30 mV in the average. *Fix*: slicer three times wider and a 100 kohm
   first sense resistor (49.82 %).

F62. Corrector loop rang for 200 ns
   *Symptom*: duty swinging 44 to 55 % with an 80 to 120 ns period, settling only after about 200 ns
   (scratch deck, integrator 0.5 to 2.6 pF). *Cause*: the first sense resistor (250 kohm) also charged the
   input pair's gate (W=8, L=2, about 130 fF) through the second, which put a sense pole near 6 MHz, below
   the loop's crossover, and the PMOS mirror of L=4 added one near 9 MHz. *Fix*: a 100 kohm and 50 kohm
   ladder into a W=4, L=1 pair, a mirror of L=0.5 and a 1.6 pF integrator: settled within 0.1 % about 60 ns
   after the clock starts, without ringing (scratch deck, tt; dcc bench ``settle_ns``).

F63. Buffer bench's search divided by zero (F33 fixed)
   *Symptom*: see F33. *Cause*: two search steps landed on the same position (a clamped or rounded step),
   so the secant had a zero denominator. *Fix*: the search stops when a step cannot move the position, a
   flat or falling secant falls back to the DCO equation, and a sample whose search or read fails prints
   an error and no figure, so its row fails instead of passing on the other samples (buffer bench).

F64. Corrector's residual spread came from its own mid-supply divider
   *Symptom*: at ss, 12 of 20 samples (buffer bench, first corrector): duty mean 50.28 %, sigma 0.69 %
   (mean +-3 sigma 48.21 to 52.36 %), against 1.29 % without the corrector, while the d2s output itself
   spread by 0.89 %. The loop was settled in every sample (``duty_settle_pct`` at most 0.048 %).
   *Cause*: the mid-supply divider was two xhigh_po_0p35 of l=14 um. The kit gives the body resistance a
   mismatch of 4.64 % / sqrt(W L), 2.1 % a resistor here, so vm moved by about 13 mV sigma, 0.74 % of
   duty, the largest error in the loop (the input pair is about 3.5 mV). *Fix*: two xhigh_po_2p85 of
   l=95 um (0.28 % each, about 1.8 mV at vm, 0.1 % of duty). Buffer bench at ss, 20 samples: mean
   50.16 %, sigma 0.42 %, mean +-3 sigma 48.90 to 51.43 %, every sample settled within 0.033 %. What is
   left is estimated to come mostly from the integrator's PMOS mirror (W=2, L=0.5, about 3.7 mV at the
   input) and the input pair (about 2.4 mV); a larger mirror costs loop phase and was not tried.

F65. One mismatch sample found no operating point
   *Symptom*: ss sample 8 of the buffer bench (first corrector) logged "True gmin stepping failed" and
   "source stepping failed" in the deck's first ``op`` and ran 29 minutes without a result. *Cause*: at
   DC the corrector closes a loop of very high gain around the d2s's latch, and that ``op``, kept only to
   read VDD, had no initial condition on the integrator. Each transient's own operating point holds vc,
   s1 and s2 by ``.ic`` and converged in every sample. *Fix*: the deck takes VDD from ``.csparam`` and
   runs no plain ``op``. The DCO and loop benches solve dco_core's operating point without ``.ic``; they
   were not rerun with the corrector in place.

F66. 1.0 GHz below the lowest code for four ff samples
   *Symptom*: ff samples 2, 13, 14 and 16 of the 20-sample buffer run printed "search ended 2 steps
   without a position within 1 % of 1.0 GHz" and no figure, so duty_cycle and duty_settled could not be
   judged at ff (they failed loudly, as they should). *Cause*: the DCO equation's step from 4608 clamped
   to band 0 code 0, which ran at 1050 MHz (short read), and the secant asked for a position below 0.
   A settled read at band 0 code 0 of sample 2 gave 1051.9 MHz (scratch copy of that run, read over
   65 to 85 ns), so at ff, -40 C, 1.89 V with that mismatch the ring cannot reach 1.0 GHz. These are
   likely the samples that divided by zero in F33. *Fix*: none in the bench (a sample that cannot reach
   1.0 GHz must fail); it belongs to the DCO's range. A secant step of under one position now falls back
   to the DCO equation, which does not change these samples.
