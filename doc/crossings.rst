Crossings of the corners
========================

1. Corners
----------

The locked corners move supply, temperature and the passives together with the process (tt at 1.8 V
and 25 C, ss at 1.71 V and 105 C with high resistors and capacitors, ff at 1.89 V and -40 C with low
ones). The specification's ranges also allow the crossings in Table 1, and each block's shortest bench
is run once at each of them, outside CI. They are the corners of ``crossings/plurell-crossings.toml``,
which includes the sign-off configuration and adds corners only, so every row applies at them
unchanged. It lies outside ``signoff/``, so ``make signoff`` never runs it.

Table 1 lists the crossings.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 20 24

   * - name
     - devices
     - supply
     - temperature
     - resistors, capacitors
     - crossing
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - high
     - slow and cold
   * - ff_hot_low
     - ff
     - 1.71 V
     - 105 C
     - low
     - fast and hot at low supply
   * - ss_rc_low
     - ss
     - 1.71 V
     - 105 C
     - low
     - passives against transistors
   * - ff_rc_high
     - ff
     - 1.89 V
     - -40 C
     - high
     - passives against transistors

``make crossings`` runs ``signoff sim crossings/plurell-crossings.toml BENCH --corner C`` for each
bench and crossing, one run at a time, and copies each run's row table to ``build/crossings/``.
``CROSS_BENCHES`` and ``CROSS_CORNERS`` pick a subset. Each run is one nominal sample (no mismatch).

2. Results
----------

The divider, the detector (refbuf and saff) and the reference buffer hold no kit resistor or
capacitor: their only passives are the estimated wire loads, which no corner moves. At the two passives
crossings they are therefore the locked ss and ff corners over again (same devices, supply and
temperature), and those crossings were run for the reference buffer alone, as a check. Its bench takes
the worst of the corner's temperature, -40 C and 105 C, so ss_cold and ss_rc_low gave the same figures.

Table 2 gives the reference buffer at every crossing (``make crossings CROSS_BENCHES=refbuf``, commit
bc1bf57, schematic, nominal sample). Every row is met.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - crossing
     - rise (ps)
     - fall (ps)
     - delay (ps)
     - power (uW)
     - saff power (uW)
   * - ss_cold
     - 75.2
     - 50.6
     - 319
     - 14.7
     - 6.19
   * - ff_hot_low
     - 62.0
     - 42.0
     - 234
     - 16.4
     - 5.97
   * - ss_rc_low
     - 75.2
     - 50.6
     - 319
     - 14.7
     - 6.19
   * - ff_rc_high
     - 56.4
     - 39.0
     - 201
     - 21.5
     - 7.42

The limits are 100 ps for each edge and 300 uW of power (the project's rows ``refbuf_rise``,
``refbuf_fall`` and ``refbuf_power``).

Table 3 gives the detector bench (refbuf, divn's output stage and saff) at the two crossings that
differ from the locked corners for it (``make crossings CROSS_BENCHES=detector CROSS_CORNERS="ss_cold
ff_hot_low"``, commit 07deefd, schematic, nominal sample, so the offset is that of the sample without
mismatch). The bench has driven saff.d from a copy of divn's last two stages since failure note F133,
and its noise part searches upward from 0.72 of VDD/1.8 when no clock level from 0.70 down gives a
monotonic transfer (F140).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 24 24

   * - crossing
     - offset (ps)
     - decision (ps)
     - noise (ps rms, estimate)
     - CPU time (s)
   * - ss_cold
     - -0.59
     - 264
     - 3.65 (missed)
     - 20.9
   * - ff_hot_low
     - +4.87
     - 160
     - 0.152
     - 8.4

The decision row (at most 1000 ps) is met at both. The noise row (at most 1.0 ps) is met at
ff_hot_low and missed at ss_cold, where the estimate is taken at a clock level of 0.72. There the
second saff's tail draws 3.2 uA, against 24.6 uA at ss at 0.70 (scratch operating points), and the
estimate is known to err high when the pair carries less than its integrating current. Before F140
no level served at ss_cold and the row was not measured. The case is kept open in section 4.

Table 4 gives the divider bench at ss_cold (``make crossings CROSS_BENCHES=divider
CROSS_CORNERS=ss_cold``, commit 94ea696, schematic, 9.9 CPU minutes). Every divider row is met: counts
at N = 14, 16 and 18, toggle limit 3000 MHz (at least 1750), 2.0 GHz at both temperature ends,
latency 14, 16 and 18 DCO edges, power 219 uW.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - N
     - earliest (ps)
     - latest (ps)
     - span (DCO periods)
     - centre (ps)
   * - 14
     - -312
     - +667
     - 0.857
     - +178
   * - 16
     - -295
     - +563
     - 0.857
     - +134
   * - 18
     - -158
     - +604
     - 0.857
     - +223

Table 5 gives the divider bench at ff_hot_low (``make crossings CROSS_BENCHES=divider
CROSS_CORNERS=ff_hot_low``, commit 334c11e, schematic, nominal sample, 216.7 CPU seconds). Every divider
row is met: counts at N = 14, 16 and 18, toggle limit 4000 MHz, 2.0 GHz at both temperature ends,
latency 14, 16 and 18 DCO edges, power 244 uW.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - N
     - earliest (ps)
     - latest (ps)
     - span (DCO periods)
     - centre (ps)
   * - 14
     - -433
     - +547
     - 0.857
     - +57
   * - 16
     - -279
     - +578
     - 0.857
     - +149
   * - 18
     - -159
     - +603
     - 0.857
     - +222

The blocks below hold kit resistors or capacitors, or sit behind the bias, so each was run at all
four crossings. Tables 6, 7 and 9 to 12 give the joined DCO of form A (ring eight times wider,
replica on 42 tail units, doubled DAC, low-noise op-amp, filtered bias), run at commit f558b12 with
``make crossings CROSS_BENCHES=B CROSS_CORNERS=C``, one bench and crossing a run and two runs at a
time beside another load (schematic, nominal sample). The CPU time of each run is the last line of
its log. A bench that runs its rows at both temperature ends does so at every crossing too, and the
ring supply row is run at -40 C wherever it is run. The divider, detector and reference buffer
(Tables 2 to 5) stand from the runs given there, because their blocks did not change.

Table 6 gives the bias. Every row is met.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 14 14 14 18

   * - crossing
     - I_BIAS (uA)
     - V_CM (V)
     - to 0.1 % (us)
     - I/V_CM drift (%)
     - supply sensitivity
     - CPU time (s)
   * - ss_cold
     - 155.3
     - 0.906
     - 4.04
     - 21.0
     - 0.038
     - 3.6
   * - ff_hot_low
     - 74.9
     - 0.467
     - 9.05
     - 21.6
     - 0.033
     - 5.1
   * - ss_rc_low
     - 116.1
     - 0.673
     - 4.33
     - 18.8
     - 0.030
     - 4.5
   * - ff_rc_high
     - 116.7
     - 0.730
     - 3.28
     - 15.3
     - 0.024
     - 3.6

The limits are a drift of 12 to 40 % and a supply sensitivity of at most 0.25. I_BIAS and V_CM are
read at the crossing's own temperature. The third column is the time for I_BIAS to come within 0.1 %
of its final value, which has no row but is printed against the logic's BIAS_WAIT of 5.12 us. At
ff_hot_low it comes 3.93 us after BIAS_WAIT (failure note F393), while the first rise (startup_us)
takes 2.76 us there, as at the other crossings (2.31 to 2.94 us).

Table 7 gives the DAC. The start-up and the band settling are missed at ff_hot_low (F393, F394).
The other rows are met at every crossing, and the fine DAC is monotonic at ff_hot_low, which the
first self-calibrating DCO missed (F142).

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 14 14 14 14

   * - crossing
     - monotonic
     - band step (LSB)
     - largest DNL (LSB)
     - start-up (us)
     - band settling (ns)
     - CPU time (s)
   * - ss_cold
     - 1
     - 514.4
     - 1.96
     - 3.58
     - 9.94
     - 185.5
   * - ff_hot_low
     - 1
     - 510.5
     - 0.98
     - 8.83 (missed)
     - 20.27 (missed)
     - 160.2
   * - ss_rc_low
     - 1
     - 513.6
     - 0.99
     - 4.45
     - 17.07
     - 199.0
   * - ff_rc_high
     - 1
     - 510.9
     - 0.13
     - 2.93
     - 11.20
     - 179.4

The limits are a band step of 500 to 525 LSB, a start-up within 5 us and a band settling within
20 ns. The largest DNL is printed by the bench and has no row. At ff_hot_low the summing current
spans 243.6 to 861.8 uA, the least of any crossing (377 to 505 uA at band 0 elsewhere).

Table 8 gives the op-amp with the replica on the joined DCO's load (the eight-times-wider ring's
gates on vr and its short tail units on vn; ``make crossings CROSS_BENCHES=opamp``, commit f558b12,
schematic, nominal sample). The error, settling and flicker rows are met at every crossing. The
phase margins read about one turn too high and prove nothing (F396). On the smaller load of commit
2cbfbb9 the same op-amp read 67.5 to 76.1 degrees at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16 16

   * - crossing
     - error (mV)
     - phase margin (deg)
     - settling (ns)
     - loop gain at 1 kHz (dB)
     - CPU time (s)
   * - ss_cold
     - 0.122
     - 469.7 (F396)
     - 139.7
     - 46.7
     - 34.0
   * - ff_hot_low
     - 0.336
     - 456.9 (F396)
     - 148.0
     - 51.2
     - 24.1
   * - ss_rc_low
     - 0.129
     - 458.4 (F396)
     - 157.4
     - 53.4
     - 34.8
   * - ff_rc_high
     - 0.037
     - 466.1 (F396)
     - 119.9
     - 41.9
     - 29.9

The limits are an error of at most 0.5 mV, a margin of at least 60 degrees and settling within
200 ns. The flicker row (``opamp_noise_flicker``, at most 1.9 nV/sqrt(Hz)) is met at every crossing
(0.53 to 0.63 nV/sqrt(Hz)). The white noise at the input reads 3.31, 4.48, 4.63 and
2.94 nV/sqrt(Hz) in the order of the table.

Table 9 gives the ring with its d2s at the crossing's own temperature and supply. The systematic
duty (band 16, code 512) is missed at ss_cold (F392) and met at the other crossings.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - crossing
     - band 0 code 0 (MHz)
     - band 16 code 512 (MHz)
     - band 31 code 1023 (MHz)
     - d2s duty (%)
     - duty at band 31 (%)
     - CPU time (s)
   * - ss_cold
     - 596.2
     - 1579
     - 2269
     - 48.22 (missed)
     - 47.88
     - 463.6
   * - ff_hot_low
     - 537.8
     - 1109
     - 1476
     - 50.58
     - 50.30
     - 458.9
   * - ss_rc_low
     - 600.0
     - 1281
     - 1715
     - 49.52
     - 49.02
     - 502.5
   * - ff_rc_high
     - 555.5
     - 1491
     - 2127
     - 49.75
     - 49.46
     - 552.6

The limit is 49.2 to 50.8 %. The ring bench reads its periods from 12 ns, before the replica loop
has settled, so its frequencies place the range and are not settled reads. Its row d2s_top_clock
runs the bench at -40 and 105 C and at 1.71 and 1.89 V, so the CPU time covers five runs, and that
row is met at every crossing: the d2s passes the top code's clock at all four points of each. At
ss_rc_low, -40 C and 1.71 V the ring now oscillates at band 31, code 1023 (2541 MHz), where the first
self-calibrating DCO's ring stopped (F141). At the same point the d2s duty at band 16, code 512 reads
47.98 % (1790 MHz). This point is no crossing of Table 1, and the row is judged only at the
crossing's own temperature and supply.

Table 10 gives the ring supply bench (the ring, replica and op-amp on the stand-in currents of band 0
and of the top of the ladder, at -40 C). The row is missed at ss_rc_low, as before (F141).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - crossing
     - band 0, 1.71 V (MHz)
     - band 0, 1.89 V (MHz)
     - sensitivity at band 0
     - sensitivity at the top
     - worst
     - CPU time (s)
   * - ss_cold
     - 557.6
     - 550.1
     - 0.136
     - 0.109
     - 0.136
     - 36.7
   * - ff_hot_low
     - 654.3
     - 648.5
     - 0.089
     - 0.103
     - 0.103
     - 41.6
   * - ss_rc_low
     - 903.5
     - 954.6
     - 0.550
     - 0.028
     - 0.550 (missed)
     - 40.2
   * - ff_rc_high
     - 566.6
     - 571.1
     - 0.080
     - 0.100
     - 0.100
     - 36.8

The limit is 0.15. At ss_rc_low the band-0 stand-in runs the ring at 903.5 MHz, against 557.6 MHz at
ss_cold on the same devices and temperature, and the wide ring follows the supply there as the
first ring did (0.754 then).

Table 11 gives the buffer bench (the ring on a current-fed stand-in of the DAC, d2s, fcbuf and the
corrector into 150 fF), run again on the corrector that holds zero trim while fclk is stopped, with
the bench started from its own operating point (``make crossings CROSS_BENCHES="buffer dcc"``, commit
875b53f, schematic). With ``--samples 0`` the rows duty_cycle and duty_settled, which are judged over
mismatch samples, are left out, so the table gives the nominal sample's figures. The duty at the load
lies within 50 +- 3 % everywhere, the duty change within the 0.1 % of duty_settled, and fcbuf_power is
met. F395's 0.103 % at ff_rc_high, on the corrector of commit f558b12, now reads 0.030 % (F403).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - crossing
     - clock (MHz)
     - duty at the load (%)
     - duty change (%)
     - d2s duty (%)
     - fcbuf power (uW)
     - CPU time (s)
   * - ss_cold
     - 998.5
     - 50.29
     - 0.051
     - 50.48
     - 945
     - 48.2
   * - ff_hot_low
     - 1001.9
     - 49.94
     - 0.002
     - 50.54
     - 1086
     - 38.0
   * - ss_rc_low
     - 997.4
     - 50.09
     - 0.001
     - 50.67
     - 1008
     - 37.8
   * - ff_rc_high
     - 1001.4
     - 49.93
     - 0.030
     - 50.26
     - 1229
     - 71.7

Table 12 gives the duty-cycle corrector on its ring stand-in, from the same run. Every row is met
(settling within 1000 ns, final duty 49.5 to 50.5 %).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - crossing
     - duty at start (%)
     - final duty (%)
     - settling (ns)
     - CPU time (s)
   * - ss_cold
     - 50.11
     - 50.25
     - 60
     - 73.6
   * - ff_hot_low
     - 48.82
     - 49.67
     - 60
     - 48.2
   * - ss_rc_low
     - 48.23
     - 49.91
     - 60
     - 50.0
   * - ff_rc_high
     - 49.22
     - 49.94
     - 80
     - 49.0

3. Runs beyond the four crossings
---------------------------------

The two passives crossings fix one temperature each (ss_rc_low at 105 C, ff_rc_high at -40 C). The
DCO bench runs its rows at both temperature ends at any corner, so at these two crossings it also
runs ss_rc_low at -40 C and ff_rc_high at 105 C, where the first self-calibrating DCO missed rows
(F141). Table 13 gives the joined DCO there (``make crossings CROSS_BENCHES=dco CROSS_CORNERS=C``,
commit f558b12, schematic, nominal sample). The ring bench's runs at the other ends, which Table 13
held before, are now part of every ring run (Table 9).

.. list-table::
   :header-rows: 1
   :widths: 14 14 52 20

   * - bench
     - crossing
     - figures
     - CPU time (s)
   * - dco
     - ss_rc_low
     - -40 C: 709.4 to 2501.7 MHz, overlap 0.490, supply sensitivity 0.408 (missed, F391),
       interpolation 0.056 %, settling 0.014 %, fine range 1.95 to 2.01 band steps. 105 C: 587.4 to
       1690.3 MHz, supply sensitivity 0.152, every row met
     - 466.6
   * - dco
     - ff_rc_high
     - -40 C: 541.9 to 2090.2 MHz, overlap 0.487, supply sensitivity 0.142, interpolation 0.086 %,
       every row met. 105 C: no figure, the bench's vn check stops the run (F390)
     - 349.2
   * - dco (scratch)
     - ff_rc_high
     - 105 C, with the supply shift swept at bands 0, 16 and 31 (F390): 478.1 to 1356.7 MHz,
       overlap 0.494, supply sensitivity 1.238 (missed, F397), interpolation 0.077 %, settling
       0.003 %, fine range 1.99 to 2.04 band steps
     - 104.2

The scratch run is ``signoff sim crossings/plurell-crossings.toml dco --corner ff_rc_high --at
temp=105 -j 1 --samples 0`` on a copy of commit f558b12 whose plurell/tuning.py sweeps the supply
shift at bands 0, 16 and 31. Its largest vn gap is then 14.7 uV. Its figures are no sign-off, but
they show what the bench's stop of F390 hides: at ff_rc_high and 105 C the DCO follows the supply
(0.89 at band 31, code 1023 to 1.24 at band 0, code 1023), and V_CM itself moves from 0.434 V
at 1.71 V to 0.450 V at 1.89 V there (F397).

The rows range_low, range_low_margin and dco_interpolation, which the first self-calibrating DCO
missed at ss_rc_low and -40 C, are met there, with band 0 at 709.4 MHz against 889.8 MHz before. The stretch row supply_sensitivity_typical is stated at
typical only. ``signoff sim`` prints it at the crossings all the same (0.152 at ss_rc_low, 105 C, and
0.142 at ff_rc_high, -40 C), and it is no row of a crossing. The other benches of the DCO core
(loop, model, jitter) have not been run at any crossing.

4. Open cases
-------------

Table 14 lists what the crossings leave open on the joined DCO. None of them was mended, because
each mend found would move rows at the locked corners or lies in a bench. The detector's case
stands from its run of Table 3.

.. list-table::
   :header-rows: 1
   :widths: 16 20 12 52

   * - block
     - crossing
     - note
     - case
   * - detector
     - ss_cold
     - F140
     - ``detector_noise`` reads 3.65 ps (limit 1.0) on an estimate taken with the second saff's tail
       at 3.2 uA, which errs high
   * - ring
     - ss_rc_low at -40 C
     - F141
     - ``ring_supply_sens`` 0.550 (limit 0.15): the band-0 stand-in gives 903.5 MHz at 1.71 V and
       954.6 MHz at 1.89 V
   * - DCO
     - ss_rc_low at -40 C
     - F391
     - ``supply_sensitivity`` 0.408 (limit 0.4), at bands 0 to 2
   * - DCO
     - ff_rc_high at 105 C
     - F390
     - no DCO bench row measured: the bench's vn check finds 0.30 mV (limit 0.2 mV) between its
       interpolated supply shift and the run, at 1.71 V, band 16, code 0
   * - DCO, bias
     - ff_rc_high at 105 C
     - F397
     - ``supply_sensitivity`` 1.238 (limit 0.4) in a scratch run past F390's stop, with V_CM
       moving 16 mV over the supply range
   * - d2s
     - ss_cold
     - F392
     - ``d2s_duty_systematic`` 48.22 % (limit 49.2 to 50.8 %) at band 16, code 512 (1579 MHz)
   * - DAC, bias
     - ff_hot_low
     - F393
     - ``dac_startup`` 8.83 us (limit 5 us), and the bias reaches 0.1 % at 9.05 us, 3.93 us after
       the logic's BIAS_WAIT
   * - DAC
     - ff_hot_low
     - F394
     - ``dac_band_settle`` 20.27 ns (limit 20 ns)
   * - op-amp
     - every crossing
     - F396
     - ``replica_loop_pm`` reads 456.9 to 469.7 degrees, about one turn above any real margin, so
       the row's pass proves nothing
