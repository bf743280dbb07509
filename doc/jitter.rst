Jitter estimate
===============

Every figure on this page is an estimate. ngspice has no periodic noise analysis and its devices are
silent in a transient, so the integrated jitter is built from simulated sensitivities and device noise
and then run through the loop model. Unless a line says otherwise, the figures come from one run of
the jitter bench at typical (``signoff sim signoff/plurell.toml jitter --corner tt`` on commit
523764d): schematic devices with estimated wire loads for the DCO, the detector and the reference
buffer, and ``plurell/model.py`` for the loop.

1. Method
---------

1.1 The DCO's frequency noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``plurell/dco_noise.py`` measures the fractional frequency noise S_y of the free-running DCO. The
jitter bench and the model bench share this code, each running it on its own corner.

The jitter bench first finds the code that gives 1.0 GHz. Three kick-started probes of dco_core at
code 512 of bands 2, 6 and 14, each read from 4 to 14 ns, give a first position on the straight line
between the two probes on either side of 1.0 GHz. The read holds five rises down to 0.4 GHz, which
band 2 needs at ss (F227). Three reads follow: 45 ns after the start kick, 20 ns after a change of the
fine code by 64 LSB or more (the two give the local fine step) and 45 ns after the change to the
final code. Where the fine rail leaves no room towards 1.0 GHz, the second read steps away from it.
A final code outside the fine range moves the search to the band that holds that position nearest
its centre, up to three bands (F205). A fine step that is not finite and positive, or a position
beyond the ladder, stops the bench with a message.

Every one of these reads is held. It covers 12 periods and is read again 20 ns on from its own state
until its periods, taken in pairs, spread by 0.02% at most, four reads at most. Pairs are used
because single periods alternate by about 0.02% at 55 steps a period on a settled ring. The replica
loop of a wider ring still rings 45 ns after a start kick, and a read there puts the fine step, the
kicks' fit and the base of the gain reads off (F225, F226). Every later transient starts from the last read's node
voltages, with no code change.

The ring's impulse sensitivity (ISF) comes from 30 charge kicks in one transient at T/200: 0.2 fC
triangles on p1 (14 kicks) and 0.5 fC on each of the tail nodes t1 and u1 (8 kicks each), spaced 2.5
periods apart on average. The rising and falling crossings of all three stages are fitted together
with one period, a smooth drift and one timing step a kick; crossings less than a period after a kick
are left out. The ISF of n1 is that of p1 half a period later. Because every other kick lands half a
period later than planned, the 14 kicks on p1 fall on 7 phases, two kicks each (F182).

Device noise is read at 16 bias points over one cycle of stage 1. Each stage-1 device is copied with its
four terminals held at the point's voltages; ``.noise`` (default solver) gives the white and flicker parts
of its drain current and an AC run gives its gm. The fractional frequency noise of a device whose noise
current flows from drain to source is

* white: S_y = mean(h_eff^2 S_white), with h_eff = h_source - h_drain over the cycle,
* flicker: S_y(f) = (mean(h_eff sqrt(S_flicker(f))))^2,

counted once for each of the three stages.

The ring's gains from its bias ports are read directly, by two more settled runs from the same state,
which run beside the kick run: a DC current of 0.3 uA into the replica's output makes the op-amp move
vr by about 1.3 mV with vn unchanged, and 2 uA into vn moves vn by about 0.5 mV while the replica loop
answers on vr, which the first gain takes out. The ISF gives the same gains as 3 sum(mean(h_eff gm))
over the devices whose gate is the port, and both are printed. A ``.noise`` run of the whole dco_core
at its operating point, with the output y = G_vn v(vn) + G_vr v(vr) from the direct gains, then gives
the DAC and bias noise and the op-amp and replica noise, each device in its own group.

The total S_y is fitted with white and flicker FM, S_y = h0 + h_flicker / f, by non-negative least
squares on the relative error over 100 kHz to 31.25 MHz, the band of the jitter row. The fit fails when
it misses any offset in that band by more than 3 dB. The random walk of the DCO's timing over one
reference cycle from the white part alone is

  sigma_w = sqrt(h0 / (2 f_ref)),

so white FM at -93 dBc/Hz at 1 MHz from 1.0 GHz (h0 = 1.0e-15 /Hz) gives 2.8 ps at 62.5 MHz.
``sigma_w_ps`` replaces the former ``dco_ref_cycle_jitter_ps``, which integrated S_y from 1 kHz to
31.25 MHz only. On this spectrum that kept 77% of the white variance and added 8 ps of flicker (F180).

1.2 Detector and reference buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector's noise is the sense-amplifier flip-flop's input-referred ``.noise``, integrated up to the
inverse of twice its integration window and divided by the divider output's slope, as the detector bench
reads it. The reference buffer's noise is its input-referred ``.noise`` at its trip point, integrated up
to the inverse of twice the pad edge's 30-70% time and divided by that edge's slope.

1.3 Loop model
~~~~~~~~~~~~~~

The loop model runs in its tracking gear for 16384 reference cycles after 2000 cycles of settling, once
for each of the seeds 7, 8 and 9. The DCO's frequency noise enters as a series with the measured
spectrum of each source group (one value a reference cycle), the detector's noise as the model's
detector noise, and the reference buffer's as a white reference phase. The output phase is integrated
from 100 kHz to 31.25 MHz (Welch, Hann window), and ``rms_ps`` is the worst of the three seeds.

A run in which the model flags a loss of lock gives no jitter figure, because a slew-limited loop's
output follows the model's own limits and not the DCO. ``loss_events`` counts the losses of all three
seeds, and the row ``jitter_loss_events`` requires zero. Each source's share is its variance over that
of the run with no noise, with the source alone; the noiseless run's own variance is split into the
sigma-delta's part (the open-loop phase of its residue, an upper bound) and the bang-bang dither.
Shares are computed only from seeds whose runs all kept lock, with the variances averaged over those
seeds (``share_seeds`` gives their number). When no seed is left, the bench prints no share and says so.

2. Results at typical
---------------------

Table 1 gives the bench's figures.

.. list-table:: Table 1. Jitter at typical, 1.0 GHz (estimate)
   :header-rows: 1
   :widths: 44 18 38

   * - figure
     - value
     - note
   * - integrated jitter, 100 kHz to 31.25 MHz, worst seed (``rms_ps``)
     - 251.9 ps
     - limit 12 ps, stretch 8 ps: missed, and void (every seed lost lock)
   * - seeds 7, 8, 9 (``rms_seed7_ps`` and so on)
     - 251.9, 234.4, 219.9 ps
     -
   * - losses of lock flagged, all seeds (``loss_events``)
     - 7047
     - 960, 3235, 2852 in 16384 cycles each; limit 0
   * - seeds whose runs all kept lock (``share_seeds``)
     - 0
     - no shares
   * - same loop with no device noise (``rms_noiseless_ps``)
     - 0.75 ps
     - bang-bang dither and sigma-delta only (deterministic, not random jitter)
   * - DCO timing over one reference cycle, white FM (``sigma_w_ps``)
     - 15.5 ps
     - the tracking gear corrects about 0.7 ps a cycle
   * - flicker corner of S_y (``flicker_corner_khz``)
     - 838 kHz
     - h_flicker / h0
   * - white FM as phase noise at 1 MHz (``dco_white_dbc_1mhz``)
     - -78.2 dBc/Hz
     - h0 = 3.0e-14 /Hz
   * - free DCO phase noise at 1 MHz (``dco_pn_1mhz_dbc``)
     - -75.4 dBc/Hz
     - white and flicker
   * - free DCO, 100 kHz to 31.25 MHz (``dco_free_rms_ps``)
     - 194.8 ps
     - no loop
   * - free DCO above 1.5 MHz (``dco_free_rms_above_1p5mhz_ps``)
     - 24.8 ps
     - what an ideal loop of 1.5 MHz would leave
   * - operating point (``band``, ``code``, ``f_mhz``)
     - 5, 708, 1001.4 MHz
     - settled read; fine step 83.7 kHz
   * - ISF fit residual (``isf_fit_residual_fs``)
     - 35.6 fs
     - numerical floor of the crossing times
   * - gain of vr and vn, read directly (``gain_vr_ppm_per_mv``, ``gain_vn_ppm_per_mv``)
     - 4749, 3963 ppm/mV
     - the other port held; used for the port noise
   * - gain of vr and vn from the ISF (``gain_vr_isf_ppm_per_mv``, ``gain_vn_isf_ppm_per_mv``)
     - 3272, 1951 ppm/mV
     - printed for comparison
   * - detector and reference buffer timing noise
     - 0.23, 0.23 ps rms
     - per decision, per edge
   * - CPU time of the DCO's measurement, of the whole run (``dco_noise_cpu_s``, ``cpu_s``)
     - 244 s, 521 s
     - 375 s of wall time, with the machine's load average near 7

Table 2 splits the free DCO's S_y by source group, from the same run's ``phase_noise.csv``. The loop's
shares are not given, because every seed lost lock.

.. list-table:: Table 2. S_y of the free DCO by source (1/Hz, estimate)
   :header-rows: 1
   :widths: 40 20 20 20

   * - source
     - 100 kHz
     - 1 MHz
     - 10 MHz
   * - op-amp and replica, through vr
     - 2.26e-13 (89%)
     - 4.79e-14 (83%)
     - 2.49e-14 (79%)
   * - DAC and bias, through vn
     - 2.09e-14 (8%)
     - 3.93e-15 (7%)
     - 1.11e-15 (4%)
   * - ring thermal
     - 5.5e-15 (2%)
     - 5.5e-15 (10%)
     - 5.5e-15 (17%)
   * - ring flicker
     - 7.7e-16
     - 7.3e-17
     - 7.8e-18
   * - total
     - 2.53e-13
     - 5.74e-14
     - 3.15e-14

The fit of h0 + h_flicker / f is within 0.4 dB of the total over 100 kHz to 31.25 MHz.
``doc/phase_noise_tt.png`` shows the free DCO's phase noise by source and the loop's output, from the
run on commit 2811d53 of section 7 (``make phase-noise-plot``).

3. The model bench's measurement
--------------------------------

``dco_noise.measure()`` is the same measurement made shorter, so that the model bench can run it at
every corner. It takes 8 kicks on p1 and 4 on each tail node, and its code search is shorter. After
the probe of section 1.1, each read covers 12 periods and starts from the state of the read before
it (the first from the start kick). A read more than 2% from 1.0 GHz moves the code, 45 ns before
the next read, along the secant of its own last two reads, or along the probe's line after the
first. Within one band that secant is the fine step. A read within 2% whose periods spread by
0.02% at most is the operating point, and one that spreads more is read again 20 ns on. The
search stops with a message after six reads, at either end of the ladder, or where the code does
not settle. The model bench then measures again at its tuning curve's 1.0 GHz code (F194), which
is held as in section 1.1. Stage 1's tail nodes map onto themselves when p1 and n1 swap, so their
ISF repeats every half cycle, and their 4 kicks are spread over half a cycle. The gain reads run
beside the kick run, so at most two ngspice runs go side by side.

The jitter bench runs ``measure()`` beside its own measurement and prints the comparison, which the row
``dco_noise_agreement`` holds to 2 dB. Table 3 gives both methods on today's ring and on the ring
eight times wider (scratch, ring and replica devices and op-amp stage 2 eight times as wide).

.. list-table:: Table 3. Full and short measurement of S_y at typical (schematic, estimate)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - today's ring, full
     - today's ring, ``measure()``
     - wider ring, full
     - wider ring, ``measure()``
   * - band, code
     - 6, 180
     - 6, 386
     - 3, 473
     - 3, 449
   * - frequency
     - 1000.0 MHz
     - 1017.7 MHz
     - 1000.2 MHz
     - 997.4 MHz
   * - white level h0
     - 2.97e-14 /Hz
     - 2.76e-14 /Hz (-0.31 dB)
     - 1.76e-14 /Hz
     - 1.77e-14 /Hz (+0.02 dB)
   * - sigma_w
     - 15.41 ps
     - 14.86 ps
     - 11.88 ps
     - 11.91 ps
   * - flicker corner
     - 854 kHz
     - 839 kHz
     - 956 kHz
     - 958 kHz
   * - total S_y at 1 MHz
     - 5.73e-14 /Hz
     - 5.28e-14 /Hz (-0.36 dB)
     - 3.65e-14 /Hz
     - 3.67e-14 /Hz (+0.03 dB)
   * - largest difference of the total S_y, 100 kHz to 31.25 MHz
     -
     - 0.38 dB
     -
     - 0.03 dB
   * - CPU time
     - 304 s
     - 160 s
     - 523 s
     - 322 s

Both pairs of columns come from ``signoff sim signoff/plurell.toml jitter --corner tt`` on commit
d4abfad (figures ``sigma_w_ps``, ``flicker_corner_khz``, ``band``, ``code``, ``f_mhz``,
``dco_noise_cpu_s`` and ``quick_*``; S_y at 1 MHz from the run's ``phase_noise.csv``). Today's ring
is a scratch copy of the tree with the analog netlists of the main line (commit 68df00b), and the
wider ring is that of commit 2cc82df, both with the machine's load average between 1.5 and 3.5.

On today's ring the short search stops at its first read, 1.8% above 1.0 GHz with its periods
spread by 0.009%, which lowers S_y by about 0.35 dB. On the wider ring it takes three reads. The
probe's line puts the first 5.2% high (band 4, code 419), the second lands 0.16% from 1.0 GHz at
band 3, code 449 but still rings (0.066%), and the third, 20 ns on, spreads by 0.009%.

The full search on today's ring now ends at band 6, code 180, where Table 1's run ended at band 5,
code 708. Its sigma_w (15.41 against 15.49 ps) and flicker corner (854 against 838 kHz) moved by
less than the two methods differ, and its fine step is 85.9 kHz. On the wider ring the held reads
give a fine step of 115.9 kHz, where reads in the ringing had given 83.8 and 103.0 kHz (F226).

Before the reads were held, the short measurement read the wider ring 3.9 dB high (sigma_w 18.9
against 12.0 ps at band 3, code 439), because its operating point lay in the replica loop's ringing
45 ns after the start kick (F225). Today's ring has settled there.

CPU time grows with the machine's load, and it varies from run to run: on commit b997fed, with a
10 ns probe, the same two short measurements took 207 and 244 s. Scratch runs of ``measure()`` with
the header and cells of those runs, made minutes apart on commit b997fed, give a fairer comparison.
On today's ring it took 149 s, against 143 s for the search before F204 (the main line's code), 7 s
of it for the third probe. On the wider ring it took 250 s, of which the probe took 20 s and the
three reads 84 s. The 14 ns probe of F227 should add about 40% to the probe's share (not
measured apart). The full
measurement took 523 s on the wider ring against 304 s on today's ring, because its search read two
bands and held every read until it had settled.

4. Cross-check
--------------

The free-running ring's period jitter is predicted from the ISF of p1 with stationary white current noise
at the six outputs, each at the cycle mean of the white noise of the devices on that node (1555 fs). A
transient from the same settled state with seeded trrandom sources of that size (20 ps samples, 30
periods at T/200) gives 1205 fs, a ratio of 0.78. With 30 periods the transient's own figure is
uncertain by about 13% (one sigma), so the two differ by 1.7 sigma. On commit d661d38 the same check
read 1.14.

The bias-port gains are a second check. The ISF reads them 1.45 (vr) and 2.03 (vn) times lower than
the direct runs. The vn gain rests on the mean of the tail node's ISF, a small difference of large
values from eight kicks, so the port noise uses the direct gains; the ring's own device noise still
uses the ISF.

5. Reading of the result
------------------------

The estimate misses the specification's 12 ps by a wide margin, and it is no jitter figure yet: every
seed loses lock, and the three seeds spread from 220 to 252 ps. The loop is overloaded by the DCO's
white FM. Above about 0.9 MHz S_y is white (h0 = 3.0e-14 /Hz, -78.2 dBc/Hz at 1 MHz), so the DCO's
timing walks 15.5 ps rms in one reference cycle, against about 0.7 ps a cycle (kp LSB_t) that the
tracking gear can correct.

Most of that floor comes from the replica loop through vr (79% of S_y at 10 MHz). Of the port noise
at 10 MHz (``portnoise.raw`` of the run, read by hand), the replica's bottom tail device gives 35%
(three quarters of it thermal), the op-amp's input pair 28% and its tail 10%, mostly thermal. The
replica's relative current noise reaches the frequency with an exponent near
1.4, not one to one: 1% more replica current (0.63 uA of 63.4 uA, into the replica's tail node) raised
the frequency by 1.37% from the settled state at band 5, code 708 (scratch, commit 62ec545). The ring's
own thermal noise is 5.5e-15 /Hz (about -86 dBc/Hz at 1 MHz), 17% of the floor. Below the 838 kHz
corner the replica loop's flicker rises above the floor, and it carries most of the free DCO's 195 ps
from 100 kHz, which a working loop would remove.

A loop of this kind needs white FM at or below -93 dBc/Hz at 1 MHz (sigma_w at most 2.8 ps) and a
flicker corner at or below about 100 kHz, which is about 15 dB below today's white floor
(Design review, R19).

6. Not included
---------------

The estimate leaves out the noise that the d2s and the forwarded-clock buffer add after the ring, supply
and substrate noise, the reference source's own phase noise, mismatch, and every corner but typical.
signoff runs the bench at typical alone, since its rows name that corner.

7. Quieter DCO
--------------

*Correction*: the first paragraph below calls the noise flicker and the replica's mapping one to one.
Above about 0.9 MHz the floor is white, and the replica's relative current noise reaches the frequency
with an exponent near 1.4 (section 5). The column ``dco_ref_cycle_jitter_ps`` of Table 4 is the former
figure, integrated from 1 kHz (section 1.1), and each ``rms_ps`` in it is one seed of a loop that lost
lock (F180). The rest of this section stands as it was written.

The replica's relative current noise moves the ring's frequency one to one, because the op-amp changes
vr until the replica drops V_CM again and the ring, whose current did not change, takes the new load.
The summing stack's noise on vn does the same through the ring's and the replica's tails together. Both
are flicker of the tail unit's bottom device, and the op-amp's input pair adds its own noise to vr.
Three changes were made in turn, each measured with the jitter bench at typical (schematic DCO, loop
model, estimate). Table 4 gives the figures, with the starting commit first.

.. list-table:: Table 4. Jitter estimate at typical after each change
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

.. list-table:: Table 5. Rows re-checked after the first two changes (schematic)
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
Table 5, and even the better of them leaves the estimate at 155 ps, so the DCO that CI simulates is the
one before them. Quieter sources alone, at 2 to 5 dB a step, will not reach 12 ps; the op-amp needs its
compensation designed again with a larger pair, or the ring a smaller sensitivity to vr.

8. Gear gains in the DCO's own noise
------------------------------------

A bang-bang detector's gain is about sqrt(2/pi)/sigma_e, so both gears' bandwidths fall as the
jitter at the detector rises, and they are chosen on the bandwidth measured with the DCO's white and
flicker FM in the plant. ``make gear-study`` runs ``benches/gear_study.py``, which calls the loop
model's own functions: ``bandwidths_from_reset`` on the committed fits (tests/cases/dco_fits.toml),
the tracking gear's jitter in the form of section 1.3 (p = 6,600, N = 16, detector noise 0.3 ps,
seeds 7 to 9, band 100 kHz to 31.25 MHz over cycles 2,000 to 18,384), and the model test's ramp
(the specification's rate over its first 4 ms at N = 16, the plant of the model tests). The DCO's
noise is given by sigma_w and the flicker corner f_c, with h_flicker = f_c h0. Three register pairs
are run, and each pair's tracking figures barely depend on its KP_ACQ, nor its acquisition figures
on its KP_TRK. Every figure in this section is from the model, from one run of ``make gear-study``
on commit aa0188c (1329 CPU-s, two processes). The limits are a tracking bandwidth of at most
1.5 MHz (aim 1.25 to 1.4 MHz), an acquisition bandwidth of 4 to 6 MHz, both in the DCO's noise at
every corner and ratio, and 100 ps in the ramp. Noise-free bandwidths are printed beside them and
gate nothing.

8.1 Bandwidths over the noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Table 6 gives both gears' bandwidths (MHz) and the tracking gear's jitter (ps rms) at tt_25, N = 16,
from sigma_w 2 to 6 ps. A dash is a loop that slips, which has no bandwidth.

.. table:: Table 6. Bandwidths and jitter against the DCO's noise, tt_25 at N = 16 (model)

   ============  ============  =======  ==========  =======  =======  ==========  =======  =======  ==========  ========
   sigma_w (ps)  corner (MHz)  trk 300  jitter 300  acq 880  trk 320  jitter 320  acq 760  trk 340  jitter 340  acq 1000
   ============  ============  =======  ==========  =======  =======  ==========  =======  =======  ==========  ========
   noise-free                   2.04                 5.97     2.21                 5.23     2.31                 6.73
   2.0           0.1            1.52      4.7        5.51     1.69      4.6        4.80     1.85      4.5        6.43
   2.0           0.4            1.32      5.3        5.49     1.49      5.1        4.74     1.63      4.9        6.31
   2.0           1.6            0.83      9.0        5.22     0.92      8.3        4.51     1.00      7.8        6.05
   2.4           0.1            1.32      5.9        5.41     1.47      5.8        4.68     1.60      5.6        6.25
   2.4           0.4            1.15      7.1        5.29     1.24      6.9        4.58     1.32      6.4        6.13
   2.4           1.6            0.48     16.1        4.96     0.67     14.8        4.25     0.76     12.7        5.78
   2.8           0.1            1.17      7.5        5.22     1.26      7.2        4.50     1.35      7.0        6.00
   2.8           0.4            0.92      9.7        5.12     1.04      9.1        4.41     1.15      8.4        5.89
   2.8           1.6            0.30     23.3        4.58     0.45     21.2        3.86     0.46     19.5        5.40
   3.2           0.1            0.99      9.3        4.99     1.13      8.9        4.28     1.20      8.4        5.73
   3.2           0.4            0.78     12.6        4.89     0.86     11.8        4.20     0.92     11.1        5.65
   3.2           1.6           --        32.3        4.30     0.27     30.1        3.48     0.27     27.0        4.99
   4.0           0.1            0.77     13.8        4.54     0.83     13.0        3.73     0.90     12.4        5.29
   4.0           0.4            0.47     20.5        4.31     0.48     18.6        3.49     0.62     17.6        5.06
   4.0           1.6           --        65.8        3.44    --        60.8        2.60    --        57.0        4.28
   6.0           0.1            0.43     33.0        3.08     0.45     29.9        2.40     0.46     27.5        3.85
   6.0           0.4            0.27     51.2        2.76     0.28     47.8        2.12     0.28     45.0        3.50
   6.0           1.6           --       150.3        1.65    --       169.7        1.34    --       135.7        2.08
   ============  ============  =======  ==========  =======  =======  ==========  =======  =======  ==========  ========

The tracking bandwidth falls by about a quarter from 2.4 to 3.2 ps and by about half or more when
the flicker corner moves from 0.1 to 1.6 MHz. The acquisition gear falls more slowly. Over the fits
and ratios of Table 7 the tracking gear's worst is about 13% above its figure at tt_25, N = 16, and
the acquisition gear's lowest about 7% below.

8.2 Every fit and ratio
~~~~~~~~~~~~~~~~~~~~~~~

Table 7 gives the bandwidths (MHz) at sigma_w 2.8 ps with a 100 kHz corner, the quietest DCO
expected and so the widest loop, on every committed fit and ratio, each beside its noise-free
figure ("free").

.. table:: Table 7. Bandwidths at sigma_w 2.8 ps, 100 kHz corner, every fit and ratio (model)

   ======  ==  =======  =====  ===========  =====  =======  =====  ===========  =====  =======  =====  ===========  =====
   fit     N   trk 300  free   acq 880      free   trk 320  free   acq 760      free   trk 340  free   acq 1000     free
   ======  ==  =======  =====  ===========  =====  =======  =====  ===========  =====  =======  =====  ===========  =====
   tt_25   14   1.19     2.03   5.15         5.86   1.32     2.18   4.39         5.14   1.40     2.30   5.98         6.58
   tt_25   16   1.17     2.04   5.22         5.97   1.26     2.21   4.50         5.23   1.35     2.31   6.00         6.73
   tt_25   18   1.23     2.11   5.21         5.97   1.30     2.22   4.50         5.25   1.53     2.36   5.99         6.72
   tt_m40  14   1.29     2.08   5.13         5.89   1.42     2.23   4.44         5.16   1.49     2.32   6.09         6.68
   tt_m40  16   1.29     2.17   5.29         6.02   1.42     2.28   4.61         5.30   1.56     2.42   6.10         6.78
   tt_m40  18   1.18     2.01   5.02         5.80   1.23     2.13   4.34         5.09   1.39     2.30   5.79         6.54
   tt_105  14   1.19     2.03   5.12         5.86   1.31     2.21   4.41         5.15   1.41     2.31   6.00         6.62
   tt_105  16   1.20     2.05   5.08         5.85   1.28     2.19   4.43         5.14   1.41     2.32   5.87         6.58
   tt_105  18   1.20     2.06   5.05         5.87   1.28     2.19   4.38         5.17   1.45     2.32   5.88         6.62
   ss_m40  14   1.31     2.11   5.09         5.89   1.39     2.19   4.41         5.10   1.52     2.35   6.01         6.63
   ss_m40  16   1.19     1.98   4.84         5.58   1.23     2.06   4.18         4.89   1.30     2.19   5.55         6.33
   ss_m40  18   1.15     1.99   5.04         5.80   1.24     2.14   4.32         5.10   1.38     2.28   5.81         6.52
   ss_105  14   1.24     2.08   5.21         5.95   1.34     2.22   4.47         5.20   1.45     2.33   6.07         6.63
   ss_105  16   1.20     2.04   5.07         5.82   1.27     2.17   4.41         5.11   1.39     2.30   5.81         6.55
   ss_105  18   1.22     2.09   5.17         5.93   1.30     2.22   4.42         5.20   1.51     2.35   5.86         6.65
   ff_m40  14   1.29     2.08   5.19         5.96   1.40     2.23   4.41         5.15   1.46     2.32   6.03         6.58
   ff_m40  16   1.22     2.06   5.05         5.76   1.30     2.18   4.41         5.09   1.44     2.30   5.80         6.49
   ff_m40  18   1.19     2.05   5.07         5.82   1.25     2.16   4.34         5.11   1.45     2.31   5.82         6.65
   ff_105  14   1.29     2.11   5.19         5.93   1.38     2.22   4.49         5.22   1.50     2.36   6.07         6.67
   ff_105  16   1.27     2.11   5.21         5.97   1.35     2.23   4.51         5.22   1.51     2.37   5.99         6.69
   ff_105  18   1.24     2.10   5.18         5.93   1.33     2.23   4.42         5.22   1.54     2.36   5.92         6.67
   worst        1.31            4.84-5.29           1.42            4.18-4.61           1.56            5.55-6.10
   ======  ==  =======  =====  ===========  =====  =======  =====  ===========  =====  =======  =====  ===========  =====

8.3 Temperature ramp
~~~~~~~~~~~~~~~~~~~~

Table 8 gives the test ramp's largest phase error (ps), with its unlocked cycles and hops in
parentheses, at noise seed 1 as the model test runs it.

.. table:: Table 8. Test ramp at N = 16, noise seed 1 (model)

   ======  ============  ============  ============  ============  ============
   corner  sigma_w (ps)  corner (MHz)  300/880       320/760       340/1000
   ======  ============  ============  ============  ============  ============
   tt      2.8           0.1           95.7 (0, 1)   86.7 (0, 1)   82.4 (0, 1)
   tt      2.8           0.4           137.7 (0, 1)  129.2 (0, 1)  118.8 (0, 1)
   tt      3.0           0.1           115.5 (0, 1)  101.7 (0, 1)  91.4 (0, 1)
   tt      3.2           0.1           129.2 (0, 1)  116.1 (0, 1)  108.6 (0, 1)
   tt      4.0           0.4           240.9 (0, 1)  227.6 (0, 1)  212.9 (0, 1)
   ss      2.8           0.1           113.9 (0, 1)  102.7 (0, 1)  88.8 (0, 1)
   ff      2.8           0.1           102.5 (0, 1)  93.2 (0, 1)   84.3 (0, 1)
   ======  ============  ============  ============  ============  ============

Table 9 repeats the chosen pair's ramp at the quietest noise with two more noise seeds.

.. table:: Table 9. Test ramp of KP_TRK 320, KP_ACQ 760 at sigma_w 2.8 ps, 100 kHz corner (model)

   ====  ===========  ============  ===========
   seed  tt           ss            ff
   ====  ===========  ============  ===========
   1     86.7 (0, 1)  102.7 (0, 1)  93.2 (0, 1)
   2     60.9 (0, 1)  71.9 (0, 1)   60.3 (0, 1)
   3     71.2 (0, 1)  78.7 (0, 1)   74.5 (0, 1)
   ====  ===========  ============  ===========

8.4 Chosen gains
~~~~~~~~~~~~~~~~

No fixed pair serves every corner and ratio over the noise the quiet DCO can have (sigma_w 2.8 to
4.5 ps, flicker corner 0.1 to 0.8 MHz). The tracking bound is set by the quietest DCO and the ramp
by the noisiest. KP_TRK 340 holds the test ramp at 2.8 ps but reaches 1.56 MHz there. KP_TRK 300
stays within 1.31 MHz but misses the ramp at ss and ff (113.9 and 102.5 ps). With a 400 kHz corner
even KP_TRK 340 misses it (118.8 ps at tt), and at 3.2 ps it reads 108.6 ps (F361). The acquisition gear would serve most of
the range at KP_ACQ 940 (4.66 MHz at 4.0 ps with a 400 kHz corner), but that gain widens the drift
hop's excursion beyond 100 ps (F362).

The reset values below keep the tracking bandwidth within its bound with margin at the quietest
noise and come closest to the ramp there. Table 10 gives them with their figures at sigma_w 2.8 ps
and a 100 kHz corner over every fit and ratio.

.. table:: Table 10. Reset gains and their margins (model)

   ==========  =====  ==============  =============  ===========================================
   register    reset  in noise (MHz)  noise-free     margin at 2.8 ps, 100 kHz
   ==========  =====  ==============  =============  ===========================================
   GAIN_TRK_P  320    1.23-1.42       2.06-2.28      0.08 MHz to 1.5 MHz; ramp 102.7 ps at ss
   GAIN_TRK_I  11     as above        as above       ki unchanged
   GAIN_ACQ_P  760    4.18-4.61       4.89-5.30      0.18 MHz to 4 MHz
   GAIN_ACQ_I  48     as above        as above       unchanged
   ==========  =====  ==============  =============  ===========================================

Judged from Tables 6 and 7, both bandwidth limits hold with margin only from about 2.7 to 3.0 ps
with a 100 kHz corner. Below about 2.7 ps the fits' worst tracking bandwidth passes 1.5 MHz (1.47
MHz at 2.4 ps at tt_25, N = 16 alone), while at every higher noise the tracking bound holds. The
acquisition gear falls under 4 MHz at 2.8 ps with a 1.6 MHz corner (3.86 MHz) and at 4.0 ps with a
100 kHz corner (3.73 MHz). With noise seed 1 the test ramp misses at every noise of Table 8: at
2.8 ps with a 100 kHz corner it reads 86.7, 102.7 and 93.2 ps at tt, ss and ff, so the model test
of the ramp stays a listed miss. With seeds 2 and 3 it holds at every corner
(60.3 to 78.7 ps). The tracking gear's jitter falls from 11.2 ps at the former KP_TRK 180 to 7.2 ps.

The IP does not carry KP_TRK 320 yet. On the joined quiet DCO the transistor loop bench's recovery
from the 200 ps step overshoots the 50 ps bound at ss and ff with that gain, and the model's
agreement reads 54.3 % at ss (F252, CI rehearsal on commit f558b12). GAIN_TRK_P therefore resets
to 180, under which the loop bench at ss agrees within 2.9 % (commit 67ac8cf), and Table 10 gives
the gain that the tracking gear takes once the model carries the DCO's fine-step response.

9. Self-holding tracking gear
-----------------------------

No fixed KP_TRK holds the tracking bandwidth over the quiet DCO's noise (section 8), so a
background loop on the tracking gear's own decisions was tried that sets KP_TRK while the loop
tracks, after Mercandelli et al., "A Background Calibration Technique to Control the Bandwidth of
Digital PLLs" (IEEE JSSC, 2018). Three laws were run in the loop model. Each sums an estimator
over blocks of 256 decisions and then moves kp by kp (target - sum) / 2^s, so a step is the same
fraction of kp at every noise. kp starts at its lower bound of 256 and is limited to 4095, the
first 512 blocks take a step four times larger, and a block that holds a run of 256 equal
decisions moves nothing. The laws live in ``benches/gear_hold_study.py`` (``make
gear-hold-study``), which sets the KP register of ``simulate`` in every tracking cycle through its
``kp_trk`` argument. The twin, the RTL and the model's defaults carry no law.

A law adapts at p = 6,600, N = 16, detector noise 0.3 ps, with the DCO's white and flicker FM of
section 8 (noise seed (7, 16)) and no reference modulation. Its kp is read over the second half of
the run (5th, 50th and 95th percentiles), and the spread is the larger distance of the 5th or
95th from the median. The bandwidth is then swept by ``transfer_bandwidth`` (10 ps peak) with kp
held as a fixed KP_TRK and the dither off, at the 5th and at the 95th percentile. The convergence
time is the first block end at which kp comes within 4% of its settled median (0 for a law that
settles at its lower bound). A law is accepted
when its bandwidth at both percentiles lies within 1.25 to 1.4 MHz and its spread within 4% at
every noise of the grid (sigma_w 2 to 6 ps, flicker corner 0.1 to 1.6 MHz). Every figure in this
section is from the model, from one run of ``make gear-hold-study`` on commit c3818f4
(1145 CPU-s, two processes).

9.1 Laws
~~~~~~~~

Table 11 gives the three laws. The decisions enter as s_k = +1 (divided clock early) or -1. Each
target was read at sigma_w 2.8 ps with a 100 kHz corner, where kp 300 to 310 gives about
1.32 MHz.

.. table:: Table 11. Laws tried

   ==================  ============================================  ============  ==  =========
   law                 estimator each decision                       target        s   cycles
   ==================  ============================================  ============  ==  =========
   sign changes        1 when s_k differs from s_(k-1)               41 (0.160)    11  300,000
   lag difference      s_k s_(k-1) - s_k s_(k-12)                    169 (0.660)   12  300,000
   dither correlation  s_k (d_(k-2) + d_(k-3) + d_(k-4) + d_(k-5))   59 (0.230)    16  1,200,000
   ==================  ============================================  ============  ==  =========

The lag difference takes the correlation at lag 12 as the flicker's part and removes it from that
at lag 1. The dither correlation adds d_k times half the scaled kp to the code in every cycle,
d_k = +-1 from a 23-bit LFSR (x^23 + x^18 + 1). The model applies it as the DCO frequency step
that this code step makes, without the sigma-delta's rounding. The code acts 1.5 cycles after its decision, so a dither bit moves
the phase error from two cycles on, and its correlation with the decisions peaks three cycles on.
That correlation is the detector's gain times the dither step, and with the dither a fixed
fraction of kp it is set by the loop gain alone, whatever the noise's spectrum. The dither adds a
phase step of half kp (0.6 ps at kp 320) a cycle, small beside sigma_w.

9.2 Settled kp and bandwidth over the noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Table 12 gives the dither correlation over the grid: kp's percentiles, its spread (%), the
convergence time (thousands of cycles) and the bandwidth (MHz) held at kp's 5th and 95th
percentiles.

.. table:: Table 12. Dither correlation over the noise, held at kp 5% and 95% (model)

   ============  ============  =====  ======  ======  ======  =========  ========  =========  ======
   sigma_w (ps)  corner (MHz)  kp 5%  kp 50%  kp 95%  spread  converged  bw at 5%  bw at 95%  in aim
   ============  ============  =====  ======  ======  ======  =========  ========  =========  ======
   2.0           0.1           256    256     257     0.4     0           1.33      1.33      yes
   2.0           0.4           256    256     259     1.2     0           1.17      1.23      no
   2.0           1.6           311    318     321     2.2     64          1.03      1.07      no
   2.4           0.1           265    268     272     1.5     3           1.22      1.28      no
   2.4           0.4           289    292     295     1.0     55          1.20      1.20      no
   2.4           1.6           373    378     388     2.6     79          1.04      1.11      no
   2.8           0.1           306    309     313     1.3     65          1.28      1.34      yes
   2.8           0.4           335    338     342     1.2     66          1.21      1.27      no
   2.8           1.6           435    442     456     3.2     91          1.04      1.10      no
   3.2           0.1           346    350     355     1.4     87          1.33      1.38      yes
   3.2           0.4           377    383     389     1.6     79          1.20      1.31      no
   3.2           1.6           501    512     522     2.1     119         1.06      1.12      no
   4.0           0.1           432    436     443     1.6     119         1.44      1.49      no
   4.0           0.4           476    482     489     1.5     112         1.27      1.41      no
   4.0           1.6           627    645     662     2.8     323         1.06      1.14      no
   6.0           0.1           636    647     656     1.7     490         1.53      1.58      no
   6.0           0.4           706    721     734     2.1     440         1.38      1.44      no
   6.0           1.6           947    990     1014    4.3     556         0.85      1.13      no
   ============  ============  =====  ======  ======  ======  =========  ========  =========  ======

The dither correlation holds the loop gain that it measures. Its kp rises from 256 to 990 over
the grid, and its spread stays within 4% at every noise but sigma_w 6 ps with a 1.6 MHz corner
(4.3%). It converges within 91,000 cycles (1.5 ms) at 2.8 ps and takes up to 556,000 cycles
(8.9 ms) where kp must climb from 256 to about 1000. Its bandwidth still moves from 0.85 to
1.58 MHz, and it lies within the aim at three of the 18 noises only. Every 1.6 MHz corner gives
1.03 to 1.14 MHz, and white FM of 4 and 6 ps with a 100 kHz corner gives 1.44 to 1.58 MHz.

Table 13 gives the other two laws, each at its median kp. The sign changes run from 1.28 to
3.77 MHz. Flicker FM lengthens the runs of equal decisions, so this law reads a quiet loop and
raises kp, as found before (F370). The lag difference does not rise steadily with kp at a given
noise, so it runs to the wrong side of its target at 16 of the 18 noises and sets 5.7 to 10 MHz
(F371).

.. table:: Table 13. Sign changes and lag difference over the noise, held at the median kp (model)

   ============  ============  =======  ======  =====  ======  ======  =====
   sigma_w (ps)  corner (MHz)  sign kp  spread  bw     lag kp  spread  bw
   ============  ============  =======  ======  =====  ======  ======  =====
   2.0           0.1           256      0.8      1.33  906     4.4      5.66
   2.0           0.4           277      3.6      1.29  951     2.8      5.81
   2.0           1.6           421      2.4      1.72  1128    4.1      6.76
   2.4           0.1           278      2.2      1.28  1059    55.6     6.46
   2.4           0.4           329      2.4      1.45  1150    4.5      6.85
   2.4           1.6           517      2.7      2.03  1368    5.6      7.63
   2.8           0.1           319      1.9      1.39  264     7.2      1.08
   2.8           0.4           391      3.6      1.56  1327    3.7      7.63
   2.8           1.6           608      2.6      2.20  1594    3.0      8.48
   3.2           0.1           364      2.7      1.44  303     7.6      1.11
   3.2           0.4           443      2.5      1.61  1518    5.1      8.32
   3.2           1.6           709      3.1      2.45  1814    5.2      9.08
   4.0           0.1           457      2.4      1.58  1774    6.3      9.16
   4.0           0.4           567      4.1      1.78  1898    3.4      9.31
   4.0           1.6           896      2.2      2.94  2298    3.5      9.79
   6.0           0.1           682      3.2      1.65  2672    3.9      9.94
   6.0           0.4           862      3.2      2.02  2831    6.0     10.00
   6.0           1.6           1388     3.7      3.77  3426    3.6     10.03
   ============  ============  =======  ======  =====  ======  ======  =====

Table 15 sweeps the dither correlation's held loop again with a 4 ps tone. With white FM the two
noises then agree within 4% (1.70 and 1.63 MHz), so the law holds the loop's small-signal
bandwidth there. The 10 ps tone of the bandwidth row adds to the error at the detector and lowers
the detector's gain during the sweep, and that share is largest where the DCO is quietest. The
1.6 MHz corners stay low with either tone, because the slow flicker wander moves the phase error
about zero, so the detector's gain changes along the run and the loop's mean response falls below
that of its mean gain (F372).

.. table:: Table 15. Dither correlation's held bandwidth with a 10 ps and a 4 ps tone (model)

   ============  ============  ======  =====  =====
   sigma_w (ps)  corner (MHz)  KP_TRK  10 ps  4 ps
   ============  ============  ======  =====  =====
   2.8           0.1           309      1.34   1.70
   6.0           0.1           647      1.54   1.63
   2.8           1.6           442      1.07   1.38
   6.0           1.6           990      1.10   0.86
   ============  ============  ======  =====  =====

9.3 Reference modulation and the hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Table 14 runs the dither correlation at sigma_w 2.8 ps and a 100 kHz corner with a 10 ps peak tone
from the start, with 2 ps rms of reference phase noise spread evenly from 10 kHz to 1 MHz, and with
the hold bit set halfway through the run and a 5 MHz tone from then on. The rms is that of the
phase error over the second half.

.. table:: Table 14. Dither correlation under reference modulation at sigma_w 2.8 ps, 100 kHz corner (model)

   =====================  =====  ======  ======  ========
   reference              kp 5%  kp 50%  kp 95%  rms (ps)
   =====================  =====  ======  ======  ========
   none                   306    309     313     7.6
   tone 0.70 MHz          346    350     355     9.2
   tone 1.35 MHz          412    417     424     10.2
   tone 2.00 MHz          487    493     499     10.7
   tone 3.00 MHz          609    624     635     11.7
   tone 5.00 MHz          667    711     723     12.8
   2 ps rms in band       307    310     316     7.7
   hold, then tone 5 MHz  309    309     309     12.6
   =====================  =====  ======  ======  ========

In-band reference jitter moves kp by less than 1% (310 against 309). A tone moves it from 350 at
0.7 MHz to 711 at 5 MHz, because the tone widens the error at the detector and the law restores
the loop gain that the tone takes away (F373). The hold bit keeps kp at 309 under the 5 MHz tone,
so a bench that adapts in the DCO's own noise, holds and then sweeps reads the bandwidth of the kp
it adapted.

9.4 No DCO noise and the test ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Table 16 runs each law with no DCO noise. The dither correlation and the sign changes stay at
their lower bound, so noise-free figures are those of KP_TRK at that bound. The lag difference
leaves it (325).

.. table:: Table 16. kp with no DCO noise, detector noise 0.3 ps (model)

   ==================  =====  ======  ======
   law                 kp 5%  kp 50%  kp 95%
   ==================  =====  ======  ======
   dither correlation  256    256     256
   sign changes        256    256     256
   lag difference      316    325     333
   ==================  =====  ======  ======

Table 17 runs the model test's ramp (section 8.3) with KP_TRK at the dither correlation's kp 5%
at each noise.

.. table:: Table 17. Test ramp at N = 16, noise seed 1, at the dither correlation's kp 5% (model)

   ======  ============  ============  ======  ============
   corner  sigma_w (ps)  corner (MHz)  KP_TRK  ramp
   ======  ============  ============  ======  ============
   tt      2.8           0.1           306     93.7 (0, 1)
   tt      2.8           0.4           335     115.0 (0, 1)
   tt      3.2           0.1           346     108.2 (0, 1)
   tt      4.0           0.4           476     156.2 (0, 1)
   ss      2.8           0.1           306     104.2 (0, 1)
   ff      2.8           0.1           306     95.4 (0, 1)
   ======  ============  ============  ======  ============

Against KP_TRK 320 (Table 8), the ramp is worse at 2.8 ps with a 100 kHz corner (93.7 against
86.7 ps at tt, 104.2 against 102.7 ps at ss), where the law sets a lower kp, and better where the
noise is higher (156.2 against 227.6 ps at 4.0 ps with a 400 kHz corner). It still misses 100 ps
at ss and at every noisier case.

9.5 Verdict
~~~~~~~~~~~

No law is accepted, so the fixed KP_TRK 320 of section 8.4 stands. Table 18 sums up the three
laws against the acceptance rule of this section, the first two at their median kp.

.. table:: Table 18. Laws against the conditions (model)

   ==================  ===============  ==============  ======================  ===========  ========
   law                 bandwidth (MHz)  in aim          spread                  noise-free   accepted
   ==================  ===============  ==============  ======================  ===========  ========
   sign changes        1.28-3.77        4 of 18         within 4% at 17 of 18   at floor     no
   lag difference      1.08-10.03       none            within 4% at 7 of 18    325          no
   dither correlation  0.85-1.58        3 of 18         within 4% at 17 of 18   at floor     no
   ==================  ===============  ==============  ======================  ===========  ========

The dither correlation is the only law that follows the loop gain and not the noise's spectrum,
and it meets the spread, the hold and the in-band jitter check. It misses the aim because the
bandwidth row is measured with a 10 ps tone while the law holds the small-signal loop gain, and
because flicker FM lowers the response at a given mean gain. Its lower bound also needs care. At
sigma_w 2.0 ps with a 100 kHz corner the aim is met only at kp 256, below today's reset value
of 320 (1.69 MHz there in Table 6), so a floor at the reset value would need the reset value
lowered, and the noise-free figures would move with it.
