dunmerge datasheet
==================

dunmerge is a 6-bit, 40 MS/s successive-approximation ADC hard block on SKY130 that
resolves two bits in each of three comparison cycles. It digitises the equalised lane
of an optical-link receiver for the eye monitor and the adaptation loop. Two
differential capacitive DACs, pre-shifted by a quarter of full scale in opposite
directions, face three StrongARM comparators. The low comparator sees DAC1, the high
one DAC2, and the middle one has an input pair on each DAC, so it compares against
the interpolated middle level. Each cycle's three decisions are held in set-only
registers that drive the bottom-plate switches one-to-one, and the DACs move with
multi-merged switching, so no capacitor is switched on trial.

Block diagram
-------------

::

   vinp, vinn --> 4 samplers --> top plates --+--> DAC1, pre-shifted up by 16 LSB
                    ^                         +--> DAC2, pre-shifted down by 16 LSB
                    | trk, trkb               +--> comparators: low on DAC1, high on DAC2,
   clk --> buffers -+ hold --> pre-shift groups     middle on both (two input pairs)
                    | cmpclk (reset once all three decide) --> comparators
                    | lclk, cmpclk --> logic (SystemVerilog) <-- rails dp, dn
                                  |--> 16 up/dn lines a DAC --> DAC drivers
                                  +--> trk --> buffers, dout and dvalid --> pin buffers

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - input
     - differential input, common mode at vcm
   * - clk
     - input
     - 200 MHz conversion clock, five periods a frame
   * - rst_n
     - input
     - asynchronous reset, active low, which must be held low after power-up until
       vdd is within its range
   * - vref
     - input
     - 1.5 V reference
   * - vcm
     - input
     - 0.75 V common-mode reference
   * - dout[5:0]
     - output
     - offset-binary code of the frame's sample
   * - dvalid
     - output
     - high for one clock period with each new code
   * - vdd, vss
     - supply
     - 1.7 V to 1.9 V, ground

Timing of a frame
-----------------

A frame is five clock periods (25 ns). Times count from the rising edge of period 1.

.. list-table::
   :header-rows: 1

   * - Time in frame
     - Event
   * - 22.5 ns of the previous frame
     - The samplers track from this falling edge, the cycle registers clear and every
       bottom plate goes to vcm.
   * - 7.5 ns (falling edge of period 2)
     - The samplers open on this clock edge, 340 ps (ff_hot) to 506 ps (ss_hot) after it
       at the ``clk`` pin, whatever the logic's delay (buffers_timing, schematic). The
       logic sets the track window a period earlier, and a flop in the buffers retimes
       it on the edge. Once both sampler gates are off, ``hold`` rises and lets the
       pre-shift move DAC1 up and DAC2 down by 16 LSB, which settles at least 0.5 ns
       before cycle 1's comparison (row preshift_margin).
   * - 10, 15 and 20 ns (rising edges of periods 3 to 5)
     - The comparators decide cycles 1, 2 and 3. Each decision moves its DAC groups at
       once, and the comparators reset themselves once all three have decided. The
       logic takes a cycle's decisions in a window that moves to the next cycle only
       while cmpclk and every rail are low, so the clock tree's delay cannot move a
       decision into another cycle.
   * - 22.5 ns (falling edge of period 5)
     - The counts of cycles 1 and 2 and the raw decisions of cycle 3 are registered.
       ``dvalid`` rises, and ``dout`` settles from the registered bits within the
       period. Read ``dout`` on the next rising edge of ``clk`` (25 ns), as the
       testbench does at 24 ns.

The code is ``dout = 16·q1 + 4·q2 + q3``, where ``qk`` is the number of high decisions in
cycle k. An input beyond full scale gives 0 or 63.

Operating conditions
--------------------

dunmerge is specified over 1.7 V to 1.9 V and 0 C to 85 C. It is signed off at four
corners, with Vref at 1.5 V and Vcm at 0.75 V from the system at every one.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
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

Results
-------

Every figure below comes from one run of ``.ci/run`` on a clean clone (the CI run of commit 11fb7c9 on 23 December 2026, which took 1760 s on 8 cores and exited 0). The
converter rows simulate every block as transistors and the two DACs from the drawn
layout's capacitance extraction, with no wire resistance. The comparator and sampler
rows are on the schematic with estimated wire loads. The model rows come from the
Python model, whose parameters come from block simulations that the model bench runs
at the same corner. The logic rows come from the RTL in Icarus and from the netlist
that the stock OpenROAD flow routes for sky130hd, timed at ss_100C_1v60 and
ff_n40C_1v95 with a 5% derate. You can repeat any figure with ``signoff sim
signoff/dunmerge.toml BENCH --corner CORNER``, where the bench is the first part of
the row's figure in ``signoff/dunmerge.limits.toml``.

.. results start

.. This table is written by doc/results_table.py from the run's values.csv; do not edit it by hand.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - From
   * - sndr_tt
     - at least 33 dB
     - 37.16
     - 
     - 
     - 
     - transistors, extracted DAC
   * - sndr
     - at least 33 dB
     - 37.16
     - 36.07
     - 36.87
     - 38.38
     - transistors, extracted DAC
   * - power
     - at most 1.2 mW
     - 1.151
     - 
     - 
     - 
     - transistors, extracted DAC
   * - comparator_delay
     - at most 1.5 ns
     - 
     - 1.134
     - 
     - 
     - schematic
   * - comparator_offset
     - sigma at most 6 mV
     - 3.09 (sigma of 40 samples)
     - 
     - 
     - 
     - schematic
   * - comparator_mid_offset
     - sigma at most 6 mV
     - 2.91 (sigma of 40 samples)
     - 
     - 
     - 
     - schematic
   * - settling
     - at most 1.5 ns
     - 
     - 
     - 1.149
     - 
     - transistors, extracted DAC
   * - dnl
     - at most 0.5 LSB
     - 0.3438
     - 0.339
     - 0.3438
     - 0.3513
     - model
   * - inl
     - at most 0.5 LSB
     - 0.2756
     - 0.2729
     - 0.2724
     - 0.3088
     - model
   * - model_sndr_mean
     - at least 36 dB (stretch)
     - 37.67
     - 35.89
     - 36.52
     - 37.83
     - model
   * - model_agreement
     - at most 1.5 dB
     - 1.001
     - 0
     - 0.2054
     - 0.4543
     - model and transistors, extracted DAC
   * - model_reference_charge
     - at most 10 %
     - 6.605
     - 
     - 
     - 
     - model and transistors, extracted DAC
   * - model_conventional_energy
     - at least 1363.25 CVref2 and at most 1363.35 CVref2
     - 1363
     - 
     - 
     - 
     - model
   * - logic_bench
     - at most 0
     - 0
     - 
     - 
     - 
     - RTL in Icarus
   * - logic_reset
     - at most 0
     - 0
     - 
     - 
     - 
     - RTL in Icarus
   * - flow_violations
     - at most 0
     - 0
     - 
     - 
     - 
     - routed netlist
   * - flow_setup_slack
     - at least 0 ns
     - 0.006
     - 
     - 
     - 
     - routed netlist
   * - flow_hold_slack
     - at least 0 ns
     - 0.216
     - 
     - 
     - 
     - routed netlist
   * - preshift_gap
     - at least 0 ps
     - 400
     - 538
     - 540
     - 340
     - transistors, extracted DAC
   * - preshift_margin
     - at least 0.5 ns
     - 1.335
     - 1.159
     - 1.18
     - 1.51
     - transistors, extracted DAC
   * - vref_droop
     - at most 11.7 mV
     - 7.797
     - 10.63
     - 10.78
     - 6.463
     - transistors, extracted DAC
   * - hold_margin
     - at least 0 ps
     - 249.7
     - 340.2
     - 351.5
     - 205
     - schematic
   * - sndr_mismatch
     - at least 33 dB
     - 35.98, worst of 4 samples
     - 
     - 
     - 
     - transistors, extracted DAC
   * - hold_drift
     - at most 4.6 mV
     - 0.288
     - 1.589
     - 0.986
     - 0.8031
     - schematic
   * - flow_logic_bench
     - at most 0
     - 0
     - 
     - 
     - 
     - routed netlist

.. results end

The comparator_offset and comparator_mid_offset rows are the sigma of 40 fixed-seed
mismatch samples at tt. The sndr_mismatch row gives the worst of 4 fixed-seed mismatch
samples of the whole converter at tt.

The logic rows have no analog corner and are listed under tt. The model_agreement row
compares the model's record with the transistor record that the model_check bench
simulates itself at that corner.

.. image:: sndr_corners.png
   :alt: SNDR at each corner and of the four mismatch samples against the 33 dB limit

.. image:: adc_spectrum_tt.png
   :alt: Spectrum of the 64-point record at tt

Both pictures are drawn from the CI run's folder by ``python doc/plots.py
build/signoff/dunmerge``.

Full scale and LSB
------------------

The effective LSB is the input amplitude (0.84 V peak differential) over the amplitude
of a sine fitted to the 64 recorded codes, in the adc runs of the CI run. Full scale is
32 LSB either side of zero, differential. The testbench drives -0.5 dBFS of the
smallest full scale, at ff_hot, so the other corners run below their own full scale.

.. list-table::
   :header-rows: 1

   * - Corner
     - Effective LSB
     - Full scale (differential)
     - Model's LSB at the input
   * - tt
     - 30.21 mV
     - ±0.967 V
     - 30.20 mV
   * - ss_cold
     - 31.74 mV
     - ±1.016 V
     - 31.83 mV
   * - ss_hot
     - 31.42 mV
     - ±1.005 V
     - 31.42 mV
   * - ff_hot
     - 28.10 mV
     - ±0.899 V
     - 28.26 mV

The LSB is smaller than the 36.9 mV of the plan because the comparator gates, the
samplers and the drawn DAC's wiring add capacitance to each top plate, and the
samplers hold the record 4% to 9% larger than the input (the model's
characterisation, sampling_gain).

Power
-----

Analog power is vdd·I(vdd) + vref·I(vref) + vcm·|I(vcm)|, averaged over the 64 recorded
frames of the adc run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - Vref
     - Vcm
     - Total
   * - tt
     - 1.008 mW
     - 0.117 mW
     - 0.026 mW
     - 1.151 mW
   * - ss_cold
     - 0.891 mW
     - 0.125 mW
     - 0.035 mW
     - 1.051 mW
   * - ss_hot
     - 0.922 mW
     - 0.125 mW
     - 0.032 mW
     - 1.079 mW
   * - ff_hot
     - 1.229 mW
     - 0.111 mW
     - 0.024 mW
     - 1.364 mW

Vref gives 1.95 pC a conversion at tt on transistors, and the model counts 1.82 pC
(model_check bench at tt in the CI run, 6.6% apart). Less than half of it charges the units
themselves; the rest charges the bottom plates' wiring and switch junctions, which the
model takes as 16.8 fF a unit from a pre-shift simulated at the corner.

Figure of merit
---------------

The Walden figure of merit, P / (2^ENOB · fs) with ENOB = (SNDR - 1.76 dB) / 6.02 dB,
is 506 fJ a conversion step at ss_cold, the corner of lowest SNDR (36.07 dB, 5.70 bits,
1.051 mW). It is 488 fJ at tt (37.16 dB, 1.151 mW). Both come from the adc runs of the CI
run above.

Linearity and noise
-------------------

DNL and INL come from the model: 100 fixed-seed Monte Carlo converters at each corner,
each with its own unit capacitors (sigma 0.15% a unit from 200 of the PDK's MIM units at
the corner), comparator offsets resampled from 40 measured copies of each comparator
with their mean kept, and the settling residue of a DAC step. Transitions come from
code density on a ramp of 1/256 LSB, the LSB is the mean code width between the first
and last transition, and INL is taken against the endpoints. The rows hold the 95th
percentile of each converter's largest |DNL| and |INL|. With a unit sigma of 1.4% in
place of the PDK's, the DNL figure at tt rises from 0.33 LSB to 0.37 LSB.

.. image:: model_linearity.png
   :alt: DNL and INL of the 100 model converters at tt with the 95th percentile

Comparator noise is an estimate from .noise, because ngspice has no periodic noise
analysis and its devices are silent in a transient. The input pairs and tail are
linearised at their evaluation operating point, and the input-referred density is
integrated over the noise bandwidth of each comparator's integration time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Outer comparator (estimate)
     - Middle comparator, worst cycle (estimate)
   * - tt
     - 0.47 mV rms
     - 0.40 mV rms
   * - ss_cold
     - 0.41 mV rms
     - 0.35 mV rms
   * - ss_hot
     - 0.54 mV rms
     - 0.43 mV rms
   * - ff_hot
     - 0.61 mV rms
     - 0.48 mV rms

The model adds this noise to every comparison in its SNDR record.

Logic
-----

The sequencer and encoder pass their self-checking testbench (every code, bubbles and
undecided comparators against the switching tables) and the Icarus reset test with no
unknown output. The stock OpenROAD flow routes them with no violation and positive hold
slack at both Liberty corners. The converter benches give the logic a 0.40 ns chain from
a rising comparator rail to a driver line (the input bridge, d_cosim's 0.32 ns and half
of the output bridge's edge), and the routed path is 0.394 ns at ss_100C_1v60 with the
derate (flow).

The co-simulation runs the logic through a patched copy of d_cosim's Verilator shim,
because the installed one loses an output change when two inputs fall in one SPICE
timestep; the design notes give the case.

Not yet met
-----------

``signoff/pending`` lists every open item, and CI prints it. At this release:

- At ff, 85 C and 1.7 V (a crossing of the ranges, outside CI) a held top plate at 1 dB
  over-range leaks through the sampler's PMOS by 29.5 mV, against LSB/8. Three attempts
  are recorded.
- The 64-point ideal floor at the testbench's amplitude is 36.35 dB at its worst offset,
  under the 36.5 dB that the linearity budget assumed (a listed test case).

DAC layout
----------

.. image:: cdac_layout.png
   :alt: DAC layout

The drawn DAC is described in the DAC layout document.
