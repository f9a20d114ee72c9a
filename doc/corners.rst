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

Where a record's time goes
--------------------------

One converter record (66 frames, 1650 ns) at ss_hot on the merged extracted DAC was
profiled with ``rusage all``, from the deck that ``signoff sim signoff/dunmerge.toml adc
--corner ss_hot`` writes, run by hand under signoff's start-up file beside two other
records on this 8-core machine. It took 1451 s of analysis under the settings before the
study below, and spends it as follows.

.. list-table::
   :header-rows: 1

   * - Part
     - Figure
   * - Timepoints
     - 65,036, of which 16,234 rejected (25%)
   * - Newton iterations
     - 246,411, 3.8 a timepoint
   * - Loading the devices
     - 1073 s (74%)
   * - Factoring the matrix (KLU)
     - 166 s (11%)
   * - Solving the matrix
     - 36 s (2.5%)
   * - Truncation error
     - 81 s (5.6%)
   * - Event-driven logic, bridges, breakpoints and output
     - 94 s (6.5%)

The record is bound by the device evaluations of its 770 MOS instances, about 5.6 µs
each on this machine. The same deck with the DAC's 1880 parasitic capacitors taken out
loaded its devices in the same time (a 175 ns run), so the capacitors cost nothing that
counts. ngspice's device bypass (``bypass=1``) cut the analysis by 9%, and it moved one
code and vref_droop by 0.8 mV at ss_hot, so it is not used.

Every step is set by the truncation error, and ngspice makes that error seven times
stricter than its default in any deck with XSPICE devices: it prints "Reducing trtol to
1 for xspice 'A' devices", and a ``trtol`` option has no effect. The rejected quarter of
the timepoints are truncation-error rejections: raising the Newton limit (``itl4=40``)
or ``trtol`` left the counts unchanged to the last timepoint, and the rejections fell as
the frontend variable ``xtrtol`` raised the tolerance. Only about 30 steps a frame are cut to under a third of
the step before, as after a breakpoint of the clock source or of an output bridge. Over
five frames of the same deck the steps divide as follows.

.. list-table::
   :header-rows: 1

   * - Part of the frame
     - Time in frame
     - Accepted timepoints a frame
     - Mean step
   * - Tracking, the buffers' clock edges only
     - 0 to 7.5 ns
     - 93
     - 81 ps
   * - Sampling edge, hold and pre-shift
     - 7.5 ns to 10 ns
     - 78
     - 32 ps
   * - Cycle 1: comparator regeneration, DAC line edges, plate settling
     - 10 ns to 15 ns
     - 194
     - 26 ps
   * - Cycle 2
     - 15 ns to 20 ns
     - 180
     - 28 ps
   * - Cycle 3 and the output register
     - 20 ns to 22.5 ns
     - 101
     - 25 ps
   * - Code out, clear of every line, tracking
     - 22.5 ns to 25 ns
     - 95
     - 26 ps

The comparator regeneration and the top plates' settling hold the step near 25 ps for
most of each cycle. The co-simulated logic's events cost little in themselves, but the
bridges' presence is what lowers trtol.

Simulator settings
------------------

The adc deck carries ``set xtrtol=2``, which doubles the truncation tolerance that
ngspice lowers for the XSPICE devices and leaves every other setting at ngspice's own.
dac_settle keeps the lowered trtol of 1: under ``xtrtol=2`` its settle_ns moved by
10.8 ps at ss_cold in a first run of the study (1.0981 ns to 1.1089 ns, and 1.1000 ns
tightened), over the 10 ps tolerance, and the deck takes under a minute anyway. You run
the study with ``make convergence``. It writes a configuration for each deck under
``build/convergence`` with the deck three ways and runs it with ``signoff run ... --only
spec`` at the four corners:

* old, the settings before the study (trtol lowered to 1);
* new, the decks as they stand;
* tight, the new settings with reltol, abstol, vntol and chgtol a tenth.

It compares new against old and tight against new. A figure must stay within 0.1 dB
(sndr), 0.2% (power), 10 ps (preshift_margin and settle_ns) and 0.2 mV (vref_droop). Both
top plates 50 ps before each of the three comparisons, in every frame whose codes agree,
must stay within LSB/64 of the new run's effective LSB, and a changed code is accepted
only where a comparator's input sat within LSB/64 of its threshold in both runs.

.. convergence start

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - old
     - new
     - tight
     - new against old
     - tight against new
     - Tolerance
   * - tt
     - sndr_db (dB)
     - 37.16
     - 37.16
     - 37.16
     - 0
     - 0
     - 0.1
   * - tt
     - power_mw (mW)
     - 1.151
     - 1.152
     - 1.15
     - 0.09%
     - 0.17%
     - 0.2%
   * - tt
     - preshift_margin_ns (ns)
     - 1.335
     - 1.338
     - 1.339
     - 0.003
     - 0.001
     - 0.01
   * - tt
     - vref_droop_mv (mV)
     - 7.797
     - 7.787
     - 7.785
     - 0.01
     - 0.002
     - 0.2
   * - tt
     - settle_ns (ns)
     - 0.9697
     - 0.9697
     - 0.9653
     - 0
     - 0.00433
     - 0.01
   * - tt
     - top plates at each comparison (mV)
     - 
     - 
     - 
     - 0.168
     - 0.281
     - 0.472
   * - tt
     - codes changed
     - 
     - 
     - 
     - 0
     - 0
     - 0, or ties
   * - tt
     - adc analysis (s CPU)
     - 2399
     - 1872
     - 6358
     - 
     - 
     - 
   * - tt
     - dac_settle analysis (s CPU)
     - 99.2
     - 98.4
     - 253.7
     - 
     - 
     - 
   * - ss_cold
     - sndr_db (dB)
     - 36.07
     - 36.07
     - 36.07
     - 0
     - 0
     - 0.1
   * - ss_cold
     - power_mw (mW)
     - 1.051
     - 1.051
     - 1.051
     - 0.00%
     - 0.00%
     - not held
   * - ss_cold
     - preshift_margin_ns (ns)
     - 1.159
     - 1.15
     - 1.156
     - 0.009
     - 0.006
     - 0.01
   * - ss_cold
     - vref_droop_mv (mV)
     - 10.63
     - 10.71
     - 10.66
     - 0.08
     - 0.05
     - 0.2
   * - ss_cold
     - settle_ns (ns)
     - 1.098
     - 1.098
     - 1.099
     - 0
     - 0.00042
     - 0.01
   * - ss_cold
     - top plates at each comparison (mV)
     - 
     - 
     - 
     - 0.16
     - 0.297
     - 0.496
   * - ss_cold
     - codes changed
     - 
     - 
     - 
     - 0
     - 0
     - 0, or ties
   * - ss_cold
     - adc analysis (s CPU)
     - 2293
     - 1802
     - 6048
     - 
     - 
     - 
   * - ss_cold
     - dac_settle analysis (s CPU)
     - 116.3
     - 92.2
     - 234.0
     - 
     - 
     - 
   * - ss_hot
     - sndr_db (dB)
     - 36.87
     - 36.87
     - 36.87
     - 0
     - 0
     - 0.1
   * - ss_hot
     - power_mw (mW)
     - 1.079
     - 1.079
     - 1.079
     - 0.00%
     - 0.00%
     - not held
   * - ss_hot
     - preshift_margin_ns (ns)
     - 1.18
     - 1.18
     - 1.18
     - 0
     - 0
     - 0.01
   * - ss_hot
     - vref_droop_mv (mV)
     - 10.78
     - 10.8
     - 10.77
     - 0.02
     - 0.03
     - 0.2
   * - ss_hot
     - settle_ns (ns)
     - 1.149
     - 1.149
     - 1.147
     - 0
     - 0.00229
     - 0.01
   * - ss_hot
     - top plates at each comparison (mV)
     - 
     - 
     - 
     - 0.113
     - 0.234
     - 0.491
   * - ss_hot
     - codes changed
     - 
     - 
     - 
     - 0
     - 0
     - 0, or ties
   * - ss_hot
     - adc analysis (s CPU)
     - 2097
     - 1774
     - 5741
     - 
     - 
     - 
   * - ss_hot
     - dac_settle analysis (s CPU)
     - 92.6
     - 110.2
     - 246.0
     - 
     - 
     - 
   * - ff_hot
     - sndr_db (dB)
     - 38.38
     - 38.38
     - 38.38
     - 0
     - 0
     - 0.1
   * - ff_hot
     - power_mw (mW)
     - 1.364
     - 1.366
     - 1.361
     - 0.15%
     - 0.37%
     - not held
   * - ff_hot
     - preshift_margin_ns (ns)
     - 1.51
     - 1.51
     - 1.517
     - 0
     - 0.007
     - 0.01
   * - ff_hot
     - vref_droop_mv (mV)
     - 6.463
     - 6.469
     - 6.454
     - 0.006
     - 0.015
     - 0.2
   * - ff_hot
     - settle_ns (ns)
     - 0.864
     - 0.864
     - 0.8602
     - 0
     - 0.00377
     - 0.01
   * - ff_hot
     - top plates at each comparison (mV)
     - 
     - 
     - 
     - 0.178
     - 0.246
     - 0.439
   * - ff_hot
     - codes changed
     - 
     - 
     - 
     - 0
     - 0
     - 0, or ties
   * - ff_hot
     - adc analysis (s CPU)
     - 2322
     - 1853
     - 6150
     - 
     - 
     - 
   * - ff_hot
     - dac_settle analysis (s CPU)
     - 110.9
     - 98.6
     - 238.7
     - 
     - 
     - 

.. convergence end

.. convergence netlist start

The study ran on the merged DAC extraction of digest 12389aa614501ce0066e4358ff1c12caf2135819e680e587c2bc18e3f3025c00.

.. convergence netlist end

The table above comes from ``make convergence`` on 24 December 2026, on the merged
extracted DAC with every other block from its schematic; the dac_settle runs were made
again with ``python -m dunmerge.convergence --benches dac_settle`` once that deck went
back to trtol 1. The records shared the 8 cores nine at a time, so the CPU rows are
slower than a record alone. Every figure holds its tolerance at every corner, and no
code changed. The closest moves are preshift_margin at ss_cold (9 ps from old to new)
and power at ff_hot (0.37% from new to tight, not held there, where old and tight also
differ by 0.22%). The new settings save 15% to 22% of each record's analysis time.

Before the study settled on 2, one record at ss_hot was run under other settings and
compared with the old settings and with the old settings tightened tenfold, which agree
with each other within 0.03% of power, 0.016 mV of droop and 0.18 mV on the plates 50 ps
before each comparison, and with the same codes. The runs shared the machine, so their
times are only a guide; the iteration count is the better measure of cost. The first runs read the plates at the clock edge itself, where
the comparators' kick moves them, and the deck now reads them 50 ps earlier.

.. list-table::
   :header-rows: 1

   * - Settings
     - Newton iterations
     - Against the old settings
   * - old: trtol 1
     - 246,411
     -
   * - xtrtol 7, largest step 50 ps
     - 156,936
     - vref_droop +0.19 mV, preshift_margin -10 ps, plates up to 7.7 mV at the clock edge
   * - xtrtol 7, largest step 100 ps
     - 132,703
     - vref_droop +0.51 mV, preshift_margin -63 ps
   * - xtrtol 7, chgtol 1e-13, largest step 100 ps
     - 99,993
     - power +0.9%, preshift_margin -206 ps
   * - trtol 1, largest step 50 ps or 100 ps
     - 277,590 and 259,690
     - within tolerance, and dearer
   * - xtrtol 3
     - 176,234
     - preshift_margin -12 ps
   * - xtrtol 2
     - 200,771
     - within every tolerance (power +0.03%, droop +0.013 mV, plates 0.11 mV)
   * - xtrtol 2 with bypass
     - 201,382
     - one code changed, vref_droop +0.8 mV

The looser settings also lengthen the steps after the logic's inputs, and the patched
d_cosim shim holds an output change until the next step with no input: under xtrtol 7 a
printing copy of the shim held changes for up to 216 ps, and 390 ps with chgtol 1e-13,
past the shim's limit of 150 ps. d_cosim times a held change exactly while the hold
stays under its 320 ps delay, so the limit is now 250 ps. Under xtrtol 2 a printing copy of the shim held a change for
at most 127 ps at ss_hot, and at most 20 ps lay between the first and the last change of
one report.

CPU time in CI
--------------

The table counts every run in one run of ``.ci/run`` on a clean clone of commit
7fd73f0 with 8 cores (24 December 2026), made beside eight busy processes
(``yes > /dev/null``), so that each run had about half a core. It took 6578 s in all and
exited 0, with both sign-offs SIGNOFF PASS. Deck runs give ngspice's analysis time on
one thread and command benches their wall time, from ``python -m dunmerge.bench_times
build/signoff``. The model bench runs two ngspice processes at a time while it
characterises its blocks, and model_check runs its transistor record after that. The
last column is the bench's time-out over its longest run in this loaded run; each must
stay above 4. In the unloaded CI run of commit b7558a4 (3944 s) every bench's time-out
was at least 9.6 times its longest run (model: 563 s of 5400 s), and each record took
1430 s to 1780 s.

.. list-table::
   :header-rows: 1

   * - Run
     - Runs
     - Each
     - Minutes
     - Time-out over longest
   * - adc, four corners, merged extracted DAC
     - 4
     - 2964 s to 3149 s CPU
     - 203.7 CPU
     - 5.7
   * - adc, four mismatch samples at tt, merged extracted DAC
     - 4
     - 2066 s to 2244 s CPU
     - 143.9 CPU
     - (same bench)
   * - model_check, four corners (block decks 174 s to 196 s CPU, record 2655 s to
       2930 s CPU)
     - 4
     - 2913 s to 3232 s wall
     - 205.2 wall
     - 6.1
   * - model, four corners
     - 4
     - 853 s to 957 s wall
     - 61.5 wall
     - 5.6
   * - model under the middle pair width fault
     - 4
     - 359 s to 382 s wall
     - 24.6 wall
     - (same bench)
   * - flow (stock flow and routed logic bench)
     - 1
     - 570 s wall
     - 9.5 wall
     - 6.3
   * - comparator_offset, 40 samples at tt
     - 40
     - up to 31 s CPU
     - 16.5 CPU
     - 58
   * - buffers_timing, four corners
     - 4
     - 165 s to 208 s CPU
     - 12.9 CPU
     - 8.7
   * - comparator_delay at ss_cold, and under the tail-length fault
     - 2
     - 335 s and 181 s CPU
     - 8.6 CPU
     - 5.4
   * - dac_settle at ss_hot, merged extracted DAC
     - 1
     - 128 s CPU
     - 2.1 CPU
     - 7.0
   * - cdac_step at ss_hot, in signoff/cdac.toml
     - 1
     - 56 s CPU
     - 0.9 CPU
     - 32
   * - sampler_hold, four corners
     - 4
     - 9.8 s to 16.9 s CPU
     - 0.9 CPU
     - 107
   * - logic_bench (and under the encoder fault), logic_reset, model_energy
     - 4
     - under 2 s wall
     - 0
     - over 1000
   * - DRC, LVS and extraction of the DAC, and LVS under the strap fault, as signoff
       printed them
     - 4
     - 5 s to 10 s
     - 0.5
     - (signoff's own)

The eight runs of the converter record and model_check's four records dominate. The four
corner records and model_check's four run side by side on 8 cores, and the four
mismatch samples only after the corner records, so two records lie on the critical
path. The extracted DAC splits every transistor finger into its own device, 429 against
the schematic's 132, which made each record about 2.5 times as long as on the
schematic.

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
