# dunmerge

dunmerge is a 6-bit, 40 MS/s SAR ADC hard block on SKY130 that resolves two bits in
each of three comparison cycles. It digitises the equalised lane of an optical-link
receiver for the eye monitor and the adaptation loop. Two differential capacitive
DACs, pre-shifted by a quarter of full scale in opposite directions, face three
StrongARM comparators. The middle comparator has two input pairs, one on each DAC,
and so compares against the interpolated middle level. Each cycle's three
decisions set registers that drive the bottom-plate switches one-to-one, and the
DACs move with multi-merged switching, so no capacitor is switched on trial.

```
 vinp, vinn --> 4 samplers --> top plates --+--> DAC1, pre-shifted up by 16 LSB
                  ^                         +--> DAC2, pre-shifted down by 16 LSB
                  | trk, trkb               +--> comparators: low on DAC1, high on DAC2,
 clk --> buffers -+ hold --> pre-shift groups     middle on both (two input pairs)
                  | cmpclk (reset once all three decide) --> comparators
                  | lclk --> logic (SystemVerilog in d_cosim) <-- rails dp, dn
                                |--> 16 up/dn lines a DAC --> DAC drivers
                                +--> trk --> buffers, dout and dvalid --> pin buffers
```

## Results

These figures come from the CI run of `signoff run signoff/dunmerge.toml`, on the
schematic: transistor-level blocks with estimated wire loads, the DAC not yet
drawn. The same figures come from `signoff sim signoff/dunmerge.toml BENCH --corner
CORNER` for the bench named in the last column.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| sndr_tt, sndr | at least 33 dB | 37.2 dB | 35.8 dB | 36.8 dB | 37.9 dB | adc |
| power | at most 1.2 mW | 0.44 mW | | | | adc |
| preshift_gap (project) | at least 0 ps | 520 ps | 696 ps | 670 ps | 437 ps | adc |
| comparator_delay | at most 1.5 ns | | 1.21 ns | | | comparator_delay |
| comparator_offset | sigma at most 6 mV | 3.34 mV | | | | comparator_offset, 40 samples |
| comparator_mid_offset | sigma at most 6 mV | 5.09 mV | | | | comparator_offset, 40 samples |
| settling | at most 1.5 ns | | | 1.09 ns | | dac_settle |
| hold_drift (project) | at most 4.6 mV | 0.06 mV | 0.01 mV | 0.69 mV | 0.96 mV | sampler_hold |

The effective LSB, from a sine fit of the adc record, is 29.6 mV at tt, 31.6 mV at
ss_cold, 31.1 mV at ss_hot and 27.0 mV at ff_hot. The adc deck drives 0.82 V peak
differential at 17/64 of the sample rate, -0.5 dBFS of the smallest of these full
scales. Each adc run took 290 s to 319 s of analysis time on one thread. The rows of
the Python model, the logic bench and the logic flow are not built yet, so the
sign-off ends SIGNOFF OPEN. `signoff/pending` lists each open row and part with its
reason.

![Spectrum of the adc record at typical](doc/adc_spectrum_tt.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | input | differential input, common mode at vcm |
| clk | input | 200 MHz conversion clock, five periods a frame |
| rst_n | input | asynchronous reset, active low |
| vref | input | 1.5 V reference |
| vcm | input | 0.75 V common-mode reference |
| dout[5:0] | output | offset-binary code, valid from the falling edge of period 5 |
| dvalid | output | high for one period with each new code |
| vdd, vss | supply | 1.7 V to 1.9 V, ground |

## Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. A run is signed off only when its last
  line is SIGNOFF PASS.
- ngspice 45 with XSPICE, d_cosim and its vlnggen script, and Verilator.
- Icarus Verilog, for the logic tests.
- The SKY130 PDK (sky130A) under `$PDK_ROOT`.
- Python 3.11 with venv, make and a C++ compiler.

## Use

Run the converter at typical. This builds the logic, sets up the Python
packages in `build/venv`, and prints SNDR, power and the pre-shift gap, with a
spectrum in `build/adc_spectrum.png`:

    make adc

Run the tests and the whole sign-off:

    make test

`make test` runs the pytest suite and `signoff run signoff/dunmerge.toml`. CI runs
`.ci/run`, which installs what the project needs, builds everything from source, runs
`make test`, and prints `signoff/pending` and each bench's CPU time.

## Layout of the project

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit a block, and the converter netlist dunmerge.spice |
| rtl/ | sequencer, cycle registers and encoder in SystemVerilog, and the d_cosim wrapper |
| benches/ | ngspice testbenches and the adc post script |
| sizing/ | gm/ID, delay and switch sweeps of the PDK, and their tables |
| dunmerge/ | Python: spectrum and power, switching tables, record figures |
| signoff/ | sign-off configuration, the specification's limits, pending rows |
| tests/ | pytest suite, test cases, logic testbench, planted faults |
| doc/ | design review, design notes, plots |
