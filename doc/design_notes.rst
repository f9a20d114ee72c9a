Design notes
============

Each note records a design failure met while building dunmerge, with its cause and
the fix that is now in the design.

Logic outputs above bit 31 lost in co-simulation
------------------------------------------------

In the first co-simulation of the logic, ``trk`` and the first DAC line stayed low
although the RTL drove them high. ngspice's Verilator shim tests each output bit
with ``1 << i``, a 32-bit shift, so bits 32 to 39 of the 40-bit output vector read
bits 0 to 7 again. The Makefile now builds the library against a copy of the shim
in ``build/ngspice-src``, in which the shifts are 64-bit, and stops if vlnggen did
not compile that copy.

Logic build failed beside another checkout and under make -s
-------------------------------------------------------------

The patched shim was first copied to ``$TMPDIR/dunmerge-ngspice-src``, one folder
for every checkout on the machine. A checkout that found the copy missing or older
than the installed shim removed and rewrote it, so a build in another checkout
could lose its source while compiling. Separately, ``make -s logic`` always failed.
The check looked for the compiler's command line in vlnggen's log, and ``-s``
reaches vlnggen's inner make through ``MAKEFLAGS`` and hides that line.

The copy is now made in each checkout's own ``build/ngspice-src``. The check reads
the dependency file that the compiler writes for the shim object
(``verilator_shim.d`` in the Verilator object folder), which names the source
actually compiled whatever make echoes. Two fresh clones built with ``make logic``
at the same time, and ``make -s logic`` after ``make clean``, both pass. With the
search path pointed back at the installed shim, the build stops with "vlnggen did
not compile the patched shim".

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

Sampling capacitance shrank the LSB
-----------------------------------

The converter's effective LSB, from a sine fit of the adc record, was 29.6 mV at
tt and 27.0 mV at ff_hot with 2 µm units, 10% under the 32.8 mV DAC step of
cdac_step and 20% under plan. The input-referred LSB is set by the top plate's
capacitance while it samples, not while it converts, because the sampled charge is
held and the comparators only read the sign of the plate voltage. The
plate_capacitance bench drives one top plate with a small AC signal and reads
each block's share through its own ammeter. With the 3 µm unit at ff_hot (``signoff
sim signoff/dunmerge.toml plate_capacitance --corner ff_hot``, schematic), at a
plate level of 0.75 V:

.. list-table::
   :header-rows: 1

   * - Block on the plate
     - Tracking
     - Converting
   * - DAC, 37 units and 47 fF of estimated wiring
     - 662 fF
     - 662 fF
   * - Sampler
     - 68 fF
     - 14 fF
   * - Outer comparator gate, in reset
     - 13 fF
     - 13 fF
   * - Middle comparator gate, in reset
     - 25 fF
     - 25 fF
   * - Total
     - 768 fF
     - 714 fF

The sampler's channel is most of the loss, and it is also the part that moves with
the input (37 fF at a 0.45 V plate, 74 fF at 1.05 V). It cannot be made smaller,
because its on-resistance sets the tracking error near 0.85 V at ss_cold. The unit
was raised from 2 µm to 3 µm instead (19.8 fF), and every switch and gate of the
drivers was scaled with it, so the parasitic share fell from about 35% to 16%.

After the sampler was widened (below) and the DAC drawn, the same bench on the
extracted DAC at ff_hot gives 703 fF for the DAC, 101 fF for the sampler, 13 fF and
25 fF for the comparator gates while tracking (842 fF in all), and 760 fF while
converting, when the sampler's share falls to 19 fF.

Decision latch in the rail-to-line path
---------------------------------------

A comparator decision must reach the DAC driver lines within 0.5 ns at the slow
Liberty corner, ss_100C_1v60. ``make timing`` synthesises the logic with Yosys,
sizes it with OpenROAD's resizer against that budget (no placement, no wires), and
times it in OpenSTA with a 100 ps rising rail and 15 fF on every line. The first
logic drove the lines from the set-only latches alone, so every rail reached its
line through a latch enable and the latch's enable-to-output delay. That run gave
1.584 ns, of which the latch (dlxtp, made in one drive strength only) took 0.85 ns.

Each line is now driven by the OR of its held decision and its cycle's live rail,
gated exactly as the latch enable is. The line moves with the live rail, and the
latch only keeps it after the rail returns to reset, so the latch is out of the
path. The same command now gives 0.745 ns through three gates. This is still over
the 0.5 ns budget, and the converter benches carry the timed figure until the flow
times the placed logic.

Note that the live rail must stay high until the held decision has reached the
line, or the line dips. The command prints that time as ``held_to_line_ns``
(1.724 ns from the rising rail). The Icarus tests show a line following its rail,
holding after the rail resets and ignoring a rail that arrives after its cycle's
falling edge, and they walk all 64 codes through both switching tables.

Logic delay in the converter benches
------------------------------------

The benches gave the logic 440 ps of co-simulation delay, a 0.5 ns chain, before
the logic was timed. The chain from a rail crossing vdd/2 to a driver input at
mid-swing is the input bridge's 10 ps, the d_cosim delay and half of the output
bridge's 100 ps edge. Both converter decks now take the delay from the parameter
``logic_delay`` in ``benches/logic_delay.inc``, 690 ps, so the chain equals the
timed 0.745 ns rounded up to 0.75 ns.

d_cosim has one delay for every output, so ``trk`` and the code outputs are also
delayed by 690 ps, although their paths start at the clock and ``make timing`` does
not time them.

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

Growing the decode gates of the 8-unit drivers gives margin, but it also loads
``hold``, and with the first hold driver the dac_settle bench took 2.53 ns at
ss_hot at 1.25 times the width. Once the hold driver was tapered (next note), the
decode gates of the 8-unit class were doubled. The step then settles in 0.747 ns
(``signoff sim signoff/cdac.toml cdac_step --corner ss_hot``, extracted layout) and
the converter in 1.35 ns (``signoff sim signoff/dunmerge.toml dac_settle --corner
ss_hot``, extracted DAC).

Hold too slow for the 3 µm DAC
------------------------------

With the 3 µm unit the pre-shift drivers of both DACs hang about 150 µm of gate on
``hold``, and its single 1 µm output stage had been sized for a quarter of that.
With the logic's timed 0.75 ns delay, ``hold`` reached only 1.1 V when the first
comparison came at ss_hot, the pre-shift had not finished, and dac_settle gave
4.32 ns with an LSB of -0.31 mV. ``hold`` is now driven through a taper of three
inverters ending in an 8 µm NMOS and a 16 µm PMOS, and the pre-shift gap stays
positive at every corner (adc).

Sampler distortion at ss_cold after the larger unit
---------------------------------------------------

The 3 µm unit doubles the sampler's load, so its time constant near the 0.85 V
peak of its on-resistance doubled too. At ss_cold the adc record showed a third
harmonic of -37 dBc and 33.34 dB SNDR (``signoff sim signoff/dunmerge.toml adc
--corner ss_cold --samples 0``, schematic), with 0.34 dB to spare. Both sampler
devices were widened 1.5 times, which gave 36.4 dB there. Twice the width gave
only 36.5 dB and costs more of the LSB, since the sampler's channel is the largest
parasitic on the plate while it tracks.

Input beyond full scale at ff_hot on the extracted DAC
------------------------------------------------------

The adc deck's amplitude was first set to 0.98 V from the schematic's smallest
effective LSB (32.6 mV at ff_hot). With the wider sampler and the extracted DAC,
whose top plate carries 41 fF more than the schematic's estimate, ff_hot's
effective LSB fell to 27.9 mV, the input clipped, and SNDR was 27.1 dB. The
amplitude is now 0.84 V, -0.5 dBFS of that full scale. The other corners then run
further below their own full scale, and the ideal 64-point floor at tt's LSB falls
to 36.35 dB, under the 36.5 dB the linearity budget assumed. That test stays in as
a listed miss.


Gated nets built as clock trees in the stock flow
-------------------------------------------------

The first run of the logic through the stock flow (``make flow``) put clock buffers
into the rail-to-line paths and five balancing buffers ahead of every register.
clk reaches each latch enable and line through its cycle's gate, and the tree
builder built and balanced a tree on every net behind those gates. The tree is now
built on ``clk`` alone without insertion delay, clk stops at the latch enables in the
constraints, and the ports get no buffers.

Routed logic slower than the converter benches assume
-----------------------------------------------------

The routed logic was timed at ss_100C_1v60 with a 5% derate (``rtl/flow.sh``, run
from ``signoff sim signoff/dunmerge.toml flow``). The live rail-to-line path takes
0.885 ns, against the 690 ps logic delay in the converter benches and the 0.5 ns
budget of the architecture. A held decision reaches its line 1.917 ns after its rail
rises, so a line can dip when a rail at the comparator limit resets with clk. A
cycle 3 decision reaches ``dout`` 1.87 ns after the falling edge that registers it.
These figures are from the first pass of the logic, which the next notes replace.

Self-holding NAND pairs
-----------------------

A second pass replaced each decision latch with a NAND pair that holds itself
through its own output. ABC then mapped each register node to one o21ai_4 that drove
every line, adder and hold gate of that decision, and the routed live rail-to-line
path grew to 1.351 ns. The gate-level bench failed 777 checks because the pairs did
not clear. The latches were kept.

One gate pair per line
----------------------

Every line is now an instance of its own small module (``dunmerge_line`` or
``dunmerge_release_line``), which synthesis keeps, so no gate drives more than one
line and the resizer can size each one for its 15 fF port. A rail still counts only
while the other rail of its comparator is low. The routed live rail-to-line path is
0.696 ns at ss_100C_1v60 with the 5% derate, against the 690 ps logic delay of the
converter benches (``signoff sim signoff/dunmerge.toml flow --corner tt --samples
0``).

Code registered on the edge that ends cycle 3
---------------------------------------------

Static timing reported -1.866 ns from a decision to ``dout``, because the three
counts were added ahead of the register that captures them at the end of cycle 3,
and because it timed cycles 1 and 2 into that register as if they were decided in
cycle 3. Cycle 3's raw decisions are now registered with the counts of cycles 1 and
2, and cycle 3's count is formed after that register. The timing script gives the
paths from the latches of cycles 1 and 2 three and two periods, since the counts
capture only at the end of cycle 3. Cycle 3 is still timed from a rail at 1.5 ns to
the fall of clk, and it misses by 0.384 ns: the latch enable to output takes 0.63 ns
and the enable mux ahead of each register 0.56 ns (same run).

Held decision slower than the rail's high time
----------------------------------------------

The comparators reset once all three have decided, and the last rail is then high
for 574 ps at ff_hot (949 ps at ss_hot, buffers_timing bench, schematic). A held
decision must reach its line before the live term falls, within 574 ps plus the
live term's shortest falling delay, 0.317 ns. The held path takes 1.806 ns (same
run), mostly in the single-strength latch driving its line gates, which the flow
does not size because OpenSTA has no clock at the latch enable there. The constraint
on the rail-to-enable part alone does not cover it. This stays open.

Routed bench and its SDF
------------------------

Icarus annotates only one load of a net that is a bus bit of a port, and reports
"Could not find intermodpath" for the rest. The bench leaves those interconnect
entries out, prints the largest delay it dropped (3 ps in the run above) and refuses
the run above 20 ps (routed runs gave 3 to 6 ps). The rails now reset 500 ps after
the last decision of a cycle, or with clk when a comparator has not decided. The
routed netlist then failed 1359 checks in 136 frames, with every decision read as set
from the first frame on, as with the NAND pairs. The cause was the decision latches
racing their clear, which the next note describes.

Decision latches racing their clear
-----------------------------------

Synthesis mapped each set-only latch (clear, else set on the gated rail) onto a
plain latch whose D and enable both follow the clear. At every release of the clear
the enable closed as D rose, and since the enable was formed from D's own buffer, D
won and the latch set. That is why the routed bench read every decision as set from
the first frame on, and why dout was 63 for code 0. The NAND-pair netlist showed the
same picture.

A decision is now held by a pair of cross-coupled gates of the kit (a set gate
``nand3b``, a hold gate and a keep gate, module ``dunmerge_decision``), which
clears through its own input. The kit's latches and flip-flops take 0.7 ns to 1 ns
from enable, set or reset to their output at ss_100C_1v60 (OpenSTA with 10 fF
loads), which alone leaves no room in the held path. The constraints break each
pair's loop at its keep gate, so that the rail-to-line limit times the held
decision through ordinary gates, and they drop a rising rail's paths through a
falling latch output, which only a clear can cause.

With the faster hold, the enable mux ahead of ``decided3`` fits again, and dout and
dvalid keep their timing. ``signoff sim signoff/dunmerge.toml flow --corner tt
--samples 0`` on this logic gives these figures at ss_100C_1v60 with the 5% derate:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - ``rail_to_line_ns``
     - 0.805
     - 0.75 (logic_chain)
   * - ``held_to_line_ns``
     - 0.805
     - 0.863 (574 ps and the live fall)
   * - ``held_to_line_slack_ns``
     - 0.058
     - 0
   * - ``decision_to_code_slack_ns``
     - 0.927
     - 0
   * - ``flow_setup_slack_ns``
     - -0.174
     - 0
   * - ``flow_hold_slack_ns``
     - 0.152
     - 0
   * - ``routed_failures``
     - 525
     - 0

The held path and cycle 3's path to its register now meet. The rail-to-line path
misses by the held decision, which now counts as a rail-to-line path. The routed
bench fails 525 checks of 136 frames, and these are timing failures of the logic at
ss_100C_1v60:

* clk reaches each cycle's gate only through the clock tree, and the gated clk
  reached the latches 1.27 ns after clk rose in an earlier routed run of this logic
  (``rtl/flow.sh`` outside signoff). An early decision whose rail resets before then
  is lost. The gated nets are clock nets to the flow, which neither sizes nor times
  them.
* trk leaves its register 2.27 ns after the fall that ends cycle 3 (same earlier
  run), so the lines are still set when the bench looks 2.4 ns after that fall.
  OpenSTA found no path from the trk register to a line, so this path is not yet
  constrained.

A run with each cycle opened on its slot alone, not gated with clk, took the first
failure away (341 checks failed, mostly the second). It also let a rail that comes
after its cycle's falling edge set the next cycle, which the Icarus edge tests
reject, so the clk gate was kept.

Model's Vref charge less than half the transistors'
---------------------------------------------------

The first model counted only the units and their straps, and gave 0.84 pC per
conversion at tt against 1.89 pC that the transistor record drew from Vref (adc
bench at tt on the extracted DAC). The Vref current of a 300 ns stretch of the record,
split at each DAC's vref pin, showed the pre-shift alone drawing 0.727 pC against
0.323 pC for the units. The rest is the bottom plates' own capacitance (strap wiring,
about 8 fF a unit in the extraction, and the switches' junctions) and the overlap of
the vcm and vref switches as they change over. The model now takes an effective
bottom-plate capacitance from a pre-shift of one DAC at the corner
(``benches/model/preshift_charge.sp``), 16.8 fF a unit at tt, and charges every
bottom plate that lands on Vref by that capacitance times its swing.

Plate-to-plate coupling in the model's gain
-------------------------------------------

The extracted DAC couples each top plate 50.5 fF to the other plate of its pair, and
each bottom-plate strap couples to the other plate at about 80% of its coupling to
its own. The first model took the fixed capacitance as capacitance to ground, which
counts the plate-to-plate coupling once where a differential move sees it twice, and
it ignored the cross couplings. The model now weighs each group by its units and own
strap less the other side's strap, and counts the plate-to-plate coupling twice. Its
effective LSB at the plates was then 32.0 mV at tt against 30.1 mV from the transistor
record's sine fit. The rest is the samplers' gain (below): the plates hold the record
6% larger than the input at tt, and referred to the input the model's LSB is 30.2 mV
(model bench at tt).

Offset search too narrow for a slipped input device
---------------------------------------------------

The offset bisection first covered ±32 mV. With the planted fault (one device of the
middle comparator's pair A at w=1.2 in place of 12) the middle comparator's trip
point at cycle 1's common modes lay outside ±256 mV, and the model bench stopped with
no figure. The bisection now covers ±1 V in 13 steps, still 0.25 mV, and the fault
gives a DNL of 12.0 LSB at tt (model bench under the patch).

Model record taken at the wrong instant and without the sampler
-----------------------------------------------------------------

At ss_hot the first model converted the record at 36.3 dB against 34.58 dB on
transistors (model_check bench at ss_hot), 1.71 dB apart against the 1.5 dB limit.
Adding the samplers' distortion alone, from samplers driven by ideal gate sources,
did not close it (1.84 dB). Two things were missing. The model sampled the input at
the time the sampler gates crossed off (8.93 ns into the frame at ss_hot), but the
plates lag the input through the samplers, and the transistor record's phase puts
the effective instant at 8.13 ns. The held differential record is also 5% larger
than the input at ss_hot, which is most of the gap between the model's effective LSB
and the transistor record's. The model bench now runs the record's input through the
converter's own buffers and samplers onto one DAC's extracted plate capacitance and
the comparators' gates (``benches/model/sampling.sp``), and the model converts the
record as the plates hold it, with its gain, instant and distortion. That bench puts
the instant at 8.06 ns at ss_hot, and the nominal model then gives 34.75 dB there
against the transistors' 34.58 dB (offline from the bench's measurements). Linearity is
taken on a slow ramp, where this dynamic error does not arise, so DNL and INL do not
carry it.

Cycle 3's count as a slow full adder
------------------------------------

With cycle 3's raw decisions registered, its count was still formed by a full adder
(``fa_2``) between the register and ``dout[0]``, 1.31 ns at ss_100C_1v60, so ``dout``
settled 0.14 ns after the next rising edge (``signoff sim signoff/dunmerge.toml flow``).
Writing the count as majority and parity did not help, because synthesis recognised
the pair and folded it into the same cell. The count is now two kept modules, a
majority gate and a parity gate, and that path meets. The live rail-to-line path then
came to 0.812 ns against a 0.81 ns chain, and varies by about 20 ps from run to run,
so the co-simulated chain is now 0.83 ns (``benches/logic_delay.inc``), which the
settling row holds with at ss_hot.

README commands failed on a fresh clone
---------------------------------------

Tried on a fresh clone, ``make adc`` stopped with "there is no file
build/gds/dunmerge_cdac.gds" on every converter row, because the target built the
logic but not the layout that signoff extracts the DAC from. ``make crossings`` had
the same gap, and the model's command was a bare ``signoff sim`` with no build at
all. CI hid it, since its build step draws the layout before any test. The adc and
crossings targets now depend on the layout, the model has a ``make model`` target,
and ``tests/test_make_targets.py`` dry-runs every make command of the README in an
empty build folder and checks that each builds the Python packages, the logic and the
layout that it needs.

Logic lines loaded with the drivers' whole decode
-------------------------------------------------

Each line of a pre-shift group drove 80 fF of decode gate in its DAC driver, and about
29 fF of the driver's drawn wiring, while the logic's flow loaded every line with 15 fF
and the converter benches drove the lines from ideal bridges. From the slow Liberty
tables the logic's output gates would have taken 0.7 ns to 0.8 ns into that load. Every
line now enters its driver through two inverters of its own, so the line sees 12.4 fF
of gate and 6 fF to 7 fF of the driver's wiring. In the 8-unit drivers the vref gate
takes the other line from its first inverter, which its hold input makes safe, and that
saves the two stages that the input stage added on the slowest path. The DAC's step
settles in 0.654 ns at ss_hot (cdac.toml run, extracted), against 0.747 ns before and
0.783 ns with the input stage alone.

Comparator rails slowed by their routed load
--------------------------------------------

Each rail drives 13 to 15 pins of the logic. Routed, a rail carries 20 fF to 57 fF in
the logic (stock flow) and about 10 fF between the blocks, where the benches had 10 fF.
With the comparators' 1/2 µm output inverters and 50 fF on every rail the middle
comparator took 1.316 ns at ss_cold (comparator_delay, schematic). The first output
inverter is kept, so the latch sees the same load and the offsets stay, and two stages
follow it up to a 2/8 µm inverter on the rail. comparator_delay with the routed loads
gives 1.134 ns at ss_cold.

Sampling instant and pre-shift behind the logic's delay
-------------------------------------------------------

The logic's trk opened the samplers directly, so the sampling edge came 0.77 ns after
the clock's falling edge in the co-simulation, and up to 1.7 ns after it once routed,
through the clock tree and a flop. At ss_hot the pre-shift then settled only 0.43 ns
before cycle 1's comparison (dac_settle with the top plates written out). The logic's
trk is now a track window a period early, and a static master-slave flop in
dunmerge_buffers retimes it on the clock's falling edge, so the samplers open 340 ps
to 506 ps after the edge at the clock pin whatever the logic's delay (buffers_timing,
sample_delay_ps at ff_hot and ss_hot). The pre-shift lines are settled during tracking,
and hold alone times the pre-shift. The model's sampling bench drove the old late track
line, which the flop would have retimed a period late, and now drives the early window.

Decision window moved with the clock tree
-----------------------------------------

The routed logic failed 504 checks of its bench at the slow corner, because clk reached
each cycle's gate through the clock tree about 1.3 ns late and early decisions were
lost. Gating each cycle's slot with cmpclk instead fixed the tree's delay but failed 21
checks of the RTL bench: with no tree the slot moves at the clock's falling edge while
cmpclk is still high, and cycle 2 took the rails of a comparator that was still
undecided in cycle 1. Each cycle's window is now its slot taken into a kit latch only
while cmpclk and all six rails are low. A window therefore changes only after every rail
has reset and stays fixed while any comparator is active, whatever the clock tree's
delay. The routed bench passes at the slow corner with this window (flow bench).

Logic bench stepped past the rails' reset
-----------------------------------------

Once the logic bench took the window edges that buffers_timing measures (cmpclk falls
up to 433 ps after the clock, and the rails reset up to 590 ps after cmpclk), it failed
42 undecided-comparator checks. The bench stepped each cycle for 3.2 ns after the
rising edge, and the rails' reset came as late as 3.55 ns, so the rails stayed high
into the next cycle in the bench alone. The bench now steps to 4.1 ns.

Comparator clock held back for a set time the window does not need
------------------------------------------------------------------

While the window was first planned to close when cmpclk falls, the stop latch let
cmpclk fall 0.40 ns after the last rail at ff_hot, under a decision's 0.45 ns set time,
and two long-channel inverters on done held it back by 0.2 ns to 0.3 ns. The window
that the logic now has stays open until the rails reset, so a decision has the rail's
whole high time, at least 778 ps at ff_hot (buffers_timing). The delay had moved the
comparators' reset kick to about 0.95 ns after the last rail at ss_hot, after the plates
had nearly settled, and settling came to 1.430 ns. Without the delay it is 1.149 ns
(dac_settle at ss_hot, extracted DAC).

Capture window timing
---------------------

A cycle's decisions are taken while its window is open. The window is the cycle's slot
held in a kit latch (``dlxtn``) that is transparent only while cmpclk and every rail are
low, so it is fixed from cmpclk's rise until the last rail has reset. The figures below
come from the routed logic at both Liberty corners with the 5% derate (flow bench) and
from buffers_timing at the four analog corners (schematic).

.. list-table::
   :header-rows: 1

   * - Step
     - ss_100C_1v60
     - ff_n40C_1v95
   * - Set time of a decision, rail rise to the keep gate turned
     - 0.553 ns
     - 0.177 ns
   * - Shortest rail high time, rail rise to its reset (analog, ss_cold and ff_hot)
     - 1.229 ns
     - 0.778 ns
   * - Held slack, timed with cmpclk 0.40 ns after the last rail and the rails 0.37 ns
       after cmpclk, the shortest over every corner
     - 0.268 ns
     - 0.102 ns
   * - Slot change after the clock's falling edge, tree and flop
     - 1.237 ns
     - 0.449 ns
   * - Slot change after cmpclk's latest fall (0.43 ns after the clock)
     - 0.807 ns
     - 0.019 ns
   * - Window ready before the earliest rail of the next cycle
     - 0.060 ns
     - 1.878 ns

A decision has the rail's whole high time to set, because the window does not close
when cmpclk falls. The slot may move before or after cmpclk falls; the window latch
takes it only once the rails have reset, at least 0.37 ns after cmpclk's fall, so no
cycle can take another's rails. The tightest margin is the window's readiness at the
slow corner, 60 ps, which pairs the slow Liberty corner with the earliest rail of a
large overdrive at ff_hot (0.15 ns after cmpclk's rise at its earliest, 0.2 ns after the
clock).

Converter power over its limit once its loads were real
-------------------------------------------------------

With the decode of every DAC driver charged from the DAC's own supply through the new
line input stages, the rails at their routed load and the retiming flop, the converter
drew 1.208 mW at tt against the 1.2 mW limit (adc at tt, merged extraction). A scratch
copy of that run, with a zero-volt source on each block's supply, split the 1.059 mW
from vdd into 546 µW for both DACs, 283 µW for the buffers (clock and cmpclk 104 µW,
track 64 µW, hold 93 µW, output pins 21 µW) and 230 µW for the comparators (95 µW of
it in their output stages). Vref gave 117 µW and vcm 26 µW. In a driver of the 8-unit
class one line's decision and the frame's clear cost 0.71 pC, 0.26 pC of it in the line
input stage, and 0.57 pC with the decode gates at 1.5 times their first cut in place of
twice (a bench of that one driver at tt). The 8-unit class now has the smaller decode,
and the converter draws 1.151 mW at tt (adc at tt in a scratch clone), while the DAC's
step settles in 0.660 ns at ss_hot (cdac.toml run) and the converter's settling stays
at 1.149 ns (dac_settle at ss_hot).

Sparkle codes from DAC lines lost in the co-simulation
------------------------------------------------------

The CI run of commit 94c17ed missed sndr at ff_hot (31.66 dB) and in mismatch sample 4
at tt (31.26 dB), each from one or two frames 2 to 4 LSB off. At ff_hot the bad frame's
cycle 1 decided low, middle and high as hi, lo and lo, and DAC2's X line (up2_4) never
rose, so DAC2 stood 4 LSB short in cycle 2 and the high comparator decided lo on an
input 3 LSB above its threshold. A copy of d_cosim's Verilator shim that printed every
input and output change showed that the logic set the line 8 ps before it set DAC1's X
line, from the high and low comparators' rails. d_cosim replays every input of one SPICE
timestep in one call and writes each input's outputs separately, and each write marks
the outputs that it leaves alone as unchanged, so the first write is dropped. In the
first 1100 ns at ff_hot the shim's copy reported 685 changes on the lines that the deck
saves, and this was the one lost.

An Icarus replay of the run's rails had given the same codes, which first pointed at the
comparators, but the rails of cycle 2 already carried the lost line's error.

The project's shim patch now holds the output changes until a step that follows no
input, where d_cosim makes one call, and reports them together, timed from the last
change. A printing copy of the patched shim held changes for at most 39 ps in the first
1100 ns at ff_hot, and the shim stops the simulation with an error if it ever passes 150
ps, under the logic's 320 ps delay. The shim test (tests/test_cosim_shim.py) builds a
two-bit pass-through and shows the installed shim losing the first of two inputs 3 ps
apart and the patched one passing both. With the patch, adc at ff_hot gives 38.38 dB
(signoff sim, schematic blocks with the merged extracted DAC).

Offset decks searched a plot of every node
------------------------------------------

The model bench took 634 s of wall time at tt, of which the offset bisection of 120
comparator copies took 608 s of ngspice time (``signoff sim signoff/dunmerge.toml model
--corner tt``). Markers written between the deck's steps showed each bisection step
spending 20 s in its transient and 27 s in the control loop that reads the 120
decisions. The deck saved every node of the 120 copies, and each vector that the loop
reads is found by name in that plot. The deck now saves the two rails of each copy, and
the loop takes 0.1 s. The same command then took 295 s of wall time and 524 s of ngspice
time, with every printed figure the same to the last digit.

One comparator copy in the model check
--------------------------------------

model_check characterises the blocks with mismatch off, so its 120 comparator copies
were 120 identical circuits, bisected in 608 s of ngspice time at each corner. It now
bisects one copy of each kind. At tt this gave 203 s of ngspice time for the whole
characterisation in place of 876 s, and the same model_agreement (1.001 dB) and
model_reference_charge (6.605%) as the CI run of commit 11fb7c9 (``signoff sim
signoff/dunmerge.toml model_check --corner tt``). ngspice turns a one-entry vector into
a scalar, so the bisection keeps at least two entries in its brackets.

Converter records held to a step control seven times too strict
----------------------------------------------------------------

A converter record took 1451 s of analysis at ss_hot on this machine, against the 200 s
that the CPU budget gives it (Corners and crossings, Where a record's time goes). ngspice
lowers trtol from 7 to 1 for the whole deck as soon as it holds an XSPICE device, so the
record is stepped seven times more finely than an analog deck, and a ``trtol`` option is
ignored. The frontend variable ``xtrtol`` sets it instead. At 7, with a 50 ps step limit,
vref_droop moved by 0.19 mV and preshift_margin by 10 ps at ss_hot, and at 3 the margin
moved by 12 ps, so both settings miss the study's tolerances. Loosening chgtol or using
device bypass moved power, margin, droop or a code. The adc deck now sets
``xtrtol=2``, which the study holds at four corners and which saves 19% of the
iterations, far short of the budget. The step limit alone, with trtol at 1, added
iterations. dac_settle keeps trtol at 1, because ``xtrtol=2`` moved its settle_ns by
10.8 ps at ss_cold.

The looser step control also made the patched d_cosim shim hold an output change for
up to 216 ps before a step with no input, and the shim stopped the run at its 150 ps
limit. d_cosim times a held change exactly while the hold stays under its own 320 ps
delay, so the limit is now 250 ps. Under ``xtrtol=2`` a printing copy of the shim held a
change for at most 127 ps at ss_hot.

Model bench failing where a comparator trial stays undecided
------------------------------------------------------------

The CI run of commit b7558a4 (clean clone, 3944 s) ended SIGNOFF FAIL: the model bench
at ss_cold stopped with "offsets_mv.low does not hold 39 copies", so dnl and inl had
no value there and the middle pair width fault could catch nothing. At ss_cold, 39
trials of the mid3 copies were still undecided when the clock fell. The loop that
lists undecided trials by kind reused the name of the copy count that the validation
takes, so the count became the last tally; where no trial stayed undecided, the loop
did not run and the count stood. The tally is now a function of its own,
``undecided_by_kind``, with a known-answer test, and the copy count has its own name.
