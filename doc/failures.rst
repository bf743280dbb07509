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

F17. Duty-cycle mismatch of the forwarded clock (open)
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

F33. Buffer bench stops at ff (open)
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

Logic bench
-----------

F90. Cold start fails when the target lies in band 0 below mid-code
   *Symptom*: at N = 14 with the ff, -40 C fit the loop locks in band 0 at code 269, then the
   calibration hop goes up to band 1 with the integral clamped at 0, the fine code rails, the pass is
   retried and ends in FAIL at cycle 1207 (logic bench, case cold_start/fit=ff_m40/n=14). *Cause*: the
   calibration hop always goes up from band 0 (and down from band 31), but a target below code 512 in
   band 0 (or above 512 in band 31) has no code in the neighbouring band, and only codes 480 to 543
   skip the hop. The same holds for band 31 above code 543. *Fix*: in the sequencer, a lock where no
   calibration hop fits goes to LOCKED and makes its calibration hop later, once the code leaves that
   window (F88): the case locks in band 0 at code 269 after 891 cycles (logic bench, model plant, fit
   still scaled from tt, 25 C).

F91. An unlearnt hop moves the phase 566 ps (open)
   *Symptom*: a drift hop with HOP_OFFSET written 16 LSB wrong completes in lock and halves the error
   (HOP_OFFSET 517.6 LSB after it), but the phase error reaches 566 ps against the ramp's 100 ps (logic
   bench, model plant, case hop_offset_wrong). *Cause*: a 16 LSB frequency error is 13 ps a cycle, and
   the acquisition gear's integral takes about 80 cycles to remove it. With the calibration hop's
   learnt value the ramp case holds 12 ps over two hops. *Fix*: partial. The first 16 cycles of every
   hop now run with twice kp and four times ki of the acquisition gear (F88): 141 ps, HOP_OFFSET 519.0
   LSB after the hop (same case), still over 100 ps.

Logic: sequencer
----------------

These were met while building the band and fine search, the calibration hop and the drift hops. The
runs named are of the Python twin around the plant (``plurell/model.py``), model, unless a line says RTL.

F80. A second search pass never released the divider
   *Symptom*: after a fault in the calibration hop, the second band search read every probe as fast and
   the sequencer went to FAIL (twin, cold start at N = 16 on the curve P0 14000, gamma 0.8). *Cause*: the
   release of div_rst_n during the searches was gated by the fine-search step, which still held the
   landing step of the first pass. *Fix*: the band search releases the divider on its own probe phase, and
   a retry clears the step (twin and RTL; ``tests/test_sequencer.py``, ``tb_search``).

F81. The calibration hop railed from code 512
   *Symptom*: a lock at code 512 of band 16 hopped to code 0 of band 17, which the rail rule took as a
   fault; both passes failed (twin, N = 16, three curves). The same happened at band 0 code 270 (fit
   ff, -40 C, N = 14), where the hop had to go up. *Cause*: bands overlap by half, so code 512 is code 0
   or 1024 of the neighbours, and a low code of band 0 has no neighbour below. *Fix*: the calibration
   hop goes down from below code 480 and up from above code 544, and only where that band exists;
   elsewhere the first drift hop learns HOP_OFFSET. Calibration and drift hops give up after 511 cycles
   without a settled window (``tests/test_sequencer.py``: 720 cold starts and the seven fits lock).

F82. The plant kept the divided frequency of N = 16 after an n_sel write
   *Symptom*: at N = 18 the first sign probe timed out at band 16 and the search landed a pass late
   (twin). *Cause*: the plant recomputed its divided frequency only when the codes changed. *Fix*: it keys
   the frequency on band, code and N (``test_nsel_change_searches_again``).

F83. The search arithmetic doubled the logic
   *Symptom*: Yosys generic cells rose from 5431 to 10435 (``synth -top plurell_ctrl``). *Cause*: two
   dividers shifted a 40-bit divisor by the quotient bit's index. *Fix*: restoring dividers that shift the
   remainder, one quotient bit a cycle: 9226 cells, of which the three small products of the rates are
   about 900.

F84. A shorter slew gear made lock slower, not faster
   *Symptom*: with SLEW at 64 and 32 cycles, 52 and 121 of 720 cold starts did not lock within 1400 cycles
   (twin sweep over five curves, N = 14, 16, 18, 16 seeds). *Cause*: the restart into PHASE_ACQ leaves up
   to 2.2 ns of phase, which the acquisition gear takes out at about 2.9 ps a cycle. *Fix*: none, SLEW
   stays at 128 cycles.

F85. A sign probe of 64 samples misses a quarter band at a large lock position
   *Symptom*: found by arithmetic, not by a failing run: the first phase event comes at most 1/(2 eps)
   samples after the release, so 64 samples resolve 256 LSB only for p up to 32768, and the widest
   curves reach p = 36000. *Fix*: 96 samples (p up to 49152); ``test_sign_right_beyond_a_quarter_band_over_the_window``
   checks p = 8000, 24000 and 40000 over start phases from -2.2 to +1.1 ns.

F86. The chord across the bracket lands 40 LSB off where the curve bends
   *Symptom*: on the fit at tt, -40 C (P0 3777, gamma 0.42) at N = 14 the landing was 37 to 45 LSB
   above the lock point, and PHASE_ACQ took up to 1300 cycles; three of 48 cold starts missed 20 us
   (twin, ``tests/cases/dco_fits.toml``). *Cause*: the rates at both ends of the 1535 LSB bracket are
   interpolated on a straight line, and a compressive curve at a low lock position bends by about
   (1 - gamma) / (2 (P0 + pos)) times the product of the distances to the ends. *Fix*: below p = 24000 a
   third rate probe is taken p/64 LSB under the first landing and the chord is drawn from there to the
   upper end; the gain stays the first chord's, which straddles the lock point. Landing within 0.12% of
   the lock frequency at every fit, gain within -3.5 to +6.6% (twin, 24 starts a fit).

F87. The slew gear handed over a phase swept through zero
   *Symptom*: at the end of the slew gear the phase error crossed zero with the integral still 23 LSB
   past the lock code, and the acquisition gear rang for about 900 cycles (twin, the case of F86).
   *Cause*: a large frequency error makes the slew gear's integral overshoot while the phase returns,
   and the hand-off at a fixed cycle can fall on the crossing. *Fix*: the slew gear runs SLEW cycles and
   then on to the end of a 16-cycle block whose pd density lies within 25 to 75% (at most 255 cycles);
   the warm-start model follows the same rule.

F88. The first hop with an unlearnt band step ran the phase 190 to 230 ps off
   *Symptom*: with the band step 2% off 512 LSB and the lock at code 512 (no calibration hop fits
   there), the ramp's first hop made 189 ps (step 522) and 228 ps (step 502) of phase error against
   the specification's 100 ps (twin, curve P0 3777, gamma 0.42, 400,000-cycle ramp). *Cause*: the
   hop's 10 LSB residual is taken out by the acquisition gear's ki of about 0.14 LSB a cycle at
   p = 12,000, so the phase runs for some 70 cycles. *Fix*: a lock where no calibration hop fitted
   makes its calibration hop from LOCKED once the code leaves that window, and the first 16 cycles of
   every hop from LOCKED run with twice kp and four times ki of the acquisition gear, the lock window
   starting after them: 45 and 48 ps, and 15 ps with an exact band step (same runs;
   ``test_first_hop_unlearnt_with_a_two_percent_band_step``). Sixteen cycles of the full slew gear
   instead gave 63, 67 and 55 ps. The boost is left out of the calibration hop that follows
   PHASE_ACQ, where it made the 32-cycle window fail and cost up to 64 cycles of lock time.
DCO core: supply and ladder
---------------------------

Figures in this section are schematic. "Scratch" runs are one-off decks under build/ (a DC sweep of a
device pair, the bias with a DAC stand-in, or the DCO group settled, its periods timed from 44 ns after
the kick), run with signoff's own ``.spiceinit``.

F40. Ring tails follow VDD through channel-length modulation
   *Symptom*: one W=4 L=1 tail unit gains 1.33 % of current while its drain moves 0.55 to 0.70 V with
   the gate held (scratch DC sweep at tt, -40 C, 45 uA), the main term of the ring's 0.165 in the
   review. *Cause*: the tail node follows VDD while vn is ground-referenced. *Fix*: every tail unit,
   the replica's and the DAC's summing and dummy stacks are self-cascodes (nfet W=4 L=1 below,
   nfet_01v8_lvt above, both gates on vn). The lvt device's lower threshold holds the bottom drain near
   0.2 V: 0.12 to 0.20 % over the same step at tt, ss, ff, -40 C, 30 to 75 uA (scratch DC sweeps).

F41. The ring still followed VDD after the tail fix
   *Symptom*: ring_supply bench at tt, -40 C (regular nfet input pairs, cascode W=16 a unit): 0.100 at
   574 MHz and 0.148 at 1.50 GHz, while the tail current moved only 0.26 % and 0.18 % (operating point).
   *Cause, as far as measured*: the tail node had too little room for the stack at the top current,
   and the pairs' drain junctions and the d2s inputs add a supply-dependent load. *Tried*: input pairs
   with body at the tail node (0.028 and 0.099, scratch; needs an isolated p-well, not kept); no d2s
   (0.113 and 0.088, scratch, not a fix). *Fix*: nfet_01v8_lvt input pairs, which lift the tail node
   about 0.1 V, and a cascode of W=8 a unit (less junction on the tail node): 0.018 at 700 MHz and
   0.102 at 1.51 GHz (ring_supply bench, tt, -40 C). The top of the range stays near 0.1 (open).

F42. The bias's own supply term, and a triode sink at ss, -40 C
   *Symptom*: I/V_CM at the DAC moved 0.97 % from 1.71 to 1.89 V at tt, -40 C and 2.9 % at ss, -40 C
   (scratch, bias with a DAC stand-in, probe at vn's level). *Cause*: XMN5 (drain at vcmp, which
   follows VDD) gained 0.84 % against XMN3's 0.18 %; XMN4's drain b sat at 0.09 V at 1.71 V, ss,
   -40 C, where XMN4 is in triode and its current moved 18 %. *Tried*: self-cascodes on XMN3 and XMN5
   (b fell to 0.077 V, XMN3's reverted); an lvt level shift between b and XMP2's gate (b rose to
   1.58 V at 105 C, XMP1 in triode, 2.9 % at tt, 105 C; 2.5 % at ff, 105 C with W=8). *Fix*: XMN5 a
   self-cascode, and a native nfet (nfet_03v3_nvt W=1 L=0.8) as the level shift: b between 0.27 and
   1.29 V at 1.71 V over the corners, 0.24 to 0.38 % at every corner and both temperature ends
   (scratch); bias bench ``isv_supply_sens`` 0.026 / 0.029 / 0.024 at tt / ss / ff (was 0.082 at tt).

F43. DAC units' output conductance
   *Symptom*: a unit gains 0.24 % as VDD rises 0.18 V with vn held (scratch DC sweep at tt, -40 C).
   *Fix*: every unit group has a cascode (lvt W=7.2 L=1 a finger) on vpc, which the bias makes as
   vcmp less V_CM/3 (XR2 = XR1/8 in the diode's path): 0.013 % (scratch).

F44. Scratch DCO deck stopped at ff, -40 C
   *Symptom*: "Pclm = -0.164 is not positive" on an nfet of the forwarded-clock buffer (scratch DCO
   deck). *Cause*: the scratch folder lacked signoff's ``set ngbehavior=hsa``. *Fix*: a ``.spiceinit``
   with it in every scratch folder. The benches were never affected.

F45. Ladder on a thin margin
   *Symptom*: with P0 = 256 U and the ring's 6 TU a stage against a 16-TU summing stack, band 0 code 0
   at ff, -40 C, 1.89 V read 796.0 MHz and band 31 code 1023 at ss, 105 C, 1.71 V read 1314.3 MHz
   (scratch, settled), against 800 and 1300. *Fix*: a 15-TU summing stack (6.7 % more ring current a
   unit) and P0 = 236 U: 778.1 and 1344.3 MHz (scratch, settled).

F46. The ring supply deck set its own temperature
   *Symptom*: signoff refused the first ring_supply deck ("the deck ran at -40 C, not 25 C").
   *Fix*: the deck runs at the corner's temperature and its row asks for -40 C with ``at``.

F47. Ring bench lost its band-0 point at ss after the ladder moved down
   *Symptom*: "the measure fb1, fb2, qb3, fb3 found nothing" (ring bench at ss). *Cause*: band 0 code 0
   now runs below 600 MHz at ss, 105 C, and eleven edges after 12 ns no longer fit in the 30 ns
   transient. *Fix*: the transient runs 40 ns (ring bench at ss).
Jitter bench
------------

F110. Impulse sensitivity buried in the replica loop's settling
   *Symptom*: the first kick run fitted its crossings with a residual of 362 fs rms, the steps of
   neighbouring kicks scattered by 2 ps, and the trrandom cross-check read 0.59 of the ISF's
   prediction (jitter bench at tt, first run). *Cause*: the kick run started from the snapshot of the
   fine-step read at another code, so the code changed at t = 0 and the replica loop moved the period
   by 2.5 ps, not smoothly, while the kicks were applied. *Fix*: a third settled read (run C, 45 ns) at
   the final code, and the kicks and the trrandom run start from its snapshot with no code change.

F111. .noise of dco_core stopped on its own operating point
   *Symptom*: "Too many iterations without convergence", then "ac input not found", although a plain
   ``op`` of the same deck converged with gmin stepping (jitter bench at tt, first run). *Cause*: the
   noise analysis solves its operating point again without the stepping that ``op`` needed, and its
   input source (the supply) had no AC value. *Fix*: ``op`` in a run of its own, every node of it as a
   ``.nodeset`` of the noise run, and a separate 0 V source with ``ac 1`` as the noise input.

F112. trrandom run too slow
   *Symptom*: 481 CPU-s for 40 periods; the time step fell to 0.8 ps (jitter bench at tt, first run).
   *Cause*: a trrandom sample every 5 ps is a breakpoint, and the step is cut after each one. *Fix*:
   20 ps samples (still flat to past the fifth harmonic) and 30 periods.

F113. Jitter estimate far over the limit: the DCO's frequency noise overloads the tracking gear
   *Symptom*: ``rms_ps = 286`` against 12, with 2108 losses of lock flagged in 16384 cycles of the
   tracking gear; the free DCO reads -73.6 dBc/Hz at 1 MHz and 17.5 ps of timing error over one
   reference cycle, against about 0.7 ps a cycle that the gear can correct (jitter bench at tt,
   commit d661d38, estimate; 231 ps on commit 1c5ccee with the ISF's lower port gains). *Cause*:
   flicker of the replica loop's devices (the replica's two tail units, then the op-amp's input pair)
   moves vr, and the ring follows vr at 4948 ppm/mV; the ring's own thermal noise, 4 to 6 dB lower above
   1.5 MHz, would still leave much of the 28.7 ps that an ideal 1.5 MHz loop leaves. *Fix*: not made
   here (the DCO is being redesigned in parallel); doc/jitter.rst, section 4, names the devices.

F114. Bias-port gains from the ISF read low
   *Symptom*: 3717 and 2161 ppm/mV for vr and vn from the ISF against 4948 and 3966 ppm/mV from
   settled runs with a DC current into the replica's output and into vn (jitter bench at tt, commit
   d661d38; scratch runs of the same kind on commit 1c5ccee gave 4937 and 3892). *Cause*: the vn gain
   rests on the mean of the tail node's ISF, a small difference of large values from eight kicks, and
   the vr gain on the phase alignment of the ISF and the loads' gm over the cycle. *Fix*: the bench
   reads both gains directly and uses them for the port noise; the ISF gains are printed beside them.
   every hop from LOCKED run with four times kp and eight times ki of the acquisition gear, the lock
   window starting after them: 32 and 33 ps, 27 and 61 ps with the step 3% off (528, 496), and 29 ps
   with an exact band step (same runs; ``test_first_hop_unlearnt_with_a_two_percent_band_step``). A
   boost of twice kp and four times ki gave 45, 48 and 15 ps but 137 ps with HOP_OFFSET written
   16 LSB wrong before a ramp at four times the rate (the logic bench's case ``hop_offset_wrong``, which
   missed at 141 ps; twin 54 ps with the stronger boost). The boost is left out of the calibration hop
   that follows PHASE_ACQ, where it made the 32-cycle window fail and cost up to 64 cycles of lock
   time.

DCO noise
---------

Jitter figures here come from the jitter bench at typical (schematic DCO, loop model, estimate) unless a
note says scratch. Scratch noise runs are a ``.noise`` of dco_core at the bench's operating point, with
the output G_vr v(vr) + G_vn v(vn) from the bench's direct gains, and give S_y, the fractional frequency
noise through the bias ports. On the starting commit (bfc9bd4) the bench gave 206 ps (band 5, code 602,
1029 CPU-s), with 75.9% from the op-amp and replica and 20.1% from the DAC and bias.

F120. Larger op-amp input pair lost the replica loop's phase margin
   *Symptom*: with the input pair at W=16 L=4 (from W=4 L=1) the opamp bench gave pm_min 38.3 deg at
   tt against 60, and with W=8 L=2 57.0 deg at ff (opamp bench, schematic; replica four times larger
   in both). *Cause*: the pair's gate capacitance sits on its tail node, and that pole-zero pair
   falls near the loop's 30 to 55 MHz crossover at the highest I_BIAS. *Fix*: W=8 L=2 and a Miller
   capacitor of 23 x 23 um (1.1 pF, from 0.85 pF): pm_min 74.8, 75.0 and 68.0 deg, settle 42, 58 and
   31 ns at tt, ss and ff (opamp bench). In a scratch noise run (band 7, code 448) the pair's share of S_y at
   100 kHz fell 3.2 times from W=4 L=1 to W=8 L=2 and only 2.1 times more at W=16 L=4, so the larger
   pair was not pursued.

F121. Attempt 1: replica four times larger, op-amp pair W=8 L=2
   *Symptom*: ``rms_ps = 206`` at tt on the starting commit. In a scratch noise run the replica's
   bottom tail device gave 55% of S_y at 100 kHz and the op-amp's input pair 27%. *Cause*: the
   replica's relative current noise moves the ring's frequency one to one: the op-amp changes vr until
   the replica drops V_CM again, and the ring, whose current did not change, takes the new load. *Change*:
   the replica is two ring sides in parallel (12 TU, from 3), which costs 0.3 mW, and the op-amp's pair
   is W=8 L=2 with the larger Miller capacitor of F120. *Result*: 170 ps (from 206), free DCO
   -78.5 dBc/Hz at 1 MHz (from -75.2), 12.8 ps over one reference cycle (from 15.7), period jitter
   1.45 ps by the ISF (from 1.50), 528 losses of lock flagged (from 4193); shares 50.6% op-amp and
   replica, 36.9% DAC and bias, 12.4% ring thermal (jitter bench at tt, commit 5b97faa, 1083 CPU-s).
   The rows re-checked are in doc/jitter.rst, section 6.
   The first run of this attempt stopped at "1.0 GHz needs fine code 1140 in band 4": the probe's
   straight line picked a band whose fine range ends short of 1.0 GHz, and the bench now moves to the
   next band and reads again.

F122. Attempt 2: tail unit's bottom device at W=8 L=2
   *Symptom*: 170 ps after F121. In a scratch noise run the replica's bottom tail device still gave 40%
   of S_y at 100 kHz, the op-amp's pair 26% and the DAC's summing stack 14%. *Cause*: every TU's bottom
   device is W=4 L=1, and the summing stack's noise on vn also moves the frequency one to one. A longer
   bottom device in the replica alone drew 0.72 of a ring side's current at band 0 and 0.62 at band 31
   (scratch DC, tt, L=3), so the replica cannot leave the ring's TU. *Change*: the bottom device of
   every TU (ring tails, replica, the DAC's summing and dummy stacks) is W=8 L=2, four times the area at
   the same W/L. *Result*: 155 ps (from 170), -79.3 dBc/Hz at 1 MHz (from -78.5), 12.6 ps over one
   reference cycle; shares 82.2% op-amp and replica, 10.9% DAC and bias, 6.9% ring thermal (jitter
   bench at tt, commit 2811d53, 1033 CPU-s). The scratch noise run put S_y at 100 kHz 2.3 dB lower.

F123. Attempt 3: op-amp pair on twice the current lost the phase margin
   *Symptom*: 155 ps after F122, with the op-amp's input pair at 43% of S_y at 100 kHz in a scratch
   noise run. *Change*: the pair W=16 L=2 on a 20 uA tail (from W=8 L=2 on 10 uA), the mirror W=4, and
   the Miller capacitor 32 x 33 um (2.2 pF) to hold the crossover. The scratch noise run put S_y 1.4 dB
   lower at 100 kHz and 1.7 dB lower at 1 MHz. *Result*: the opamp bench at ff gave pm_min 39.8 deg
   against 60, a crossover of 105 MHz at the highest I_BIAS (from 53) and rep_err 0.43 mV (commit
   f7270cb). *Cause*: the pair's gm rose more than twice in deeper weak inversion, so the larger
   capacitor did not hold the crossover, and the mirror's systematic offset grew. *Fix*: the op-amp is
   back as in F120. A quieter op-amp needs its compensation designed again with the pair.
   The jitter bench on commit f7270cb gave 181 ps, worse than 155, although the free DCO was quieter
   (-80.6 dBc/Hz at 1 MHz, 10.2 ps over one reference cycle, no loss of lock flagged); the loop
   model's output does not fall with the DCO's noise in this range, and that was not examined further.

