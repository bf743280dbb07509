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
four crossings (``make crossings CROSS_BENCHES="bias dac opamp"`` and ``make crossings
CROSS_BENCHES="ring ring_supply dcc buffer"``, commit 334c11e, schematic, nominal sample). The CPU
time of each run is the last line of its log. A bench that runs its rows at both temperature ends
does so at every crossing too, and the ring supply row is run at -40 C wherever it is run.

Table 6 gives the bias. Every row is met.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - crossing
     - I_BIAS (uA)
     - V_CM (V)
     - start-up (us)
     - I/V_CM drift (%)
     - supply sensitivity
     - CPU time (s)
   * - ss_cold
     - 155.3
     - 0.906
     - 3.70
     - 21.0
     - 0.038
     - 2.6
   * - ff_hot_low
     - 75.7
     - 0.469
     - 4.00
     - 20.7
     - 0.033
     - 2.8
   * - ss_rc_low
     - 116.1
     - 0.673
     - 3.78
     - 18.8
     - 0.030
     - 3.2
   * - ff_rc_high
     - 116.7
     - 0.730
     - 3.36
     - 14.8
     - 0.024
     - 3.3

The limits are a drift of 12 to 40 % and a supply sensitivity of at most 0.25. I_BIAS and V_CM are
read at the crossing's own temperature.

Table 7 gives the DAC. The fine DAC is not monotonic at ff_hot_low (failure note F142). The other
rows are met at every crossing.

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
     - 515.6
     - 1.69
     - 3.45
     - 5.15
     - 213.9
   * - ff_hot_low
     - 0 (missed)
     - 508.8
     - 2.01
     - 4.84
     - 10.4
     - 140.8
   * - ss_rc_low
     - 1
     - 514.5
     - 0.64
     - 4.09
     - 8.91
     - 174.0
   * - ff_rc_high
     - 1
     - 509.4
     - 0.27
     - 3.40
     - 6.06
     - 202.0

The limits are a band step of 500 to 525 LSB, a start-up within 5 us and a band settling within
20 ns. The largest DNL is printed by the bench and has no row. At ff_hot_low every one of the 31
MSB transitions steps by about -1.0 LSB.

Table 8 gives the op-amp with the replica, for the folded-cascode op-amp of F320 (``make crossings
CROSS_BENCHES=opamp``, commit 2cbfbb9, schematic, nominal sample). Every row is met, including the
static error at ff_hot_low (2.46 mV before, F143) and the margin at ss_rc_low (58.9 degrees before,
F144).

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
     - 0.148
     - 76.1
     - 61.1
     - 73.3
     - 29.0
   * - ff_hot_low
     - 0.239
     - 67.5
     - 81.1
     - 61.0
     - 20.7
   * - ss_rc_low
     - 0.165
     - 73.9
     - 74.4
     - 66.1
     - 20.2
   * - ff_rc_high
     - 0.037
     - 73.9
     - 47.5
     - 74.9
     - 26.5

The limits are an error of at most 0.5 mV, a margin of at least 60 degrees and settling within
200 ns. The flicker row (``opamp_noise_flicker``, at most 1.9 nV/sqrt(Hz)) is met at every crossing.
The white noise at the input reads 3.31, 4.48, 4.63 and 2.94 nV/sqrt(Hz) in the order of the table.

Table 9 gives the ring with its d2s. The systematic duty (band 16, code 512) is met at every
crossing.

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
     - 793.7
     - 1818
     - 2324
     - 49.71
     - 32.29
     - 93.8
   * - ff_hot_low
     - 634.8
     - 1086
     - 1392
     - 50.21
     - 49.69
     - 65.6
   * - ss_rc_low
     - 708.2
     - 1280
     - 1617
     - 49.85
     - 49.31
     - 67.2
   * - ff_rc_high
     - 680.5
     - 1621
     - 2113
     - 50.07
     - 49.72
     - 83.0

The limit is 49.2 to 50.8 %. The ring bench reads its periods from 12 ns, before the replica loop
has settled, so its frequencies place the range and are not settled reads. The duty of 32.3 % at
ss_cold belongs to 2.3 GHz, far above the band that the loop uses there, and no row reads it.

Table 10 gives the ring supply bench (the ring, replica and op-amp on a fixed 220 uA and 715 uA,
at -40 C). The row is missed at ss_rc_low (F141).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - crossing
     - 220 uA, 1.71 V (MHz)
     - 220 uA, 1.89 V (MHz)
     - sensitivity at 220 uA
     - sensitivity at 715 uA
     - worst
     - CPU time (s)
   * - ss_cold
     - 541.2
     - 537.4
     - 0.070
     - 0.087
     - 0.087
     - 24.8
   * - ff_hot_low
     - 666.9
     - 667.3
     - 0.006
     - 0.070
     - 0.070
     - 30.1
   * - ss_rc_low
     - 603.1
     - 650.3
     - 0.754
     - 0.068
     - 0.754 (missed)
     - 26.1
   * - ff_rc_high
     - 700.8
     - 700.8
     - 0.000
     - 0.061
     - 0.061
     - 27.9

The limit is 0.15.

Table 11 gives the buffer bench (the ring on a current-fed stand-in of the DAC, d2s, fcbuf and the
corrector into 150 fF). With ``--samples 0`` the rows duty_cycle and duty_settled, which are judged
over mismatch samples, are left out, so the table gives the nominal sample's figures. Each lies
within those rows' limits (50 +- 3 % and 0.1 %), and fcbuf_power is met.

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
     - 1001.6
     - 50.01
     - 0.018
     - 50.14
     - 943
     - 16.6
   * - ff_hot_low
     - 997.8
     - 50.08
     - 0.005
     - 50.63
     - 1076
     - 16.1
   * - ss_rc_low
     - 998.6
     - 50.09
     - 0.002
     - 50.59
     - 1005
     - 17.9
   * - ff_rc_high
     - 997.4
     - 49.74
     - 0.001
     - 50.03
     - 1219
     - 31.1

Table 12 gives the duty-cycle corrector on its ring stand-in. Every row is met (settling within
1000 ns, final duty 49.5 to 50.5 %).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - crossing
     - duty at start (%)
     - final duty (%)
     - settling (ns)
     - CPU time (s)
   * - ss_cold
     - 41.61
     - 49.75
     - 100
     - 25.3
   * - ff_hot_low
     - 44.30
     - 50.00
     - 80
     - 21.9
   * - ss_rc_low
     - 42.46
     - 50.15
     - 120
     - 20.6
   * - ff_rc_high
     - 48.11
     - 49.84
     - 60
     - 23.5

3. Runs beyond the four crossings
---------------------------------

The two passives crossings fix one temperature each (ss_rc_low at 105 C, ff_rc_high at -40 C). The
ring supply row runs ss_rc_low at -40 C, and its miss there led to the runs of Table 13, which take
each passives crossing to its other temperature end. The DCO bench runs its rows at both ends at any
corner. These runs are ``signoff sim crossings/plurell-crossings.toml BENCH --corner C -j 1
--samples 0`` with the options given (commits 334c11e to 07deefd, whose decks for these benches are
the same, schematic, nominal sample).

.. list-table::
   :header-rows: 1
   :widths: 14 26 40 20

   * - bench
     - crossing, options
     - figures
     - CPU time (s)
   * - ring
     - ss_rc_low, ``--at temp=-40 --at vdd=1.71,1.89``
     - band 0 code 0 at 955 MHz (1.71 V) and 981 MHz (1.89 V), no oscillation at band 31 code 1023 at 1.71 V
     - 152.6
   * - ring
     - ff_rc_high, ``--at temp=105 --at vdd=1.71,1.89``
     - band 0 code 0 at 525 and 570 MHz, band 31 code 1023 at 1190 and 1286 MHz, d2s duty 50.24 and 49.75 %
     - 161.0
   * - dco
     - ss_rc_low
     - -40 C: range_low 889.8 MHz (missed), range_low_margin missed, dco_interpolation 0.253 % (missed), supply sensitivity 0.262. 105 C: every row met (662.5 to 1539.9 MHz, supply sensitivity 0.102)
     - 585.2
   * - dco
     - ff_rc_high
     - -40 C: 626.2 to 2001.7 MHz, supply sensitivity 0.088, every row met. 105 C: no figure, the timed read of band 31 code 1023 fails
     - 454.9

The DCO's range scales as 1/R through the bias (I/V_CM = 1/(48 R)), so slow devices, low resistors
and cold lift its lowest frequency above the 875 MHz that N = 14 needs (failure note F141). The other
benches of the DCO core (loop, model, jitter) have not been run at any crossing.

4. Open cases
-------------

Table 14 lists what the crossings left open. None of them was mended, because each mend found would
move rows at the locked corners.

.. list-table::
   :header-rows: 1
   :widths: 16 20 14 50

   * - block
     - crossing
     - note
     - case
   * - detector
     - ss_cold
     - F140
     - ``detector_noise`` reads 3.65 ps (limit 1.0) on an estimate taken with the second saff's tail at 3.2 uA, which errs high
   * - ring, DCO
     - ss_rc_low at -40 C
     - F141
     - ``ring_supply_sens`` 0.754, ``range_low`` 889.8 MHz, ``range_low_margin`` and ``dco_interpolation`` missed, and the ring stops at band 31 code 1023 at 1.71 V
   * - DCO
     - ff_rc_high at 105 C
     - F141
     - the DCO bench's rows are not measured there (timed read of the top code fails)
   * - DAC
     - ff_hot_low
     - F142
     - ``dac_monotonic`` missed: the binary full scale exceeds one MSB unit by about 1 LSB at 105 C
