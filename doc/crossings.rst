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

Table 3 gives the detector bench (refbuf, the divider and saff) at the two crossings that differ from
the locked corners for it (``make crossings CROSS_BENCHES=detector CROSS_CORNERS="ss_cold ff_hot_low"``,
commit bc1bf57, schematic, nominal sample, so the offset is that of the sample without mismatch).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - crossing
     - offset (ps)
     - decision (ps)
     - noise (ps rms, estimate)
     - CPU time
   * - ss_cold
     - -2.7
     - 262
     - not printed
     - not recorded
   * - ff_hot_low
     - +2.7
     - 159
     - 0.15
     - 12.4 min

The decision row (at most 1000 ps) is met at both. At ss_cold the noise estimate is not printed, so
the row ``detector_noise`` fails there: no clock level down to 0.5 of VDD gave the monotonic transfer
from d to the latch outputs that the estimate needs (the log also shows "Dynamic gmin stepping
failed"). The bench on the previous div2 and divn (scratch run at ss_cold, 3.0 CPU minutes) printed no
noise either, with offset -2.4 ps and decision 261 ps, so the new divider is not the cause. The case
is kept open in section 4.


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

The divider has not been run at ff_hot_low yet (``make crossings CROSS_BENCHES=divider
CROSS_CORNERS=ff_hot_low``). Its passives crossings are the locked ss and ff corners. At ff_hot_low
it ran inside the detector bench (Table 3), where it restarted and counted by 16 at 1.0 GHz.

3. Blocks not run yet
---------------------

The bias, the DAC, the op-amp with the replica, the ring with its d2s, and the forwarded-clock buffer
are being redesigned, so their benches (``bias``, ``dac``, ``opamp``, ``ring``, ``buffer``) have not
been run at the crossings yet. ``make crossings CROSS_BENCHES="bias dac opamp ring buffer"`` runs them.

4. Open cases
-------------

Table 5 lists what the crossings left open.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - block
     - crossing
     - case
   * - detector
     - ss_cold
     - ``detector_noise`` not measured: the noise part finds no bias point with a monotonic transfer, with the previous divider too
   * - divider
     - ff_hot_low
     - bench not run yet
