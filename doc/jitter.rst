Jitter estimate
===============

Every figure on this page is an estimate. ngspice has no periodic noise analysis and its devices are
silent in a transient, so the integrated jitter is built from simulated sensitivities and device noise
and then run through the loop model. The figures come from one run of the jitter bench at typical
(``signoff sim signoff/plurell.toml jitter --corner tt`` on commit d661d38): schematic devices with
estimated wire loads for the DCO, the detector and the reference buffer, and ``plurell/model.py`` for
the loop.

1. Method
---------

The bench (``benches/jitter.py``) first finds the code that gives 1.0 GHz. Two kick-started probes of
dco_core give a first position, then three settled reads follow: 45 ns after the start kick, 20 ns after
a change of the fine code (which gives the local fine step) and 45 ns after the change to the final
code. Every later transient starts from the last read's node voltages, with no code change.

The ring's impulse sensitivity (ISF) comes from 22 charge kicks in one transient at T/200:
0.2 fC triangles on p1 (14 kicks) and 0.5 fC on the tail node t1 (8 kicks), spaced 2.5 periods apart on average. The rising
and falling crossings of all three stages are fitted together with one period, a smooth drift and one
timing step a kick; crossings less than a period after a kick are left out. The ISF of n1 is that of p1
half a period later.

Device noise is read at 16 bias points over one cycle of stage 1. Each stage-1 device is copied with its
four terminals held at the point's voltages; ``.noise`` (default solver) gives the white and flicker parts
of its drain current and an AC run gives its gm. The fractional frequency noise of a device whose noise
current flows from drain to source is

* white: S_y = mean(h_eff^2 S_white), with h_eff = h_source - h_drain over the cycle,
* flicker: S_y(f) = (mean(h_eff sqrt(S_flicker(f))))^2,

counted once for each of the three stages.

The ring's gains from its bias ports are read directly, by two more settled runs from the same state:
a DC current of 0.3 uA into the replica's output makes the op-amp move vr by about 1.3 mV with vn
unchanged, and 2 uA into vn moves vn by about 0.5 mV while the replica loop answers on vr, which the
first gain takes out. The ISF gives the same gains as 3 sum(mean(h_eff gm)) over the devices whose gate
is the port, and both are printed. A ``.noise`` run of the whole dco_core at its operating point, with
the output y = G_vn v(vn) + G_vr v(vr) from the direct gains, then gives the DAC and bias noise and the
op-amp and replica noise, each device in its own group.

The detector's noise is the sense-amplifier flip-flop's input-referred ``.noise``, integrated up to the
inverse of twice its integration window and divided by the divider output's slope, as the detector bench
reads it. The reference buffer's noise is its input-referred ``.noise`` at its trip point, integrated up
to the inverse of twice the pad edge's 30-70% time and divided by that edge's slope.

The loop model runs in its tracking gear for 16384 reference cycles after 2000 cycles of settling.
The DCO's frequency noise enters as a series with the spectrum found above (one value a reference
cycle, seeded), the detector's noise as the model's detector noise, and the reference buffer's as a
white reference phase. The output phase is integrated from 100 kHz to 31.25 MHz (Welch, Hann window).
Each source's share is its variance over that of the run with no noise, with the source alone; the
noiseless run's own variance is split into the sigma-delta's part (the open-loop phase of its residue,
an upper bound) and the bang-bang dither.

2. Results at typical
---------------------

Table 1 gives the bench's figures.

.. list-table:: Table 1. Jitter at typical, 1.0 GHz (estimate)
   :header-rows: 1
   :widths: 40 20 40

   * - figure
     - value
     - note
   * - integrated jitter, 100 kHz to 31.25 MHz (``rms_ps``)
     - 286 ps
     - limit 12 ps, stretch 8 ps: missed
   * - loss of lock flagged in the tracking gear (``loss_events``)
     - 2108
     - in 16384 cycles
   * - same loop with no device noise (``rms_noiseless_ps``)
     - 0.89 ps
     - bang-bang dither and sigma-delta only (deterministic, not random jitter)
   * - free DCO, 100 kHz to 31.25 MHz (``dco_free_rms_ps``)
     - 257 ps
     - no loop
   * - free DCO above 1.5 MHz (``dco_free_rms_above_1p5mhz_ps``)
     - 28.7 ps
     - what an ideal loop of 1.5 MHz would leave
   * - free DCO over one reference cycle (``dco_ref_cycle_jitter_ps``)
     - 17.5 ps
     - rms of x(t + 16 ns) - x(t)
   * - free DCO phase noise at 1 MHz (``dco_pn_1mhz_dbc``)
     - -73.6 dBc/Hz
     -
   * - operating point (``band``, ``code``, ``f_mhz``)
     - 7, 448, 999 MHz
     - settled read; fine step 49.7 kHz
   * - ISF fit residual (``isf_fit_residual_fs``)
     - 52.9 fs
     - numerical floor of the crossing times
   * - gain of vr and vn, read directly (``gain_vr_ppm_per_mv``, ``gain_vn_ppm_per_mv``)
     - 4948, 3966 ppm/mV
     - the other port held; used for the port noise
   * - gain of vr and vn from the ISF (``gain_vr_isf_ppm_per_mv``, ``gain_vn_isf_ppm_per_mv``)
     - 3717, 2161 ppm/mV
     - printed for comparison
   * - detector and reference buffer timing noise
     - 0.22, 0.23 ps rms
     - per decision, per edge
   * - CPU time of the run (``cpu_s``)
     - 686 s
     -

Table 2 gives the share of each source in the integrated jitter.

.. list-table:: Table 2. Shares of the integrated jitter (estimate)
   :header-rows: 1
   :widths: 50 20

   * - source
     - share (%)
   * - op-amp and replica, through vr (``share_opamp_replica_pct``)
     - 80.1
   * - DAC and bias, through vn (``share_dac_bias_pct``)
     - 14.1
   * - ring thermal: pairs, loads, tails
     - 5.71: 3.12, 1.20, 1.39
   * - ring flicker: pairs, loads, tails
     - 0.14: 0.087, 0.0076, 0.047
   * - detector (``share_detector_pct``)
     - 3.2e-05
   * - reference buffer (``share_refbuf_pct``)
     - 1.7e-05
   * - sigma-delta quantisation (``share_sigma_delta_pct``)
     - 1.7e-05
   * - bang-bang dither (``share_bang_bang_pct``)
     - 0.00084

The parts do not add exactly to the whole, because a bang-bang detector's gain depends on the total
noise: their root sum is 303 ps against 286 ps.

``doc/phase_noise_tt.png`` shows the free DCO's phase noise by source and the loop's output, from the
run on commit 2811d53 of section 6 (``make phase-noise-plot``).

3. Cross-check
--------------

The free-running ring's period jitter is predicted from the ISF of p1 with stationary white current noise
at the six outputs, each at the cycle mean of the white noise of the devices on that node
(1619 fs). A transient from the same settled state with seeded trrandom sources of that size (20 ps
samples, 30 periods at T/200) gives 1849 fs, a ratio of 1.14. With 30 periods the transient's own
figure is uncertain by about 13% (one sigma).

The bias-port gains are a second check. The ISF reads them 1.33 (vr) and 1.83 (vn) times lower than
the direct runs. The vn gain rests on the mean of the tail node's ISF, a small difference of large
values from eight kicks, so the port noise uses the direct gains; the ring's own device noise still
uses the ISF, which the trrandom check supports within its statistics.

4. Reading of the result
------------------------

The estimate misses the specification's 12 ps by a wide margin, and the loop model says why. Most of the
DCO's frequency noise is flicker from the replica loop, which sets vr, and the ring's loads follow vr
with a gain of 4948 ppm/mV. The device contributions of the same run's port noise
(``portnoise.raw`` in its run folder, read by hand) put the replica's two tail units first, with 73% of
the DCO's frequency noise at 100 kHz (97% of it flicker), then the op-amp's input pair (17%) and the
DAC's summing diode (4%). The ring's own tail noise matters far less, because a symmetric load holds
the delay at a fixed vr whatever the tail current. Over one reference cycle the free DCO's timing error
is 17.5 ps rms, while the tracking gear moves the phase by about 0.7 ps a cycle (kp LSB_t), so the gear
cannot follow and the model flags loss of lock.

The estimate points at the replica loop first: replica tail and op-amp input devices of much larger
area (flicker falls with W L), or a quieter way to set vr. Even an ideal loop of 1.5 MHz would leave
28.7 ps from this DCO, and above 1.5 MHz the ring's thermal noise lies only 4 to 6 dB below the
replica loop's, so both have to fall before 12 ps is in reach.

5. Not included
---------------

The estimate leaves out the noise that the d2s and the forwarded-clock buffer add after the ring, supply
and substrate noise, the reference source's own phase noise, mismatch, and every corner but typical.
signoff runs the bench at typical alone, since both of its rows name that corner.

6. Quieter DCO
--------------

The replica's relative current noise moves the ring's frequency one to one, because the op-amp changes
vr until the replica drops V_CM again and the ring, whose current did not change, takes the new load.
The summing stack's noise on vn does the same through the ring's and the replica's tails together. Both
are flicker of the tail unit's bottom device, and the op-amp's input pair adds its own noise to vr.
Three changes were made in turn, each measured with the jitter bench at typical (schematic DCO, loop
model, estimate). Table 3 gives the figures, with the starting commit first.

.. list-table:: Table 3. Jitter estimate at typical after each change
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - commit and change
     - ``rms_ps``
     - ``dco_pn_1mhz_dbc``
     - period jitter, ISF (fs)
     - ``dco_ref_cycle_jitter_ps``
     - ``loss_events``
     - shares: vr, vn, ring (%)
   * - bfc9bd4, start
     - 206
     - -75.2
     - 1498
     - 15.7
     - 4193
     - 75.9, 20.1, 4.1
   * - 5b97faa, replica 12 TU, op-amp pair W=8 L=2
     - 170
     - -78.5
     - 1451
     - 12.8
     - 528
     - 50.6, 36.9, 12.4
   * - 2811d53, tail unit's bottom device W=8 L=2
     - 155
     - -79.3
     - 1455
     - 12.6
     - 733
     - 82.2, 10.9, 6.9
   * - f7270cb, op-amp pair on 20 uA (not kept, F123)
     - 181
     - -80.6
     - 1412
     - 10.2
     - 0
     - 70.4, 13.9, 15.7

The third change failed the replica loop's phase margin at ff and was taken back. Its free DCO was the
quietest of the three, yet the loop read higher, so the loop model's response to a DCO this noisy
needs a look of its own. The first two changes were checked on the rows below; every other corner and
row was not run again.

.. list-table:: Table 4. Rows re-checked after the first two changes (schematic)
   :header-rows: 1
   :widths: 30 25 45

   * - bench and corner
     - commit
     - result
   * - opamp at tt, ss, ff
     - 5b97faa
     - pm_min 74.8, 75.0, 68.0 deg; settle 42, 58, 31 ns; rep_err under 0.1 mV
   * - opamp at ff
     - 2811d53
     - pm_min 68.1 deg, settle 32 ns, rep_err 0.081 mV
   * - dco at ff, -40 C
     - 5b97faa, 2811d53
     - fmin 781.8, 777.3 MHz; supply_sens 0.096, 0.105; interpolation 0.42, 0.41% (missed, 0.52% on bfc9bd4)
   * - dco at ss, 105 C
     - 5b97faa
     - fmax 1343.7 MHz, supply_sens 0.120, settling 0.086%, interpolation 0.085%
   * - dac at tt
     - 2811d53
     - band step 511.2 LSB, startup 3.75 us, band settle 8.3 ns


The first two changes are not in the netlists of this landing. They were checked only on the rows of
Table 4, and even the better of them leaves the estimate at 155 ps, so the DCO that CI simulates is the
one before them. Quieter sources alone, at 2 to 5 dB a step, will not reach 12 ps; the op-amp needs its
compensation designed again with a larger pair, or the ring a smaller sensitivity to vr.
