Corners and crossings
=====================

dunmerge is signed off at four corners of process, supply and temperature. The
passives follow the transistors at every one of them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.7 V
     - 0 C
     - high
   * - ss_hot
     - slow
     - 1.7 V
     - 85 C
     - high
   * - ff_hot
     - fast
     - 1.9 V
     - 85 C
     - low

Crossings
---------

Each block's shortest bench is also run once, outside CI, where the
specification's ranges cross: slow transistors at 0 C with a 1.9 V supply, fast
ones at 85 C with 1.7 V and at 0 C with 1.9 V, and the passives against the
transistors (slow transistors with low resistors and capacitors, fast ones with
high). You make the table below with ``make crossings``. It writes its
configuration to ``build/crossings/crossings.toml``, runs it with ``signoff run
build/crossings/crossings.toml --only spec`` and rewrites the table from each
run's log. Every figure is on the schematic, except the DAC, which is its capacitance extraction.

.. crossings start

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ff_cold_high
     - ss_rc_low
     - ff_rc_high
   * - comparator_delay
     - delay_ns
     - at most 1.5 ns
     - 1.04
     - 0.725
     - 0.676
     - 1.04
     - 0.693
   * - sampler_hold
     - drift_mv
     - at most 4.6 mV
     - 2.29
     - 29.5 (missed)
     - 0.042
     - 0.419
     - 0.592
   * - cdac_step
     - settle_ns
     - at most 0.8 ns
     - 0.776
     - 0.52
     - 0.481
     - 0.715
     - 0.54
   * - buffers_timing
     - hold_margin_ps
     - at least 0 ps
     - 255
     - 246
     - 186
     - 347
     - 203
   * - dac_settle
     - settle_ns
     - at most 1.5 ns
     - 1.46
     - 1.2
     - 1.23
     - 1.29
     - 1.25

.. crossings end

One block misses a row at a crossing. At fast transistors, 85 C and 1.7 V the held
top plate at 1 dB over-range sits at 1.74 V, above the supply, and leaks through the
off low-Vt PMOS of the sampler. It stands in ``signoff/pending`` as
crossing_sampler_hold.

Comparator offset off typical
-----------------------------

The offset rows are judged at tt. The same 40 fixed-seed samples were also run at
ss_cold and ff_hot with ``signoff sim signoff/dunmerge.toml comparator_offset
--corner C --samples 40``, on the schematic, and the spread estimate was taken with
``python -m dunmerge.offset_budget`` at ff_hot's effective LSB on the extracted DAC
(28.18 mV, the smallest of the four corners).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold mean
     - ss_cold sigma
     - ff_hot mean
     - ff_hot sigma
   * - offset_mv (low)
     - -0.10 mV
     - 3.06 mV
     - -0.11 mV
     - 3.13 mV
   * - offset_high_mv
     - 0.16 mV
     - 2.93 mV
     - 0.18 mV
     - 2.97 mV
   * - offset_mid_mv (cycle 1)
     - 0.22 mV
     - 2.93 mV
     - 0.22 mV
     - 2.95 mV
   * - offset_mid2_mv (cycle 2)
     - 0.25 mV
     - 2.05 mV
     - 0.23 mV
     - 1.99 mV
   * - offset_mid3_mv (cycle 3)
     - -0.44 mV
     - 1.62 mV
     - -0.43 mV
     - 1.68 mV
   * - Spread, worst cycle, 95th percentile
     - 0.332 LSB
     -
     - 0.336 LSB
     -
