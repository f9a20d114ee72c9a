Design review
=============

The plan of dunmerge was reviewed for faults before the design work. The table
below keeps each finding with its failing case, severity, the fix in the design,
and the test or run that covers it with that run's result. Figures come from the CI
run of ``signoff run signoff/dunmerge.toml``, with the DAC simulated from its
capacitance extraction and every other block from its schematic with estimated
wire loads, unless the row says otherwise. Case S1 comes from a second review of the plan,
cases 10 to 16 and S2 from the review of the first converter, and cases 17 and 21 to 23
from the review of the logic interface and of the settling bench's waveforms, and
cases 24, 27 and 28 from the review of the sign-off's cost.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 22 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - A 2% gain mismatch between DAC1 and DAC2 alone gives 0.58 LSB DNL at the
       cycle 1 thresholds.
     - high
     - 0.25% budget. Both DACs are instances of one netlist, and every top plate
       carries one outer and one middle comparator gate.
     - A model test with a known DAC2 gain error, and the dnl and inl rows.
     - ``tests/test_model.py`` gives 0.564 LSB at +2% and 0.284 LSB at +1% from the
       tables and the model alike. The dnl row is 0.316 LSB to 0.343 LSB over the
       four corners in the CI run of 23 December 2026, with the drawn DAC's plates.
   * - 2
     - DAC2's table read as a mirror of DAC1's gives 54 wrong codes of 64.
     - high
     - Both tables are given in full and kept as data in ``dunmerge/switching.py``.
     - ``tests/test_switching.py`` walks all 64 codes through both tables and checks
       every comparison's thresholds. The logic bench is later work.
     - Passed: every code and every threshold. The adc run converts with 34.6 dB
       to 36.9 dB SNDR over the four corners on the extracted DAC (CI).
   * - 3
     - Sampler opening and pre-shift follow one clock edge, so the pre-shift can
       move before the samplers are off at ff_hot.
     - high
     - ``hold`` is made in dunmerge_buffers from the far ends of the sampler gates
       and gates the pre-shift drivers.
     - adc prints preshift_gap_ps, held at 0 ps or more at every corner by the
       project's preshift_gap row. buffers_timing prints hold_margin_ps.
     - 350 ps at ff_hot to 560 ps at ss_hot (adc, extracted DAC, CI).
       hold_margin_ps is 217 ps at ff_hot (buffers_timing, run alone with
       ``signoff sim``) and 186 ps or more at the crossings.
   * - 4
     - The middle comparator runs on pair A alone at cycle 1's common modes, which
       a bench at Vcm hides.
     - medium
     - Delay and offset benches place the middle comparator at Vcm ± 0.29 V. Pair A
       is sized to decide alone.
     - comparator_delay and comparator_offset.
     - Worst delay 1.06 ns at ss_cold. Middle offset sigma 2.95 mV at typical over
       40 samples, under the 3.5 mV design target since its latch was enlarged
       (case 10). Both from CI, schematic.
   * - 5
     - Settling start and the 011 case were not defined.
     - medium
     - Timed from the last rail of cycle 1 to within LSB/4 of the value 50 ps
       before the next edge, in the 011 case and its mirror.
     - dac_settle.
     - 1.149 ns at ss_hot on the merged extracted DAC with the routed logic delay and
       line edges (CI run of commit 11fb7c9). The first design gave 3.2 ns because of
       the comparator reset kick, and the comparators now reset once all three have
       decided (design notes).
   * - 6
     - The adc record with d_cosim may take 9 to 14 minutes, and CI would exceed
       30 minutes.
     - high
     - The adc run is budgeted at 6 minutes. The offset bench bisects in 1.7 s a
       sample.
     - CI prints each bench's CPU time.
     - Each adc run on the merged extracted DAC took 511 s to 670 s of analysis time
       on one thread, over the 6-minute budget. With model_check's own records the
       whole CI took 1760 s on 8 cores (CI run of commit 11fb7c9, doc/corners.rst),
       within the aim, and 2155 s in the CI run of commit 65844be, over it; this
       stands in signoff/pending.
   * - 7
     - With 0.35 LSB rms of analog error, SNDR falls below 33 dB at the worst
       64-point floor.
     - medium
     - Analog error budget of 0.25 LSB rms. Input amplitude and phase fixed in the
       adc deck.
     - ``tests/test_spectrum.py`` runs an ideal 6-bit quantiser at the deck's
       amplitude and phase over ±0.5 LSB of offset.
     - Ideal floor 36.35 dB at its worst offset at the deck's amplitude, 0.84 V or
       27.9 LSB of the typical effective LSB on the extracted DAC, under the 36.5 dB
       assumed (a listed miss in signoff/pending). The adc run gives 34.58 dB at
       ss_hot, the worst corner (CI).
   * - 8
     - Top plates below ground turn on the off sampler NMOS and the held charge
       drifts.
     - medium
     - Sampler NMOS of length 0.25 µm, low-Vt PMOS of length 0.45 µm.
     - sampler_hold at every corner, held to 4.6 mV by the project's hold_drift row.
     - Worst 1.59 mV at ss_cold (CI). At the crossing of fast transistors, 85 C and
       1.7 V, the high plate above the supply leaks through the PMOS instead
       (doc/corners.rst, signoff/pending).
   * - 9
     - A literal 0.375 V pre-shift would need a 32-unit array that cannot be driven
       one-to-one.
     - decision
     - The pre-shift is a quarter of full scale (16 LSB).
     - ``tests/test_switching.py`` and cdac_step.
     - Cycle 1 levels of +16 and -16 LSB in the table walk. The DAC step bench
       measures a pre-shift of 15.95 LSB at typical (cdac_step, run alone with
       ``signoff sim``).
   * - S1
     - A decision can set the wrong cycle's register when the cycle state changes
       on the clock edge that the comparators also use.
     - medium
     - The slot advances on the falling edge, and a cycle's registers open only
       while the clock is high within its slot.
     - ``tests/test_logic_edges.py`` holds cycle 1's rail 1 ns past the falling
       edge in Icarus. Static timing of the gating and the logic bench on the
       routed netlist come with the flow.
     - Passed in RTL. The flow times the gating, but the routed bench shows clk
       reaching each cycle's gate through the clock tree about 1.3 ns late at
       ss_100C_1v60, which stands in signoff/pending.


Review of the first converter
-----------------------------

The first converter's netlists, benches and CI runs were read for faults before the
corners were closed and the DAC was drawn. Figures in this table name their run,
and say whether they come from the schematic or from the extracted DAC. Runs with
``signoff sim`` were made outside CI on the design as it stood then.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 22 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 10
     - The 95th percentile of the largest difference between the three comparator
       offsets was 0.47 LSB at ff_hot's effective LSB (27.0 mV), against a budget of
       0.35 LSB, because the sampling capacitance had cut the LSB.
     - high
     - The plate capacitance was broken down (design notes, sampling capacitance).
       The unit went from 2 µm to 3 µm with every driver scaled, the middle
       comparator's latch got eight times its area and the outer one's twice.
     - ``dunmerge/offset_budget.py`` with its tests, fed by ``signoff sim
       signoff/dunmerge.toml comparator_offset --corner ff_hot --samples 40`` and
       the adc's lsb_mv at ff_hot on the extracted DAC.
     - 0.336 LSB at 28.18 mV (the smallest effective LSB of the four corners, ff_hot,
       extracted DAC). The attempts are in the table below.
   * - 11
     - A latch in the rail-to-line path makes it about 1 ns at ss_100C_1v60, while
       the benches gave the logic 440 ps.
     - high
     - Each line is driven by the OR of its held decision and its cycle's live rail,
       so the latch only holds. The co-simulation delay is set from the timed path
       in ``benches/logic_delay.inc``.
     - ``make timing`` (Yosys, the resizer and OpenSTA at ss_100C_1v60, 15 fF lines,
       no wires), then dac_settle at ss_hot on the extracted DAC.
     - 1.58 ns before and 0.745 ns after the change, still over the 0.5 ns budget,
       so the benches carry 0.75 ns. The settling row holds with it, 1.32 ns at
       ss_hot on the extracted DAC (CI).
       The held decision reaches the line 1.72 ns after its rail, later than the
       self-timed reset drops the live rail, which the co-simulation cannot show.
       With each line set by its own latch and the capture window taken from cmpclk,
       the routed rail-to-line path is 0.394 ns at ss_100C_1v60 with the derate, the
       benches carry a 0.40 ns chain, settling is 1.149 ns at ss_hot, the setup slack
       is 0.006 ns and the routed bench at the slow SDF has 0 failures (CI run of
       commit 11fb7c9).
   * - 12
     - A model fed with offset sigmas cannot see a systematic offset.
     - high
     - The offset estimate keeps each sample with its mean, and the model will take
       the same samples.
     - ``tests/test_offset_budget.py`` moves one comparator's mean by a known amount.
     - Passed. The model resamples the 40 measured copies with their means, and the
       planted middle pair fault (w=1.2 for 12) moves its DNL to 12 LSB at tt, caught
       at every corner in the CI run.
   * - 13
     - Rows kept at crossings through new corners would rerun every row in CI.
     - medium
     - The crossings run from a configuration written under ``build/`` by ``make
       crossings``, outside CI.
     - doc/corners.rst holds the crossing table and the CPU time of each CI run.
     - CI took 1760 s on 8 cores (CI run of commit 11fb7c9), with the converter
       records on the merged extracted DAC. At the crossings, the sampler misses its hold row at fast
       transistors, 85 C and 1.7 V (29.5 mV), which stands in signoff/pending with
       three attempts.
   * - 14
     - A layout fault that patches only the script leaves the built GDS unchanged.
     - medium
     - The strap fault's entry in ``signoff/cdac.toml`` rebuilds with ``make gds``.
     - The faults check of ``signoff run signoff/cdac.toml``.
     - Caught by LVS. The encoder fault (two bits of cycle 2's count swapped where
       the code is assembled) gives 85 logic bench failures and is caught in the CI
       run.
   * - 15
     - The logic build shared one temporary folder between checkouts and failed under
       ``make -s``.
     - medium
     - The patched shim is copied into the checkout's ``build/``, and its use is
       read from the compiler's dependency file.
     - ``make -s logic`` from a clean build, and two clones built at once.
     - Both built.
   * - 16
     - No converter run had mismatch on its transistors.
     - medium
     - Project row sndr_mismatch, 4 fixed-seed samples at tt, every one at least
       33 dB.
     - adc with samples = 4 in ``signoff run signoff/dunmerge.toml``.
     - 36.15 dB lowest and 36.49 dB median of the four samples (CI, extracted DAC).
   * - S2
     - comparator_delay clocked the comparators through a 10 µm PMOS, while the
       converter clocks them through dunmerge_buffers' NAND3 and a 14 µm PMOS.
     - low
     - Each comparator trio in the bench is clocked by its own dunmerge_buffers.
     - comparator_delay at ss_cold.
     - 1.21 ns with the old clock and 1.22 ns with the converter's own, before the
       latch changes (schematic).
   * - 17
     - Each pre-shift line drove about 0.1 pF of driver gate and each plain line about
       45 fF, while the flow loaded every line with 15 fF and the benches drove them
       from ideal bridges. Each rail drove 13 to 15 logic pins against 10 fF in the
       benches.
     - high
     - Every DAC line enters through a two-inverter input stage of its own (12.4 fF of
       gate). The flow loads each line with its stage, the DAC's wiring and the wire
       between the blocks (24 fF), and each rail's input edge comes from the
       comparators' new three-stage output. The converter netlist and the comparator
       benches load each rail with its routed load and 10 fF of wire, and the output
       bridges take the routed line transitions.
     - step_settling in cdac.toml, comparator_delay at ss_cold, the flow's
       rail-to-line figure, settling at ss_hot.
     - Step 0.660 ns at ss_hot (cdac.toml, extracted), comparator_delay 1.134 ns at
       ss_cold, rail-to-line 0.394 ns routed at ss_100C_1v60 with the derate, settling
       1.149 ns at ss_hot (dac_settle, merged extracted DAC), all in the CI run of
       commit 11fb7c9.
   * - 21
     - A cycle opened by its slot alone keeps an undecided cycle's rails high after the
       clock falls, while the slot moves a flop delay later, so the next cycle can take
       them. The routed bench lost early decisions to the clock tree (504 failures).
     - high
     - cmpclk is an input of the logic. Each cycle's window is its slot held in a latch
       that is transparent only while cmpclk and every rail are low, so a window changes
       only once every rail has reset. The timing argument is in the design notes,
       with figures at both Liberty corners.
     - logic_bench with the window edges that buffers_timing measures, the routed bench
       in the flow at ss_100C_1v60, the flow's window figures.
     - logic_bench 0 failures and the routed bench 0 failures at the slow SDF (CI run
       of commit 11fb7c9); window figures in the design notes.
   * - 22
     - At ss_hot the pre-shift settled only 0.43 ns before cycle 1's comparison, and
       the routed trk would be 0.6 ns to 0.9 ns later still.
     - high
     - The logic's trk is a track window a period early, and a flop in dunmerge_buffers
       retimes it on the clock's falling edge, so the sampling edge comes from the
       clock. Project row preshift_margin, at least 0.5 ns at every corner.
     - preshift_margin on the adc bench at every corner.
     - 1.159 ns (ss_cold) to 1.51 ns (ff_hot) in the CI run of commit 11fb7c9.
   * - 23
     - vref was 22 mV low at cycle 1's comparison at ss_hot, which moved the outer
       thresholds of cycle 1 by 0.24 LSB.
     - high
     - The earlier pre-shift leaves vref more time to recover. Project row vref_droop,
       vref below its source at each of the three comparisons, at most 11.7 mV at
       every corner. The decoupling stays at 20 pF, because at this recovery time a
       larger one would droop about as much.
     - vref_droop on the adc bench at every corner, with the droop of each cycle
       printed.
     - 10.78 mV at ss_hot, the worst, and 6.46 mV to 10.63 mV at the other corners
       (CI run of commit 11fb7c9).
   * - 24
     - The CI of commit b4d042b took 5239 s on a slower 8-core machine and failed 11
       rows: every adc record passed its 30-minute time-out, model its 15 minutes and
       model_check its 40, and the middle_pair_width fault then looked uncatchable.
     - high
     - Profile of one record (ngspice lowers trtol to 1 for the XSPICE devices, and 74%
       of the time is the evaluation of 770 MOS instances). The adc deck sets
       ``xtrtol=2`` after a convergence study at four corners. The offset decks save
       only the rails, which halves the model bench with the same figures, and
       model_check bisects one comparator of each kind without mismatch. Every time-out
       is at least eight times the bench's longest run, and CI prints each bench's
       longest run beside its time-out. The 200 s a record and the 20 minutes of CI are
       not met, and stand in signoff/pending (record_cpu, ci_time).
     - The loaded CI run beside eight busy processes, its CPU table in Corners and
       crossings, and the convergence study.
     - Loaded CI run of commit 7fd73f0 (clean clone, eight busy processes beside it): exit 0,
       6578 s, both sign-offs SIGNOFF PASS with every fault caught; the longest run of each
       bench is under a quarter of its time-out (adc 3149 s of 18000 s, model_check 3232 s
       of 19800 s, model 957 s of 5400 s). Unloaded CI of b7558a4 took 3944 s, every bench
       at least 9.6 times under its time-out. Records stay at 1430 s to 1780 s each there.
   * - 27
     - If the model's agreement came from the bench that simulates the record, the model
       could take its sampler gain, plate charge or capacitances from the record that it
       is judged against, and agree by construction.
     - medium
     - model_check characterises its blocks in their own folder before it simulates the
       record, and the model's stage takes only those measurements. It prints the CPU of
       the record and of the block decks. The record is still run twice at each corner,
       by adc and by model_check, because the locked rows name both benches and benches
       share no results (signoff/pending, record_once).
     - ``tests/test_model_check.py`` watches every file that the model's stage opens
       and checks that the blocks come first, in their own folder, without mismatch.
     - ``tests/test_model_check.py`` passes in the loaded CI run of commit 7fd73f0; model_check
       block decks 174 s to 196 s CPU against 2655 s to 2930 s for its record there.
   * - 28
     - A study at ss_hot and ff_hot alone cannot see power at tt, the mismatch samples or
       the lowest sndr at ss_cold, and signoff's ``extracted`` check accepts a netlist with
       half of Magic's capacitance.
     - medium
     - ``make convergence`` runs adc and dac_settle at the four corners under the old,
       the new and the new settings tightened tenfold, with tolerances on every figure,
       on both plates before each comparison and on the codes frame by frame. Its table
       records the digest of the extracted netlist that it ran on. A test holds each
       net's capacitance, MIM area and junctions in the simulated netlist within 0.5% of
       Magic's.
     - The study (Corners and crossings, Simulator settings), ``tests/test_convergence.py``
       (the study ran on the present extraction) and ``tests/test_net_capacitance.py``.
     - Every figure within its tolerance at four corners and no code changed (study of
       24 December 2026); 149 nets and none off by more than 0.5% (loaded CI run of commit 7fd73f0).

Offset spread attempts
~~~~~~~~~~~~~~~~~~~~~~

Each estimate is the worst cycle's 95th percentile of the largest offset
difference, from 40 fixed-seed samples of comparator_offset, in LSB at the smallest
effective LSB of the four corners.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Offset sigma, low, high, middle in cycle 1
     - Smallest LSB
     - Estimate
   * - 0
     - First converter
     - 3.34, 3.10, 5.09 mV (tt)
     - 27.0 mV (ff_hot, schematic)
     - 0.47 LSB
   * - 1
     - Unit 3 µm, switches and gates scaled
     - unchanged
     - 32.57 mV (ff_hot, schematic)
     - 0.39 LSB
   * - 2
     - Middle latch four times its area
     - 3.39, 3.13, 3.25 mV (tt)
     - 32.57 mV (ff_hot, schematic), then 28.18 mV once the sampler was widened
       for ss_cold and the DAC extracted
     - 0.32 LSB, then 0.37 LSB
   * - 3
     - Middle latch eight times, outer latch twice its area
     - 3.13, 2.97, 2.95 mV (ff_hot)
     - 28.18 mV (ff_hot, extracted DAC)
     - 0.336 LSB
