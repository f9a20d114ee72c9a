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

.. crossings end
