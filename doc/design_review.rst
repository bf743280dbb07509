Design review of the plan
=========================

The plan (Plurell architecture, revision 2) was reviewed before design work by reviewers who had no part
in it and got only the requirements and the plan; they worked concrete cases by hand and by small
iterations of the plan's loop equations, and simulated no circuit. A second reading of the plan and the
specification added cases S1 to S5, also without simulation. Each row names the test or run in this
repository that covers it; where that part is not built yet, the row says so and the case stands in
``signoff/pending``.

Severity: *blocks ROW* (a locked row would fail), *costs margin*, *cosmetic*.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - test or run that covers it
   * - R1
     - An integer kp of 1 LSB moves the phase 1.0 to 1.4 ps a cycle, so the tracking gear's jitter
       transfer cannot fall to 1.5 MHz.
     - blocks bandwidth_tracking
     - The filter keeps 6 fractional bits; a first-order sigma-delta (error feedback) at 62.5 MHz drives
       the fine LSB; gains scale with the lock position p.
     - ``tests/test_model.py`` (bit-exact filter, bandwidth scaling) and ``python3 -m plurell.model``:
       tracking 1.24 to 1.36 MHz for p 8000 to 32000 (model). The ``model`` bench row
       ``bandwidth_tracking`` is not built yet (pending).
   * - R2
     - The plan's loss rule (24 equal decisions) fires on the specification's own 200 ps step.
     - blocks lock_typical
     - Loss is a slip of the cycle counter or 512 equal decisions in a row.
     - RTL test ``tests/rtl`` (230 equal decisions after lock: no loss; 512: loss); model: 200 ps step
       makes at most 167 equal decisions; the ``loop`` bench's run A holds ``locked`` through the step at
       tt, ss and ff with at most 143 equal decisions (CI run; schematic detector and logic, stand-in DCO
       and dividers).
   * - R3
     - Frequency acquisition hands the bang-bang loop an error it cannot pull in; lock declared on a
       slipping loop.
     - blocks lock_time
     - Restart-and-sign search, slew then acquisition gear, a lock rule of 64 slip-free cycles with pd
       density 25 to 75% in each quarter.
     - Lock rule: RTL test (gear shift on a balanced sequence). Search: ``tests/test_sequencer.py``
       (cold starts on four curves at N = 14, 16, 18 and 16 start phases each land within 32 LSB and lock
       in 20 us or less, model) and ``tb_search`` (RTL on a straight-line plant); ``lock_time`` waits for
       the ``model`` bench.
   * - R4
     - Band search can pick a band that misses the target; no escape; no FAIL for a reference outside
       every band.
     - blocks lock_time, logic_bench
     - A fine code that rails below LOCKED hops one band toward the rail; a rail in band 0 or 31 sets
       FAIL; each decision waits out the replica.
     - Built as the sequencer's FAIL rules: a reference outside every band, a second failed pass, or a
       rail in band 0 or 31 sets FAIL (``tb_search``, ``test_reference_outside_every_band_fails_within_the_bound``);
       the cocotb bench is not built yet (pending ``logic-bench``).
   * - R5
     - The first hop's 16 LSB residual breaks the temperature ramp; band cells fed vn through another
       mirror than the fine LSB.
     - blocks temp_ramp_phase_error
     - Band cells are groups of the fine MSB unit (same L, gate node vcmp, drain node and one output
       diode), sized for sigma 0.3% or less; HOP_OFFSET learnt by a calibration hop.
     - ``dac`` bench: band step 512.4 / 514.7 / 510.1 LSB at tt / ss / ff, and at -40 and 105 C
       (schematic, nominal); the mismatch run of the band step is not made yet; calibration hop and ramp
       not built yet (pending).
   * - R6
     - Band overlap on its limit with PB = 2F/3.
     - blocks band_overlap
     - PB = F/2 (overlap 0.50 nominal).
     - ``dco`` bench ``overlap_min``: 0.482 worst over tt, ss, ff at -40 and 105 C, 0.490 at tt, 25 C
       (CI run, schematic; nominal, no mismatch).
   * - R7
     - xhigh_po alone in the beta multiplier makes I rise about 3.5 times over temperature.
     - blocks range_low, range_high, temp_ramp_unlocked
     - A beta multiplier with the kit's most positive-TC resistor still drifted 66% (doc/failures.rst
       F1); the bias is a V_SG/R loop, so I/V_CM = 1/(48 R) drifts with the n-diffusion resistor alone.
     - ``bias`` bench: I_BIAS and V_CM at -40 and 105 C; project row ``bias_drift`` (12 to 40%): 20.9%
       at tt, 18.6% at ss, 20.8% at ff (schematic). The DCO still moves far more over temperature: band 31
       runs at 1491 MHz at tt, 25 C and 1147 MHz at 105 C (CI run), so the temperature ends set the ladder.
   * - R8
     - The CPU budget of one CI run does not add up.
     - costs margin (CI time)
     - DCO transients start from the operating point with a kick; the loop's CPU time is measured.
     - Measured: the whole transistor deck costs 14 ms of CPU a time point (about 1,100 CPU-s a simulated
       microsecond), so a 14 us closed loop would take about 2.8 CPU-hours a corner: the ``loop`` bench
       uses the specification's two-run form and prints ``cpu_s_per_us_a`` and ``cpu_s_per_us_b``. The
       DCO bench takes about 25 CPU-minutes a run (256 transients, each about 5.5 s), over the plan's 6.
   * - R9
     - The duty-cycle budget has no margin.
     - costs margin
     - d2s 0.8%, fcbuf 0.4%, mismatch 1.0% (3 sigma), ring 0.2%.
     - ``buffer`` bench, 20 mismatch samples (``duty_cycle`` row): tt 47.17 to 52.51%, ss 45.44 to 53.15%
       (CI run): the budget does not hold yet (doc/failures.rst F17, pending).
   * - R10
     - Hop guarantee arithmetic: a landing at F/6 needs drift 0.71 F, not 0.7 F.
     - cosmetic
     - With PB = F/2 a hop from any landing needs drift 5F/8; the plan asks 0.75 F.
     - Model ramp, not built yet (pending ``temp_ramp_hops``).
   * - S1
     - Band search takes a one-count tie of the 16-cycle counter as a sign and ends one band away; fine
       search then stops 2.6% off and the loop slips.
     - blocks lock_time
     - Built differently: each band decision is the direction of the first phase event after a restart
       (the cycle counter sampled on both reference edges), which no start phase can reverse; the fine
       search then times the phase events at both ends of a 1535 LSB bracket and interpolates.
     - ``tests/test_sequencer.py`` (sign right at 256 LSB for p 8000 to 40000 over start phases -2.2 to
       +1.1 ns; landing within 32 LSB, model); ``tb_search`` (RTL).
   * - S2
     - At a fast corner with the lowest frequency at 0.85 GHz, 875 MHz sits at code 125 of band 0, out
       of the fine search's reach and below the hop threshold.
     - blocks range_low at N = 14
     - The ladder's lowest frequency is at most 800 MHz at every corner and both temperature ends (a
       row of the project's own, ``range_low_margin``); drift hops stop at bands 0 and 31.
     - ``dco`` bench ``fmin_mhz`` against the project's row ``range_low_margin``: 851 MHz at ff, -40 C in
       the CI run, so the case still stands (pending). Hop limit: ``tb_search`` and
       ``test_hop_limit_at_band_31_sets_fail``.
   * - S3
     - After a slip the sequencer retries the same band for ever (warm start far from the target).
     - blocks lock_time
     - A slip after FINE_SEARCH before LOCKED goes to BAND_SEARCH; a second slipping pass sets FAIL.
     - ``tb_twin`` (RTL against the twin) and ``tests/test_sequencer.py``; the cocotb case is not built
       yet.
   * - S4
     - The detector's output races the logic's clock tree on the same reference edge.
     - blocks lock_corners
     - pd is captured in one flop on the reference's falling edge and used at the next rising edge
       (latency stays 1.5 cycles).
     - ``rtl/plurell_ctrl.sv`` and the RTL tests; the flow's input constraint from the detector's
       measured delay is not built yet (pending ``flow``).
   * - S5
     - The calibration hop runs before phase is acquired, so it slips or learns a wrong HOP_OFFSET.
     - blocks temp_ramp_phase_error
     - CAL_HOP runs after PHASE_ACQ has balanced pd and settled the integral, before LOCKED;
       HOP_OFFSET learns only from a hop that settled without a slip.
     - Built, except that no calibration hop is made where the neighbour's code would lie within
       32 LSB of a rail (near code 512, and at the ends of the ladder; doc/failures.rst F81); ``tb_twin``
       and the model tests.

Review of the first loop as built
---------------------------------

The first closed loop, as it landed, was reviewed by a reader who had no part in it, with small decks of
its own on copies of the blocks and the project's model. Rows R11 to R17 are its findings. The figures
in the last column are schematic unless they say model; each names its bench, and the CI run of the
commit that carries this table gives the figures of record in ``build/signoff/plurell/spec/table.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - test or run that covers it
   * - R11
     - The DCO bench timed its periods 5 to 11 ns after the kick, before the replica loop had settled
       (24 to 45 ns): up to 2.4% low, and a supply sensitivity read at two different settling errors.
     - makes range, overlap and supply-sensitivity figures untrue
     - Every figure-setting point is read settled. The bench takes vn from DC sweeps of the bias and DAC,
       times seven anchor points from a settled start and interpolates f against vn between them, and
       checks three points it was not fitted to.
     - ``dco`` bench rows ``dco_settling`` (at most 0.1%) and ``dco_interpolation`` (at most 0.2%).
       Band 0 code 0 at ff, -40 C reads 774.97 MHz the old way and 777.94 MHz settled (DCO bench,
       ``fmin_early_mhz`` against ``fmin_mhz``).
   * - R12
     - The band ladder had no room for the layout's slowdown or the ring's own temperature drift: band 31
       reached only 1143 MHz at ss, 105 C.
     - blocks range_high once the ring is drawn
     - Base current cut from 424 to 236 units and 6.7% more ring current a unit (a 15-unit summing
       stack against 6 tail units a stage); band field, band step (512 LSB) and fine DAC unchanged.
     - ``dco`` bench rows ``range_low_margin`` (at most 800 MHz) and ``range_high_margin`` (at least
       1300 MHz at ss): 777.9 MHz at ff, -40 C and 1346.1 MHz at ss, 105 C (DCO bench runs of the new
       core).
   * - R13
     - The slew gear could not pull in the old search's +-64 LSB hand-off within the lock budget.
     - blocks lock_time
     - The fine search lands from two timed rate probes on a chord of the tuning curve, within 17 LSB
       of the lock point in 720 model cold starts.
     - ``tests/test_sequencer.py::test_hand_off_locks_within_the_slew_window`` (+-24 LSB at p = 15000
       and 26000 over start phases -2.2 to +1.1 ns, model); ``model`` bench ``lock_time``.
   * - R14
     - Restart-and-sign could not resolve a band step, because divn restarted anywhere in a 2 ns window
       (one div2 period) that was not centred.
     - blocks lock_time and the band-search case of the logic bench
     - divn samples the release on the DCO clock and picks the output copy that matches div2's phase,
       so the first divided edge lands within one DCO period; the sign probe reads the first half-period
       event of the cycle counter, whose phase no restart window blurs.
     - ``divider`` bench window rows ``divider_window_*`` (span 0.857 DCO periods of the sweep, centre
       -22 to +241 ps at tt, ss and ff); ``tests/test_sequencer.py``
       (``test_sign_right_beyond_a_quarter_band_over_the_window``); logic bench cold starts with the
       window at both ends of its range.
   * - R15
     - The supply sensitivity came from the ring tails' channel-length modulation and the bias units'
       output conductance, not from the swing.
     - blocks supply_sensitivity
     - Self-cascoded ring and replica tails and summing stack, a cascode on every DAC unit group biased
       by vpc from the bias, and a level shift that keeps the bias's mirror saturated at 1.71 V.
     - ``ring_supply`` bench row ``ring_supply_sens`` (at most 0.15 at -40 C; 0.087 worst of tt, ss and
       ff); ``dco`` bench ``supply_sens`` 0.094 to 0.122 in the runs of the new core.
   * - R16
     - The loop's gain normalisation came from the bench's fit (P0 written into the logic), and the tuning
       curve is compressive.
     - threatens the bandwidth rows; makes "calibrates itself" untrue
     - The fine search measures the lock position p from two timed rate probes and writes P0 itself
       (register PMEAS reads p); the model bench runs the twin on each corner's measured tuning curves at
       both temperature ends.
     - ``model`` bench: both bandwidths at N = 14, 16 and 18 from reset with the logic's own gain;
       ``tests/test_sequencer.py::test_cold_start_lands_measures_and_locks`` (p within 4%, model). The
       ``loop`` bench presets run A and run B with the state at which the twin, started from reset on the
       corner's measured curve, enters PHASE_ACQ: band, integral and the P0 the logic measured. No bench
       writes a fitted P0. A warm start measures P0 by the fine search's chord around its preset (F160):
       ``tests/test_sequencer.py::test_warm_start_measures_p_and_a_wrong_hop_offset_stays_within_100_ps``
       and the logic bench's hop_offset_wrong case.
   * - R17
     - The bias is a V_SG/R self-biased loop, not the beta multiplier that the specification names.
     - changes the architecture; no row is blocked
     - Kept: a beta multiplier with the kit's most positive-TC resistor drifted 65.8% in I/V_CM over -40
       to 105 C (failure note F1); the V_SG/R loop holds I/V_CM = 1/(48 R) and drifts 20.6 to 21.0%.
       One node, vcmp, still biases the DAC's units, the band cells and the replica's target.
     - ``bias`` bench rows ``bias_drift`` (12 to 40%) and ``bias_supply`` (0.026 / 0.029 / 0.024 at tt /
       ss / ff).

Review of the self-calibrating loop as built
--------------------------------------------

The self-calibrating loop, as it landed, was reviewed by readers who had no part in it. One read the
netlists, logic, model and benches and ran the logic's twin in a copy; a second worked the jitter estimate
alone with reduced ``.noise`` decks and the loop model on scaled spectra. Rows R18 to R26 are their
findings. R19, the DCO's noise itself, is mended by the quiet DCO that follows, so the rows that it blocks
stand in ``signoff/pending`` with their figures. The figures in the last column name their bench and
source.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - test or run that covers it
   * - R18
     - The lock, ramp and bandwidth rows were computed on a DCO with no noise, while the jitter bench put
       its random walk at about 16 ps over one reference cycle against the tracking gear's 0.7 ps step.
     - makes lock_time, the ramp rows and both bandwidths untrue; with R19 blocks them
     - The model bench measures the DCO's white and flicker FM at its own corner (``plurell/dco_noise.py``:
       a shorter form of the jitter bench's kicks and ``.noise``, 121 to 165 CPU-s, within 0.52 dB of the
       full method at tt) and the plant runs the DCO at f (1 + y_k) on a seeded series of both. Every loop
       row runs in it; a run that loses lock within 2048 cycles of its first lock counts as not locked,
       and each figure prints its loss count. sigma_w 16.4, 9.2 and 20.7 ps at tt, ss and ff: every loop
       row misses (``signoff/pending``) until the quiet DCO.
     - ``model`` bench at tt, ss and ff (sigma_w_ps, flicker_corner_khz, lock_losses, bw_losses);
       ``tests/test_model_noise.py``: the series' known answers, the misses at 17.5 ps kept as listed
       cases, lock time and relock held at 2.8 ps; the jitter bench's row ``dco_noise_agreement``
       (at most 2 dB). At 2.8 ps the ramp still loses lock (F190); no reset value of the tracking gear
       holds it within the bandwidth row (F195), nor does a finer integral (F196): the DCO's own wander
       outruns the tracking gear's proportional step, so that test is a listed miss until the DCO is
       quieter.
   * - R19
     - The DCO is about 20 dB too noisy for a bang-bang loop with a 1.5 MHz tracking gear: -75.4 dBc/Hz at
       1 MHz, sigma_w 15.5 ps at tt, with the replica loop's white floor first, then the op-amp, the
       ring's own thermal noise and the DAC and bias.
     - blocks jitter, and through R18 lock_time, the ramp rows, both bandwidths, relock and droop
     - None in this landing. The quiet DCO of plan revision 4 (form A or form B, chosen by estimate) is
       the next piece of work; every row it blocks stands in ``signoff/pending`` with its figure.
     - ``jitter`` bench at tt (sigma_w_ps, flicker_corner_khz, loss events); ``model`` bench at every
       corner.
   * - R20
     - A warm start could hang: a warm PHASE_ACQ had no slip, rail or FAIL exit and warm was a level, so a
       warm start followed by an n_sel change sat 9000 cycles in PHASE_ACQ, unlocked, with no FAIL. Run A
       of the loop bench forced warm, so CAL_HOP never ran on the transistor detector.
     - a register path leaves the chip unlocked with no report; lock rows tested only the warm rules
     - CTRL.warm is one-shot: it clears on entry to PHASE_ACQ, and a restart or an n_sel change cancels a
       pending one. PHASE_ACQ keeps the same exits however it was entered, with a 511-cycle time-out.
       Run A starts at the cold entry to PHASE_ACQ, and a bench line of the cosim wrapper shows CAL_HOP.
     - ``tests/test_sequencer.py::test_warm_start_then_n_sel_change_reaches_lock``,
       ``::test_warm_is_one_shot_and_restart_clears_a_pending_one``,
       ``::test_warm_start_from_a_preset_one_band_off``; logic bench cases ``warm_start_band_off`` and
       ``warm_start_then_n_change``; a mutant of the one-shot warm. ``loop`` bench rows
       ``loop_cal_hop`` (tt: CAL_HOP from 3.07 to 4.86 us) and ``loop_cal_hop_path`` (every corner: run A
       calibrates where the twin does; at ss and ff the lock point lies in the skip window, F203).
   * - R21
     - The tracking gear cannot follow a 5 % supply droop in 100 ns (about 0.5 % of DCO frequency against
       44 ppm a cycle of correction), and a half-period reference jump relocked 19 to 22 us after the jump
       through a full search.
     - a chip that slips on every droop; relock beyond 20 us
     - Relock: a loss in LOCKED, or a slip or time-out in HOP or CAL_HOP, returns to PHASE_ACQ at the band
       and code held, with the divider held for two cycles and restarted (F171); only a failed
       re-acquisition searches. Droop: the model bench reads the DCO's settled step for 5 % of the supply
       (-0.49/+0.43 % at tt, -0.61/+0.54 % at ss, -0.35/+0.36 % at ff) and applies it over 100 ns, both
       ways. No gear shift is built: the quiet DCO's own droop response decides whether one is needed
       (R30).
     - ``tests/test_sequencer.py::test_half_period_jump_relocks_within_20_us_without_a_search`` (at most
       15.5 us over seven fits, three ratios, both signs and 16 start phases, model); logic bench
       ``phase_jump_half_period`` (both signs); ``model`` bench rows ``relock_us`` and
       ``droop_unlocked`` (missed in today's noise, pending); ``tests/test_model_noise.py``: relock
       within 12.1 us at sigma_w 2.8 ps.
   * - R22
     - The drift hop's boost ran at a fixed lock position (p 16384, 8192, 4096): at N = 14 on the ff, -40 C
       fit the first hop sits near p = 6000, its proportional step is 11.9 LSB, and the phase swings to
       94.5 ps.
     - temp_ramp_phase_error at the low end of the range, no margin
     - The boost is 10 x kp and 16 x ki of the acquisition gear at the measured lock position, then half
       and a quarter of it, eight cycles each.
     - ``tests/test_sequencer.py::test_drift_hops_at_ff_m40_n14_stay_within_the_hop_budget`` (worst hop
       59.1 ps of 60, noise-free, model); ``model`` bench row ``hop_excursion`` (N = 14 and 16 ramps,
       every corner; no hop in today's noise, pending); logic bench ``hop_offset_wrong`` (80 ps).
   * - R23
     - With the reference stopped for 10 us the logic held ``locked`` high while the DCO ran free.
     - the link is told the clock is locked while it is not
     - A watchdog on div_clk, reset with the divider, gates the ``locked`` pin low after 16 divided cycles
       with no reference edge (REF_WATCH_CYCLES); the first reference edge after the outage sets the
       sticky REF_LOST (STATUS bit 7, write 1 to clear) and restarts the interrupted step: a running loop
       relocks, a probe is taken again.
     - logic bench ``reference_stopped`` (``locked`` falls 14 divided cycles after the last edge, relock
       228 cycles after the return, beside the twin), which prints ``watchdog_bound_cycles`` from the
       RTL; ``tests/test_sequencer.py::test_reference_gap_relocks_a_running_loop_and_retakes_a_probe``;
       the reset test holds div_clk idle.
   * - R24
     - The static phase error was judged in two halves, run A's mean skew apart from the detector's
       mismatch samples.
     - the binding figure was never formed
     - The loop bench runs the detector's nominal offset and its 20 mismatch samples (the detector bench's
       own seeds, read back equal at tt) beside runs A and B, and prints the mean skew plus the worst
       sample's departure from the nominal offset (run A's skew already holds the nominal detector), with
       every part.
     - ``loop`` bench row ``static_phase_error``: +7.02 ps at tt, -11.56 at ss, -17.19 at ff
       (schematic, commit 07c25fa); ``tests/test_loop_bench.py::test_mismatch_figures``.
   * - R25
     - Misses at the corners' crossings (doc/crossings.rst, Table 14) stood outside the pending list.
     - unmet figures outside the one list
     - Every miss is a row of ``signoff/pending`` with its figure. They are mended by the quiet DCO, on
       which ``make crossings`` runs again.
     - ``signoff/pending`` (keys ``plurell-crossings:...``).
   * - R26
     - The jitter figure was one draw from an overloaded loop: three seeds gave 251.9, 234.4 and 219.9 ps
       with 960, 3235 and 2852 losses of lock; the reference-cycle jitter integrated from 1 kHz; the
       shares came from runs that lost lock.
     - a binding figure that cannot be compared between designs
     - Three seeds, the worst printed; the loss events of all three judged by the row
       ``jitter_loss_events`` (at most 0); shares only from seeds that kept lock (none today, and the
       bench says so); sigma_w and the flicker corner from a fit of white plus flicker FM over 100 kHz to
       31.25 MHz (15.5 ps, 838 kHz at tt). doc/jitter.rst and F121 to F123 corrected: the floor above
       about 0.9 MHz is white, and the replica's relative current noise reaches f with an exponent near
       1.4.
     - ``jitter`` bench at tt (estimate, schematic); ``tests/test_dco_noise.py``.

The quiet DCO: choice of form
-----------------------------

The quiet DCO had two forms open: form A, in which every path stays fast and every source is made
quieter, and form B, in which the coarse vr and vn reach the ring through 5 to 20 kHz filters and the fine
code acts on a path of its own. Both were estimated at tt with the jitter bench's method before either was
built. Form A was measured on scratch decks (branch h-fa). Form B was composed from the measured spectra by
group, each group through its filter, with a scratch deck for the fine path's gain (branch h-fb). Both were
then run through the loop model's tracking gear with seeds 7, 8 and 9. Row R32 records the choice. Rows R27
to R31 are the review's findings on the two forms, read against the form that was chosen.

Table 1 gives the estimates. S_y is the free DCO's fractional frequency noise at 1 MHz (white and flicker
parts together). A case marked "target" scales measured groups to a level that no circuit has reached yet.

.. list-table:: Table 1. Estimates of the two forms at tt (schematic, estimate)
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - case
     - S_y at 1 MHz (1/Hz)
     - sigma_w, flicker corner
     - loop model, seeds 7 to 9
     - source
   * - DCO as landed
     - 5.74e-14
     - 15.5 ps, 839 kHz
     - 220 to 252 ps, 7047 losses
     - jitter bench, CI run of cbba672
   * - A1: ring and replica eight times wider
     - 3.70e-14
     - 12.0 ps, 956 kHz
     - 177 to 208 ps, 7309 losses
     - jitter bench on scratch 40419f4
   * - A2: A1 with its tails degenerated by 0.2 V
     - 4.07e-14
     - 13.3 ps, 767 kHz
     - 196 to 235 ps, 4457 losses
     - jitter bench on scratch 410da91, ring spectra of A1
   * - A, every group at its target
     - 1.09e-15
     - 2.74 ps, 146 kHz
     - 11.95 to 12.49 ps, no loss
     - A1 spectra scaled by group
   * - B(i), fine replica loop at 15 % of the budget (target), 5 kHz filters of 100 pF
     - 9.0e-16
     - 2.55 ps, 135 kHz
     - 9.57 to 9.91 ps, no loss
     - spectra of the landed DCO through the filters, ring at 1/8
   * - B(ii), capacitive fine bank, 5 kHz filters
     - about 7e-16
     - 2.30 ps, 99 kHz
     - 7.7 to 8.0 ps, no loss
     - as B(i), with no fine-path noise

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - test or run that covers it
   * - R27
     - A fine current into the ring's tails alone, with the replica on the coarse current, does not tune
       the ring: with its control voltage held, a symmetric load's delay hardly follows its tail current
       (-2.05 % for +4.4 % at tt, 838 MHz; +0.11 % at ss, 105 C, 1.71 V).
     - blocks range, overlap and every lock row in any form that splits the fine path from the replica
     - Form A keeps the fine code in the DAC, whose sum sets vn for the ring's tails and the replica's tail
       together, and the replica loop fast, so the loads follow within the loop's settling. A scratch
       deck of form B's fine section (20 % of the load on its own line, held by a fine replica loop) gave
       a positive, monotonic gain of 1.79 to 2.00 band steps of range at tt and at ss, 105 C, 1.71 V; with
       that line held instead, the frequency fell as the current rose.
     - DCO bench at every corner and both temperature ends (the fine range over the band step and its
       sign, overlap); scratch ``fine_gain.py`` on branch h-fb, commit 1e168f3.
   * - R28
     - With filters, the searches, the calibration hop and acquisition run in a bypassed mode whose noise
       has no limit, and BIAS_WAIT must charge two filter capacitors of about 100 pF.
     - blocks lock_time at the worst corner, in form B only
     - Not applicable to form A, which has no filter and no mode. In form B a 0.5 to 1 MHz fast mode on
       today's coarse sources gave S_y of 1.2 to 2.7e-14 at 1 MHz, above the fast mode's own budget of
       about 4 ps, so form B would also have needed quieter coarse sources.
     - estimate on branch h-fb (``formb.py``, commit 1e168f3).
   * - R29
     - Closing or opening a filter's bypass during a drift hop releases a step of 9 to 50 LSB, far beyond
       the hop budget.
     - blocks the ramp's phase error and the hop budget, in form B only
     - Not applicable to form A: a drift hop changes the band cells only, as in the landed DCO.
     - model ramp rows (``temp_ramp_*``, ``hop_excursion``) on the form-A DCO.
   * - R30
     - A run-length gear shift cannot tell a supply droop from the specification's 200 ps step (runs of
       71 to 224 decisions), and a 5 % droop moves the DCO by about 0.5 % within tens of nanoseconds in
       form A, about 80 ps of phase a reference cycle against the tracking gear's 0.7 ps.
     - a chip that slips on every droop
     - The form-A DCO responds to the supply as fast as its replica loop settles, so the droop reaches the
       model as the corner's settled supply step over 100 ns. The logic gains an input ``outside``, a
       window decision: two flip-flops read div 500 ps before and after the reference edge. A window
       decision in LOCKED shifts to the drift hop's boost gains at the measured lock position, tapered
       over p, p/2 and p/4 in 16-cycle blocks, with ``locked`` held (register DROOP counts the entries).
       The acquisition gear alone still slipped (F197), a direct return to the tracking gear lost lock
       (F198), and a window of two ring phases caught the 300 ps step (F199). With the gear held, some
       half-period jumps were pulled in with ``locked`` high and the phase up to 8 ns off (F228), so 70
       window decisions in a row, or 240 cycles in the gear, call a loss and the loop relocks from its own
       band and code. Twin, committed fits, N = 14, 16, 18: every droop of either sign 0 unlocked cycles
       (longest window run 57, gear 96 to 176 cycles), no 200 or 300 ps step enters the gear, and every
       half-period jump drops ``locked`` within 145 cycles and relocks within 9.0 us. The transistor
       window detector is not built (``signoff/pending``).
     - ``model`` bench rows ``droop_unlocked`` and ``step_tracking_gear`` at every corner;
       ``tests/test_sequencer.py`` and ``tests/test_model_noise.py`` (droop gear, window, jumps);
       logic bench cases ``supply_droop`` at every fit and ``phase_step`` with the window; RTL against
       twin ``scenario_jump``; ``tests/rtl/tb_lock.sv``; droop mutants.
   * - R31
     - Filters of 5 to 20 kHz cannot settle in a transistor run inside CI's time (3 to 5 time constants
       are 24 to 160 us, about 5 to 8 CPU-hours a run).
     - CI over 30 minutes, or unsettled figures, in form B only
     - Not applicable to form A, whose slowest node is the bias, settled within BIAS_WAIT.
     - per-bench CI times in the CI log.
   * - R32
     - The form of the quiet DCO was open.
     - blocks the quiet DCO
     - Form A is chosen. The fine replica loop of form B(i) passes its own noise to the frequency one to
       one whatever the size of its section, because the loop holds the replica's drop at V_CM by moving
       that section alone and the ring's loads follow the same line. It must therefore reach form A's
       replica and op-amp noise, and form B(i) is form A's loop plus two filters, a second replica loop
       (about 3 to 3.8 mW, 13 to 14.5 mW in all) and the mode handling of R28, R29 and R31. The capacitive
       bank of form B(ii) is the quietest, but a fixed relative range cannot give 1.5 to 2.5 band steps
       at both temperature ends: at 1.0 GHz the band step is 7.3 to 8.9 % at -40 C (band 2) and 2.1 to
       2.3 % at 105 C (band 14), so the range would have to be at least 13.4 % and at most 5.3 % at once.
       Form A needs, against scratch A1, the op-amp at 3.7 nV/sqrt(Hz) white with its flicker at most
       1.9 nV/sqrt(Hz) at 1 MHz, the replica 13 dB (white) and 20 dB (flicker) quieter, the vn path 15 dB
       and 21 dB quieter and the bias 15 dB quieter, and a replica loop with 60 degrees of margin on the
       larger ring's gates (31.7 degrees with today's op-amp). The bias's static reference is filtered
       as well (vcmp and vpc, a few kHz), because no current or area of its own reaches 15 dB within
       BIAS_WAIT (F220, branch h-int). That filter is no mode of the loop: the bias bypasses it by itself while it
       starts, and the logic never sees it.
       Form A's blocks stand on branch h-int (commit d650aa4) and are not joined to the IP yet, because
       the DCO they make meets neither the noise nor every row the landed DCO meets (Table 2).
     - ``jitter`` bench at tt (sigma_w_ps and flicker_corner_khz; the sigma_w row, at most 2.8 ps, comes with the DCO that joins); the blocks' own benches; Tables 1 and 2.

Table 2 gives form A's blocks as far as they are built, each against its target. The jitter figures are
estimates from ``signoff sim signoff/plurell.toml jitter --corner tt`` on branch h-int, commit d650aa4
(schematic), which holds all of them together; the block figures come from the named benches on the
blocks' own branches.

.. list-table:: Table 2. Form A as built on branch h-int (schematic)
   :header-rows: 1
   :widths: 26 30 22 22

   * - block
     - change
     - measured
     - target or row
   * - ring
     - eight times wider and stronger, 42 TU a stage
     - S_y 6.7e-16 at 1 MHz (jitter bench)
     - about 6.7e-16
   * - replica
     - a whole ring side on 37 TU, at the ring side's density
     - S_y 9.5e-16 white, 2.0e-15 flicker at 1 MHz: -2.3 and -2.1 dB against scratch A1
     - -13 and -20 dB
   * - vn path (DAC summing stack, tail unit)
     - unchanged unit; the DAC bench's stand-in carries the larger ring's tails
     - S_y 1.3e-15 white, 2.2e-15 flicker at 1 MHz: -1.0 and -0.8 dB
     - -15 and -21 dB
   * - op-amp
     - lvt pair W=480 L=0.5 on about 390 uA, dominant pole of about 60 pF at vr, no Miller capacitor
     - 3.58 nV/sqrt(Hz) white, 0.51 nV/sqrt(Hz) flicker at 1 MHz; margin 65.2 to 81.1 degrees at tt, ss,
       ff and the four crossings (``opamp`` bench); 0.79 mW at tt
     - 3.7 and 1.9 nV/sqrt(Hz); 60 degrees; about 0.5 mW
   * - bias
     - vcmp and vpc through RC filters of a few kHz (capacitors to VDD), bypassed by the bias itself for
       the first 5 to 10 us after en
     - vcmp 0.59 nV/sqrt(Hz) at 100 kHz (-30 dB) and 0.053 at 1 MHz (-43 dB); every bias and DAC row
       held at tt, ss and ff (``bias`` and ``dac`` benches)
     - -15 dB
   * - DCO at tt
     - all of the above
     - sigma_w 4.75 ps, flicker corner 1278 kHz, -84.4 dBc/Hz at 1 MHz; loop model 101 to 118 ps with
       189 losses; short measurement within 0.75 dB of the full one
     - 2.8 ps, 100 kHz; 12 ps with no loss

On that branch the DCO bench also misses rows that the landed DCO meets: interpolation reads 0.483 % at
tt and 0.226 % at ff, both at -40 C; the DAC's band step settles in 23.5 ns at ss; and at ss, -40 C the
bench stops on its estimate of the top code, so no DCO row is measured there. The replica and the vn path
are the sources left. Their loads and the DAC's units set a floor that neither the tail unit nor the
replica's current reaches within the power of the plan, so the next step is the DAC's current against the
ring's (the ring now draws about eleven times the DAC's sum, where the plan had the DAC at four to eight
times the ring's) and the replica's flicker.

Two further changes on the branch (commit 158201e) took those steps. The DAC's units and summing stacks
were doubled, so the ring draws 5.4 times the DAC's sum, and the tail unit's bottom device grew to W=5
L=1.25 (the same W/L, 1.56 times the area). The jitter bench at tt then reads sigma_w 4.05 ps with a
flicker corner of 736 kHz, and the loop model gives 82.2 ps with no loss event (estimate, schematic). The
vn path is still 11 dB (white) and 17.5 dB (flicker) above its target and the replica about 9 dB above its
white target. Current and area alone cannot close those gaps within 14 mW (F234, F236 on the branch), and
the doubled DAC makes the bias start the DAC in 7.51 us at ss (limit 5 us, F235). The vn path and the
replica's share are therefore the open design question of form A.

The branch has since taken three more changes (commit e037c3a, failure notes F237 to F242 and F250 there).
The replica and the summing stack take a long tail unit of twice the gate area (bottom device W=7.07
L=1.77), and the ring a short one (W=5 L=0.885) that carries the same current at -40 C and 3 to 8 % more
when hot. The ring's own tail noise barely reaches the frequency, because the replica's current sets the
loads through vr. Degeneration of the tail units was tried and dropped, because the summing stack's g_m
falls faster than vn's capacitance is bootstrapped and the band step then settles in 27.3 ns at ss. The
jitter bench at tt then reads sigma_w 3.88 ps with a flicker corner of 377 kHz, and the loop model 55.0 ps
worst of three seeds with no loss event (estimate, schematic, on the tail-unit branch before its merge).
A start-up copy of the bias's output branch brings dac_startup to 3.53, 4.12 and 2.97 us at tt, ss and ff,
and a d2s without its cross-coupled pair passes the top code at ss, -40 C, 1.71 V (2374 MHz). The
forwarded-clock buffer still drops edges there into 150 fF, and the duty-cycle corrector's gain after the
d2s change was not measured. The model bench on the branch before these three changes (commit 46ffb34,
schematic) reads lock_time 21.9, 19.8 and 24.7 us at tt, ss and ff, with relock and droop met at every
corner and bandwidth_acquisition 3.2, 4.0 and 2.8 MHz (at least 4); the ramps still lose lock. The white
floor of the replica and the summing stack is what remains, and it needs headroom or current.

Form A rebuilt on the main line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Branch h-int never reached the main line, and its blocks were lost with it (F251). Form A was built
again on the main line from the figures above, each block landing once its own bench held its rows at
tt, ss and ff. The ring is eight of the first ring's stages side by side, its tails 42 short tail units
a stage (bottom device W=4.4 L=0.6), and the replica a whole ring side on 42 long ones (W=7.07 L=1.77),
because 37 units let the ring follow the supply at band 0 when cold (F302). The DAC's units and summing
stack are doubled, so the ring and replica draw 5.6 times I_sum, and I_OFF0 is 208 units, which puts
1.0 GHz at tt at band 8, code 215, clear of the calibration hop's skip window (F301, F308). The op-amp is a
folded-cascode stage with an lvt pair of W=720 L=0.5 on 340 uA and its pole on vr (75 pF of lvt PMOS to
VDD): 3.66 nV/sqrt(Hz) white and 0.53 nV/sqrt(Hz) flicker at 1 MHz at tt and 72.6 to 80.4 degrees at
tt, ss and ff on the first ring (``opamp`` bench, commit 2cbfbb9), 101.9 to 107.7 degrees on the wide
ring (commit 527366b). Its bench now loads rep with a second op-amp's input pair, because breaking the
loop at the input gate hid the pair's capacitance (F320). The bias filters vcmp and vpc through 200 kOhm
and 1 MOhm of poly whose noise ngspice counts (F334), bypassed by a timer of its own while a start-up
copy of its output branch drives the DAC: vcmp is 23 to 25 dB quieter at 100 kHz and 33 to 34 dB at
1 MHz (``bias`` bench, commit 944c37f), and the doubled DAC starts in 3.52, 4.57 and 2.65 us at tt, ss
and ff (``dac`` bench, commit 3bfe830). The d2s keeps its cross-coupled pair, which passes the top code at
every corner and both supply and temperature ends (row ``d2s_top_clock``). The jitter bench at tt reads
sigma_w 2.71 ps (the project row ``sigma_w`` holds it at most 2.8 ps), a flicker-FM corner of 392 kHz and
22.2 ps in the loop model, worst of seeds 7 to 9, with no loss event (estimate, schematic, commit
3bfe830). The flicker of the summing stack's and the replica's tail units sets the corner, and more
area there works against the band step's settling, which has 0.9 ns of margin at ss.

Review of the loop in its own noise
-----------------------------------

The loop in its own noise, as it landed, was reviewed by a reader who had no part in it, who ran the
loop model in the jitter bench's form (tracking gear, p = 6600, N = 16, detector noise 0.3 ps, white
and flicker FM from ``dco_noise_series``, seeds 7 to 9) and the logic's twin in a copy. A second reading,
of the plan's revision before it was issued, ran a first draft of a self-holding tracking gear in a copy
of the model (rows R37 to R41).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - test or run that covers it
   * - R33
     - The tracking gear's step was set on a noise-free bandwidth. A bang-bang detector's gain is about
       sqrt(2/pi)/sigma_e, so in the DCO's own noise the loop ran slew-limited: at sigma_w 2.8 ps with a
       100 kHz corner, KP_TRK 180 gave 0.62 to 0.78 MHz and 11.2 ps, and KP_ACQ 760 fell below 4 MHz
       at 3.88 ps.
     - blocks jitter, the ramp and both bandwidth rows with a DCO quiet enough
     - Both gains were chosen in the DCO's noise (the jitter estimate, section 8): KP_TRK 320 gives 1.23
       to 1.42 MHz over every committed fit and ratio at 2.8 ps and 100 kHz (2.06 to 2.28 MHz
       noise-free) and 7.2 ps in the tracking gear; KP_ACQ stays 760 (4.18 to 4.61 MHz), because a
       wider acquisition gear widened the drift hop's excursion past 100 ps in the sequencer's tests
       (F362). KP_TRK 320 is not in the IP: on the joined DCO the transistor loop overshoots after the
       200 ps step at ss and ff, and model_agreement read 54.3 % at ss (F252), so the tracking gear
       keeps 180, under which the loop bench at ss reads 2.9 % and the model bench's tracking
       bandwidth in the DCO's noise is 0.60 to 0.69 MHz (commit 67ac8cf). 320 waits for a model that
       carries the DCO's fine-step response. No fixed tracking gain holds the bandwidth bound at the quietest DCO and the ramp at the
       noisiest over sigma_w 2 to 6 ps (F361): at 2.8 ps the test ramp reads 102.7 ps at ss, a listed
       miss. The model bench prints each gear's noise-free bandwidth beside its figure in noise.
     - ``make gear-study`` (the jitter estimate, section 8, commit aa0188c, model); ``model`` bench rows
       ``bandwidth_tracking`` and ``bandwidth_acquisition`` at every corner and ratio, with
       ``bw_track_free_*`` and ``bw_acq_free_*`` printed; ``tests/test_model.py`` (tracking bandwidth
       in the DCO's noise); ``tests/test_model_noise.py`` (the 2.8 ps ramp, a listed miss).
   * - R34
     - A supply droop that starts during a drift hop or a calibration hop drops ``locked`` and can end
       in a band search. HOP and CAL_HOP ignored the window decision, so the boost ran out and the
       acquisition gear was left with the droop's step. Twin from reset at N = 16, window 500 ps, the
       specification's ramp (430 Hz a cycle) to the first drift hop, the corner's droop step of either
       sign from the hop's first cycle + 1, 2, 10 and 20 cycles and from the calibration hop's + 1 and
       10, every committed fit: all 84 runs lost ``locked`` for 194 to 1,221 cycles, 19 of them with a
       band search, and the phase error reached 1.7 to 9.5 ns. The same droops in LOCKED lose none.
     - a chip that drops lock on a droop during a hop, and can search again; blocks the droop row
       (``droop_unlocked``) and the relock rule in every run that hops
     - A window decision in HOP ends the hop into LOCKED with the droop gear at p. The new band is
       kept, HOP_OFFSET is not refined from that hop, and the hop counts in STATUS. A window decision
       in CAL_HOP does the same, except that the first leg hops back to the band it left, because its
       far code lies 32 to 256 LSB from a rail while a droop moves the code by 21 to 181 LSB on the
       committed fits. The calibration is then tried again once the gear is over, and a window decision
       in the second leg ends the calibration with the first leg's HOP_OFFSET. The other form, the
       boost restarted at p by each window decision, never let a drift hop end (F340), and a
       calibration hop ended in its far band railed and searched in 4 of 28 runs (F341). With the fix
       all 84 runs keep ``locked`` high with no search, the peak phase error is 549 to 1,422 ps
       (drift hops) and 588 to 1,370 ps (calibration hops), and the tracking gear is back 84 to 284
       cycles after the droop's start (model, ``model.hop_droop_runs``, commit 0268554).
     - ``tests/test_sequencer.py::test_droop_in_a_hop_ends_the_hop_in_the_droop_gear`` (every fit,
       the figures above printed); logic bench ``supply_droop_in_a_hop`` at tt_25, ss_m40, ss_105 and
       ff_105 (48 cases, 0 unlocked cycles, peak 555 to 1,475 ps, tt, commit 8a6bf8a); RTL against twin
       ``scenario_hop_droop``; two mutants in ``tests/test_rtl_mutants.py``.
   * - R35
     - CI ran over its 30 minutes (2064 s on commit f03b83c), and a circuit fault reran the whole model
       bench at three corners to move one row.
     - CI over its aim
     - Each circuit fault is aimed at a row of its own on a short bench (F351): band_cell_short at
       ``ladder_hop_residual`` on the ladder bench (the band ladder at -40 and 105 C, 50 to 82 s a
       corner), divider_select_swapped at ``divider_window_16_alone`` on the divider window bench (48
       to 60 s); the model and divider benches keep their rows. Three expected misses that crashed
       before their assertions now miss on them (F350), and a mutant stops at the first scenario that
       catches it. The CI log prints every run's wall time with its group.
     - CI log (wall time of every run and group); the CI rehearsal in a clean clone of commit ac8ff80
       (README, section Results).
   * - R36
     - The quiet DCO's blocks stood on a branch, so the IP, its figures and its plots described the old
       DCO, and the work could be lost.
     - blocks every loop row and the drawn ring
     - The branch was lost (F251); form A was rebuilt on the main line (section above) with every row
       that the first DCO meets still met at tt, ss and ff.
     - DCO, ring, ring supply, DAC, op-amp, buffer and corrector benches at tt, ss and ff, the loop
       bench (power 13.38 mW at tt, static phase error, lock on transistors) and the model bench, in
       the CI rehearsal of commit f558b12 and the clean-clone run of commit ac8ff80; ``make crossings``
       on commit f558b12 (the crossings' record, Table 14).
   * - R37
     - A self-holding tracking gear that counts sign changes between successive decisions does not hold
       the bandwidth, because flicker FM lengthens the runs (kp settled at 330 at 2.8 ps and 100 kHz,
       at 698 to 777, 2.26 MHz, at 4.75 ps).
     - blocks bandwidth_tracking at every corner noisier than the target's
     - Not built: the fixed KP_TRK 320 stands. Three laws were tried in the model (the jitter estimate,
       section 9): sign changes (in the aim at 4 of 18 noises, F370), a lag difference of the
       decisions' correlation (not monotonic in kp, F371), and an LMS correlation of the decisions with
       a small pseudo-random dither on the code, which holds the loop gain but still misses the 1.25 to
       1.4 MHz aim at 15 of 18 noises as the row measures it with its 10 ps tone (F372).
     - ``make gear-hold-study`` (the jitter estimate, section 9, commit c3818f4, model).
   * - R38
     - The bandwidth row's own reference modulation drives an adapting kp (to 1947 with a 5 MHz tone).
     - blocks bandwidth_tracking with a self-holding gear
     - Not built (R37). In the study a hold bit stops the dither law's adaptation, and the law moved kp
       from 309 to 310 under 2 ps rms of in-band reference jitter (F373).
     - ``make gear-hold-study`` (section 9 of the jitter estimate).
   * - R39
     - A kp that restarts at its reset value at each entry to LOCKED breaks the ramp after every hop.
     - blocks the ramp with a self-holding gear
     - Not built (R37). The fixed gain keeps its value through every state.
     - none until a law is accepted
   * - R40
     - kp's own wander (270 to 402 with 1/16 steps) is wider than the bandwidth aim allows.
     - blocks bandwidth_tracking or the ramp with a self-holding gear
     - Not built (R37). The dither law's spread is 0.4 to 4.3 % over the grid, within 4 % at 17 of 18
       noises, but it converges in up to 556,000 cycles.
     - ``make gear-hold-study`` (section 9 of the jitter estimate).
   * - R41
     - Noise-free, a sign-change gear's kp collapses to its floor, and the model-agreement step moves.
     - blocks model_agreement with a self-holding gear
     - Not built (R37). A floor at the reset value conflicts with R37 at sigma_w 2.0 ps, where the aim
       is reached only at kp 256, below today's 320; the study names the choice for the next revision.
     - ``make gear-hold-study`` (section 9 of the jitter estimate).
   * - R42
     - Stopped, the corrector's sense mismatch drives a full-scale trim that keeps the d2s stopped.
     - blocks duty_cycle
     - Zero trim held while fclk is stopped (F400).
     - Forwarded-clock start bench at ss, 20 samples.
