Design notes
============

Each note records a design failure met while building dunmerge, with its cause and
the fix that is now in the design.

Logic outputs above bit 31 lost in co-simulation
------------------------------------------------

In the first co-simulation of the logic, ``trk`` and the first DAC line stayed low
although the RTL drove them high. ngspice's Verilator shim tests each output bit
with ``1 << i``, a 32-bit shift, so bits 32 to 39 of the 40-bit output vector read
bits 0 to 7 again. The Makefile now builds the library against a copy of the shim,
made outside the project in ``$TMPDIR/dunmerge-ngspice-src``, in which the shifts
are 64-bit, and stops if vlnggen did not compile that copy.

Sequencer stuck after a reset held from time zero
-------------------------------------------------

The converter produced no frames when ``rst_n`` was low from the start of the
transient. Verilator is a two-state simulator, so an asynchronous reset that is
already low at time zero gives ``always_ff @(negedge rst_n)`` no edge, and the
one-hot slot ring stayed all zero. The ring now restarts itself on the next
falling clock edge when it is empty, and the benches pulse ``rst_n`` low after
starting high, as a power-on reset does.

Two co-simulated converters in one deck crash ngspice
-----------------------------------------------------

The first settling bench placed two converters side by side, one for the 011 case
and one for its mirror, and ngspice stopped with a segmentation fault. The
Verilator shim of d_cosim keeps its state in static variables, so two instances of
one library share it. The bench now runs both cases in one converter, the 011
case in frame 0 and the mirror in frame 1.

Weak vcm switches set the DAC settling tail
-------------------------------------------

The first DAC cut settled in 1.0 ns at typical with vcm switches an eighth the
size of the vref switch. The plates idling at vcm take up each top-plate step
through that switch. Sizing the vcm switch per unit like the vref switch brought
the step of the cdac_step bench to 0.52 ns at ss_cold.

Comparator gates load the top plates
------------------------------------

Each top plate carries one outer and one middle comparator gate. With the LVT
input pairs that the delay and offset need, this is about 41 fF a plate, so the
parasitic is near 20% instead of the 10% planned. The LSB at typical is 32.8 mV by
the DAC step bench and 29.6 mV effective in the converter (a sine fit of the adc
record), against 36.9 mV planned, so full scale is about ±0.95 V. The effective LSB
is smallest at ff_hot (27.0 mV), and the adc deck's input amplitude, 0.82 V, is
-0.5 dBFS of that full scale.

Kickback on floating plates slowed the comparators
--------------------------------------------------

Standard-Vt input pairs met the delay limit when their inputs were driven through
50 Ω, but took 1.96 ns at ss_cold once the plates floated as they do in the
converter. Kickback pulls the plates' common mode down by about 30 mV and cuts the
overdrive at 0.75 V. LVT input pairs and a tail twice as wide bring the worst delay
to 1.06 ns at ss_cold.

Middle comparator shifted the outer threshold
---------------------------------------------

The middle comparator has one gate on each top plate, on one side of its latch
only. With a large input its two drain nodes fall at different rates and shifted
the outer comparator's threshold by 9.4 mV. Dummy devices of 0.3 of the pair
width, with drain and source on the opposite drain node, bring the shift to
1.2 mV at ss_cold.

Sampler transmission gate hole at ss_cold
-----------------------------------------

With a standard PMOS the sampler's on-resistance peaked at 8 to 11 kΩ near a
0.95 V input at ss_cold, where the NMOS is nearly off and the PMOS threshold is
near 1 V. A low-Vt PMOS brings the peak to 1.4 kΩ. Its length is 0.45 µm because
a held plate at 1 dB over-range sits above the 1.7 V supply of the slow corners,
and at 0.35 µm the off PMOS leaked 300 nA there (5.5 mV of drift).

Sampler turn-off kick moved the pre-shift plates
------------------------------------------------

The first adc run printed a pre-shift gap of -150 ps in half of its frames. When
the sampler NMOS turns off, its charge kick moves the top plate, and the top plate
pulls the pre-shift bottom plates about 10 mV off vcm through the MIM units before
``hold`` rises. The genuine pre-shift moves followed 520 ps after the sampler was
off. The bench now takes a plate's move as its last departure by 10 mV before the
first comparison, which a driver that moved early would still show.

Comparator reset kick delayed DAC settling
------------------------------------------

The first settling bench gave 3.2 ns at typical, against 1.5 ns, although the DAC
itself steps in 0.36 ns (cdac_step). A latched comparator holds its input pair's
channel charge and released it when the clock fell, 2 ns after the decision. In
cycle 1 this moved each DAC's differential top plate by 40 to 60 mV, and the
floating tail then charged in subthreshold, so the plates kept drifting for about
2 ns more. A tail precharge device alone brought the figure to 2.4 ns, and the
self-timed reset alone to 2.2 ns. With both, the comparators reset as soon as all
three have decided, and their input pairs cut off at once. The settling bench now
gives 1.09 ns at ss_hot. The precharged tail costs comparator delay (1.06 ns to
1.21 ns at ss_cold, 10 mV) and middle offset (4.47 mV to 5.09 mV sigma at typical).

Implant gaps between drawn transistors
--------------------------------------

The first drawn drivers gave each transistor its own N+ or P+ implant, 0.125 µm
around its diffusion. Neighbours 0.3 µm apart then left implant gaps under the
0.38 µm spacing rule (nsdm.1, psdm.1) at every device boundary. Each transistor's
implant now runs up to the next one, so a run of devices has one unbroken implant.

Via2 too close to a MIM top plate in Magic
------------------------------------------

KLayout passed a via2 0.13 µm from the MIM top plate of its own unit, but Magic's
rule (capm.8) counts the via2's metal surround and flagged all 240 units. The
bottom plate now reaches 0.5 µm below the top plate, the via2 sits 0.19 µm from
it, and the rows are 4.9 µm apart to keep every bottom plate 1.34 µm from the next
unit's top plate.

Substrate tap at a well edge
----------------------------

An NMOS run that followed a PMOS run started its substrate tap 0.1 µm from the
N-well, and Magic reported N-well width and spacing errors there. An NMOS run now
starts 1.4 µm after the well, which leaves its tap 0.4 µm clear.

Gate contacts beside a taller neighbour
---------------------------------------

Each gate contact sits on the poly bar above its own diffusion. Where the next
transistor was wider, its diffusion and implant came within 0.17 µm of that
contact (licon.14, licon.9). The next transistor now starts at least 0.32 µm past
the contact.

Extracted decode wiring slowed the DAC step
-------------------------------------------

The cdac_step bench settled in 0.40 ns at ss_hot on the schematic and in 0.83 ns on
the first extracted layout, against the 0.8 ns row. Copies of that run's deck with
groups of extracted capacitors removed showed the cause: the decode nodes of the
8-unit drivers carried 20 to 30 fF of wiring each, against the 1 fF that the
generator had estimated, and removing them gave 0.55 ns. Each driver row is now
drawn in runs (p-side switches, decode, n-side switches), so every switch gate and
bottom plate stays near its devices, and the input tracks end at their last
contact. This gives 0.798 ns.

Growing the decode gates of the 8-unit drivers would give margin (0.75 ns at twice
the width), but it also loads ``hold``. The converter's hold generator drives the
hold inputs of four such drivers, and at 1.25 times the width the dac_settle bench
took 2.53 ns at ss_hot, against 1.13 ns at the planned width. The planned widths
are kept, and the margin of the step row stays thin until the hold buffer or the
driver wiring is reworked.
