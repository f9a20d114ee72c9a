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
run's log. Every figure is on the schematic.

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
     - 40.8 (missed)
     - 0.042
     - 0.899
     - 1.11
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
