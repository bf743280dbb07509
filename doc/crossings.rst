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

RESULTS

3. Blocks not run yet
---------------------

The bias, the DAC, the op-amp with the replica, the ring with its d2s, and the forwarded-clock buffer
are being redesigned, so their benches (``bias``, ``dac``, ``opamp``, ``ring``, ``buffer``) have not
been run at the crossings yet. ``make crossings CROSS_BENCHES="bias dac opamp ring buffer"`` runs them.
