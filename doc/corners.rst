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

CPU time in CI
--------------

The table counts every run in one CI run of ``.ci/run`` on a clean clone of commit
11fb7c9 with 8 cores (23 December 2026), which took 1760 s in all. Deck runs give
ngspice's analysis time on one thread and command benches their wall time, from
``python -m dunmerge.bench_times build/signoff``. The model bench runs two ngspice
processes at a time while it characterises its blocks, and model_check runs its
transistor record after that. DRC, LVS and extraction give the time of signoff's
check, as signoff printed it.

.. list-table::
   :header-rows: 1

   * - Run
     - Runs
     - Each
     - Minutes
   * - adc, four corners, merged extracted DAC
     - 4
     - 577 s to 670 s CPU
     - 42.2 CPU
   * - adc, four mismatch samples at tt, merged extracted DAC
     - 4
     - 511 s to 526 s CPU
     - 34.7 CPU
   * - model_check, four corners (its own transistor record and the model)
     - 4
     - 704 s to 763 s wall
     - 49.2 wall
   * - model, four corners
     - 4
     - 270 s to 294 s wall
     - 18.8 wall
   * - model under the middle pair width fault
     - 4
     - 212 s to 232 s wall
     - 14.8 wall
   * - flow (stock flow and routed logic bench)
     - 1
     - 104 s wall
     - 1.7 wall
   * - comparator_offset, 40 samples at tt
     - 40
     - 4.6 s to 4.8 s CPU
     - 3.1 CPU
   * - buffers_timing, four corners
     - 4
     - 27.4 s to 28.5 s CPU
     - 1.9 CPU
   * - comparator_delay at ss_cold, and under the tail-length fault
     - 2
     - 40.5 s and 47.7 s CPU
     - 1.5 CPU
   * - dac_settle at ss_hot, merged extracted DAC
     - 1
     - 17.1 s CPU
     - 0.3 CPU
   * - cdac_step at ss_hot, in signoff/cdac.toml
     - 1
     - 21.2 s CPU
     - 0.4 CPU
   * - sampler_hold, four corners
     - 4
     - 2.2 s to 2.3 s CPU
     - 0.2 CPU
   * - logic_bench (and under the encoder fault), logic_reset, model_energy
     - 4
     - under 1 s wall
     - 0
   * - DRC, LVS and extraction of the DAC, and LVS under the strap fault
     - 4
     - 2 s to 4 s
     - 0.2

The eight runs of the converter record and model_check's four records dominate; they
run side by side on 8 cores. The extracted DAC splits every transistor finger into its
own device, 429 against the schematic's 132, which made each record about 2.5 times as
long as on the schematic.

The converter benches now simulate the DAC from its extraction with the split
fingers merged back. ``make extract`` extracts the drawn DAC with ``signoff extract
signoff/cdac.toml dunmerge_cdac`` and then runs ``python -m dunmerge.merge_fingers``,
which writes ``build/extracted/dunmerge_cdac_merged.spice``. Fingers of one model with
the same gate, bulk, length and finger width, and the same pair of drain and source
nets in either order, become one device with nf fingers, w for all fingers together
and the junction areas and perimeters summed by net. MIM units, parasitic capacitors
and every other line are kept as extracted. The 541 fingers of the present extraction
become 284 devices, the same sizes as the schematic's, and all 2.61 pF of parasitic
capacitance stays. The DAC's ``extracted`` key in ``signoff/dunmerge.toml`` points at
this netlist, while ``signoff/cdac.toml`` still signs off the DAC on Magic's own
extraction.

The kit's nfet_01v8 and pfet_01v8 take w as the width of all nf fingers together,
as the schematic does. With 1.7 V on gate and drain at 85 C, one device of nf=3 and
w=11.385 at tt carries the same current as three fingers of 3.795, and nf=3 with
w=3.795 carries a third of it. At ss the merged device carries about 0.3% more
current than its fingers, because the threshold shift of the continuous models has
terms in w that see the whole width.

Both netlists were run side by side on the same tree, with other simulations on the
machine, using ``signoff sim signoff/dunmerge.toml adc --corner tt --samples 0`` and
``signoff sim signoff/dunmerge.toml dac_settle --corner ss_hot``, and again from a
copy of the configuration without the key. Every figure agrees within 0.1%, and the
66 codes of the two records are the same.

.. list-table::
   :header-rows: 1

   * - Figure
     - Magic's extraction
     - Merged fingers
   * - settle_ns, dac_settle at ss_hot
     - 1.4339 ns
     - 1.4337 ns
   * - sndr_db, adc at tt
     - 37.16 dB
     - 37.16 dB
   * - power_mw, adc at tt
     - 1.237 mW
     - 1.237 mW
   * - preshift_margin_ns, adc at tt
     - 1.32 ns
     - 1.32 ns
   * - vref_droop_mv, adc at tt
     - 7.939 mV
     - 7.944 mV
   * - Analysis time, adc at tt
     - 1114.8 s CPU
     - 650.5 s CPU
   * - Analysis time, dac_settle at ss_hot
     - 33.1 s CPU
     - 14.2 s CPU

A converter record on the merged netlist takes about 650 s on one thread at tt, 1.7
times faster than on Magic's, which is still over the 450 s aimed at for each record.
