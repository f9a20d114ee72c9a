# dunmerge

dunmerge is a 6-bit, 40 MS/s SAR ADC hard block on SKY130 that resolves two bits in
each of three comparison cycles. It digitises the equalised lane of an optical-link
receiver for the eye monitor and the adaptation loop. Two differential capacitive
DACs, pre-shifted by a quarter of full scale in opposite directions, face three
StrongARM comparators. The middle comparator has two input pairs, one on each DAC,
and so compares against the interpolated middle level. Each cycle's three
decisions set registers that drive the bottom-plate switches one-to-one, and the
DACs move with multi-merged switching, so no capacitor is switched on trial. The
samplers open on the clock's own falling edge, and the logic takes each cycle's
decisions in a window that moves only while the comparator clock and every rail are low,
so neither the sampling instant nor the capture depends on the logic's clock tree.

```
 vinp, vinn --> 4 samplers --> top plates --+--> DAC1, pre-shifted up by 16 LSB
                  ^                         +--> DAC2, pre-shifted down by 16 LSB
                  | trk, trkb               +--> comparators: low on DAC1, high on DAC2,
 clk --> buffers -+ hold --> pre-shift groups     middle on both (two input pairs)
                  | cmpclk (reset once all three decide) --> comparators
                  | lclk, cmpclk --> logic (SystemVerilog in d_cosim) <-- rails dp, dn
                                |--> 16 up/dn lines a DAC --> input stages, DAC drivers
                                +--> trk window --> buffers, dout and dvalid --> pin buffers
```

## Results

These figures come from one run of `.ci/run` on a clean clone of commit 11fb7c9 on 23
December 2026, which runs `signoff run signoff/dunmerge.toml` and `signoff run
signoff/cdac.toml`; it exited 0 after 1760 s on 8 cores. The converter rows simulate the
drawn DAC from its capacitance extraction (no wire resistance) and every other block
from its schematic with estimated wire loads. doc/datasheet.rst gives every row at every
corner, the power split, full scale, the figure of merit and the noise estimate.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | From | Bench |
|---|---|---|---|---|---|---|---|
| sndr_tt, sndr | at least 33 dB | 37.16 dB | 36.07 dB | 36.87 dB | 38.38 dB | extracted DAC | adc |
| sndr_mismatch (project) | at least 33 dB, every sample | 35.98 dB lowest of 4 | | | | extracted DAC | adc, 4 samples |
| power | at most 1.2 mW | 1.151 mW | | | | extracted DAC | adc |
| settling | at most 1.5 ns | | | 1.149 ns | | extracted DAC | dac_settle |
| comparator_delay | at most 1.5 ns | | 1.134 ns | | | schematic | comparator_delay |
| comparator_offset | sigma at most 6 mV | 3.09 mV | | | | schematic | comparator_offset, 40 samples |
| comparator_mid_offset | sigma at most 6 mV | 2.91 mV | | | | schematic | comparator_offset, 40 samples |
| dnl | at most 0.5 LSB | 0.344 | 0.339 | 0.344 | 0.351 | model | model |
| inl | at most 0.5 LSB | 0.276 | 0.273 | 0.272 | 0.309 | model | model |
| model_sndr_mean (stretch) | at least 36 dB | 37.67 dB | 35.89 dB | 36.52 dB | 37.83 dB | model | model |
| model_agreement | at most 1.5 dB | 1.00 dB | 0.00 dB | 0.21 dB | 0.45 dB | model and extracted DAC | model_check |
| model_reference_charge | at most 10% | 6.6% | | | | model and extracted DAC | model_check |
| model_conventional_energy | 1363.25 to 1363.35 | 1363.334 | | | | model | model_energy |
| hold_drift (project) | at most 4.6 mV | 0.29 mV | 1.59 mV | 0.99 mV | 0.80 mV | schematic | sampler_hold |
| preshift_gap (project) | at least 0 ps | 400 ps | 538 ps | 540 ps | 340 ps | extracted DAC | adc |
| preshift_margin (project) | at least 0.5 ns | 1.335 ns | 1.159 ns | 1.180 ns | 1.510 ns | extracted DAC | adc |
| vref_droop (project) | at most 11.7 mV | 7.80 mV | 10.63 mV | 10.78 mV | 6.46 mV | extracted DAC | adc |
| hold_margin (project) | at least 0 ps | 250 ps | 340 ps | 351 ps | 205 ps | schematic | buffers_timing |
| logic_bench, logic_reset | 0 | 0, 0 | | | | RTL in Icarus | logic_bench, logic_reset |
| flow_violations, flow_hold_slack | 0, at least 0 ns | 0, 0.216 ns | | | | routed netlist | flow |
| flow_setup_slack | at least 0 ns | 0.006 ns | | | | routed netlist | flow |
| flow_logic_bench (project) | 0 | 0 | | | | routed netlist, slow SDF | flow |

Both sign-offs end SIGNOFF PASS: the converter's with its three planted faults caught,
the DAC's with its planted layout fault caught. `signoff/pending` still lists two of the
project's own items, a held-plate leak at a crossing of the ranges outside CI and a
listed test case on the ideal floor. The effective LSB is 30.21 mV at tt and 28.10 mV
at ff_hot, the smallest; the adc deck drives 0.84 V peak differential, -0.5 dBFS of
ff_hot's full scale.

![Spectrum of the adc record at typical](doc/adc_spectrum_tt.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | input | differential input, common mode at vcm |
| clk | input | 200 MHz conversion clock, five periods a frame |
| rst_n | input | asynchronous reset, active low, which must be held low after power-up until vdd is within its range |
| vref | input | 1.5 V reference |
| vcm | input | 0.75 V common-mode reference |
| dout[5:0] | output | offset-binary code, valid from the falling edge of period 5 |
| dvalid | output | high for one period with each new code |
| vdd, vss | supply | 1.7 V to 1.9 V, ground |

## Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. A run is signed off only when its last
  line is SIGNOFF PASS.
- ngspice 45 with XSPICE, d_cosim and its vlnggen script, and Verilator. `make logic`
  builds against a patched copy of d_cosim's Verilator shim, and ngspice lowers the case
  of that copy's path, so keep the checkout's path in lower case.
- patch, for that copy.
- Icarus Verilog, for the logic tests.
- Magic, Netgen and KLayout, which `signoff` runs for DRC, LVS and extraction.
- Yosys and OpenROAD with OpenSTA, for `make timing`.
- The SKY130 PDK (sky130A) under `$PDK_ROOT`.
- Python 3.11 with venv, make and a C++ compiler.

## Use

Run the converter at typical. This builds the logic, sets up the Python
packages in `build/venv`, and prints SNDR, power and the pre-shift gap, with a
spectrum in `build/adc_spectrum.png`:

    make adc

Draw the DAC into `build/gds/dunmerge_cdac.gds`, time the logic's rail-to-line
path at the slow Liberty corner, take the logic through the stock OpenROAD flow
with its bench on the routed netlist, or run each block's short bench at the
crossings of the supply, temperature and process ranges (outside CI, written to
doc/corners.rst):

    make gds
    make timing
    make flow
    make crossings

Run the convergence study of the converter benches' simulator settings, which runs
adc and dac_settle at the four corners under the settings before the study, the
decks' own and the decks' own tightened tenfold, and writes its table to
doc/corners.rst. It took about two and a half hours on 8 cores. Rerun it whenever the
extracted DAC or the decks' settings change:

    make convergence

Run the Python model at one corner (CORNER=tt unless you give another). It simulates
its blocks there (unit capacitors, comparator offsets and noise, the sampler, a DAC step
and the pre-shift's charge) and then 100 Monte Carlo converters:

    make model

Run the tests and the whole sign-off:

    make test

`make test` draws the DAC, runs the pytest suite, `signoff run signoff/dunmerge.toml`
and `signoff run signoff/cdac.toml`. CI runs
`.ci/run`, which installs what the project needs, builds everything from source, runs
`make test`, and prints `signoff/pending`, each bench's CPU time and each bench's longest
run beside its time-out.

## Layout of the project

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit a block, the DAC's generator, and the converter netlist dunmerge.spice |
| layout/ | the gdstk script that draws the DAC |
| rtl/ | sequencer, cycle registers and encoder in SystemVerilog, the d_cosim wrapper, the patch to d_cosim's Verilator shim, the timing script and the stock-flow script with its constraints |
| benches/ | ngspice testbenches, the adc post script, and the model's block decks in benches/model/ |
| sizing/ | gm/ID, delay and switch sweeps of the PDK, and their tables |
| dunmerge/ | Python: the converter model and its block characterisation, the model check, spectrum and power, switching tables, record figures, the convergence study, the logic bench, reset test and flow report |
| signoff/ | sign-off configuration, the specification's limits, pending rows |
| tests/ | pytest suite, test cases, logic testbench, planted faults |
| doc/ | datasheet, design review, design notes, corners and crossings, DAC layout, the scripts that draw the curves and the results table |
