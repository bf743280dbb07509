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

F330. Start-up copy of the output branch left vcmp 0.47 mV high
   *Symptom*: with the copy's diodes and sinks on vcmp, the DAC's start settled on a vcmp 465 uV away
   from the output diode's own, and I_sum moved by about 1 % when the copy was cut (scratch DAC start at
   tt, commit 8dc0118 plus the filtered bias). *Cause*: the copy's sinks had their drains at vcmp, the
   main sink at vpc, one V_CM/3 lower, and the self-cascode's output conductance made the copy 1 % strong.
   *Fix*: R2/2 between the copy's diodes and its sinks, so both sinks sit at vpc: the offset fell under
   40 uV (same scratch run).

F331. Stopping the copy's sinks kicked vcmp by 17 mV
   *Symptom*: vcmp stepped 17 mV when the copy was cut at 4.2 us, and the DAC's start read 10.8 us at tt
   (scratch DAC start). *Cause*: a series switch in the sinks' drains let their drains fall to ground,
   which pulled c through the 150 pF of the sinks' gates and cut the main sink's current. *Fix*: the
   sinks are stopped by cutting their gate from c and pulling it down, after the copy is cut off at
   vcmp: the release now moves vcmp by under 40 uV (``dac`` bench, ``settle_us`` 2.66 us at tt).

F332. The idle copy leaked into the filtered vcmp at 105 C
   *Symptom*: V_CM 3.4 mV low at ss, 105 C, and ``i_over_v_drift_pct`` 67.2 % at ff (bias bench, the
   filter with a single lvt switch from the copy to vcmp, and then with an nfet guard). *Cause*: the idle
   copy sits near VDD, and its lvt switch leaked 0.3 uA into vcmp through the 200 kohm filter. An nfet
   guard on the middle of a T-switch had 0.47 V of drive at ff, 105 C. *Fix*: a T-switch whose middle is
   held at vcmp_raw by a pfet: drift 21.9 % at ff and V_CM 1.9 mV from the unfiltered bias at ff, 105 C
   (bias bench).

F333. The copy's sinks slowed the core's start
   *Symptom*: a third copy made the doubled DAC's start slower at ss (5.46 against 5.25 us, scratch DAC
   start with twice the unit gates). *Cause*: every copy adds 77 pF of sink gate on c, which the core
   charges only through R1. *Fix*: two copies, and XMSU5 charges c directly while st is high; the doubled
   DAC starts in 4.68 us at ss (scratch, twice the unit gates, commit 944c37f), main's DAC in the times
   of the ``dac`` bench.

F334. The filter resistor's thermal noise was missing from .noise
   *Symptom*: vcmp read 0.40 nV/sqrt(Hz) at 100 kHz at tt with a 200 kohm filter (bias bench, commit
   3f75d2f), under the resistor's own thermal noise on that capacitance. *Cause*: the body of the kit's
   xhigh_po resistor is a voltage-dependent expression, which ngspice treats as a source without
   noise; only its two heads were counted, in the bias bench and in the jitter bench's bias group alike.
   *Fix*: the filter resistors are the 300 ohm/sq poly (res_high_po), a plain resistor: vcmp reads
   1.17 nV/sqrt(Hz) at 100 kHz and 0.119 at 1 MHz at tt (bias bench, commit 28a86c8).

F335. Cutting the copy and stopping its sinks at once disturbed c
   *Symptom*: vcmp dipped 0.37 mV at the copy's cut and the DAC's start read 4.54 us at tt and 6.67 us at
   ss with twice the unit gates (scratch DAC start, sinks stopped by the copy's own signal). With the
   sinks stopped at the bypass instead, a c glitch of 0.45 mV landed while the bypass opened and part of
   it stayed in the filtered vcmp. *Cause*: the pull-down of the sinks' gates turned on one gate before
   their switch to c turned off, so c was pulled toward ground for a moment. *Fix*: the switch to c
   opens on fast and the pull-down closes on stop, one gate later (``dac`` bench, ``settle_us`` 2.59 us
   at tt, commit 28a86c8).

F336. The doubled DAC's start at ss outlasted the copy
   *Symptom*: 5.03 us at ss with twice the unit gates (scratch DAC start, commit 28a86c8): the copy was
   cut at 5.2 us, before the DAC had settled, and the output diode alone finished the approach.
   *Cause*: the timer runs on I_R, which is lowest at ss, 105 C, where the DAC is also slowest. *Fix*:
   XMTD of W=1.5 (was 2), so the copy is cut about 7 us after en at ss: 4.68 us (same scratch run on
   commit 944c37f).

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
   *Symptom*: no current in the symmetric loads. *Cause*: the threshold magnitude of 0.86 to 1.0 V at L >= 0.3 against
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

F320. The opamp bench's break hid the input pair's capacitance
   *Symptom*: form A's op-amp (an lvt pair W=720 L=0.5 on 340 uA, folded cascode, about 75 pF on vr)
   read 62.4 to 74.4 degrees on the bench as it stood, but settled in 134 and 164 ns at ff, where a
   loop crossing at 10 to 16 MHz with that margin settles in about 60 ns. With a second op-amp hung
   on rep, so that rep carries the pair's gate capacitance, the margin read 43.8 and 31.3 degrees at
   tt and 41.8 and 24.9 at ff, at the lowest and highest I_BIAS (scratch runs of the bench).
   *Cause*: the loop is broken at the op-amp's input gate, so the gate capacitance of the pair leaves
   rep. On the landed replica (3 TU) rep sits a few kohm behind its diode, and a pair of this size
   puts a pole there at about 15 to 25 MHz. The landed op-amp's pair (W=4 L=1) was too small to show it.
   *Fix*: the bench hangs a copy of the op-amp (XOPI, output unloaded) on rep, and the op-amp's pole
   capacitor gets about 190 ohm in series, a zero near 11 MHz: 75.4, 74.8 and 72.6 degrees at tt,
   ss and ff (opamp bench, commit 23ed0d4).

F321. A false operating point with xhigh_po in the mirror's degeneration
   *Symptom*: at ss and ff, band 31 code 1023, the operating point put vr at 1.16 and 1.25 V and
   rep 470 and 428 mV below vcmp, with the degenerated mirror's source node at 39 kV (scratch runs
   of the bench, mirror degenerated by xhigh_po_0p35). *Cause*: the solver settled on a solution that
   the poly resistor's voltage coefficients allow at kilovolts. *Fix*: the degeneration uses
   res_high_po_0p35 (about 9 kohm): 0.098 and 0.058 mV at ss and ff (opamp bench, commit 23ed0d4).

F322. The reference's noise reached the input in common mode
   *Symptom*: the sources' reference diode and its mirror gave 0.78 nV/sqrt(Hz) at the input at 1 MHz,
   with 3.67 in all (scratch noise run at tt). *Cause*: their noise reaches both folding sources
   alike, and the mirror at the bottom cancels only part of it at 1 MHz. *Fix*: about 100 kohm and
   10 pF (lvt PMOS to VDD) between the reference and the sources' gates: 3.61 nV/sqrt(Hz) in the same
   run, 3.66 with the degeneration resistors' own noise counted (opamp bench at tt, commit 23ed0d4).

F17. Duty-cycle mismatch of the forwarded clock (corrector added, F60 to F66)
   *Symptom*: ``duty_cycle`` misses at tt: 3 sigma 44.74 to 53.50% (buffer bench, 20 samples), sigma
   1.46%. *Cause*: threshold mismatch of the minimum-length NMOS in the d2s (0.6 to 0.7% sigma of duty
   alone, scratch) and in the ring itself (0.5 to 0.6%, scratch, ten seeded DCO runs). Three d2s
   redesigns (a preamp before the coupling, a second self-biased stage, longer and larger devices) did
   not hold at ss: the last reached 0.29 to 0.37% at tt but 0.75% at ss and stopped toggling at 1.75 GHz.
   Open; listed in ``signoff/pending``.

F300. The replica loop rang on the wide ring's control gates
   *Symptom*: with the ring and replica eight times wider, ``replica_loop_pm`` read 34.2 degrees
   (45.9 at band 0 code 0) and ``replica_loop_settle`` 139 ns at tt (``signoff sim
   signoff/plurell.toml opamp --corner tt``, the op-amp of the main line). *Cause*: vr carries seven
   loads of W=89.6 instead of 72.8 um of gates in all, so the op-amp's output pole (g_m of its second
   stage over vr's capacitance) falls below twice the crossover. A capacitor on vr only moved that pole
   down (21 degrees with 8.6 pF, scratch). *Fix*: the low-noise op-amp for the larger vr load, built on
   its own branch, replaces the op-amp. Until it is merged the DCO, ring and buffer benches run on a
   scratch copy of the op-amp with its second stage four times stronger and a Miller capacitor of
   28 x 28 um: 73.1, 90.5 and 60.0 degrees at tt, ss and ff (opamp bench on that copy).

F301. 1.0 GHz sat in the calibration hop's skip window
   *Symptom*: on the wide ring with I_OFF0 = 236 U the DCO bench at tt put 1.0 GHz at band 7, code
   531 at 1.8 V (the run's tuning table), inside the skip window of fine code 480 to 544, where run A of
   the loop bench takes no calibration hop and ``loop_cal_hop`` misses. Form A on its own branch had
   landed at band 6, code 518 in the same way. *Cause*: the lock code is the ladder's offset against
   1.0 GHz, which nothing held. *Fix*: I_OFF0 = 232 U, four units fewer, moves the lock code up by
   128 LSB to about 660 (DCO bench at tt).

F302. The wide ring followed the supply at band 0 when cold
   *Symptom*: ``ring_supply_sens`` 0.392 at tt, -40 C (730.4 MHz at 1.71 V, 759.6 MHz at 1.89 V on the
   band-0 current), against 0.021 for the first ring (``signoff sim signoff/plurell.toml ring_supply
   --corner tt --at temp=-40``). *Cause*: the replica sat on 37 long tail units against the ring
   stage's 42 short ones, which carry the same current at -40 C. Its loads were therefore set weaker
   than the ring's pull-down, so an output that turned off rose only to 0.41 V below VDD within its
   half period, and the ring's tail node sat at 0.42 V (0.64 V on the first ring). The tail's
   self-cascode then worked in triode and the tail current followed the supply (scratch transient of
   the bench's deck). A ring of 37 short units on the same replica gave 0.243. *Fix*: the replica on
   42 long tail units, the density of a ring side that is on, as the first replica had: 0.111 (scratch
   ring_supply run on that change).

F303. The ring supply bench read no frequency below about 0.56 GHz
   *Symptom*: ``signoff sim signoff/plurell.toml ring_supply --corner ss`` stopped at -40 C with "the
   measure tb found nothing" on the wide ring with the replica of F302, whose band-0 current runs it at
   558 MHz at 1.71 V (scratch transient of the bench's deck). *Cause*: the bench reads ten periods from
   44 ns in a run of 64 ns, which holds them only above about 0.55 GHz, depending on where the first
   rise falls. The first ring's 541 MHz at the same point fitted by the phase of its first rise.
   *Fix*: the run lasts 72 ns, enough down to 0.4 GHz: 0.122 at ss, -40 C (ring_supply bench).

F304. Band 0 ran above 800 MHz at ff, -40 C
   *Symptom*: with the replica of F302, ``range_low_margin`` read 820.7 MHz at ff, -40 C (limit 800;
   DCO bench at ff on commit 275b128, scratch op-amp of F300). *Cause*: the replica's stronger loads let
   every output rise fully, so the ring runs faster at a given current than on the replica of 37 units,
   and I_OFF0 had been set on that replica. *Fix*: I_OFF0 = 216 U, sixteen units fewer. Sixteen units
   are one band step, so 1.0 GHz at tt keeps its fine code (about 385, one band higher) outside the
   calibration hop's skip window.

F305. The band step settled in 22.9 ns at ss
   *Symptom*: ``dac_band_settle`` 22.9 ns at ss (limit 20 ns; ``signoff sim signoff/plurell.toml dac
   --corner ss`` on commit 275b128). *Cause*: vn carries the gates of 126 short and 42 long tail units
   besides the summing stack's 30, about 2.5 times the summing stack's own, and the band step settles
   to 1 LSB in about six of vn's time constants. The cascode half of each unit (W=8 L=0.5, 4 um^2) held
   a third of that gate area. The cascode of the short unit at W=8 instead of 11.2 gained 0.8 ns only
   (scratch). *Fix*: every unit's cascode at W=4 L=0.25, the same W/L on a quarter of the area:
   19.87 ns at ss (dac bench, scratch copy of the change).

F306. The band step missed 20 ns again with I_OFF0 at 216 U
   *Symptom*: ``dac_band_settle`` 20.07 ns at ss after the fixes of F304 and F305 (dac bench at ss,
   scratch copy of commit 200a13c). *Cause*: sixteen base units fewer lower I_sum and with it the
   summing stack's g_m, while vn's load stays. *Fix*: the ring's short tail unit at W=4.4 L=0.6 below
   (2.6 um^2 instead of 4.4), which carries 0.83 to 1.13 of a long unit at -40 C over the ladder's vn:
   18.47 ns at ss (dac bench), with ``ring_supply_sens`` 0.099, 0.095 and 0.099 at tt, ss and ff,
   -40 C (ring supply bench, scratch op-amp of F300).

F307. The DCO bench stopped on its estimate of the top code at ff, -40 C
   *Symptom*: "maximum step above T/50 at 1.89 V, band 31, code 1023: estimate 2.128e+09 Hz" (DCO
   bench at ff, -40 C, scratch copy of commit 200a13c). Form A on its own branch had stopped the same
   way at ss, -40 C. *Cause*: the bench reads the top code with a step sized for three times the
   frequency of band 0, code 0, and the wide ring on its full-swing replica spans 3.5 times
   (713.6 to 2421 MHz at ff, -40 C). *Fix*: the bench sizes that step for four times band 0 (RATIO_MAX
   in plurell/tuning.py), a finer step and no other change: every DCO row met at ff (DCO bench).

F308. 1.0 GHz moved to 10 LSB below the skip window
   *Symptom*: with the short tail unit of F306 and the op-amp for the larger vr load, the DCO bench at
   tt put 1.0 GHz at band 7, code 470 at 1.8 V (the run's tuning table), 10 LSB below the calibration
   hop's skip window (480 to 544). *Cause*: the new unit carries less than the long one at band 0 and
   more near the top, so the ladder's lower bands slowed against the fine step. *Fix*: I_OFF0 = 208 U,
   eight units (256 LSB) fewer, for a lock code near 725.

F309. The doubled DAC starts too slowly through the bias of the main line
   *Symptom*: ``dac_startup`` 6.24, 7.80 and 5.10 us at tt, ss and ff (limit 5 us; dac bench on
   commit f118d08). *Cause*: the units' gate line on vcmp has twice the gate area, which the bias's
   output diode charges alone. Form A met the same miss (7.51 us at ss). No change of the DAC's own
   helps without breaking the unit's match to the bias's core device, since I/V_CM rests on it.
   *Fix*: the bias with a start-up copy of its output branch, built on its own branch, to be merged
   when it is ready.

F310. The top-code read of F307 ran too short at ff, 105 C
   *Symptom*: "measure t0_0 trig(TARG): out of interval" in the top-code run at ff, 105 C (DCO bench at
   ff on commit 3bfe830, the bias of its own branch merged), so no DCO row was measured there.
   *Cause*: the top run's length follows the same estimate as its step, four times band 0 since F307,
   while the hot ladder spans 2.75 times (539 to 1481 MHz): the run ended before five rises. *Fix*: the
   step stays sized for four times band 0 and the run's length for twice band 0 (f_low of the job,
   RATIO_MIN in plurell/tuning.py).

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

F34. Supply sensitivity over 0.4 at -40 C
   *Symptom*: 0.49 at ss, tt and ff at -40 C, 0.36 at tt, 25 C, 0.26 or less at 105 C (DCO bench, CI run
   of the first loop). *Cause*: part of the figure was the bench's own. It read every point 5 to 11 ns
   after a kick, before the replica loop had settled, and the error differed between the supply ends
   (at tt, -40 C, band 0: 0.389 read against 0.310 settled, design review R11). The rest is the
   circuit's: the ring tails' channel-length modulation and the bias units' output conductance (R15).
   *Fix*: the bench reads settled (F50), and the circuits were changed at the cause (F40 to F43).
   Settled, on the circuits of this branch: 0.094 at tt, 25 C, 0.099 at ss, 105 C, 0.122 at ss, -40 C
   and 0.098 at ff, -40 C (DCO bench, signoff sim, one run each; the first three before the seventh
   anchor of F53). tt at -40 and 105 C and ff at 105 C were not run here.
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

Model bench
-----------

F100. The tuning curve hides a single band cell
   *Symptom*: a band cell one MSB unit short (the planted fault band_cell_short) would leave every band
   step read from the tuning curve within a few LSB of 512. *Cause*: the curve sweeps vn at five bands
   and interpolates across the others with a polynomial, which spreads one cell's error over eight
   steps. *Fix*: the model bench reads vn at codes 0 and 512 of every band (one operating point each)
   and takes each band step from vn alone: 511.8 to 512.0 LSB clean, 480.1 LSB at band 9 with the
   fault, hop residual 0.14 against 31.9 LSB (scratch runs of the ladder deck at tt, schematic, first
   DCO core). On the cascoded DAC: 480.4 LSB and a residual of 31.6 LSB with the fault (scratch ladder
   run at tt), 0.08 LSB clean at tt and 0.10 LSB at ss (model bench).

F101. Band ladder as one DC sweep was slow
   *Symptom*: 190 CPU-s for 96 points at tt, -40 C (scratch run of a DC sweep whose DAC lines were
   tables of the swept index). *Cause*: not pinned down; the same points solved one operating point
   at a time cost about 1.1 CPU-s each. *Fix*: one `op` a point after `alter` of the lines that change,
   and codes 0 and 512 only, where the step is read: 75 CPU-s at tt.

F102. Detector offset of the model bench against the detector bench (open)
   *Symptom*: +6.3 ps at tt from the model bench's deck against +2.3 ps from the detector bench, and
   noise 0.19 ps against 0.22 ps (both schematic, nominal). *Cause*: the model bench drives d from a
   50 ps ramp through divn's two output inverters, the detector bench from the whole divider, and the
   offset moves with d's edge (F31). *Fix*: not made; lock time and both bandwidths moved by less than
   0.3% between offsets of 2.3 and 6.3 ps (scratch model runs on a power-law stand-in curve).
Logic bench
-----------

F90. Cold start fails when the target lies in band 0 below mid-code
   *Symptom*: at N = 14 with the ff, -40 C fit (then tt, 25 C scaled) the loop locks in band 0 at
   code 269, then the calibration hop goes up to band 1 with the integral clamped at 0, the fine code
   rails, the pass is retried and ends in FAIL at cycle 1207 (logic bench, model plant, case
   cold_start/fit=ff_m40/n=14). *Cause*: the calibration hop always goes up from band 0 (and down
   from band 31), but a target below code 512 in band 0 has no code in band 1, and only codes 480 to
   543 skip the hop. The same holds for band 31 above code 543. *Fix*: in the sequencer, a lock where
   no calibration hop fits goes to LOCKED and makes its calibration hop later, once the code leaves
   that window (F88). With the fitted ff, -40 C curve the case reaches LOCKED in band 0 at code 322
   after 881 cycles (logic bench on commit 9d48194, model plant).

F91. An unlearnt hop moves the phase 566 ps
   *Symptom*: a drift hop with HOP_OFFSET written 16 LSB wrong completes in lock and halves the error
   (HOP_OFFSET 517.6 LSB after it), but the phase error reaches 566 ps against the ramp's 100 ps (logic
   bench, model plant, case hop_offset_wrong). *Cause*: a 16 LSB frequency error is 13 ps a cycle, and
   the acquisition gear's integral takes about 80 cycles to remove it. With the calibration hop's
   learnt value the ramp case holds 12 ps over two hops. *Fix*: in the sequencer, the first 16 cycles
   of a hop from LOCKED run with four times kp and eight times ki of the acquisition gear (F88). Twice
   kp and four times ki gave 141 ps. The case now holds 38 ps, with HOP_OFFSET 519.5 LSB after the hop,
   and the ramp case 34 ps over two hops (logic bench on commit 9d48194, model plant).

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
   *Correction* (F181): what overloads the gear is the white floor above about 0.9 MHz, mostly
   thermal noise of the replica's tail and the op-amp, not flicker.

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

F48. Ring supply bench on a fixed V_CM
   *Symptom*: 0.207 at ff, -40 C at the band-0 current (ring supply bench, first version), against
   0.007 at tt. *Cause*: vcmp sat a fixed 0.84 V below VDD, more than the loads drop at that current at
   ff (V_CM there is 0.76 V), so the op-amp railed vr and the swing was no longer set. *Fix*: the bias
   itself sets vcmp, and the fixed currents are the tt values of band 0 code 0 and band 31 code 1023
   (220 and 715 uA, dac bench at tt): 0.021 / 0.084 at tt, 0.070 / 0.087 at ss, 0.006 / 0.070 at ff,
   all at -40 C (ring supply bench). The review's 0.08 holds at band 0 and at ff, not at the top
   current at tt and ss.

F49. Fine step near 1 GHz above the guide at -40 C
   *Symptom*: lsb_khz 161.8 at tt, -40 C, where 1.0 GHz falls in band 2 (DCO bench, tt, -40 C), and
   75.7 kHz at tt, 25 C near 1.1 GHz (scratch, band 8). The guide was 40 to 120 kHz. *Cause*: the wider
   ladder (P0 down from 424 to 236 U, and a stage tail of 6/15 of I_sum instead of 4/16) puts 1 GHz
   near the bottom of the ladder when the ring is cold and fast, where the position p is about
   9000 LSB. *Fix*: none yet. The step stays inside the plan's 100 to 200 kHz at 1 GHz, and the logic
   scales its gains by its own measured position.

DCO bench: settled reads
------------------------

Figures in this section are schematic. "Hand" runs call plurell/tuning.py on the header and cells that
signoff writes for the DCO bench, one process at a time, outside signoff.

F50. The DCO bench read every point before the replica loop had settled
   *Symptom*: each of 256 points was read 5 to 11 ns after a kick, and the replica loop settles in 24 to
   45 ns; band 0 code 0 at ff, -40 C read 851.5 MHz against 872.4 MHz settled (design review R11). A
   run cost 15 to 20 CPU-min, so settled reads of every point would have tripled it. *Cause*: the kick
   injects a few mV into vr, which the loop's crossover near 20 MHz takes that long to remove. *Fix*:
   plurell/tuning.py measures the tuning curve settled. vn at every band and at codes 0, 512 and 1023
   comes from DC sweeps (F51). Band 0 code 0 is read 40 ns after a kick and again at 80 ns, and its
   ring outputs at the last rising crossing are kept. Every other timed point starts from those
   levels scaled to its V_CM (a settled start), and is read from 14 ns; the first point of each supply is
   read again at 40 ns. f against vn runs through the anchors (F52, F53) and is checked against points
   it was not fitted to. On the circuits of this branch, band 0 code 0 at ff, -40 C, 1.89 V reads
   774.97 MHz the old way (rises 5 to 9 after the kick) and 777.94 MHz settled, 0.38% apart; at ss,
   105 C, 1.71 V, 545.33 against 546.83 MHz (DCO bench, signoff sim, fmin_early_mhz and fmin_mhz).

F51. A DC sweep of the whole DCO group spent 3 to 13 CPU-s a point
   *Symptom*: 15 points of dco_core took 3.3 min at tt, -40 C, and every point went through dynamic
   gmin stepping, even a point that repeated the last one (hand runs at tt). *Cause, as far as
   measured*: Newton does not converge from the last solution once the replica and op-amp are in the
   deck. The bias and DAC alone converge directly. *Fix*: vn is swept on the bias and DAC alone, wired
   as in dco_core, whose other blocks load vn with gates only. Every timed point compares the whole
   group's vn at its operating point with the sweep and fails beyond 200 uV (0.786997 V both ways at
   band 0 code 0, ff, -40 C). The timed decks set noopiter, which skips the failing first attempt of each
   operating point (22% fewer iterations, hand run).

F52. Interpolating log f against vn missed by 0.85%
   *Symptom*: checks at band 4 code 768 and band 26 code 256 read -0.85% and -0.34% off the curve
   through four anchors (hand run at tt, 25 C). *Cause*: f against vn is far closer to a cubic in f
   than in log f. *Fix*: the curve is fitted to f itself: +0.048% and -0.035% (same run).

F53. The ladder's bottom end has a bend that four or five anchors missed
   *Symptom*: at ff, -40 C (778 to 2289 MHz) a check at band 4 code 768 read 0.52% off the cubic,
   and with anchors at bands 0, 3, 10, 20 and 31 band 1 code 512 read 0.83% off (DCO bench, signoff
   sim at ff, -40 C). *Cause*: the slope of f against the DAC position rises from band 0 to band 3 and
   falls above it, so a low-order curve through sparse anchors bends the wrong way near band 0. A
   kicked read (930.27 MHz at 80 ns) and a settled start (930.27 MHz at 80 ns, 930.51 at 14 ns) of band 1
   code 512 agree, so the bend is the circuit's, not the bench's (hand run). Swept vn through five
   bands also erred by up to 75 uV at band 3 at ss, 105 C, which moved a check by 0.16% (hand run).
   *Fix*: vn is swept at every band, and the curve is a cubic spline through anchors at bands 0, 1, 3,
   10, 20 and 31: 0.172% at tt, 25 C, 0.058% at ss, 105 C, but 0.266% at ff, -40 C, where the further
   supply's check (band 24 code 768 at 1.71 V) inherits a sag of the spline between bands 20 and 31
   (DCO bench, signoff sim). With a seventh anchor at band 26 code 256: 0.127% at ff, -40 C (DCO bench,
   signoff sim).

F54. The settled bench costs more CPU than the plan's 6 minutes here
   *Symptom*: cpu_s 341 at ss, 105 C, 610 at ff, -40 C, 679 at tt, 25 C and 689 at ss, -40 C (DCO
   bench, signoff sim, each beside up to ten other ngspice runs on 8 cores). *Cause, as far as
   measured*: the machine's load.
   The first bench spent 4.3 CPU-s a point in its CI run, and one such point (15 ns from a kick at tt)
   took 20 CPU-s in a hand run on this machine during this work, so the figures above are about four
   times what CI would show (an estimate, not measured in CI). Each timed point's operating point
   also goes through gmin stepping (F51). *Fix*: none yet (open until a CI run gives the figure).

F103. Model bench timed out (open)
   *Symptom*: at tt and ss the bench had not finished after its 30 minutes (signoff sim, one core a
   corner, with the machine's load near 12 on 8 cores). *Cause*: the two settled tuning curves cost
   366 and 480 CPU-s at tt (scratch runs of the tuning measurement at 105 and -40 C, first DCO
   core), against 75 for the band ladder (scratch ladder run at tt) and about 30 for the model runs
   (scratch model run at tt). *Fix*: minutes = 60 for the bench; the tuning curves' cost is not cut
   yet.

F104. Lock time over 20 us at tt (open)
   *Symptom*: worst lock time 20.18 us over N = 14, 16, 18, both temperature ends and 16 seeds each,
   median 16.27 us (model bench's own simulations at tt, its Python replayed on their logs after the
   bench stopped at the ramp, F105); 17.84 us worst at ss (model bench, ss). *Cause*: not analysed
   yet; BIAS_WAIT alone takes 5.12 us of it. *Fix*: none yet.

F105. The temperature ramp loses lock near 105 C at tt (open)
   *Symptom*: at N = 16 the loop left LOCKED 913,234 cycles into the 15 ms ramp (band 13, code 519,
   phase error 15 ps) and searched again: 704 cycles unlocked, 168 with the divider held, 12 hops
   (same replay as F104). At ss the ramp held: 0 cycles unlocked, 11 hops, 18.0 ps (model bench, ss).
   *Cause*: the loss rule of 512 equal decisions. pd stayed 0 for 512 cycles (run length 511 the cycle
   before, phase error 15 to 18 ps against a detector offset of 6.3 ps and 0.19 ps of noise) while the
   tracking integral (KI_TRK 11) followed the drift (scratch re-run of the twin on the same curves,
   stepped to the loss). The bench first stopped on the missing phase error instead of printing it.
   *Fix*: the bench prints the unlocked and held cycles and the phase error where the divider runs;
   the loop's fix (tracking integral against the measured drift, or the loss rule) is not made.

F106. Starts that never lock at ff (open)
   *Symptom*: 15 of the 96 starts (N = 14, 16, 18, both temperature ends, 16 seeds each) had not
   locked, or had set FAIL, within 64 us; the others locked with a median of 16.4 us (model bench,
   ff). *Cause*: not analysed yet; the restart window at ff is -1.93 to +0.36 ns at N = 14 (first
   divider, retimed release not merged yet). *Fix*: none yet.
Divider restart window and crossings
------------------------------------

F70. The restart window spanned two DCO periods
   *Symptom*: nine releases over one div2 period landed over 1.78 DCO periods (the true window is two
   periods) at N = 14, 16 and 18, centred -409 ps from the ideal reference edge at N = 16 and as early as
   -1298 ps (divider bench at tt, run on the previous div2 and divn with the window sweep added;
   schematic). Restart-and-sign could not resolve a band step from such a start. *Cause*: div2 ran
   free and divn's reset pipe sampled div_rst_n on div2 edges, so the count started on either of two DCO
   edges. *Fix*: the release is sampled on the DCO clock and the counter's output is retimed on it, with
   div2's phase at the release choosing the retiming, so that the first divided edge comes on the N-th
   DCO edge after the release (the form in divn is in F72 and F73). Divider bench, schematic: span 0.889
   of a DCO period at tt (nine releases, scratch run, the value for a one-period window) and 0.857 at
   ss and ff (seven releases, signoff sim, likewise); centre +131, +32, +207 ps at tt, +153, +214,
   +241 ps at ss and +71, -22, +144 ps at ff for N = 16, 14, 18.
   Cost: 255 uW at tt against 129 uW.

F71. Window sweep lost its vectors
   *Symptom*: "vector tfirst is not available" from the second release on (divider bench, first version
   of the sweep). *Cause*: a vector first made after a run lives in that run's plot and is out of sight
   once the next run makes its own. *Fix*: every run's plot is destroyed once read, so that each new
   vector lands in the constants plot (divider bench).

F72. The first retiming changed div2's ports
   *Symptom*: "the deck of bench divider does not instantiate div2" (signoff sim, divider bench at ss),
   after the first form of the fix had been built into div2: the DCO edge after the sampling edge
   cleared div2 to q = 0, so div2 started from a known phase (span 0.889 at tt, ss and ff in scratch
   runs), in a block with restart and count ports, the four-port div2 kept only as the DCO bench's load. *Cause*: every listed cell must be instantiated by
   its bench, and the DCO bench instantiates div2 with its four ports. *Fix*: div2 is the plain toggle
   flop again, and the retiming lives in divn, which takes the DCO clock as a port: divn samples the
   release on a DCO rising edge, moves it to the falling edge after, keeps div2's phase on that edge,
   and picks one of two DCO-clocked retimings of its last stage by that phase.

F73. Phase capture too slow at ss
   *Symptom*: at ss the window was 1.78 DCO periods at N = 16 and 18 and one period at N = 14, and the
   latency at N = 18 read 17 edges (divider bench at ss, scratch run of the first form of F72).
   *Cause*: div2's q went through the hold gate (two gate delays) into the flop that takes div2's phase
   on the DCO's falling edge; at ss, q's clock-to-output and that path took more than half a DCO
   period at 1.0 GHz and above, so the flop read div2's old level and chose the wrong retiming.
   *Fix*: q goes straight into one falling-edge flop, and a second flop behind the hold gate keeps the
   value of the falling edge before the release, whose q is the opposite (divider bench at ss, scratch:
   span 0.889 at N = 14, 16 and 18, latency 14, 16, 18 edges).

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
   to the DCO equation, which does not change these samples. The branch was cut before the wider
   ladder of F45; with it, band 0 code 0 at ff, -40 C reads 777.9 MHz (DCO bench), and the samples can
   reach 1.0 GHz again.

F67. The DCO group's operating point diverged once the corrector was joined into it
   *Symptom*: the loop bench stopped in its first timed tuning deck at tt with "4.91281e+176, 2 out of
   range for ^" and "Dynamic gmin stepping failed" (loop bench, signoff sim at tt, after the corrector
   was placed in dco_core). *Cause*: the corrector's loop closes only through the oscillating clock, so
   with the ring's nodes held by .ic its integrator has no unique DC point, and Newton ran off. The
   buffer bench never showed it because it starts the integrator by .ic. *Fix*: an .ic inside the
   corrector puts its integrator near mid-supply for every transient; the same deck then ran through
   (scratch copy of the tuning deck). Plain operating points of dco_core (the model bench's ladder)
   converge without it, by true gmin stepping. The loop bench's preset, a plain operating point of the
   whole pll_analog level, did not: dynamic and true gmin stepping and source stepping all failed, with
   or without a .nodeset on the integrator (run B's preset at tt in a CI run of commit 14b9bc8, more than
   20 CPU-minutes, and a scratch copy of it). The corrector was then held out of dco_core, and the
   buffer bench measured it beside its own d2s and fcbuf. *Fix*: the corrector now has a DC point of
   its own, at zero trim, without an .ic: its sense is coupled through capacitors after the slicer, and
   its integrator leaks to a replica of the mirror's diode (F145 to F149). It is joined into dco_core
   again, and the preset converges at tt, ss and ff. The corrector also slowed the DCO bench's
   settling: 0.117% at ss, -40 C with it (CI run of commit 14b9bc8), 0.060% without it (DCO bench,
   signoff sim at ss, -40 C on commit d25a7fb).

F145. Joined as it stood, the corrector still stopped the preset and slowed the DCO bench
   *Symptom*: with the corrector of F67 (its .ic included) placed in dco_core on commit 4df30fb, the loop
   bench's preset operating point at tt (``python3 benches/preset_op.py`` on a DCO bench run folder)
   ran 48 CPU-minutes without a result and was stopped; without the corrector it converges in 3.1 CPU-s.
   The DCO bench read dco_settling = 0.120 % at ss, -40 C (limit 0.1 %) on the first point at 1.89 V
   (band 0, code 0, read 14 ns after a settled start against 40 ns), where the same commit without
   the corrector reads 0.045 % (``signoff sim ... dco --corner ss --at temp=-40``). *Cause*: the
   corrector's loop is closed at DC through the d2s latch (F65, F67), and an .ic never applies to a
   plain operating point. In the DCO bench the .ic put vc at 0.9 V at every supply, 45 mV below its
   settled 0.944 V at 1.89 V, and its walk back moved the ring's load between the two reads.
   *Fix*: a corrector with a DC point of its own, at zero trim, and no .ic (F146 to F149). On commit
   e0a9e58 (schematic) the preset converges in 3.1, 3.6 and 11.5 CPU-s at tt, ss and ff, with vc within
   0.6 mV of xr (``python3 benches/preset_op.py`` on each corner's DCO bench run folder), and
   dco_settling reads 0.036, 0.063 and 0.020 % at tt, ss and ff, worst temperature, every other DCO
   row met (``signoff sim signoff/plurell.toml dco --corner C``).
   With the corrector joined, the loop bench locks at every corner (signoff sim signoff/plurell.toml
   loop --corner C on commit 2b583c4, schematic): static phase error -0.19, -8.06 and -14.63 ps, power
   5.13, 4.33 and 6.17 mW, model agreement 5.57, 8.91 and 9.50 % at tt, ss and ff, and 692 to 932
   CPU-s a corner.

F146. A coupled slicer on fclk sliced at its own output's average
   *Symptom*: in the first form of the fix (the slicer coupled from fclk through a capacitor and
   self-biased, a second inverter for the opposite phase, the integrator comparing the two) the settled
   duty was 49.86 % at tt, 50.49 % at ss and 49.59 % at ff, against 49.83, 50.03 and 49.79 % before
   (scratch copies of the dcc bench deck). *Cause*: a self-biased input rests at the average of its
   inverter's output, not at the trip point, and the trip point lies -31 to +11 mV from VDD/2 over the
   corners. The slicing level on fclk moved by that much (+11 mV at tt, +29 mV at ss, -11 mV at ff),
   and fclk's 40 ps edges turned it into -0.28, +0.58 and -0.64 % of duty. *Fix*: the slicer stays on
   fclk without coupling, and the coupling follows it, where the slicer's sharp rail-to-rail edges make
   the bias level harmless (same decks: 50.07, 50.32 and 50.18 %).

F147. Trim referred to the mirror's diode, then to mid-supply
   *Symptom*: with the trim pair's reference and the integrator's leak on the mirror's diode node x1,
   the duty at ss jumped to 49.3 % and then crept to 50.3 % over 400 ns (settle_ns 200 to 240, scratch
   copies of the dcc bench deck); the same tail stayed with the leak removed. With both on the
   mid-supply divider vm instead, the operating point left vc 17, 7 and 25 mV below vm at tt, ss and
   ff, and the DCO bench's 1.89 V first point at ss, -40 C read 0.127 % (scratch one-run copy of its
   deck). *Cause*: x1 answers the input pair at once, so it formed a proportional path that took most
   of the error and left the rest to the integrator at about a fifth of its speed. At vm, the mirror's
   output side works at 0.9 V across it against about 1.06 V on the diode side, so the integrator sinks
   current at balance and the leak settles below zero trim. *Fix*: xr, a replica of the diode on its
   own 2.7 uA, is the reference of both: x1 equals it at balance, and it does not follow the pair. The
   operating point lies within 0.6 mV of zero trim at tt, ss and ff, and the dcc bench settles in 40 ns.

F148. The buffer bench's start redrew its own sample
   *Symptom*: the buffer bench's .ic put vc at VDD/2, about 0.35 V below zero trim of the new corrector
   (xr near 1.25 V). A first replacement took xr from a plain operating point and set the .ic to it by
   ``alterparam`` and ``reset``; at ss, sample 19 then started at vc = 1.158 V against its xr of 1.234 V,
   and duty_settled read 0.172 % (``signoff sim ... buffer --corner ss``, 20 samples). *Cause*:
   ``reset`` parses the deck again and draws the mismatch again, so the point read belonged to another
   sample. *Fix*: the sense nodes start equal by .ic, and a bench switch holds vc at xr for the first
   10 ps of every run, which keeps the old start at zero trim in every sample (max 0.040 %, same run).

F149. The coupled phases kicked the integrator at a start, then spread the duty
   *Symptom*: with 34 fF coupling, 200 kohm self-bias and W = 1 um inverters, the DCO bench's 1.89 V
   first point at ss, -40 C read 0.087 % (0.045 % without the corrector, scratch one-run deck): vc fell
   30 mV in the first 14 ns and came back by 40 ns. Halving the inverters and taking 9 fF brought that
   to 0.062 %, but the buffer bench at ss spread the duty by 0.76 % sigma (48.05 to 52.62 %, 20
   samples) against 0.42 % before. *Cause*: at the operating point the slicer's output rests at a rail,
   so after the clock starts each coupled gate swings to one side of its trip point only, until its
   self-bias recentres it (about 9 ns), and the integrator slews on a full-scale error meanwhile. The
   half-width inverters were slow into their sense and bias resistors, and their mismatch moved each
   branch's skew by up to 1.2 % of duty (sample 19 against the nominal run). *Fix*: W = 1 um inverters
   with 20 fF and 100 kohm, which recentre in about 3 ns as well: 0.066 % on the same DCO point, and
   0.48 % sigma (48.94 to 51.85 %) at ss. On commit e0a9e58 the buffer bench (20 samples) reads
   49.05 to 51.20 % at tt, 48.94 to 51.85 % at ss and 49.05 to 50.78 % at ff, duty_settled at most
   0.018 %, and the dcc bench settles to 49.99, 50.26 and 49.97 % in 40, 60 and 40 ns.

F400. The forwarded clock never started in one ss mismatch sample
   *Symptom*: the forwarded-clock start bench at ss (``signoff sim signoff/plurell.toml fclk_start --corner
   ss``, 20 samples, on the corrector of commit 6cf099a, schematic) read fclk_start_edges 0 and
   fclk_start_duty 100 % in sample 10: fclk made no edge from 100 to 200 ns and sat at VDD, while the
   ring and ck_dv ran at 1003 MHz, so the loop could lock with a dead forwarded clock. The trim at the
   operating point (vc - xr) spanned -300 to +221 mV over the 20 samples, sample 10 at -300 mV; the
   other 19 started and read 49.64 to 50.91 %. *Cause*: with fclk stopped, the two coupled sense
   inverters rest at their own trip points, and their mismatch is the integrator's only input. The
   leak's DC gain of 6 to 9 turns it into a near full-scale trim, which pulls the d2s's coupled nodes
   apart by more than the ring's coupled swing overcomes, so the d2s's latch holds and the corrector
   never sees the error that would undo the trim. The corrector is always biased, so on a chip it
   rests there whenever the DCO is stopped. The buffer bench missed it because it started every sample
   at zero trim (F148), and the dcc bench because it runs the nominal sample on a trapezoid drive.
   *Fix*: a clock detector in the corrector (F401). A pump from the slicer charges a node on every
   cycle of fclk, and while that node is low the sense nodes are tied together and vc is tied to xr, so
   a stopped clock rests at zero trim in every sample. The same bench then reads trims of -6.1 to
   +3.3 mV at the operating point, every sample forwards its clock (edge ratio 0.99 to 1.01), duty
   49.69 to 51.54 % (sample 10 the highest) and fclk_start_settled at most 0.025 %. The other 19
   samples read within 0.05 % of their duty before the fix. The buffer bench now starts each sample from
   its operating point as well, without its .ic and switch (buffer bench at tt, ss and ff, 20 samples,
   README, section Results).

F401. Switching the integrator's tail off while the clock was stopped delayed the corrector
   *Symptom*: the first form of the fix opened the integrator's tail while fclk was stopped. The
   buffer bench at ss read duty_settled 0.095 % from the operating point and 0.110 % with its old start
   (limit 0.1 %, 20 samples, sample 7), against 0.040 % before, and the dcc bench at ss lay 0.1 % off
   its final duty at 70 ns, against 0.03 % before. *Cause*: with no tail current, x1 rose to VDD. When
   the tail came back, M2 discharged vc alone until x1 fell again, a kick of -33 mV on the trim at
   10 ns, and the first detector (34 fF hold, 0.42 um pass device) took 10 ns to enable. *Fix*: the
   tail stays on, and while the clock is stopped the sense nodes and vc with xr are tied instead, so
   x1 stays biased. The hold is 20 fF and the pass device 1 um, and run rises 7 ns after the first
   edges. The buffer bench at ss then reads duty_settled at most 0.053 % from its operating point, and
   the dcc bench settles in 60, 80 and 40 ns at tt, ss and ff (40, 60 and 40 ns before), to 49.84,
   50.15 and 49.74 % (49.92, 50.13 and 49.86 % before), the slicer's extra 9 fF load among the causes.
   Scratch copies of the dcc bench deck at ss and ``signoff sim`` of the buffer and dcc benches.

F403. The buffer bench's own start stopped on its first Newton attempt at ff_rc_high
   *Symptom*: with its .ic and switch gone (F400), the buffer bench at the crossing ff_rc_high
   (``signoff sim crossings/plurell-crossings.toml buffer --corner ff_rc_high --samples 0``, commit
   b39ee45) logged "Error: 1.71552e+234, 2 out of range for ^ in line b.xdcc.xrs2b.x0.brbody" and was
   voided, although dynamic gmin stepping then found the operating point and the run read 49.93 %.
   The locked corners and the other three crossings ran clean. *Cause*: the plain Newton attempt that
   ngspice makes first ran off in the kit resistor's body expression once the sense nodes had no .ic;
   the tuning decks skip that attempt for the same reason. *Fix*: ``.option noopiter`` in the buffer
   bench. The same crossing then reads 49.93 % with a duty change of 0.030 % between its reads (F395's
   0.103 % is gone), and the bench at tt, ss and ff gives the figures of its CI run to the last digit
   (``signoff sim signoff/plurell.toml buffer --corner C``, 20 samples).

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
   *Correction* (F181): the replica's relative current noise reaches the frequency with an exponent
   near 1.4, not one to one (1.37 measured), and above about 0.9 MHz the noise it carries is white.
   Each ``rms_ps`` above is one seed of a loop that lost lock (F180).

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
   *Correction* (F181): the summing stack's noise on vn does not move the frequency one to one either,
   and the floor above about 0.9 MHz is white, where a larger bottom device does not help.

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
   *Correction* (F180): 181 and 155 ps are single seeds of an overloaded loop, which spread by 15% or
   more from seed to seed, so the two cannot be ranked. The 10.2 ps integrated S_y from 1 kHz only.

F124. Attempts 1 and 2 are not in this landing's circuits
   The circuit changes of F121 and F122 (commits 5b97faa and 2811d53) stay on record but are not in the
   netlists that CI simulates: they were checked at tt and at the binding DCO corners only, not through
   every bench at every corner, and they leave the jitter row 13 times over its limit. The jitter bench's
   fix of F121 (the next band when the fine range ends short) is kept. Both rows, jitter and
   jitter_stretch, stay pending with the best figure, 155 ps (F122).


Loop fixes on the measured curves
---------------------------------

The runs below replay the model bench's own ngspice logs (tuning curves at -40 and 105 C, detector
and restart window, schematic) into the twin, on the previous divider's window unless a figure
says otherwise. No ngspice run was made for them.

F130. Calibration hop from PHASE_ACQ never relocks at ff
   *Symptom*: the 15 starts of F106 are all N = 14 at -40 C. Each locks in band 0 at code 559,
   takes the calibration hop up to band 1 at code 46, reaches 1116 ps of phase error there and is
   still ringing when the hop's 511-cycle limit ends it. The retry does the same and sets FAIL
   (twin replay, ff). *Cause*: at 875 MHz the ff -40 C curve bends, so the band step there is
   505 LSB and the hop lands 6.5 LSB (1.1 MHz) low. The hop boost (four times kp, eight times ki
   for 16 cycles) was armed only for hops from LOCKED, so a calibration hop straight from
   PHASE_ACQ, whose step is the unlearnt reset value, ran on ki of 3/64 LSB a cycle. *Fix*: the
   boost is armed on entry to CAL_HOP or HOP from PHASE_ACQ as well (rtl/plurell_ctrl.sv and the
   twin). Twin replay, old window: ff 0 misses, worst 18.16 us, median 16.38 us (was 15 misses,
   64 us); tt worst 18.48 us, median 16.86 us (was 20.18 us, 16.27 us); ss worst 18.35 us.
   With the retimed divider's window (-0.68 to +0.87 ns at every ratio): tt 19.06 us, ff 18.22 us.

F131. Tracking integral slew-limited near 105 C at tt
   *Symptom*: the ramp of F105 left LOCKED 913,162 cycles in, at band 13 code 519, with the phase
   error walking from 8 to 23 ps over the last 600 cycles of one run of pd = 0 (twin replay, tt).
   *Cause*: at a locked 1.0 GHz the DCO's own position f/(df/dcode) grows from 6380 LSB at -40 C
   to 23,287 LSB at 105 C, but the logic's position p = P0 + 512 band + code, with P0 measured
   once at lock, reaches only 11,900 at band 13. The tracking ki, (11 p) >> 16, stays at 1
   (1/64 LSB a cycle) while the drift at the ramp's end needs 0.0166 LSB a cycle. *Fix*: in
   LOCKED, ki_trk is doubled for each cycle after the 256th equal decision of a run
   (rtl/plurell_lockdet.sv gives long_run, rtl/plurell_ctrl.sv and the twin select the gain). At
   N = 16 and 18 a 200 ps step makes fewer than 160 equal decisions, so the doubling does not
   act on the loop bench's step at N = 16. At N = 14, -40 C, where ki_trk is 0 (F132), runs
   reach 437 (390 before). No step of 36 left LOCKED (twin replay, tt, ss and ff, both
   temperature ends, N = 14, 16, 18, seeds 1 and 2). The fitted loop model behind the bandwidth
   rows has no run rule and is unchanged; the loop bench was not rerun. Twin replay of the 15 ms ramp at N = 16:
   tt 0 cycles unlocked, 12 hops, 36.6 ps (36.0 ps on the new window); ff 0, 12 hops, 26.7 ps;
   ss 0, 11 hops, 31.3 ps (was 18.0 ps). A phase ramp of 10 ps a cycle at N = 16, which the
   loop cannot follow, now leaves LOCKED after 884 cycles, where before it walked 1.1 ns without
   a loss.

F132. No tracking integral at low lock positions
   *Symptom*: at N = 14, -40 C (tt) a reference phase ramp of 1 ps a cycle (62 ppm) loses lock,
   at 513 cycles before F131 and at 1191 cycles after it. The 15 ms ramp at N = 14 is unlocked
   for 83,351 cycles (48,975 after F131), the phase walking 2.2 ns in band 0 before each loss
   (twin replay, tt, retimed divider's window). *Cause*: the logic's p at that lock is below
   5958, so (11 p) >> 16 = 0 and the tracking gear has no integral at all. *Fix*: ki is held at
   one (1/64 LSB a cycle) whenever its gain register is not zero (rtl/plurell_filter.sv, the twin
   and the loop model's scaled gains). Twin replay, tt: the N = 14 ramp is unlocked 0 cycles,
   8 hops, 30.7 ps; N = 16 0 cycles, 12 hops, 36.6 ps; N = 18 0 cycles, 16 hops, 29.0 ps
   (before this fix, with F131). A 200 ps step now makes at most 156 equal decisions over the 36
   steps of F131. Tracking bandwidth at most 1.36 MHz at tt (1.33 MHz before) and 1.37 MHz at ff,
   acquisition 5.05 to 5.21 MHz at tt, from the loop model at the logic's own lock points.

F133. CI over two hours
   *Symptom*: the CI run of commit abfe878 did not end within its 7200 s limit. In the CI run of
   commit 14b9bc8 (stopped at 56 minutes) the detector bench had done 36 of its 60 mismatch runs,
   each 240 to 570 s of wall time on the loaded machine. *Cause*: every detector run restarted the
   whole divider from div_rst_n at 1 GHz: 11 transients of 35 ns, 218 CPU-s a run (signoff sim,
   tt, nominal sample), so the 60 runs alone took 3.6 CPU-hours. The buffer bench (108 CPU-s a
   run, 63 runs) and four tuning measurements a corner in the DCO, model and loop benches made up
   most of the rest. *Fix*: the detector bench drives saff.d from a copy of divn's last two
   stages (the AOI22 that selects the retimed edge and the output inverter, at divn's sizes), which
   set d's edge; the counter only sets when the edge comes, and the skew is read at the saff pins.
   Ten 3 ns runs bisect the flip. One run takes 13 to 42 CPU-s (signoff sim, nominal sample,
   tt 17.7, ss 15.5, ff 41.9). The offset reads 6.06 ps at tt against 3.25 ps from the whole
   divider, because the DCO clock's edges that retime div are no longer beside d's edge; both lie
   far inside the 25 ps of the row. The model bench now runs the same deck for its detector.

Buffer bench cost
-----------------

F134. One buffer run costs more than a CI can spend on it
   *Symptom*: the last CI did not finish in 2 hours. The buffer bench runs 63 times a CI (20
   mismatch samples at tt, ss and ff and the nominal runs), and one nominal run took 159.8 CPU-s at
   tt, 143.5 at ss and 199.4 at ff (``signoff sim ... buffer -j 1 --samples 0``, commit abfe878, on
   a machine running about six other ngspice jobs). *Cause*: the bench held the whole DAC, 413 of
   its roughly 560 transistors, and ngspice evaluated its static cells at every step of the three
   to five search runs and the 85 ns read run. The search moved band and code, so each step set 67
   code lines. *Fix*: the bench drives the DAC's summing stack (the same two devices) from a searched
   current, with the capacitance that the DAC's cells hang on vn, fitted to a .ac of vn's
   admittance with and without the DAC (scratch, tt, bands 0 to 31). The DAC stays in its own
   bench and in every group deck. Nominal runs after the fix (``signoff sim ... -j 1 --samples 0``,
   commit 35a26ae, same machine load): 40.8 CPU-s at tt, 44.1 at ss and 52.6 at ff, of which the
   85 ns read run is about 32 s; the search costs 1.9 s a step and the models load in under a second.
   At ss the duty still moves by 0.01 % a nanosecond at 60 ns (scratch, 10 ps, nominal and two
   samples), so the 85 ns read was kept.

F135. duty_settled reads the time step, not the corrector
   *Symptom*: with the DAC stood in for, the bench at ff read duty_settle_pct = 0.125 % (limit
   0.1 %) at 1001.3 MHz, where the old deck had read 0.0046 % at 998.6 MHz. *Cause*: the read run's
   20 ps step against a 0.999 ns period beats every 16 cycles, and each cycle's duty at the load
   swings by +-0.1 % with that beat (scratch, ff, cycle by cycle from 39 to 78 ns). Each half of the
   read window holds 9 cycles, so the two halves agree or not by the phase of the beat, and the
   old pass at ff was that phase. With a 10 ps step the same run moves by less than 0.01 % over
   60 to 78 ns. *Fix*: the read run takes a 10 ps step (100 a cycle); the search runs, which read
   frequency only, keep 20 ps.

F136. Run B overshoots at ff, and run A recovers faster than the model
   *Symptom*: the loop bench at ff (signoff sim on commit 22b1a3f, schematic) reads locked = 0:
   run A locks at 8.22 us and holds, but in run B the phase error goes from +159.5 ps to -144.3 ps
   in ten cycles (code -9), so correction_ok = 0. Run A's recovery from the 200 ps step takes
   3497 ns against the model's 4528 ns (29.5 %, limit 20 %). At tt and ss every loop row is met
   (recovery error 0.55 % and 7.98 %). *Cause of correction_ok*: the same reading failed at tt once
   run A and run B were preset from the twin (signoff sim at tt on the working tree after commit
   4df30fb): the phase error went from +107.2 to -80.4 ps, but one answer moved the code 1 LSB
   against its decision (611 to 610 while the divided clock was late). The fine code is the
   sigma-delta's output, which dithers by one LSB, and ki in the acquisition gear is below one LSB a
   cycle, so a single answer can go against its decision by that LSB while the integral moves the
   right way. The bench demanded that no answer go against its decision at all. *Fix*: an answer may
   go against its decision by at most the sigma-delta's one LSB; the order of the answers to late
   and early decisions and the shrinking phase error are still required. *Recovery*: with run A
   preset from the twin's PHASE_ACQ state (band, integral and the P0 the logic measured) and the model
   given that P0 register, the loop bench at ff reads locked = 1, run B +159.4 to -97.0 ps with
   correction_ok = 1, and a recovery of 3450 ns against the model's 3206 ns (7.07 %); at tt 3928
   against 3667 ns (6.67 %) (signoff sim at tt and ff on commit 1c086a5, schematic). Which of the
   three changes of run A removed the 29.5 % was not isolated: the preset start in place of reset and
   BIAS_WAIT, the event-driven DCO stand-in in place of the quadrature oscillator, and the P0 register
   measured by the twin in place of the fitted one.

F137. Run B's own operating point took minutes at ff
   *Symptom*: the loop bench at ff (signoff sim on the working tree after commit 4df30fb) spent more
   than 12 CPU-minutes in its first 57.6 ns trim run, and a 5 ns copy of that deck took 150 CPU-s,
   almost all in its operating point ("Dynamic gmin stepping failed", then true gmin stepping). The
   same copy at tt took 45 CPU-s. *Cause*: run B held only the DCO group at the preset's voltages by
   .ic and solved the rest of the analog level and the logic's 74 bridges again, which converges only
   by gmin stepping at ff. *Fix*: run B starts with uic from every node of the preset's operating
   point (ring stage 1 kicked as before). The 5 ns copy then took 13.4 CPU-s at ff; at tt the tenth DCO
   edge moved 10.6 ps against the old start, a start-up difference that the trim runs take in, since
   the reference is placed on the last trim run's divided edge. KLU was tried as well: 1.6 times
   faster on run B's deck at tt with the same waveform, but with uic it stopped after three time
   points with no error line at ff, so it is not used.

F138. Run B with one trim run and an earlier start
   *Symptom*: to save about 160 CPU-s a corner, run B was cut to one trim run and its reference start
   moved from 40 to 24 ns, with the frequency read from 14 ns. The loop bench then failed at all three
   corners (signoff sim on commit e08dcf1 with the change, schematic): at ss and ff the ten-cycle run
   read 999.84 and 999.46 MHz before its first reference edge, 3.7 and 3.5 LSB off, and at tt the
   phase error went from +85 to -90 ps, so correction_ok = 0. *Cause*: after the uic start from the
   preset's operating point, the ring and the replica loop are not settled 14 to 24 ns after the kick,
   so the early read and the trim disagree; the tenth-cycle check also depends on where the reference
   lands. *Fix*: not kept; run B keeps its trims from a 40 ns start, read from 30 ns.

F139. Run A at a tenth of its time-step limit moved the static phase error
   *Symptom*: with the event-driven DCO stand-in, run A was tried with a 200 ps maximum step in place
   of 20 ps (scratch run of the loop bench's run A at tt on the working tree after commit 4df30fb). It
   cost 205 CPU-s against 290, but the static phase error read -7.84 ps against -1.89, the recovery
   4045 ns against 3928 and the lock flag came at 3.33 us against 3.07. *Cause*: the transistor
   detector's sampling is timed on the solver's points near the edges. *Fix*: not kept; run A keeps
   T/50, and the stand-in's comment says why.

Logic bench on the wider ladder
-------------------------------

The DCO fits below come from DCO bench runs of the current core (``signoff sim signoff/plurell.toml
dco --corner C -j 2`` on commit 4df30fb, schematic, tt, ss and ff, each at its own temperature and at
-40 and 105 C), read at the corner's supply.

F150. Power-law fits miss the ladder's low end, and N = 14 fails at -40 C
   *Symptom*: the power law of the logic bench's fits (commit 59e7afc) misses the runs by up to 3.15%
   at tt, -40 C, 3.69% at ff, -40 C, 1.65% at ss, -40 C and 1.64% at tt, 25 C, always at band 0,
   code 0; at 105 C it stays within 0.69%. The logic bench on these fits (``signoff sim
   signoff/plurell.toml logic --corner tt``, commit 59e7afc) reads 5 failures of 40 cases, among them
   cold_start at N = 14 on tt_m40, ss_m40 and ff_m40, and the twin on the same fits does not lock at
   N = 14 (test_lock_time_on_the_dco_fits). *Cause*: the wider ladder compresses faster toward band 0
   than a power law can follow. The fit reads band 0, code 0 about 3% low at -40 C and its fine step
   there 21% high. 875 MHz then lies in band 1, where the search's chord from band 0, code 0 to band 1,
   code 1023 is so far below the fitted curve that the refining probe lands on the target frequency
   itself. That probe sees no drift, runs out at its limit twice and latches FAIL. On the measured
   ladder the twin locks at every table and ratio within 18.59 us (scratch twin runs on the same run
   folders). *Fix*: the plant reads the measured ladder instead of a power law.

F151. The ramp case makes one hop where it needs two
   *Symptom*: on the measured ladder (commit 3f3075a, ``signoff sim signoff/plurell.toml logic
   --corner tt``) temperature_ramp locks in band 2, learns HOP_OFFSET 512.4 LSB and holds lock within
   28 ps, but makes 1 band hop in its 42 000 ramp cycles, not 2 or more. *Cause*: the case's length was
   set on the first loop's ladder. Near -40 C the wider ladder's fine step is about 1.8 times larger in
   relative terms (149 ppm at the landing against 82 ppm on the first loop's fits), so the same
   temperature change moves the lock point fewer codes. In 42 000 cycles it moves 473 LSB from the
   landing (801 on the first loop's fits), where two hops need 668 (156 to the threshold and one
   band). *Fix*: the case ramps until the plant's lock point lies 128 LSB past the second hop
   threshold, and never for fewer than 42 000 cycles.

F152. A hop with HOP_OFFSET 16 LSB wrong exceeds 100 ps at -40 C
   *Symptom*: hop_offset_wrong reads a phase error of 120 ps in the hop (bound 100) on the measured
   ladder (commit 3f3075a, ``signoff sim signoff/plurell.toml logic --corner tt``). HOP_OFFSET is
   refined from 528 to 519.7 LSB as it should be. *Cause*: the logic's hop gear. The case locks by a
   warm start in band 2 near -40 C, where the fine step is 145 ppm, so 16 LSB are a 0.23% frequency
   error after the hop (0.13% on the first loop's fits). The hop's 16 boosted cycles (4 x kp, 8 x ki
   of the acquisition gear) do not take that out within 100 ps. The lock position there is about
   6900, below the 8000 to 32000 over which the gain registers were checked. A warm start also keeps
   P0 at its reset value of 14000, which sets the gains 2.3 times too high, and that excess is what
   holds the error near 120 ps. Scratch twin runs of the same hop give 50, 60, 82 and 118 ps for
   offsets 0, 8, 12 and 16 LSB wrong with P0 at reset, and 28 ps with 0 LSB but 891 ps with 16 LSB
   when P0 is written to the plant's own value. On the first loop's fits the same hop reads 33 ps.
   *Fix*: none yet. It needs a hop gear for lock positions below 8000 in the logic, the twin and the
   loop model. A drift-hop gear with both boost shifts one more below p = 8192 was tried in the RTL
   and the twin (bit-exact in tests/test_rtl_twin.py, lock times on every fit unchanged): the case
   still read 120 ps (logic bench, signoff sim at tt on commit 6e1d4e7 with the change), because the
   warm start leaves the logic's P0 at 14 000, so the logic's own p is about 15 500 and the gear never
   engages. Applied to the calibration hop as well, the same gear had moved the twin's worst lock time on the ss_m40 fit from 18.22 to 20.03 us (tests/test_sequencer.py), so it was tried on drift hops only. The change was not kept.
   *Outcome*: mended by F160 to F162. The case reads 81 ps with HOP_OFFSET refined to 519.9 LSB
   (logic bench, ``signoff sim signoff/plurell.toml logic --corner tt``, commit 33e46e7, 40 of 40
   cases met).

F160. A warm start leaves the gain normalisation at its reset value
   *Symptom*: in hop_offset_wrong the logic's lock position is about 15 500 against the plant's
   6 900, so every gear runs 2.3 times too fast (F152). *Cause*: only the fine search writes P0,
   and a warm start skipped it. A calibration hop cannot stand in for it. It measures the band step
   in fine LSB, which is about 512 at any lock position, and not the fine step against the
   frequency. *Fix*: a warm start takes the fine search's first chord around its preset (band b
   code 0 to band b + 1 code 1023, with b one band lower when the preset code is below 512), writes
   P0 as the chord's p less the preset position, settles 12 cycles at the preset and enters
   PHASE_ACQ there. If the chord misses (an end on the wrong side, or a probe at its limit), P0 is
   kept and the warm start goes on from its preset. In a scratch twin run of the case on the tt
   fits, P0 reads 5115, so the logic's p is 6939, and the lock comes 662 cycles after the release
   against 528. The same run then reads 559 to 843 ps in the hop over 20 seeds, which F161 takes up.
   The loop bench is not affected, because its wrapper presets the state and P0 directly.

F161. With its own P0 the logic's hop boost is too weak at low lock positions
   *Symptom*: after F160 the hop with HOP_OFFSET 16 LSB wrong reads 559 to 843 ps over 20 seeds
   (scratch twin runs of the case), against at most 35 ps with HOP_OFFSET right. *Cause*: the hop's
   boost scales with p like every gear, so at p = 6 900 it is 5 LSB of kp and 0.63 LSB a cycle of
   ki, while 16 LSB there ramps the phase 37 ps a cycle. The error is in LSB, and its phase slope
   grows as 1/p. *Attempt, not kept*: one more kp shift and two more ki shifts below p = 8192, and
   one more ki shift below 16384. The 16 LSB case stayed within 85 ps over 12 seeds, but with
   HOP_OFFSET right the boost's integral swung by 3 LSB a side, and where the boost ended on a
   swing the phase ran to 243 ps (seed 9). Halving the gains in 8-cycle steps after the boost
   brought that to 78 ps, but on straight tuning lines the 16 LSB hop read 152 ps at p = 8300,
   just above the step where the lift halves (scratch twin harness, warm start at band 8 code 800
   or 224, drift into a hop up or down, 4 seeds a point). *Fix*: a drift hop boosts with p fixed at
   16384, 8192 and 4096 for 8 cycles each in place of the lock position, so its gains in LSB are
   those of the old boost at p = 16384 at every lock position and then taper. Calibration hops keep
   the old gear, so the lock times do not move. With F162 the case reads 81 to 85 ps over 20 seeds
   and at most 53 ps with HOP_OFFSET right (scratch twin runs).

F162. The first decision after a drift hop is taken in the old band
   *Symptom*: with the fixed-p boost of F161 and a 16-cycle boost, 2 of 20 seeds read 120 ps
   against 76 to 91 for the rest (scratch twin runs of the case). *Cause*: the decision that the
   filter uses at the first rising edge after a hop was sampled before the new band acted. When it
   said fast, the boosted kp moved the code 12 LSB further from the lock for a cycle. *Fix*: the
   filter holds for that one cycle. The same 20 seeds then read at most 91 ps, and 85 ps with the
   final taper.

F163. The unit benches took the first release of the divider for the entry into PHASE_ACQ
   *Symptom*: after F160, tb_filter and tb_lock failed (``python3 -m pytest -q tests/test_rtl.py``)
   with the integral and the code against the reference model during the chord's probes, and with
   state FINE_SEARCH at the first rise of div_rst_n. tb_cosim_wrap failed the same way
   (tests/test_cosim.py). *Cause*: the benches waited for that rise to enter PHASE_ACQ. *Fix*: a shared task waits for the rise into PHASE_ACQ, the reference model
   skips the probe cycles, and tb_lock checks that the chord's probe starts 332 cycles after en_bias
   (BIAS_WAIT, then the probe's settling). The benches' divider stand-in gives no event, so the
   chord misses and P0 keeps what the bench wrote. The hand-worked steps of tb_filter still hold.

F164. The drift hop's boost raises the ramp's phase error
   *Symptom*: after F161 and F162 the model bench's ramp reads 52.4 ps at tt against 31.1 ps on
   commit 2b583c4 with the same measured blocks (``signoff sim signoff/plurell.toml model --corner
   tt``, 0 unlocked cycles and 12 hops on both, lock time and bandwidths unchanged), and the logic
   bench's temperature_ramp reads 54 ps against 28 ps. *Cause*: with HOP_OFFSET learnt, a hop at
   p = 6 900 now runs 2.4 times the old boost, and its limit cycle swings the phase by up to about
   50 ps before the taper. *Fix*: none, the row keeps its 100 ps. Scratch twin harness runs give the
   spread over the lock positions. On straight tuning lines (warm start at band 8 code 800 or 224,
   6 seeds a point, hops up and down) a 16 LSB error reads at most 101, 87, 77, 75, 63, 51, 40, 39,
   27 and 20 ps at p = 6000, 7000, 8000, 8300, 10 000, 12 000, 16 000, 16 500, 24 000 and 32 000,
   and a right HOP_OFFSET at most 90, 78, 69, 63, 36, 45, 25, 38, 17 and 16 ps. On the measured
   ladders (hop_offset_wrong's steps, 10 seeds) the hop reads at most 83 ps at tt for 16 LSB either
   way, and at ss and ff at most 60 ps where the written offset is 12.6 or 13.8 LSB from the ladder's
   band step and 106 or 107 ps where it is 19.4 or 18.2 LSB off. The 16 LSB hop at p = 6000 and
   errors above 16 LSB below p = 7 500 are left open.

F165. Model bench: the band ladder runs 64 operating points of the whole DCO group
   *Symptom*: the ladder deck of the model bench took 38 s at ss and 114 s at ff of wall time in the
   band_cell_short fault run of the CI run of commit 4c1d71a, a third of that run at ff; the fault
   phase waits for it twice, because signoff gives each fault two cores. *Cause*: every one of the
   64 points (each band at codes 0 and 512) was an operating point of the whole dco_core from
   scratch, and each went through dynamic gmin stepping (the log of that run). *Fix*: one DC sweep of
   the bias and DAC alone through the 64 points, as the tuning sweep does (the ring's gates draw no
   current from vn). On the tt and ff cells of that CI run, in signoff's compatibility mode (hs a),
   the new deck takes 18.2 and 6.7 CPU-s and reads every vn exactly as the old deck did, so the band
   steps (511.89 to 512.00 LSB at tt) and the hop residual are unchanged; on the band_cell_short copy
   at tt the hop residual reads 31.6 LSB as before (scratch runs of the new deck). Run without that
   mode, the same deck reads vn 5 to 7 mV lower, with the band steps within 0.11 LSB.

F166. CI over 30 minutes with the corrector joined
   *Symptom*: the CI run of commit 52c4abf (``bash .ci/run`` in a clean clone with an empty HOME, a
   helper's model and logic benches on two of the eight cores for most of it) took 2013 s: the spec
   check 1483 s and the faults 530 s, with pytest beside the spec check. *Cause*: two long chains.
   The loop bench at ff ran 23 minutes of wall time, started in the first minute and ended 2.4
   minutes after every other bench, with its run A and its trims and ten-cycle run one after the
   other. In the faults, signoff gives each fault two cores, so the band_cell_short fault runs the
   model bench at tt and ss and then at ff, 4.7 and 4.3 minutes, and its tuning curves, restart
   windows, ladder and detector ran one after the other (window 119 s, tuning 85 s at ff). The DCO
   bench's seven runs, with the corrector in dco_core, took 1001 s of wall time summed, against 764
   in the CI run of commit 4c1d71a, under another load. *Fix*: the model and loop benches run their independent simulations side by side, at
   most three at a time, each with one thread in its own folder: in the model bench the two tuning
   curves, the windows of the three ratios (one deck each), the ladder and the detector; in the loop
   bench run A beside run B's trims and ten cycles. Each ngspice run now counts its own CPU
   (wait4), so the CPU figures stay right side by side. The model bench at tt then takes 129 s of wall
   time against 293 s, for 290 CPU-s, with every figure as before (signoff sim at tt, commit
   9146af2).

F167. The jitter estimate rose with the corrector joined
   *Symptom*: the jitter bench reads 251.9 ps at tt in the CI run of commit 52c4abf against 206.4 ps
   in the CI run of commit 4c1d71a (estimate, schematic). *Cause*: not the free DCO, whose noise is
   the same within 0.25 dB (-75.40 against -75.24 dBc/Hz at 1 MHz, 15.5 against 15.7 ps over one
   reference cycle). The lock point moved (band 5, code 708 against 602), the ring thermal share rose
   from 4.1 to 9.5 %, and the overloaded tracking gear behaved otherwise (960 loss events in the
   model run against 4193). As F123 found, the loop model's output does not follow the DCO's noise
   in this range. *Fix*: none; the row stays pending with its three attempts (F121 to F123).
   *Correction* (F180): the two figures are single seeds of an overloaded loop; seeds 7, 8 and 9 of
   the same spectra give 251.9, 234.4 and 219.9 ps.

Crossings of the corners
------------------------

F140. detector_noise not measured at ss_cold
   *Symptom*: the detector bench prints no noise_ps at ss_cold, so the row detector_noise is not
   measured there (``make crossings CROSS_BENCHES=detector CROSS_CORNERS="ss_cold ff_hot_low"``,
   commit 334c11e: offset -0.59 ps, decision 263.7 ps). The bench on the whole divider did the same.
   *Cause*: the noise part looks for a clock level of the second saff at which the DC transfer from
   d to o1 - o2 falls everywhere, stepping down from 0.70 x VDD/1.8 to 0.50. Slow and cold, the
   tail conducts too little for that: at 0.70 the slope at the balance is -61 with a rise of 0.003
   beside it, 0.69 and 0.68 still rise in places, and from 0.67 down the tail is off and the transfer
   is flat (numerical slopes of 1e-10 either way). At 0.72 the transfer falls everywhere, with a
   slope of -225 at the balance against -227, -254 and -188 at 0.70 at tt, ss and ff (scratch dc
   sweeps of the bench's netlist, levels 0.50 to 0.95). *Fix*: when no level from 0.70 down serves,
   the search goes on upward from 0.72 to 0.80 in steps of 0.02. The first five levels keep their
   order, so tt, ss and ff take 0.70 as before and print the same figures (signoff sim, commit
   07deefd: noise 0.204, 0.360, 0.138 ps). At ss_cold the row is now measured and missed: 3.65 ps
   (limit 1.0 ps) at 0.72 (``make crossings``, same commit). There the tail draws 3.2 uA against
   24.6 uA at ss at 0.70 (scratch operating points), so this estimate errs higher still than at the
   locked corners. The case stays open.

F141. DCO and ring at the passives crossings' other temperature end
   *Symptom*: ring_supply_sens reads 0.754 (limit 0.15) at ss_rc_low, which the row runs at -40 C:
   band 0's 220 uA gives 603.1 MHz at 1.71 V and 650.3 MHz at 1.89 V (``make crossings``, ring_supply
   bench, commit 334c11e). At ss_cold, with the same devices and temperature and high resistors, it
   reads 0.087. The DCO bench at ss_rc_low (signoff sim on the crossings configuration, commit
   071d3c6, 585 CPU s) then misses three rows at -40 C: range_low at 889.8 MHz (at most 875),
   range_low_margin (at most 800) and dco_interpolation at 0.253 % (at most 0.2 %). At 105 C it
   meets every row. The ring bench there at -40 C (``--at temp=-40 --at vdd=1.71,1.89``, 153 CPU s)
   finds no oscillation at band 31 code 1023 at 1.71 V. *Cause*: for the range, the bias sets
   I/V_CM = 1/(48 R) and the ring runs at f = I/(4 N lambda C V_CM), so every band scales as 1/R.
   Low resistors lift the whole ladder by about a fifth (band 0 code 0 at 955 MHz on the ring bench,
   794 MHz at ss_cold), and no locked corner pairs slow devices and cold with low resistors. For the
   supply sensitivity and the stop at the top band the cause is not found. V_CM is 0.929 V there,
   the highest of any case run (0.906 V at ss_cold). In a scratch transient of the ring supply deck
   at 1.71 V the ring draws the same 306 uA at both crossings, but at ss_rc_low a stage output swings
   only from 0.82 to 1.42 V and the tail node falls to 0.34 V, against 0.89 to 1.61 V and 0.45 V at
   ss_cold. At the mirror case, ff_rc_high at 105 C, the DCO bench (same command, 455 CPU s) gives
   no figure at 105 C: its timed read of band 31 code 1023 at 1.89 V found fewer than five periods in a window
   sized for 1.15 times the period that its sweep expected (1598 MHz), while the ring bench reads
   1286 MHz there (unsettled, ``--at temp=105 --at vdd=1.71,1.89``, 161 CPU s). Whether the bench's
   window or the DCO is at fault is not known. At -40 C it meets every row. *Fix*: none. A mend
   moves the ladder, the ring or the bias at every corner.

F142. Fine DAC not monotonic at ff_hot_low
   *Symptom*: dac_monotonic reads 0 at ff_hot_low (``make crossings``, dac bench, commit 334c11e,
   dnl_max_lsb 2.01). *Cause*: the binary LSBs come from the weak-inversion sub-mirror, and their
   ratio to the unit U drifts with temperature. Each of the 31 MSB transitions steps by -0.99 to
   -1.02 LSB at ff, 105 C, 1.71 V, so the binary full scale exceeds one MSB unit there. In scratch
   static sweeps of the bench the MSB transition reads +1.07 at ff, -40 C, 1.89 V, +1.32 at tt,
   +0.36 at tt, 105 C, +2.66 at ss, -40 C, -1.64 at ff, 105 C, 1.89 V and -1.88 at ff, 105 C,
   1.71 V with high resistors. *Fix*: none. A trim of the sub-mirror ratio that keeps every
   transition positive leaves about 5 LSB at ss, -40 C and moves the band step at every corner.

F143. Replica loop error at ff_hot_low
   *Symptom*: replica_loop_error reads 2.46 mV (limit 0.5 mV) at ff_hot_low, with a loop gain of
   43 dB at 1 kHz against 74 to 79 dB at the other crossings (``make crossings``, opamp bench, commit
   334c11e). *Cause*: V_CM is 0.469 V there, so the op-amp's inputs sit at vcmp = 1.24 V, while the
   PMOS mirror diode (pfet_01v8, about 1.12 V of V_SG) holds its drain at 0.59 V. The input pair's
   source is at 0.50 V, so the pair works with 0.09 V across it, in triode (scratch operating
   point of the bench's netlist; at ss_rc_low the same pair keeps 0.24 V). *Fix*: none. A mirror
   with more headroom (lvt devices) changes the op-amp's bias and offset at every corner.
   *Later*: the folded-cascode op-amp of F320 keeps its pair's drains one XRC drop below VDD, and
   reads 0.239 mV at ff_hot_low (``make crossings`` opamp bench, commit 23ed0d4).

F144. Replica loop phase margin at ss_rc_low
   *Symptom*: replica_loop_pm reads 58.9 degrees (limit 60) at ss_rc_low, at band 31 code 1023
   (``make crossings``, opamp bench, commit 334c11e). *Cause*: slow devices lower the output pole
   (gm2 over vr's gate load), while the low resistor corner shortens the nulling resistor, which
   moves the Miller zero up and away from the crossover. *Fix*: none. In scratch runs of the bench,
   RZ at l=14 (about 19 kohm) gives 67.0 degrees at ss_rc_low but moves the locked corners: 78.6 at
   tt, 83.2 at ss and 65.9 at ff, against 74.2, 74.1 and 69.2, and settling 38.9 ns at tt against 32.9.

F390. The DCO bench stopped on its vn check at ff_rc_high, 105 C
   *Symptom*: "vn of dco_core and of the bias and DAC sweep differ by 0.30 mV at 1.71 V, band 16,
   code 0" (limit 0.2 mV), so no DCO row is measured at ff_rc_high at 105 C (``make crossings
   CROSS_BENCHES=dco CROSS_CORNERS=ff_rc_high``, commit f558b12, the joined DCO). At -40 C every row
   is met. *Cause*: the bench, not the DCO. At a further supply vn is the reference supply's swept
   vn plus a shift swept at bands 0 and 31 only, and interpolated between them. There the shift is
   -12.04 mV at band 0, code 0 and -19.91 mV at band 31, code 0, so the interpolation gives
   -16.10 mV at band 16, code 0, while the same DC sweep's feed table reads -16.40 mV there
   (0.703892 V at 1.71 V against 0.720292 V at 1.89 V). The timed run's vn is 0.703892 V, the feed
   table's value to the last digit, so the group and the sweep agree and the check trips on the
   interpolation. At ss_rc_low, -40 C the same gap is 142 uV, the largest of the runs that passed.
   *Fix*: none on the main line. The shift swept at bands 0, 16 and 31 (SHIFT_BANDS in
   plurell/tuning.py) is the obvious change, and its scratch run is given in the crossings document.

F391. Supply sensitivity at ss_rc_low, -40 C
   *Symptom*: ``supply_sensitivity`` reads 0.408 (limit 0.4) at ss_rc_low, -40 C (DCO bench,
   ``make crossings``, commit f558b12, the joined DCO), against 0.262 on the first self-calibrating
   DCO (commit 071d3c6). The worst points are the lowest bands: band 0, code 1023 runs at 827.7 MHz
   at 1.71 V and 862.2 MHz at 1.89 V (0.408), and bands 0 to 2 read 0.39 to 0.41 at every code,
   falling to 0.26 at band 31 (the run's tuning table). At 105 C the same run reads 0.152.
   *Cause*: not found. It is the case of F141 and F302 on the wide ring: slow devices, cold and low
   resistors give the highest V_CM of any case, and the ring then follows the supply at its lowest
   currents. *Fix*: none. The replica's loads and the tail units are set at the locked corners,
   where every DCO row is met, and a mend moves them all.

F392. The d2s duty at band 16, code 512 at ss_cold
   *Symptom*: ``d2s_duty_systematic`` reads 48.22 % (limit 49.2 to 50.8 %) at ss_cold (ring bench,
   ``make crossings``, commit f558b12, the joined DCO), against 49.71 % on the first self-calibrating
   DCO. *Cause*: the row reads the d2s at band 16, code 512, which runs at 1579 MHz at ss_cold. At
   105 C on the same devices (the locked ss corner) the same code runs at 1099 MHz and the d2s reads
   49.75 %, and at band 0, code 0 (596 MHz) at ss_cold it reads 50.13 %. The duty falls as the
   code's frequency rises, to 47.88 % at band 31, code 1023 (2269 MHz). Why the d2s of form A (no
   cross-coupled pair) loses more than the first one at a given frequency is not found. *Fix*: none.

F393. The DAC's start at ff_hot_low is set back by the cut of the bias's start-up copy
   *Symptom*: ``dac_startup`` reads 8.83 us (limit 5 us) at ff_hot_low (dac bench, ``make
   crossings``, commit f558b12, the joined DCO). The bias bench there reaches 0.1 % of I_BIAS at
   9.05 us, 3.93 us after the logic's BIAS_WAIT of 5.12 us, against 3.28 to 4.33 us at the other
   crossings. *Cause*: in a scratch copy of the dac bench's deck at code 543 (the deck that signoff
   wrote, with vn, vcmp and the bias's timer nodes written out), vn is within 1.3 mV of its final
   value from 4 us on. The copy is cut at 5.07 us (fast falls), and vcmp and vcmp_raw then rise by
   about 8 mV together (1.2413 V to 1.2495 V at 6 us), which takes vn 8.6 mV low. The output diode
   alone brings vcmp back, within the row's 0.1 % of I_sum at 8.83 us, before the bypass opens at
   9.85 us. V_CM is 0.467 V at ff_hot_low, the lowest of any case, so the copy runs at its least
   headroom when it is cut. *Fix*: none. The copy and its timer are set at the locked corners,
   where every bias and dac row is met.

F394. The band step settles in 20.27 ns at ff_hot_low
   *Symptom*: ``dac_band_settle`` reads 20.27 ns (limit 20 ns) at ff_hot_low (dac bench, ``make
   crossings``, commit f558b12, the joined DCO), against 9.94 to 17.07 ns at the other crossings.
   *Cause*: as in F306, the band step settles in about six of vn's time constants, and vn's load is
   fixed while the summing stack's g_m follows its current. At ff_hot_low that current is the least
   of any case (243.6 uA at band 0, code 0, against 377 to 505 uA at the other crossings), because
   V_CM is 0.467 V there. *Fix*: none. A faster vn at that current moves the band step and the
   ladder at every corner.

F395. The buffer bench's nominal duty change reads 0.103 % at ff_rc_high
   *Symptom*: the nominal sample's duty change after the corrector has settled reads 0.103 % at
   ff_rc_high (buffer bench, ``make crossings``, commit f558b12, the joined DCO), above the 0.1 % of
   ``duty_settled``, with a corrector drift of 0.995 mV. The other crossings read 0.002 to 0.055 %.
   The row is judged over 20 mismatch samples and ``--samples 0`` leaves it out, so it is not
   measured at any crossing. *Cause*: not found. *Fix*: none.

F396. The opamp bench reads phase margins near 460 degrees on the joined DCO
   *Symptom*: ``replica_loop_pm`` reads 469.7, 456.9, 458.4 and 466.1 degrees at ss_cold, ff_hot_low,
   ss_rc_low and ff_rc_high (opamp bench, ``make crossings CROSS_BENCHES=opamp``, commit f558b12),
   and the row is judged met on them. The op-amp of F320 read 67.5 to 76.1 degrees at the same
   crossings on its own branch. *Cause*: the bench takes the margin as 180 degrees plus the
   continuous phase of the loop gain at its crossover, and the figures lie about one turn above
   any margin that a two-stage loop can have, so the phase most likely begins a turn higher on the
   joined DCO's loop. *Fix*: the bench wraps the phase at the crossover into (-360, 0] degrees
   before it adds 180. The rows then read 106.9, 101.2 and 106.8 degrees at tt, ss and ff (opamp
   bench, commit bc578d6); the crossings were not run again.

F397. The DCO follows the supply at ff_rc_high, 105 C
   *Symptom*: past the stop of F390, a scratch DCO bench run at ff_rc_high and 105 C (``signoff sim
   crossings/plurell-crossings.toml dco --corner ff_rc_high --at temp=105``, on a copy of commit
   f558b12 whose plurell/tuning.py sweeps the supply shift at bands 0, 16 and 31) reads
   ``supply_sensitivity`` 1.238 (limit 0.4). Every band reads 0.89 to 1.24: band 0, code 1023 runs
   at 489.1 MHz at 1.71 V and 553.6 MHz at 1.89 V. Every other DCO row is met there (478.1 to
   1356.7 MHz). The ring bench at the same point (``make crossings``, commit f558b12) reads band 0,
   code 0 at 432.3 and 488.1 MHz. *Cause*: in part found. V_CM moves from 0.434 V at 1.71 V to
   0.450 V at 1.89 V (the DCO bench's DC sweep, and the ring bench alike), 3.7 % for a 10 % supply
   step, where the bias holds it within 0.1 % at the locked corners. Fast devices, hot and high
   resistors give about the least V_CM of any case, so the DAC's units run near threshold and turn
   that shift into a larger one of current. The bias bench runs ff_rc_high at its own -40 C only,
   where it reads 0.024, so no bench ran the bias at this point. Why the bias loses its hold on V_CM
   there is not found. *Fix*: none.

Bench cost
----------

The CPU seconds below are ngspice's own (user plus system) on this machine with two to four other
simulations running; the CI run that prompted them, on a fully loaded machine, read about 2.5 times
more. The parts of a deck were timed by running the deck that signoff wrote, in its run folder's
compatibility mode, with a CPU mark after each analysis (scratch).

F155. Detector bench: most of a run is idle time and a slow DC sweep
   *Symptom*: the CI run of commit 3047776 spent about 25 CPU-s on each of the detector bench's 60
   runs. On commit 4df30fb one nominal run takes 7.5 CPU-s at tt, 8.8 at ss and 22.4 at ff
   (``signoff sim signoff/plurell.toml detector --corner C --samples 0``). At tt the models take
   0.4 s, the alignment 0.3 s, the ten bisection runs 5.5 s, the decision run 0.65 s and the DC sweep
   that finds the noise bias 1.9 s; at ff the sweep takes 14.5 s. *Cause*: every 3 ns run of the
   bisection spends its first 1.0 ns before the reference ramp starts and its last 0.45 ns after pd
   is read, at the 2 ps step, and most runs have decided within 300 ps of clk. signoff runs ngspice in
   its HSPICE mode ("Compatibility modes selected: hs a" in every log), in which a DC sweep solves
   each point from scratch instead of from the point before, so each of the 433 points solves the
   whole deck again; at ff, -40 C, refbuf's operating point fell back to gmin stepping at nearly every
   point (130,806 Newton iterations). The same mode is the likely cause of F101.
   *Fix*: the stimulus starts 0.8 ns earlier (the circuit is quiet at its operating point until
   then); a bisection run ends 0.9 ns after ref's crossing, and sooner once the decision is latched
   until clk falls (pd past VDD/2, or o2 below VDD/6 with o1 high), where the old reading of pd 0.8 ns
   after ref could only give the same answer; the decision run ends once pd passes 0.9 VDD. The
   second saff has its own supply, and the first with its drivers is switched off before the sweep.
   Side by side with commit 4df30fb (signoff sim, nominal, commit 6bd9ecc): 7.52 to 6.40 CPU-s at
   tt, 8.80 to 6.40 at ss, 20.44 to 7.26 at ff. The bisection now takes 3.0 s at tt, and the sweep
   2.5 s at tt and at ff (scratch profiles). The offset moved from 6.183 to 6.074 ps at tt, 5.073 to 5.108 at
   ss and 5.423 to 5.421 at ff: near the flip pd is still rising at the reading, and the shifted time
   grid decides one of the last runs the other way, so the bracket of 0.08 ps in d's delay (0.13 ps
   in skew) lands beside the old one. The decision time moved by at most 0.02 ps. Over 20 mismatch
   samples at tt (``--samples 20 -j 1``, 117 CPU-s) the offset's mean is 5.875 ps against 5.891 and
   its sigma 3.405 against 3.402 ps, no sample moved by more than 0.11 ps, and the row reads -4.340 to
   16.091 ps against -4.315 to 16.096. A search on the latch output's slope was weighed and not
   made: at a fixed time o1 - o2 is linear in the skew over only about +-0.3 ps around a balance
   near 0.47 V, not 0 V (scratch probes at tt).

F156. Buffer bench: the read run is the cost
   *Symptom*: about 45 CPU-s on each of the buffer bench's 63 runs in the same CI run. On commit
   4df30fb one nominal run takes 15.3 CPU-s at tt (two search steps), 19.8 at ss and 22.6 at ff
   (three each). At tt each 10 ns search run takes 1.4 to 1.8 s and the 85 ns read run 15.1 s: 9,623
   time points at the 10 ps cap, 3.7 Newton iterations each, three quarters of the time in device
   evaluation. *Cause*: the read run's step and its settling span, neither of which may be cut
   (F135, row duty_settled); what remains is the solver, the search steps and the vectors kept.
   *Fix*: none that counts. KLU and keeping only the four vectors read leave every figure as it was;
   side by side with commit 4df30fb the nominal runs took 17.9 against 16.9 CPU-s at tt, 16.9
   against 17.0 at ss and 18.7 against 19.3 at ff, and 20 samples at tt 303 against 326 CPU-s
   (``-j 1``), with the same rows (duty 48.789 to 50.726 %, settling at most 0.0210 %). Device
   evaluation sets the cost: BSIM bypass ran 11 % faster but moved the frequency by 0.8 %, so it is
   not used. ngspice cannot change the step cap within one transient, and a second transient from the
   first one's state would need every node's voltage as an initial condition, which a deck cannot
   collect. The read run at 10 ps over 0 to 85 ns therefore stays, about 13 CPU-s a run.

F157. Divider bench: releases held low longer than the counter needs
   *Symptom*: 218 CPU-s at tt, 257 at ss and 223 at ff on commit 4df30fb (signoff sim, nominal), six
   runs a CI. At tt the restart sweep takes 165 s (N = 16: 61 s, 25,596 time points; N = 14: 47 s;
   N = 18: 56 s), the toggle search 18 s in two runs (nine runs at ss) and the two temperature ends
   24 s. *Cause*: before each of the seven releases div_rst_n is held low for 20 to 24 DCO periods,
   and for 40.8 before the first, where the counter clears within 7 div2 edges (14 periods) and the
   logic itself holds it low for one reference period; the T/51 step applies throughout, and a
   quarter of the points follow the clock source's breakpoints. The same holds in the model bench's
   window deck (F158).
   *Fix*: before each release div_rst_n is low for N + 2.3 DCO periods, and the first release comes
   N + 2.8 periods after the start; the seven release phases are the same as before. With N + 0.3
   periods one release in seven at N = 14 had div rise 0.27 ns after it (scratch, tt), so two more
   periods are held. The deck runs KLU (the restart sweep alone took 144 against 160 CPU-s, with
   every figure the same), and the toggle search goes from 4.0 GHz to 3.0 GHz and stops when its
   bracket is 250 MHz wide, which takes four steps instead of five between 3.0 and 4.0 GHz. Side by
   side with commit 4df30fb (signoff sim, nominal, commit 6bd9ecc): 190.7 to 159.9 CPU-s at tt,
   222.6 to 177.3 at ss, 210.8 to 160.7 at ff. Every figure is within 0.13 ps of the old one and the
   toggle limit is the same (4000, 3250 and 4000 MHz). The fault divider_select_swapped still
   fails divider_window_16 (2.666 DCO periods at tt, signoff sim on a patched copy).

F158. Model bench: each window run holds its divider low for 24 ns
   *Symptom*: the model bench's divider window deck (8 phases at each of three ratios) takes 145
   CPU-s at tt on commit 4df30fb (scratch, ``measure_windows`` on the divider bench's tt header and
   cells). *Cause*: each of the 24 runs starts from the operating point, holds div_rst_n low for
   HOLD_LOW = 24 ns and reads one landing about 21 ns later, so more than half of every run comes
   before the release, where nothing is read.
   *Fix*: each run holds div_rst_n low for N + 2 DCO periods (HOLD_EXTRA) and runs KLU: 101 CPU-s at
   tt. The landings at N = 14 and 16 are the old ones in another order (the phases are the same set),
   and at N = 18 within 0.1 ps.

F159. Detector noise estimate hangs on the state of the second saff's latch
   *Symptom*: with F155's change, in which nothing of the second saff changed, noise_ps at ff read
   0.1325 ps against 0.1377 ps before (signoff sim, nominal). *Cause*: the set-reset latch of the
   saff that .noise runs on has both inputs near VDD in the integrating state, so it holds either
   decision, and the operating point before .noise lands in one state or the other as Newton happens
   to go. Its gates load o1 and o2 differently in the two states: with q = 1 the estimate is 0.2133,
   0.3735 and 0.1377 ps at tt, ss and ff, with q = 0 it is 0.2041, 0.3602 and 0.1325 ps (scratch,
   the bench's deck with a nodeset on each state). Commit 4df30fb read q = 0 at tt and ss and q = 1
   at ff.
   *Fix*: a nodeset pins the latch to q = 1, the larger estimate, at every corner (commit 6bd9ecc:
   0.2133, 0.3735 and 0.1377 ps). Over 20 samples at tt every estimate is at least the old one.

Logic: warm start, relock and the reference watchdog
----------------------------------------------------

F170. A warm start can hold PHASE_ACQ with no exit
   *Symptom*: on the twin at tt (tt_25 fit), a warm start at the N = 16 lock point, then CTRL
   written with n_sel = 18 and warm kept, stays 9000 cycles in PHASE_ACQ with `locked` low and
   no FAIL. *Cause*: with CTRL.warm set, PHASE_ACQ left only on a lock, a loss in LOCKED or HOP
   went back to it, and warm was a level that stayed until CTRL was written again. The new
   ratio's warm pass landed at the old preset, far from the N = 18 lock point, and nothing ended
   it. *Fix*: warm is one-shot. It is cleared on entry to PHASE_ACQ, it is taken only in RESET or
   BIAS_WAIT or with a restart, and a restart or an n_sel change cancels one still pending.
   PHASE_ACQ has the same exits however it was entered (slip, rail and a time-out of 511 cycles,
   the longest cold PHASE_ACQ being 240 cycles over the seven fits, three ratios and 8 seeds). The
   case now locks at N = 18 after the warm pass slips and a search runs
   (tests/test_sequencer.py::test_warm_start_then_n_sel_change_reaches_lock). A warm start now
   calibrates like a cold one, so tb_lock presets band 0, where its drifting code never reaches
   the calibration window, and tb_filter reaches each rail in a run of its own, since a rail ends
   PHASE_ACQ.

F171. A relock from the held code slips on a half-period reference jump
   *Symptom*: with a loss in LOCKED sent straight to PHASE_ACQ at the code held, a half-period
   reference jump on the tt_25 fit searched again in about a third of 32 start points at every
   ratio, and relocked up to 19.8 us after the jump (scratch twin runs, 1 ps detector noise).
   *Cause*: the slip that reports the jump leaves the phase half a period off. The slew gear's
   integral then builds about 60 LSB while the phase crosses 8 ns, overshoots to -7.3 ns and
   slips after its first 8 cycles, which is a failed re-acquisition. *Fix*: a relock holds the
   divider 2 cycles and restarts it on a reference edge as the landing does, so PHASE_ACQ starts
   inside the restart window with the frequency still right. The same runs then relock within
   16.0 us at every fit, ratio and sign with no search (worst at ss_m40, N = 16, where a drift
   hop follows the relock; 13.1 us elsewhere).

F172. The drift hop's boost at a fixed lock position swings 80 ps at ff, -40 C
   *Symptom*: on the ff_m40 to ff_105 ramp at N = 14, noise-free (twin around the plant, commit
   9c68edf, scratch harness), the first three hops read 60.9, 79.9 and 64.5 ps, against the hop
   budget of 60 ps. *Cause*: the boost of F161 ran at p = 16384, 8192 and 4096 whatever the
   lock position. At p near 6000 its kp is 11.9 LSB, a phase step of 32 ps a cycle, and its
   limit cycle swings the phase before the taper. *Attempts, not kept*: the calibration hop's
   4 x kp and 8 x ki scaled by the measured p read 32 ps on the same hops but 1561 ps for
   HOP_OFFSET 16 LSB wrong at p = 7000 (the warm-start hop of tests/test_sequencer.py, F161's
   case); 8 x kp and 16 x ki read 54.7 and 101.0 ps. *Fix*: a drift hop boosts with 10 x kp and
   16 x ki of the acquisition gear at the measured lock position, then at p/2 and p/4 for 8
   cycles each, so its phase step (29 ps a cycle) is the same at every p. The ff_m40 ramp reads
   51.7 ps at its worst hop and at most 35.8 ps from the fourth hop on (8 hops,
   tests/test_sequencer.py::test_drift_hops_at_ff_m40_n14_stay_within_the_hop_budget). With
   0.5 ps detector noise the full ramps read 45.1 (tt, N = 16, 12 hops), 56.3 (ss, N = 16, 11
   hops), 44.6 (ff, N = 18, 16 hops) and 44.9 ps (tt, N = 14, 7 hops), 0 unlocked cycles. The
   16 LSB error at p = 7000 reads 80 to 82 ps over 3 seeds; at p = 24000 a 16 LSB error reads
   up to 97.6 ps (seed 3), since the boost's own limit cycle is now as large at high p as at
   low p. The logic bench's hop_offset_wrong reads 80 ps.

F173. hop_offset_wrong no longer wrote a wrong HOP_OFFSET
   *Symptom*: after F170 the logic bench's hop_offset_wrong passed with HOP_OFFSET reading
   512.0 LSB after the hop and 50 ps (``python3 benches/logic.py``, scratch build). *Cause*: a
   warm start now calibrates, and the case wrote HOP_OFFSET as soon as `locked` rose, which is
   the entry into CAL_HOP. The calibration then overwrote the written 528 LSB. *Fix*: the case
   waits for LOCKED, writes HOP_OFFSET and reads it back. It reads 80 ps with HOP_OFFSET
   refined to 519.7 LSB.

F174. A stopped reference leaves `locked` high
   *Symptom*: with the reference absent 10 us the logic holds `locked` high while the DCO runs
   free at its held code. *Cause*: every flop that could clear it runs on clk_ref. *Fix*: a
   watchdog clocked by div_clk (reset with the divider) counts divided cycles between the
   reference's toggles, seen through two flops. After REF_WATCH_CYCLES = 16 of them the `locked`
   pin, gated by the watchdog's flag, falls, and the flag sets two gap flops of the reference
   domain asynchronously, so the first edge after the return sees them. That edge sets
   STATUS.REF_LOST (sticky, W1C) and relocks a running loop, or settles and retakes a probe.
   The logic bench's reference_stopped case reads the fall 14 divided cycles (224 ns) after the
   last reference edge and a relock 228 cycles after the return (``signoff sim
   signoff/plurell.toml logic --corner tt``).

F175. The logic bench applied a negative reference step one cycle late
   *Symptom*: a reference step of negative sign in the logic bench (Loop.step_reference) took
   the detector's decision of its first cycle at the old edge time, so the jump reached the
   plant one cycle late and after a cycle of no length. *Cause*: a step is added between
   cycles, after the plant has already run to the old time of the next reference edge, and
   the plant only moves forward. A positive step was unaffected. *Fix*: the bench moves the
   plant back to the earlier edge (logic_plant.rewind: phase and edge count, tested with a
   known answer) and drops the divided edges it had made after it, which the RTL had not been
   given yet; a step to before the last falling edge raises. The half-period jump cases of
   both signs relock in 199 to 214 cycles, and seed 10 agrees with the twin cycle for cycle.


F380. The reference watchdog called a period-two dither a stopped reference
   *Symptom*: run A of the loop bench at tt (``signoff sim signoff/plurell.toml loop --corner
   tt``, commit f558b12, KP_TRK 320) dropped `locked` and div_rst_n at 11.2477 us, 5.0 us after
   the 200 ps step had been recovered, with the phase error within 20 ps and the DCO's code
   steady, and missed "recovery: not settled within the record". *Cause*: the watchdog's toggle
   flop ran on the reference's rising edge and was sampled on the divided clock's rising edge,
   which in lock lies within a few picoseconds of it. At KP_TRK 320 the behavioural DCO's
   tracking loop settled into a pure period-two dither (pd 1, 0, 1, 0 from cycle 691 of the
   run), so the divided edge fell before one reference edge and after the next, and the two
   flops read the same toggle value for 12 divided cycles (the quiet count reached
   QUIET_LAST 11). The watchdog's flag set the gap flops and the loop relocked. No loss rule
   and no timer of the sequencer took part; the 511 cycles from the calibration hop's start are
   a coincidence. At KP_TRK 180 the dither had no such period and the flops saw a toggle within
   every 12 cycles. *Fix*: the toggle flop runs on the reference's falling edge, half a period
   from the divided edges in lock, as the slip check's sample already does. The twin takes the
   watchdog's flag as an input, so it is unchanged. tests/rtl/tb_watch.sv drives the watchdog
   with a divided edge 5 ps either side of the reference edge in turn, and failed before the
   fix (flag raised at the 13th divided cycle). With the fix, run A's deck of that commit, with the
   logic compiled from commit 6d09966, holds `locked` and div_rst_n high to its end at 11.876
   us, recovers the step in 1189 ns and reads a static skew of 13.7 ps (tt, behavioural
   stand-ins, scratch run). The logic bench at tt reads 0 failures in 115 cases, and its
   reference_stopped case reads the fall 15 divided cycles (240 ns) after the last reference
   edge, one more than before and within the bound of 16.


Jitter figure and the DCO's noise measurement
---------------------------------------------

F180. The jitter figure was one draw from an overloaded loop
   *Symptom*: the jitter bench printed 251.9 ps from seed 7 with 960 losses of lock flagged; seeds 8
   and 9 of the same spectra give 234.4 and 219.9 ps with 3235 and 2852 losses (jitter bench at tt,
   commit 4aa9d27, estimate). Its figure ``dco_ref_cycle_jitter_ps``, 15.5 ps, integrated S_y from
   1 kHz to 31.25 MHz: on this spectrum that keeps 77% of the white variance and adds 8 ps of flicker.
   The shares were computed from runs that lost lock. *Cause*: the DCO's white FM walks 15.5 ps in a
   reference cycle and the tracking gear corrects about 0.7 ps, so the loop is slew-limited and its
   output follows the model's limits and its seed, not the DCO. *Fix*: the bench runs seeds 7, 8 and 9
   and prints the worst as ``rms_ps``, prints the losses of all seeds as ``loss_events`` (row
   ``jitter_loss_events``, at most 0), computes shares only from seeds whose runs all kept lock (none
   today), and prints ``sigma_w_ps`` from the white part of a fit of S_y = h0 + h_flicker / f over
   100 kHz to 31.25 MHz (15.5 ps) with ``flicker_corner_khz`` (838 kHz) in place of
   ``dco_ref_cycle_jitter_ps``.

F181. The DCO's floor was called flicker, and the replica's mapping one to one
   *Symptom*: the Jitter estimate (its sections on the reading and on the quieter DCO) and F113, F121
   and F122 put the DCO's noise down to flicker of the replica loop, whose relative current noise was
   said to move the frequency one to one. *Cause*: the noise
   was read at 100 kHz only. Above about 0.9 MHz S_y is white, 3.0e-14 /Hz (79% of it from the
   op-amp and replica at 10 MHz, led by the replica's bottom tail device, then the op-amp's input
   pair and tail, mostly their thermal noise), and 1% more replica current
   (0.63 uA into the replica's tail node, of 63.4 uA) raises the frequency by 1.37% at band 5, code 708
   (scratch settled run from the bench's settled state, commit 62ec545). *Fix*: the notes and the
   document carry a marked correction; the white floor and the flicker corner are now printed.

F182. Fewer kicks: the tail's ISF from four kicks over a whole cycle
   *Symptom*: ``measure()`` with 8 kicks on p1 and 4 on each tail node, spread over the whole cycle as
   the jitter bench spreads its kicks, read the ring's thermal S_y 2.1 dB below the jitter bench's
   (the total within 0.31 dB, scratch at band 5, code 708, the module as first written).
   *Cause*: every other kick lands half a period later than planned (2.5 periods apart), so four tail
   kicks fell on two phases of the tail's half-cycle ISF. The jitter bench's 14 kicks on p1 likewise
   fall on 7 phases, two kicks each. *Fix*: the tail nodes map onto themselves when p1 and n1 swap, so
   ``measure()`` spreads their kicks over half a cycle and reads their ISF modulo half a period: ring
   thermal within 0.64 dB, the total within 0.11 dB, 121 CPU-s (scratch, commit 6b912de). The jitter
   bench keeps its plan, so its figures stand.

Loop model in the DCO's noise
-----------------------------

F190. The quiet DCO's target does not hold the temperature ramp
   *Symptom*: with the DCO's noise in the plant at the target of the quiet DCO (sigma_w 2.8 ps
   a reference cycle, flicker corner 100 kHz), lock time and relock hold on every committed fit
   (19.6 us and 12.1 us), but the 4 ms test ramp reaches 127 ps of phase error (limit 100 ps),
   and the full 15 ms ramp on the tt fits loses `locked` 66 times (17,666 cycles) at N = 16 and
   28 times at ff, N = 14, from about two thirds of the ramp on. At sigma_w 1.5 ps it still
   loses it 23 times; with no noise it holds (0 cycles, 12 hops, 55.5 ps). Scratch runs of
   model.temperature_ramp on tests/cases/dco_fits.toml, seed 1, on the merge of the relock
   change. *Cause*: the tracking gear corrects 0.7 ps a cycle against a random walk of 2.8 ps a
   cycle, so the phase strays by hundreds of ps and takes hundreds of cycles to come back. Runs
   of 256 equal decisions then double ki, and the integral overshoots into a slow oscillation of
   600 to 800 cycles that grows to 1 to 2.5 ns until 512 equal decisions flag a loss; the relock
   from the held code locks again within about 200 to 400 cycles, and the same repeats. Before
   the relock change the first such loss searched once and held after it. With KP_TRK written
   to 360 the test ramp stays within 45 to 53 ps (two seeds), but the noiseless tracking
   bandwidth is then above 1.5 MHz. *Fix*: none in the model bench. The tracking gear's gains
   and the LONG_RUN rule must be chosen on the bandwidth measured in the DCO's own noise (at
   2.8 ps the tracking gear's -3 dB falls from 1.29 to 0.73 MHz, the acquisition gear's from
   5.16 to 4.47 MHz, params_for(16000)), or the DCO must be quieter than 2.8 ps. The model test
   test_quiet_dco_holds_the_ramp stays a listed miss.

F191. Model bench: bandwidth sweeps of a slipping loop took 14 CPU-minutes
   *Symptom*: the first model run in the DCO's noise (scratch, tt fits, sigma_w 15.5 ps) took 14.5
   CPU-minutes and then stopped on an index error. *Cause*: the jitter transfer's projection
   doubled its length up to 256 times at every point of the acquisition gear, whose runs watch
   slips only, because the noise never let the residual fall; a slip also left fewer divided
   edges than reference cycles to project. *Fix*: the projection grows to at most 16,384 cycles
   for a point plainly above or below -3 dB and 131,072 cycles for the two points interpolated;
   a run that slips or loses a divided edge counts as a loss and ends the sweep with no
   bandwidth, so the row fails. The same case takes 42 CPU-s.

F192. Model bench: the droop's 1.0 GHz code at 25 C missed by 2.6 %
   *Symptom*: the settled read at the 1.0 GHz code of the typical corner ran at 973.6 MHz
   (``signoff sim signoff/plurell.toml model --corner tt``, build/m_tt1). *Cause*: the code comes
   from the tuning curves at -40 and 105 C blended linearly in temperature, and the DCO's drift
   is not linear in temperature. *Fix*: when the first read misses 1.0 GHz by more than 0.5 % the
   code is corrected once by the curve's local fine step and read again; the reads moved from
   80 ns to 50 ns after the kick (the 40 ns and 80 ns reads agreed within 0.015 %).

F193. Model bench: a corner where no seed locks stopped the whole bench
   *Symptom*: with the relock change merged, the bandwidth case at N = 14, 105 C raised "no seed
   locks" and the bench exited without any figure (scratch, tt fits, sigma_w 16.4 ps).
   *Cause*: the bandwidths take the logic's P0 from a lock from reset, and in this noise no
   seed reached one. *Fix*: that case gives no bandwidth, so bandwidth_acquisition and
   bandwidth_tracking are left out and fail, and every other figure is printed.

F194. Model bench at ff: the noise measurement's probe found no code near 1.0 GHz
   *Symptom*: the model bench exited with "no code near 1.0 GHz: 1193.9 MHz at band 5, code 351"
   at ff (``signoff sim signoff/plurell.toml model --corner ff``), so every model row was not
   measured. *Cause*: plurell.dco_noise.measure takes the code from a short probe of two points
   and corrects it once; at ff, -40 C the ladder bends more than the probe's straight line.
   *Fix*: where the probe fails, the model bench measures the noise again at the 1.0 GHz code of
   the corner's own tuning curve (at ff and ss the measured end, at tt the blend of both), once
   both curves are in. The probe itself is left as it is.

F195. No reset value of the tracking gear holds the ramp in the quiet DCO's noise
   *Symptom*: the gains of the tracking gear were searched in the twin for a set that holds the
   4 ms test ramp at sigma_w 2.8 ps (0 unlocked cycles, a hop, at most 100 ps at tt, ss and ff,
   N = 16) with the tracking bandwidth at most 1.5 MHz from reset. None was found. The table
   gives the worst test ramp over the three corners, the full 15 ms ramp (falls of `locked` and
   unlocked cycles), and the worst tracking bandwidth over tt_25, ss_105 and ff_m40 at N = 14,
   16 and 18.

   ========================  ============  =============  ============  =======================
   KP_TRK, KI_TRK, run       test ramp     15 ms, tt 16   15 ms, ff 14  bw_track 0 / 1.5 / 2.8
   ========================  ============  =============  ============  =======================
   180, 11, 256 (reset)      127.0 ps      49, 13,166     36, 8,696     1.34 / 1.09 / 0.77 MHz
   180, 11, 512              127.0 ps      23, 6,235      31, 7,422     1.34 MHz at 0
   190, 11, 512              not run       19, 5,383      18, 4,596     1.40 MHz at 0
   200, 11, 256              125.3 ps      6, 2,439       27, 6,822     1.48 / 1.21 / 0.86 MHz
   200, 11, 512              125.3 ps      70, 17,536     22, 5,164     1.48 MHz at 0
   180, 6, 256               127.0 ps      not run        not run       not run
   180 to 200, 22, 256       99.5 to       not run        not run       1.60 to 1.69 MHz at 0
                             120.5 ps
   150 to 200, 16 to 22      125.3 to      not run        not run       1.47 to 1.56 MHz at 0
   (six sets), 256           187.4 ps
   180 to 200, 33 and 44     108.1 to      not run        not run       1.77 to 2.06 MHz at 0
   (five sets), 256          127.3 ps
   180 and 200, 11, 128      125.3 to      not run        not run       as at 256
                             127.0 ps
   180 and 200, 11, 64       244 to 2,488  not run        not run       as at 256
                             ps, 0 to 9
                             losses
   180 and 200, 11, 32       250 to 426    not run        not run       as at 256
                             ps
   360, 11, 256              84.1 ps       3, 854         3, 902        2.49 MHz at 0
   ========================  ============  =============  ============  =======================

   The run threshold of 512 leaves ki never doubled, because the loss rule fires at the same
   count. Every test ramp that kept `locked` took one hop at each corner. With KP_TRK at 200 and
   KI_TRK at 11 the 200 ps step recovers in 3.17 to 3.38 us with at most 142 equal decisions
   and no loss (model.phase_step, p = 8000 to 32000), and the acquisition gear is untouched
   (4.34 to 5.25 MHz over the same cases and noise). At tt the test ramp with that set reads
   111.6 and 98.3 ps with noise seeds 2 and 3. *Cause*: from reset the logic measures a lock
   position near 6,600 at tt, N = 16, so KP_TRK 180 gives kp = 18 and any KI_TRK below 20 gives
   the floor ki = 1 (Q.6), so 6 and 11 give the same run. The integral then outweighs kp after
   about 18 cycles of equal decisions. The white FM holds the phase off zero for 70 to 100
   cycles at a time, which walks the fine code 1.5 to 2 LSB away, and the phase then
   overshoots by 170 ps in 60 cycles (cycle 88,311 of the tt test ramp, 127 ps). A larger kp
   narrows that ratio, but the 1.5 MHz bound at sigma_w 0 caps KP_TRK near 200, and KI_TRK
   cannot go under one LSB of the integral. An earlier doubling of ki (64 or 32) makes the
   overshoot worse. At this commit the reset gains lose `locked` 49 times at tt, not the 66 of
   F190, and KP_TRK 360 reaches 84 ps, not 53 ps. *Fix*: none among the reset values or the
   long-run rule. The ramp in this noise needs a finer ki than one LSB of Q.6 at the lock
   positions of the committed fits, a loop filter that stops the integral's overshoot, or a
   DCO quieter than 2.8 ps. Scratch runs of model.temperature_ramp, bandwidths_from_reset and
   phase_step on tests/cases/dco_fits.toml, plant and noise as tests/test_model_noise.py
   (100 kHz flicker corner, noise seed 1), with the constants set in the model at commit
   384c7d7. The 2.8 ps ramp test stays a listed miss.

F196. A finer integral in the tracking gear does not hold the ramp's phase error
   *Symptom*: to test the fix that F195 names, the loop filter's integral was given four more
   fractional bits in a scratch copy of the model (Q10.10, ki = (KI * p) >> 12 with its floor
   at one Q.10 LSB, and kp, the code and the sigma-delta as in the logic). No variant held the
   4 ms test ramp within 100 ps. The table gives the twin around the plant at sigma_w 2.8 ps:
   the worst phase error of the test ramp (tt, ss and ff at N = 16, then ff at N = 14), the
   full 15 ms ramp at tt, N = 16 (falls of `locked`, unlocked cycles), the worst tracking
   bandwidth over tt_25, ss_105 and ff_m40 at N = 14, 16 and 18 from reset (noise-free and at
   2.8 ps), and the recovery from the 200 ps step over p = 8,000 to 32,000. The first row is
   the logic as it stands (the reset values), run with the same scripts. The column ki is the
   integral's step at the lock position near 6,600 (tt, N = 16), in Q.6 LSB.

   =================  =====  =============================  =============  ============  ============
   integral, KI_TRK,  ki     test ramp, ps                  15 ms, tt 16   bw_track,     200 ps
   long-run doubling         tt / ss / ff / ff 14           falls, cycles  MHz 0 / 2.8   step, us
   =================  =====  =============================  =============  ============  ============
   Q10.6, 11, on      1      127.0 / 121.9 / 126.8 / 86.9   49, 13,166     1.34 / 0.77   3.33 to 3.61
   Q10.10, 11, on     1.06   146.2 / 123.0 / 129.1 / 86.4   3, 694         1.38 / 0.81   3.30 to 3.36
   Q10.10, 4, on      0.38   164.2 / 213.6 / 172.1 / 163.3  314, 75,076    1.27 / 0.57   3.82 to 3.95
   Q10.10, 4, off     0.38   170.7 / 202.0 / 177.2 / 163.3  326, 74,883    1.27 / 0.57   as above
   Q10.10, 16, on     1.56   99.8 / 176.7 / 125.8 / 99.8    0, 0           1.48 / 0.91   3.98 to 4.15
   =================  =====  =============================  =============  ============  ============

   Every test ramp kept `locked` and took one hop. No step lost lock, with longest runs of equal
   decisions of 141 to 171 (125 to 128 with KI_TRK 16). The sampled model of the step has no
   long-run rule, so rows three and four share their step. With noise seeds 2 and 3 the 15 ms ramp
   at tt fell 35 and 23 times at the reset gains, 4 and 4 times with Q10.10 and KI_TRK 11, and 1
   and 0 times with Q10.10 and KI_TRK 16. With that last set the 15 ms ramps at tt reached 173, 495
   and 227 ps (seeds 1 to 3, the 495 ps in a drift hop), and at ff, N = 14 they fell 0, 1 and 0
   times and reached 256, 2,983 and 191 ps. Its test ramp at ss read 119.1 and 134.9 ps with seeds
   2 and 3, against 116.3 and 118.0 ps at the reset gains. The acquisition gear's ki also gains the
   finer step, and its bandwidth moved by less than 0.03 MHz (5.09 to 5.25 MHz noise-free, 4.34 to
   4.50 MHz at 2.8 ps, every variant). *Cause*: the worst error does not come from an integral that
   outweighs kp, as F195 read it, so a finer ki does not reach it. The DCO's noise series depends
   on the noise seed and the ratio only, so the tt and ss test ramps meet the same stretch of it
   near cycle 88,311. There the noise moves the timing by 153 ps in 60 cycles, about 2.5 ps a
   cycle, which is near one fine LSB of frequency at p = 6,600, while kp corrects 0.69 ps a cycle.
   The phase error grows until the integral has moved the code by that LSB, and swings back when
   the stretch ends. A smaller ki catches up later, so the errors and the falls grow (0.38 LSB). A
   larger one catches up sooner at tt (1.56 LSB: about 100 ps at that stretch against 127 ps), but
   at ss the same stretch arrives with the phase error nearer zero (-16 ps against -59 ps) and
   peaks at 176.7 ps against 118 ps. Where the loop happens to stand when such a stretch arrives
   moves the peak by 30 to 60 ps either way. None of the three steps tried keeps it below 100 ps,
   and the largest already reaches 1.48 MHz of the 1.5 MHz bound. The finer integral does cut the
   falls of `locked` in the 15 ms ramp over three seeds, from 23 to 49 at the reset gains to 3 to 4
   (row two) and 0 to 1 (row five). *Fix*: none yet. A finer integral helps the loop hold `locked`
   but does not bring the ramp's phase error under 100 ps, and with KI_TRK 16 it leaves 0.02 MHz of
   margin on the tracking bandwidth. The ramp in this noise needs a proportional step near the
   DCO's own frequency wander, which the 1.5 MHz bound does not allow, or a DCO quieter than 2.8
   ps. This was a study of the model alone: the RTL, the twin in plurell/model.py and the tests are
   unchanged, and the 2.8 ps ramp test stays a listed miss. Scratch runs of model.temperature_ramp,
   bandwidths_from_reset and phase_step on a copy of plurell/ at commit 80daffb with the finer
   integral in both the copy's sampled filter and its twin (/tmp/frac: study.py, sweep.py, trace.py
   and their logs), on tests/cases/dco_fits.toml with the plant and noise of
   tests/test_model_noise.py (100 kHz flicker corner, noise seed 1 unless named). With no extra
   bits the copy gives F195's test ramp, 15 ms ramp and bandwidths at the reset gains to the digit.

F360. Both gears' gains were set on noise-free bandwidths
   *Symptom*: in the DCO's own noise (sigma_w 2.8 ps, 100 kHz flicker corner) the reset gains gave
   a tracking bandwidth of 0.62 to 0.78 MHz against 1.34 MHz noise-free, 11.2 ps of jitter and
   127 ps in the test ramp; KP_ACQ 760 gave 4.44 MHz in that noise and 3.50 MHz at 3.88 ps,
   against 5.07 MHz noise-free (the fourth design review's loop model runs). *Cause*: a
   bang-bang detector's gain is about sqrt(2/pi)/sigma_e, so it falls as the jitter at its
   input rises, and KP_TRK 180 had been chosen for 1.24 to 1.36 MHz with no DCO noise in the
   plant. *Fix*: the gains are chosen on the bandwidth measured in the DCO's noise from reset on
   every committed fit and ratio (``make gear-study``, the jitter estimate, section 8). KP_TRK
   320 gives 1.23 to 1.42 MHz and 7.2 ps at 2.8 ps; KP_ACQ stays 760 (4.18 to 4.61 MHz there,
   F362). The noise-free bandwidths (2.06 to 2.28 and 4.89 to 5.30 MHz) are printed and gate
   nothing. Model, benches/gear_study.py on commit aa0188c.

F361. No fixed tracking gain holds both the bandwidth bound and the ramp over the quiet DCO's noise
   *Symptom*: in the gear study (the jitter estimate, section 8) the tracking bandwidth in noise
   falls as sigma_w and the flicker corner rise, and the test ramp's phase error rises. Over
   every committed fit and ratio at 2.8 ps and a 100 kHz corner, KP_TRK 300, 320 and 340 give at
   most 1.31, 1.42 and 1.56 MHz, and the test ramp at ss reads 113.9, 102.7 and 88.8 ps (noise
   seed 1, with KP_ACQ 880, 760 and 1000). At 320 the ramp holds at tt and ff (86.7 and 93.2 ps) and with noise seeds 2 and 3
   at every corner (60 to 79 ps); it misses at 3.0 ps (101.7 ps at tt) and with a 400 kHz corner
   (129.2 ps). At 2.4 ps the same gain gives 1.47 MHz at tt_25, N = 16, which puts the fits'
   worst over 1.5 MHz. The full 15 ms ramp at 2.8 ps falls once at tt, N = 16 (242 cycles, 526
   ps) against 49 falls at KP_TRK 180 (F195), and holds `locked` at ff, N = 14 (518.6 ps).
   *Cause*: the ramp needs the bandwidth near its bound, and a fixed kp gives that bandwidth at
   one noise level only. At ss the peak comes in LOCKED at the stretch of F196 (cycle 85,811 of
   the ramp), where the error depends on where the loop stands when the stretch arrives (100.7
   ps at KP_TRK 330). *Fix*: none with a fixed gain. KP_TRK 320 meets the 1.5 MHz bound with
   0.08 MHz to spare at 2.8 ps and misses the test ramp by 2.7 ps; quieter DCOs break the
   bandwidth bound and noisier ones the ramp. A gear that holds its own bandwidth (R37 to R41)
   is for the design review to decide. The 2.8 ps ramp test stays a listed miss. Model,
   ``make gear-study`` and scratch runs of model.temperature_ramp on commit aa0188c.

F362. A wider acquisition gear widens the drift hop's excursion
   *Symptom*: with KP_ACQ 940 (5.17 to 5.72 MHz at 2.8 ps, every fit and ratio) the sequencer
   test of a warm start with HOP_OFFSET written 16 LSB wrong reached 103.6 ps in its drift hop
   (p = 7,000, limit 100 ps). Over its four cases and noise seeds 1 and 2, KP_ACQ 760 gives
   46.6 to 85.0 ps, 880 gives 57.8 to 117.0 ps, 940 gives 71.0 to 111.0 ps and 1000 gives 76.7
   to 169.8 ps, at KP_TRK 180 and 320 alike. *Cause*: the drift hop's boost (10 x KP_ACQ at p,
   p/2 and p/4) and the acquisition gear after it scale with KP_ACQ. With the boost at 8 x KP_ACQ
   (7520, near today's 7600) KP_ACQ 940 still reaches 97.0 ps with seed 2 at p = 24,000 (46.9
   ps at 760). *Fix*: KP_ACQ stays 760, so the acquisition bandwidth in noise meets 4 to 6 MHz
   only up to about 3.2 ps with a 100 kHz corner (4.28 MHz at tt_25, N = 16) and falls to 3.49
   MHz at 4.0 ps with a 400 kHz corner. A wider acquisition gear needs the hop's boost chosen
   again with it. Scratch runs of warm_hop (tests/test_sequencer.py) with the constants set in
   the model at commit 6114ee1.

F370. A gear that counts sign changes follows the flicker corner, not the bandwidth
   *Symptom*: with its target read at sigma_w 2.8 ps and a 100 kHz corner (41 changes in 256
   decisions, kp 319, 1.39 MHz), the law settles at kp 256 to 1388 over sigma_w 2 to 6 ps and
   flicker corners 0.1 to 1.6 MHz, and the held bandwidth runs from 1.28 to 3.77 MHz (2.20 MHz
   at 2.8 ps with a 1.6 MHz corner). *Cause*: flicker FM lengthens the runs of equal decisions
   at a given loop gain, so the law reads a narrow loop and raises kp. *Fix*: none for this
   law. The fixed KP_TRK 320 stands. Model, ``make gear-hold-study`` on commit c3818f4 (the
   jitter estimate, section 9, Table 13).

F371. The decisions' correlation at lag 1 less that at lag 12 is not monotone in kp
   *Symptom*: the law settles near its target only at 2.8 and 3.2 ps with a 100 kHz corner (kp
   264 and 303, 1.08 and 1.11 MHz). At the other 16 noises it runs to kp 906 to 3426 (5.7 to 10
   MHz), and it leaves its lower bound with no DCO noise (kp 325). *Cause*: the estimator falls
   with kp at 2.8 ps and a 100 kHz corner (0.668 at kp 300, 0.655 at 400) but rises at 4.0 ps
   with a 400 kHz corner (0.538, 0.601), so no target and sign of step are stable over the
   grid, and the lag-12 term does not carry the flicker's part alone. *Fix*: none. Model, ``make gear-hold-study`` on commit c3818f4 (the
   jitter estimate, section 9, Table 13), and scratch runs of the estimator with kp held.

F372. A gear that holds its loop gain by a dither does not hold the 10 ps tone's bandwidth
   *Symptom*: the dither correlation settles with a spread within 4% at 17 of 18 noises, but
   its held bandwidth runs from 0.85 to 1.58 MHz and lies within 1.25 to 1.4 MHz at three
   noises only. Every 1.6 MHz corner reads 1.03 to 1.14 MHz, and 4 and 6 ps with a 100 kHz corner
   read 1.44 to 1.58 MHz. *Cause*: the law holds the small-signal loop gain. The bandwidth row's
   10 ps tone adds to the error at the detector and lowers its gain, most at the quietest DCO.
   With a 4 ps tone the two white-FM noises agree (1.70 and 1.63 MHz). Flicker FM moves the
   phase error slowly about zero, so the detector's gain varies along the run and the loop's
   mean response falls below that of its mean gain (1.38 MHz at 2.8 ps, 1.6 MHz corner, with the
   4 ps tone). *Fix*: none found. The law could be accepted only if the bandwidth row were read
   with a tone small beside the error at the detector and the flicker's loss were corrected, and
   neither is proposed here. The fixed KP_TRK 320 stands. Model, ``make gear-hold-study`` on
   commit c3818f4 (the jitter estimate, section 9, Tables 12 and 15).

F373. The dither correlation follows a reference tone
   *Symptom*: at sigma_w 2.8 ps with a 100 kHz corner the law settles at kp 309 with no
   modulation and at 350, 417, 493, 624 and 711 with a 10 ps peak tone at 0.7, 1.35, 2, 3 and 5
   MHz. *Cause*: the tone widens the error at the detector, and the law restores the loop gain
   that this takes away. *Fix*: the hold bit freezes kp (309 under the 5 MHz tone once held),
   so a bench adapts in the DCO's own noise, holds, then sweeps. 2 ps rms of reference jitter
   from 10 kHz to 1 MHz moves kp by less than 1%. Model, ``make gear-hold-study`` on commit
   c3818f4 (the jitter estimate, section 9, Table 14).

Transistor loop bench: calibration hop and static phase error
-------------------------------------------------------------

F200. Run A of the loop bench ran only the warm rules
   *Symptom*: the cosim wrapper's preset held CTRL.warm at 1, so run A's PHASE_ACQ went to LOCKED on
   lock with no slip or rail exit and no calibration hop, and CAL_HOP never ran on the transistor
   detector (loop bench, every corner, up to commit 70435d6). *Cause*: the preset was written for the
   warm start's register path. *Fix*: run A is preset at the cold entry to PHASE_ACQ (START_COLD in
   the run's warm.svh: warm held 0, with the band, integral and P0 that the twin measured from reset),
   and the wrapper brings out a bench line, cal_hop, high while the sequencer is in CAL_HOP. The bench
   prints cal_hop_seen (CAL_HOP entered and left before the step) and twin_cal_hop (the twin's own
   path), and counts run A as locked only when the sequencer is in LOCKED at the step. At tt
   (``signoff sim signoff/plurell.toml loop --corner tt``, commit 9451ad6) CAL_HOP runs from 3.07 to
   4.86 us against the twin's 5.12 us from PHASE_ACQ to LOCKED, and the step at 6.12 us recovers in
   4013 ns (model 7.2 % off). Run B keeps warm at 1: its ten cycles hold no lock decision.

F201. The static phase error was judged in two halves
   *Symptom*: the row static_phase_error read run A's mean skew alone (-14.6 ps at ff in the CI run of
   commit 70435d6), while the detector's mismatch was judged apart by the detector bench (mean plus
   and minus three sigma, -4.3 to 16.1 ps at tt). *Cause*: no bench formed the mean skew at the
   detector's inputs of a loop whose detector carries its mismatch. *Fix*: the loop bench runs the
   detector bench on the nominal detector and on the 20 mismatch samples beside runs A and B (sample K:
   the corner header with MC_MM_SWITCH 1 and seed K, as signoff writes it for the detector bench's
   mismatch row). static_phase_error_ps is run A's mean skew plus the worst sample's offset minus the
   nominal offset. Run A's detector is the nominal one, so its skew already holds the nominal offset,
   and the sample adds only its mismatch. At tt the 21 offsets agree with the detector bench's to
   every printed digit (``signoff sim signoff/plurell.toml detector --corner tt --samples 20`` against
   the loop bench at tt, commit 9451ad6: nominal 6.0735 ps, samples -1.242 to 12.648 ps). Note that the
   loop's mean skew at tt (0.45 ps) is not the detector bench's nominal offset (6.07 ps), since the
   bench drives the detector with edges of its own. The 21 runs take 120 to 142 CPU-s a corner and
   end before runs A and B.

F202. Run B at ff read a right correction as a wrong one
   *Symptom*: correction_ok = 0 at ff (loop bench, commit 626bb3b), so locked = 0, with run B's phase
   error going from +160.8 to -86.3 ps. *Cause*: the check took the logic's decision from the sign of
   the measured skew. The seventh edge came with a skew of +2.6 ps, below the detector's flip at about
   +5.4 ps at ff, so pd was 1 (early) and the code stepped down 19 LSB, as it must; the check expected
   a step up. A cal_hop line added to the logic's outputs moved run B's trims and start by a little, so
   an edge landed near zero where none had before. *Fix*: the decision is read from pd at the
   reference's falling edge, where the logic captures it, and a separate condition holds the detector
   to the sign of the skew wherever the skew is more than 20 ps from zero.

F203. Run A takes no calibration hop at ss and ff
   *Symptom*: cal_hop_seen = 0 at ss and ff, so the row loop_cal_hop is missed there, while run A
   locks and holds (loop bench, commit 07c25fa). The twin from reset on the same tuning curve goes
   from PHASE_ACQ to LOCKED with no hop as well (twin_cal_hop = 0), and run A's lock flag rises within
   0.3 us of the twin's time to LOCKED. *Cause*: the lock point at N = 16 lies at code 537 at ss and
   519 at ff, inside the calibration hop's skip window (480 to 544 LSB), from which a hop of one band
   either way would land within 32 LSB of a rail. The logic then calibrates in LOCKED once the code
   has left the window, which run A, on a fixed DCO curve for under 11 us, never reaches. At tt the
   lock point is code 696 and the hop runs. *Fix*: none yet; the row is missed at ss and ff. Showing
   CAL_HOP on the transistor detector at those corners needs a run A whose lock point lies outside
   the window, for example at another ratio.

Supply droop: window detector and droop gear
--------------------------------------------

F197. The acquisition gear on a window decision still slips the droop
   *Symptom*: with a window detector in the plant and the acquisition gear (KP_ACQ 760, KI_ACQ 48)
   taken in LOCKED on its decision, the DCO step of a 5 % supply droop in 100 ns still lost `locked`
   for 194 to 1,237 cycles with the phase error at 8.0 to 9.6 ns, at a window of 333 ps and of 500
   ps (tt_25, ss_105, ss_m40 and ff_m40, N = 16, two start phases, noise-free). The slew gear's
   gains (8 x kp, 4 x ki of the acquisition gear) held every case, with 1.2 to 4.9 ns of phase
   error. *Cause*: the acquisition gear's integral moves 1.1e-5 of the frequency a cycle, so it
   needs 300 to 530 cycles to take out a step of 0.35 to 0.61 %, while the phase runs 56 to 98 ps a
   cycle and passes half a reference period first. *Fix*: the droop gear uses the drift hop's boost
   gains (10 x kp, 16 x ki of the acquisition gear, 1.8e-4 of the frequency a cycle), which take the
   step out within about 25 cycles (hand) and hold the phase error to 0.8 to 1.7 ns. Scratch runs of
   the twin around the plant with the droop gear's gains as study settings (branch h-droop before
   commit b080f3b; /tmp/droop: study.py, s1.py and their output), on tests/cases/dco_fits.toml with
   the plant of tests/test_model_noise.py.

F198. A droop gear that hands straight back to the tracking gear comes back out of the window
   *Symptom*: with the droop gear at the drift hop's gains, left for the tracking gear at the first
   16-cycle block with pd balanced (4 to 12 of 16) and no window decision, the ss_m40 fit lost
   `locked` for 210 cycles after a +0.54 % step (noise-free and at sigma_w 2.8 ps), and the tt_25
   fit took the droop gear 16 times after a +0.43 % step with the phase error still above 100 ps
   4,000 cycles later; the other cases settled within 100 ps after 220 to 2,430 cycles (every fit, N
   = 14, 16 and 18, four start phases, window 500 ps). *Cause*: a balanced block leaves the integral
   anywhere within about half the droop gear's proportional step, up to 9e-4 of the frequency (14 ps
   a cycle), and the tracking gear's 44 ppm step and slow integral take hundreds of cycles to follow
   that, so the phase runs back out of the window. A step through the acquisition gear between them
   held the four worst cases, but took 300 to 3,150 cycles to settle. *Fix*: the droop gear tapers
   as the drift hop does: the gains at p, then p/2, then p/4, each left on a balanced block with no
   window decision, and a window decision in a later step returns to the first. Every case then
   takes the droop gear once and is back within 100 ps after 62 to 226 cycles. Scratch runs as F197
   (s7.py, s8.py, full.py; full500.log and full500_3.log).

F199. A window of two ring phases trips on the 300 ps step
   *Symptom*: with the window at two ring phases of the DCO (333 ps at 1.0 GHz, 296 ps at 1125 MHz),
   the specification's 300 ps reference step took the droop gear within 600 cycles of the step in
   every one of 72 runs at 296 ps (noise-free), and in 3 of 72 runs at 333 ps with the DCO's noise
   at sigma_w 2.8 ps and a 100 kHz flicker corner (tt_25, tt_m40, ss_105 and ff_m40, N = 14, 16 and
   18, three seeds, both signs). *Cause*: the step itself brings the phase error to 296 to 310 ps,
   and the DCO's noise adds up to 70 ps more (379 ps peak). *Fix*: the window is set at 500 ps, half
   a DCO period at 1.0 GHz (444 to 571 ps over 875 to 1125 MHz). At 381 and 444 ps no 300 ps step,
   and at 500 ps no step of 200 or 300 ps on any fit, took the droop gear within 600 cycles at 2.8
   ps; every droop held its lock with windows of 400, 500, 1,000 and 1,500 ps (tt_m40, ss_105,
   ss_m40 and ff_105, N = 14, 16 and 18, four start phases, 2.8 ps). Scratch runs as F197 (s6.py,
   s9.py and s9.log).

F228. A half-period jump pulled in by the droop gear keeps `locked` high
   *Symptom*: a reference jump of half a period (8 ns) in LOCKED, with the window detector at 500
   ps, was either found by a slip within 4 to 8 cycles and relocked, or taken by the droop gear,
   which pulled the phase back over 304 to 416 cycles with `locked` high and the phase error up to
   8.0 ns. The second outcome came in 4 of the 24 jumps of tests/test_model_noise.py noise-free
   (tt_25, ss_105 and ff_m40, N = 16, both signs, four start phases) and in 11 of 24 at sigma_w 2.8
   ps with a 100 kHz flicker corner, and in 114 of 336 over every fit, N = 14, 16 and 18 and both
   noise settings. A clock reported locked while half a period off is a false report to the link.
   *Cause*: a window decision in LOCKED shifts to the droop gear and stops every loss but a slip or
   512 equal decisions. Near T/2 the bang-bang decision dithers, so neither comes, and the droop
   gear's gains pull the phase back as they do for a droop. In the run traced (tt_25, N = 16, start
   phase 1) the gear swings the phase through zero after 64 cycles and out again to 4.8 ns, so the
   phase leaves the window in two long runs. *Fix*: LOCKED also calls a loss at 70 window decisions
   in a row, or at the 240th cycle in the droop gear, and the relock from the band and code held
   follows. Over the same cases the longest window run of a droop was 57 cycles and its gear ran 96
   to 176 cycles (336 droops: every fit, both signs, N = 14, 16 and 18, four start phases,
   noise-free and at 2.8 ps), while a jump held by the gear had a longest window run of 83 to 115
   and a gear time of 304 to 416. The 200 and 300 ps steps of both signs (672 runs on the same grid)
   never left the window. The window limit lies 13 cycles above the droops and 13 below the jumps,
   the gear's limit 64 cycles from each. With them `locked` falls 4 to 145 cycles after every one
   of the 336 jumps (138 to 145 where the window run calls it, on the second run), the relock is
   9.0 us at worst, and every droop still shows 0 unlocked cycles. The first swing's window run is
   too close to the droops' to be used, so `locked` stays high for up to 145 cycles after such a
   jump. Runs of model.relock_run and model.droop_run at commit 27b4493 with the window decisions
   recorded, then at commit 9c72b9b with the rule (/tmp/wrun: measure.py, jump.log, droop.log,
   step.log, jump_rule.log, droop_rule.log), on tests/cases/dco_fits.toml with the plant of
   tests/test_model_noise.py.

F229. The logic bench refused a jump of minus half a period on its own falling edge
   *Symptom*: phase_jump_half_period with sign -1 and seed 10 stopped with "cycle 1407: a reference
   step before the last falling edge" (``signoff sim signoff/plurell.toml logic --corner tt --out
   build/logic_tt3``, the branch after commit 234b3cf, which moved each jump by its seed's number of
   cycles). *Cause*: a jump of -8 ns puts the next reference edge exactly on the last falling edge,
   and the rounding of k * T - 8 ns put it below by a fraction of a femtosecond, so the bench's
   check read it as a step that the plant had run past. *Fix*: the check allows 1 fs, below any
   time the bench drives (whole picoseconds).

F340. A boost restarted by each window decision never ends the drift hop
   *Symptom*: with a window decision in HOP or CAL_HOP restarting the drift hop's boost at p (10 x
   kp, 16 x ki of the acquisition gear, tapered over 24 cycles), every droop that started in a
   drift hop kept `locked` high but none of the 56 hops ended within 1,500 cycles (every committed
   fit, both signs, hop + 1, 2, 10 and 20 cycles, N = 16, window 500 ps, noise-free DCO). In the run
   traced (tt_25, -0.49 %, hop + 1) the phase swung through about 500 ps either way for 900
   cycles, was still in HOP at 1,500, and the hop's timer never reached PROBE_LIMIT. In the
   calibration hop 4 of 28 droops railed and searched again (tt_105 -0.49 % and ss_m40 -0.61 %, 204
   to 781 unlocked cycles).
   *Cause*: the taper to p/4 leaves the integral up to half the boost's proportional step off, so
   the acquisition gear that follows lets the phase run out of the window again, and the next
   restart repeats the swing. Each restart also clears the timer and the lock window, and a hop
   that did settle would refine HOP_OFFSET from an integral that holds the droop's step. *Fix*: the
   window decision ends the hop into the droop gear in LOCKED, whose taper waits for balanced
   blocks (F341 for the calibration hop). Runs of model.hop_droop_runs with the restart as a study
   setting (branch h-logic, /tmp/hd: fig_form.py, fig_A.log, dbg.py).

F341. A calibration hop ended in its far band rails on the droop
   *Symptom*: with a window decision in HOP or CAL_HOP ending the hop into LOCKED with the droop
   gear and the band kept, all 56 droops in a drift hop held `locked` (peak 549 to 1,422 ps, back
   in the tracking gear after 84 to 147 cycles), but 4 of the 28 in a calibration hop's first leg
   lost it for 622 to 705 cycles and searched again (tt_105 -0.49 % and ss_m40 -0.61 %, CAL_HOP +
   1 and + 10, same grid as F340). *Cause*: the first leg's far code lies 32 to 256 LSB from a
   rail, because the hop leaves from a code near the skip window (tt_105 from code 404 to code
   916 of the band below), and the droop moves the code by 21 to 181 LSB on the committed fits.
   The integral rails at 1,023 LSB, the phase runs out, the window run calls the loss, and the
   relock starts with the code railed, which PHASE_ACQ takes as a fault. *Fix*: a window decision
   in the first leg hops back to the band that the calibration left, whose code lies within 256 to
   768 LSB or just outside the skip window, and the calibration is tried again once the droop gear
   is over. The second leg and a drift hop keep their band. Runs as F340 (fig_B.log).

F342. A ramp to the hop of 0.02 LSB a cycle outran the tracking gear
   *Symptom*: in the first runs of model.hop_droop_runs, tt_m40 -0.49 % at CAL_HOP + 1 lost
   `locked` 1,475 cycles after the droop, long after the droop gear had handed back. *Cause*: the
   ramp to the first drift hop was set at 0.02 fine LSB a cycle, which at that fit's lock position
   (p about 6,400) is 3.1e-6 of the frequency a cycle, seven times the specification's ramp, while
   the tracking integral moves one LSB/64 a cycle there (twice that after 256 equal decisions).
   *Fix*: the ramp is set in frequency, at the specification's 430 Hz a cycle at 1 GHz (HOP_RAMP),
   toward the nearer hop threshold. Runs as F340 (fig_C.log, trace.py).

DCO noise measurement on the wider ring
---------------------------------------

F204. The jitter bench stopped in its short measurement on a wider ring
   *Symptom*: on a scratch ring eight times wider (tt, commit 40419f4), the jitter bench exited with
   "no code near 1.0 GHz: 1045.6 MHz at band 4, code 381" after its full measurement had found band 3,
   code 439. *Cause*: the short measurement takes its code from two probes at bands 8 and 24 and
   corrects once along their straight line. Each probe is read 4 to 10 ns after the start kick,
   where the wider ring's replica loop rings, so it reads 3.5 to 4% low (scratch probes read
   20 to 30 ns after the kick for comparison). 1.0 GHz lies near band 3, far below both probes,
   where the tuning curve is steeper (about 58 MHz a band there, 36 MHz a band between the probes).
   No single correction along the probes' line lands within 3%: the first read (band 2, code 421)
   lay about 7% low and the corrected one 4.6% high. *Fix*: the
   probe reads bands 2, 6 and 14 (on today's ring 1.0 GHz lies at band 2 at ff and near band 14
   at ss) and takes the line of the two points around 1.0 GHz. The short measurement then reads
   up to six codes, each from the state of the last, and corrects along the secant of its own
   last two reads (the fine step, where both lie in one band) until one lies within 2% of 1.0 GHz
   and has settled (F225). The scratch fallback of commit f2812a2 is taken out. Known answers on
   stand-in tuning curves like those of both rings, ff and ss are in tests/test_dco_noise.py; the
   runs are those of F225.

F205. The jitter bench's code search divided by zero at the fine rail
   *Symptom*: on the scratch ring with degenerated tails (tt, commit 410da91), the jitter bench
   ended in the loop model with "cannot convert float NaN to integer". Its three settled reads were
   all at band 1, code 1023, at 936 to 938 MHz. *Cause*: the probes at bands 8 and 24 read 1217 and
   1655 MHz 10 ns after the kick, and their straight line put 1.0 GHz at band 1, code 1023. The
   second read moves the code 64 LSB towards the target, which the clip to 1023 undid, so both reads
   sat at one code and the fine step came out as 0/0. Nothing checked it before the loop model. Once
   moved off the rail, the search could still fail: it moved one band with the code clipped to the
   fine range, so a final code beyond the next band's fine range put the next read on that band's
   rail, which can fall short of 1.0 GHz again, and it tried two bands only. *Fix*: the second read
   steps 64 LSB away from the rail when the rail leaves no room towards the target, and a fine step
   that is not finite and positive stops the search with both codes named. A final code outside the
   fine range moves to the band whose centre holds that position, up to three bands, and a position
   beyond the ladder stops the search ("1.0 GHz lies beyond the ladder"). The short measurement's
   search stops the same way at a rail, and a given band or code outside the ladder is refused.
   tests/test_dco_noise.py holds the case on a stand-in curve (band 1, code 1023 at 937 MHz: the
   search ends at band 3, code 583).

F225. The short measurement read the wider ring 3.9 dB high
   *Symptom*: on the scratch ring eight times wider (tt, commit 40419f4, with the fallback of
   f2812a2), ``measure()`` at band 3, code 439 read sigma_w 18.9 ps against the full measurement's
   12.0 ps at the same code, S_y 3.9 dB high over the band, so dco_noise_agreement (2 dB) was
   missed. *Cause*: the short measurement took its operating point 45 ns after the start kick. On
   the wider ring the replica loop still rings there (period about 17 ns, 0.27% low at 45 ns,
   within 0.01% only after about 90 ns; a scratch transient of 300 ns from the kick at band 3,
   code 439), while the full measurement reads its final code 110 ns after the kick. The kicks,
   started from a moving state, left a fit residual of 103 fs (5.8 fs in the full) and read the
   ring's thermal noise 11.8 dB high. The gain reads, whose base was read while the frequency still
   moved, read the vr gain 2.9 dB and the vn gain 9.3 dB high. Reading the run's stored raw files
   again through both methods (no simulation) gives the same figures. On today's ring the replica
   loop has settled within 0.003% at 45 ns. *Fix*: every operating point is held. It is read over
   12 periods and read again 20 ns on from its own state until its periods, taken in pairs, spread
   by 0.02% at most (four reads at most, else the measurement stops with the spread). Single
   periods alternate by about 0.02% at 55 steps a period even on a settled ring: with single
   periods the full search on commit aeb244f stopped at band 4, code 419 with 0.021% after four
   reads whose mean frequency agreed within 0.0001%. The short
   measurement's code search reads over 12 periods as well, so a read within 2% of 1.0 GHz that
   has settled is the operating point. A given band and code (the model bench's fallback, F194)
   are held the same way. On commit d4abfad the short measurement agrees with the full one within
   0.03 dB on the wider ring and 0.38 dB on today's ring (``signoff sim signoff/plurell.toml jitter
   --corner tt``, schematic; the jitter estimate, section 3).

F226. The full measurement's fine step read 11 to 28% low on the wider ring
   *Symptom*: on the scratch ring eight times wider, the jitter bench's own search read a fine step
   of 83.8 kHz in the run of F225 and of 103.0 kHz in a run on commit 17280c2, while settled reads
   of band 3 from code 442 to 535 give 114 to 116 kHz. The step sets p_lock (11929 and 9708 against
   8630) and the final code: the run on 17280c2 ended at band 3, code 504, 3.6 MHz above 1.0 GHz.
   (``signoff sim signoff/plurell.toml jitter --corner tt``, scratch ring of 2cc82df.) *Cause*: the
   fine step is the difference of two reads, the first 45 ns after the start kick and the second
   20 ns after a fine code change of 150 to 207 LSB. On the wider ring both fell in the replica
   loop's ringing (single periods spread by 0.11 to 0.24%), an error of a few MHz against a
   difference of 17 to 24 MHz. *Fix*: both reads of the fine step are held as the final read is
   (section 1.1 of the jitter estimate), the second starting 20 ns after its code change. The run
   on commit b997fed reads 115.9 kHz and ends at band 3, code 473, 1000.2 MHz. The loop figures of
   earlier scratch runs of the wider ring rest on the low step.

F227. The short measurement's lowest probe read no frequency at ss
   *Symptom*: ``measure()`` at ss, 105 C, 1.71 V on today's ring (scratch run on commit b997fed
   with the header and cells of the model bench's ss run on the main line) stopped with "only 4
   rises of p1 - n1 after 4.000e-09 s" in its probe at band 2. The model bench would have measured
   again at its tuning curve's code (F194). *Cause*: each probe is a 10 ns transient read from 4 ns,
   which holds five rises only above about 0.7 GHz. The probe of F204 reads band 2, which runs near
   0.6 GHz at ss; the probes at bands 8 and 24 before it never ran that slowly. *Fix*: the probe
   runs for 14 ns, so its read of 10 ns holds five rises down to 0.4 GHz. The same scratch run on
   commit d4abfad finds band 14, code 667 at 1005.0 MHz with no correction. At ff, -40 C, 1.89 V
   the scratch run on b997fed found band 2, code 491 at 995.9 MHz in two reads, where the model
   bench's run on the main line had fallen back to its tuning curve's band 2, code 515 (F194).

Work on an unmerged branch
--------------------------

F251. Form A's blocks were lost with the branch that held them
   *Symptom*: the quiet DCO's blocks (ring eight times wider, replica on 37 TU, long and short tail
   units, doubled DAC, low-noise op-amp, filtered bias with its start-up copy, d2s without its
   cross-coupled pair), their bench stand-ins and failure notes F230 to F250 stood on branch h-int,
   last at commit e037c3a. A new machine starts from main alone, and h-int was not there. *Cause*: the
   blocks were kept on a branch until every row that the landed DCO meets was shown at every corner,
   and that branch was never merged. *Fix*: form A is rebuilt on main from the figures that survive in
   the design review ("The quiet DCO: choice of form", Table 2 and the paragraphs after it), and every
   block lands on main as soon as its own bench holds its rows at tt, ss and ff, so that no design work
   waits on a branch again. The surviving figures of F230 to F250 are those of Table 2's paragraphs.

CI time
-------

F350. The three xfail cases of today's DCO noise passed by crashing
   *Symptom*: ``test_todays_dco_noise_misses`` (lock_time, ramp and relock) were reported as
   expected misses, yet each of them took 29 to 41 s where the cached model runs should have been
   made once (``python3 -m pytest tests --durations=25``, commit 8dc0118). *Cause*: at
   sigma_w 17.5 ps some relock runs never lock before the jump, so ``relock_run`` returns no run,
   and ``loop_in_noise`` stopped with an AttributeError on ``r.run.state``. A strict xfail takes
   any exception, so the three cases never reached their assertions, and the cache kept no result.
   *Fix*: a run with no lock before the jump counts as no fall of ``locked``, and the xfail takes
   only an AssertionError. The three cases now miss on their assertions in 48 s together, against
   99 s before.

F351. Two circuit faults reran long benches to move one row each
   *Symptom*: the faults took 496 s of the CI run of commit f03b83c, after a spec check of 1567 s,
   so CI ran 2064 s against its 30 minutes. *Cause*: band_cell_short was aimed at
   model_hop_residual, so signoff reran the whole model bench (noise, tuning curves, windows and
   the model's runs, about 600 s a corner) at three corners, two corners at a time on the fault's
   two cores. Once that fault moves, divider_select_swapped sets the time: it reruns the whole
   divider bench (its toggle bisection and 2 GHz runs too) for divider_window_16, 192, 237 and
   203 s at tt, ss and ff (``signoff sim signoff/plurell.toml divider``, commit 57e14b1, one run
   at a time). *Fix*: each fault is aimed at a row of its own on a short bench. The ladder bench
   (``benches/loop.py --ladder``) reads the model bench's band ladder at -40 and 105 C against
   the 1.0 GHz band of the -40 C tuning curve, in 72, 82 and 50 s at tt, ss and ff (commit 002fe81
   at tt, 57e14b1 at ss and ff, where the two run the same decks), and carries
   ladder_hop_residual. The divider window bench runs the divider bench's own deck with only its
   N = 16 restart sweep, in 53, 48 and 60 s (commit 1472fe1), and prints the same window figures to
   the last digit at every corner
   (divider_window_16_alone). Without the patches the rows read 0.13, 0.10 and
   0.19 LSB and 0.857 T_DCO at tt, ss and ff; with them 31.6 LSB and 2.67 T_DCO at tt. In a
   ``signoff run --only faults -j 1`` on a copy of commit 57e14b1 (stopped in its clean pass) the
   band_cell_short fault took 232 s from its first run to its last, tt and ss side by side.

F402. CI ran 84 minutes
   *Symptom*: the clean-clone CI run of commit 808de4e on 8 cores took 5062 s (spec 4698 s, faults
   815 s in all, pytest 1486 s beside them) against 2013 s for commit bc578d6. Run B of the loop bench
   cost 4812, 3743 and 6257 CPU-s a simulated microsecond at tt, ss and ff, against 1304 to 2643 on
   commit bc578d6, and the loop bench took 2741, 2203 and 3288 s. *Cause*: the spec group is bound by
   CPU, not by its longest run: the whole CI took 631 CPU-minutes, 4733 s over 8 cores. The
   forwarded-clock start bench adds 21 runs of 88 to 152 CPU-s (3044 s of runs in the log, about
   380 s over 8 cores). The duty-cycle corrector's clock detector is not the cause of run B's cost:
   40 ns of run B's deck at ff, copied from this run, took 205 CPU-s with the corrector of commit
   6cf099a and 190 CPU-s with this one, run side by side (scratch copies), so this machine runs the
   deck at about 5000 CPU-s a microsecond with either. *Fix*: none yet. The cuts not made are those of
   the last landing (replaying run B's trim runs, a shorter run B) and a shorter forwarded-clock start
   run.

F252. The tracking gear's gain chosen in noise broke the model's agreement at ss
   *Symptom*: with KP_TRK 320 (the jitter estimate, section 8) and the joined DCO, run A of the loop
   bench at ss recovers from the 200 ps step in 2344 ns against the model's 1072 ns, 54.3 % apart
   (limit 20 %); at tt the two read 1265 and 1148 ns (9.2 %). The transistor loop crosses the 50 ps
   bound within 1.1 us of the step, then overshoots to 40 to 54 ps for about 1.3 us before it
   settles, and the model does not overshoot (CI rehearsal on commit f558b12, ``loop`` bench at ss,
   schematic DCO fit and logic in Icarus). *Cause*: not proven. The model's DCO follows its code at
   once, while the joined DCO's fine step reaches the loads through the replica loop, whose op-amp
   settles in 165 ns at ss (opamp bench), so the transistor loop carries a lag that the model lacks;
   the larger proportional step shows it. *Fix*: none in this landing. The IP keeps KP_TRK 180, under
   which run A at ss recovers in 3656 ns against the model's 3550 ns (2.9 %, ``loop`` bench at ss on
   commit 67ac8cf with that gain), and KP_TRK 320 waits for a model that carries the DCO's measured
   fine-step response, or a faster replica loop.
