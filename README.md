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
            vinp vinn                    vref vcm
              |    |                        |   |
        +-----+----+------+           +-----+---+-----+
clk --->| buffers: clock, |-- trk --->| 4 samplers    |
        | sampler gates,  |-- hold --+|               |
        | hold, cmpclk    |          ||  DAC1 (+16)   |--- top1p/top1n ---+--> c1 (low)
        +--+-----------+--+          ||  DAC2 (-16)   |--- top2p/top2n ---+--> c3 (high)
           |           |             +|  37 units a   |     top1p,top2n,  +--> c2 (middle,
           | cmpclk    | lclk         |  side, 16     |     top2p,top1n        two pairs)
           v           v              |  drivers each |                           |
      comparators   logic (SystemVerilog, d_cosim) <--+--------- rails dp, dn <---+
                       |  up1/dn1, up2/dn2 (16 lines a DAC)
                       +--> DAC drivers,   trk --> buffers,   dout[5:0], dvalid --> pins
```

## Results

These are the figures of the first converter on transistors, all from the
schematic (transistor-level blocks with estimated wire loads, DAC not yet drawn).
Each names its run: `signoff sim signoff/dunmerge.toml BENCH --corner CORNER`.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| sndr_tt | at least 33 dB | 36.2 dB | tt | adc |
| power | at most 1.2 mW | 0.40 mW | tt | adc |
| preshift_gap (project) | at least 0 ps | 510 ps | tt | adc |
| comparator_delay | at most 1.5 ns | 1.06 ns | ss_cold | comparator_delay |
| comparator_offset | sigma at most 6 mV | 3.40 mV | tt, 40 samples | comparator_offset |
| comparator_mid_offset | sigma at most 6 mV | 4.47 mV | tt, 40 samples | comparator_offset |
| hold_drift (project) | at most 4.6 mV | 1.55 mV | worst, ff_hot | sampler_hold |
| settling | at most 1.5 ns | 3.21 ns, not met | tt | dac_settle |

The effective LSB in the converter is 28.9 mV at typical (adc, sine fit), so full
scale is about ±0.93 V differential. The adc deck drives 0.84 V peak at 17/64 of the
sample rate. Rows that are not met, and parts not built yet, are listed with their
reasons in `signoff/pending`.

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
