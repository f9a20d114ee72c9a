DAC layout
==========

One differential DAC, ``dunmerge_cdac``, is drawn by ``layout/dunmerge_cdac.py``, and
the converter uses two instances of it. The script takes the groups, the unit size
and every transistor from ``blocks/generate_cdac.py``, so the layout and the
schematic come from one source. It writes ``build/gds/dunmerge_cdac.gds``, which is
not committed. You draw it with::

    make gds

.. image:: cdac_layout.png
   :alt: DAC layout, unit array at the top, bottom-plate buses and drivers below

The picture is made from the GDS by ``python doc/cdac_picture.py``.

Floorplan
---------

The unit array sits at the top of the block. It is 12 columns by 10 rows of 3 µm by
3 µm MIM units (cap_mim_m3_1) at a pitch of 4.6 µm across and 4.9 µm up. The outer
ring and 6 inner positions are dummies, whose top plate is shorted to their bottom
plate and tied to vss. Below the array, 17 horizontal met2 buses (vss and the 16
bottom plates) collect the column straps. Below the buses, the eight drivers are
stacked in the order Ma, Mb, Y, X, P, Q1, Q2 and R. Each driver is one row of
transistors in four runs (p-side switches in NMOS and PMOS, the decode gates, then
the n-side switches), with one met1 track for each of its nets above the row. The
input stages of up and dn are placed where the PMOS and NMOS decode runs meet, so
each line's track is only a few contacts long. The bottom plates rise on met3 to
the left of the drivers, and vss, vdd, vref, vcm and hold run on met2 to their
right.

Signoff gives the block's area as 28,942 µm² from the run of ``signoff run
signoff/cdac.toml``.

Driver input stages
-------------------

Every up and dn line enters its driver through an input stage of two inverters,
so the logic's cell drives a small, fixed load and the decode gates are driven
from inside the block. The polarity is kept, and the decode is the one the drivers
had before, with one change in the 8-unit drivers. Their vref gate takes the
other line from the first inverter of its stage instead of through its hold gate,
which is the same logic because hold is already in that gate's stack, and it
removes two stages from the slowest path.

The first inverter is 3.36 µm NMOS and 6.72 µm PMOS in every driver, the widest row
of the delay table that keeps the line under 15 fF of gate. The generator sizes
the second inverter from the same table for the decode behind it (6.72 µm in the
8-unit drivers, 3.36 µm or 1.68 µm in the smaller ones). The figures below come
from the extracted layout, the gate loads from the kit's gate capacitance per
micrometre (1.1 fF for NMOS, 1.3 fF for PMOS).

.. list-table::
   :header-rows: 1

   * - Line
     - Gate before
     - Gate now
     - Wiring now
   * - Ma, Mb
     - 80.2 fF
     - 12.4 fF
     - 6.7 fF to 7.5 fF
   * - Y
     - 32.0 fF
     - 12.4 fF
     - 6.2 fF to 6.7 fF
   * - X, R
     - 8.4 fF
     - 12.4 fF
     - 6.1 fF to 6.7 fF
   * - P, Q2
     - 5.3 fF
     - 12.4 fF
     - 6.1 fF to 6.6 fF
   * - Q1
     - 3.3 fF
     - 12.4 fF
     - 6.1 fF to 6.6 fF

Note that the lines of the small groups see more gate than before, because every
line has the same stage. The stage's delay, from the line at half supply to the
second inverter's output at half supply, is 229 ps to 251 ps at ss_hot in the
8-unit drivers, measured on the cdac_step deck of the ss_hot run with the extracted
layout. The extraction holds 541 MOS devices, against 429 without the input stages.

Unit placement
--------------

The table gives the inner 10 by 8 positions, top row first. The entries name the
side and group of each unit, and d is a dummy. The ring of dummies around them is
not shown.

.. list-table::
   :header-rows: 1

   * - Row
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
   * - 7
     - d
     - p Ma
     - n Y
     - p Mb
     - n R
     - p R
     - n Mb
     - p Y
     - n Ma
     - d
   * - 6
     - p P
     - n Ma
     - p Y
     - n Mb
     - p R
     - n R
     - p Mb
     - n Y
     - p Ma
     - n P
   * - 5
     - n Mb
     - p Y
     - n Ma
     - p X
     - n Q2
     - p Q2
     - n X
     - p Ma
     - n Y
     - p Mb
   * - 4
     - p Mb
     - n Y
     - p Ma
     - n X
     - p Q1
     - n Q1
     - p X
     - n Ma
     - p Y
     - n Mb
   * - 3
     - n Mb
     - p Y
     - n Ma
     - p X
     - d
     - d
     - n X
     - p Ma
     - n Y
     - p Mb
   * - 2
     - p Mb
     - n Y
     - p Ma
     - n X
     - p Q2
     - n Q2
     - p X
     - n Ma
     - p Y
     - n Mb
   * - 1
     - n P
     - p Ma
     - n Y
     - p Mb
     - n R
     - p R
     - n Mb
     - p Y
     - n Ma
     - p P
   * - 0
     - d
     - n Ma
     - p Y
     - n Mb
     - p R
     - n R
     - p Mb
     - n Y
     - p Ma
     - d

The p and n units alternate as on a chessboard. Every group of a side is
point-symmetric about the array centre, so its centroid is the centre. Mirroring
the array about its vertical axis turns every p unit into the n unit of the same
group, which gives both sides the same gradients and the same top-plate wiring. Q1 has one
unit a side and sits beside the centre, with two dummies below it.

Bottom-plate straps
-------------------

Each unit's met3 bottom plate reaches 0.5 µm below its MIM top plate. A via2 in
that margin lands on a met1 strap that runs down under the column. A column holds
one strap for each bottom-plate net it contains and one for vss, at a pitch of
0.5 µm. The straps end on their met2 buses below the array, and each bus reaches a
met3 rise that goes down to the bot_p or bot_n track of its driver. The bus order
is vss, the p sides in group order, then the n sides, so the two sides of one group
never run side by side.

Top plates
----------

Every MIM top plate has one via3 to a met4 stub. The p units connect to a met4 line
in the gap to their left and the n units to a line in the gap to their right, so
each column gap carries one n line and one p line. All twenty lines have the same
length and run up past the ring, where via4 joins them to two met5 buses, topp at
the top and topn 3.2 µm below it. The pins topp and topn are labelled on these
buses.

Ports
-----

Every port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - topp, topn
     - met5
     - buses above the array
   * - up7 to up0, dn7 to dn0
     - met1
     - left end of each driver's track
   * - hold, vref, vcm, vdd, vss
     - met2
     - lower end of the vertical lines right of the drivers

Extracted capacitances
----------------------

These figures come from the extracted layout, capacitance only. Run::

    signoff extract signoff/cdac.toml dunmerge_cdac
    python -m dunmerge.extraction

The command prints each top plate's total (its MIM units from the kit's area term
plus all extracted wiring on the net), their difference, and the wiring of each
bottom-plate strap. It exits with an error when the top plates differ by more than
0.5%. The run that made this table gave:

.. list-table::
   :header-rows: 1

   * - Net
     - MIM units
     - Wiring
     - Total
   * - topp
     - 734.27 fF
     - 88.04 fF
     - 822.31 fF
   * - topn
     - 734.27 fF
     - 88.38 fF
     - 822.65 fF

The top plates differ by 0.041%.

.. list-table::
   :header-rows: 1

   * - Group
     - p strap
     - n strap
   * - Ma
     - 66.10 fF
     - 83.23 fF
   * - Mb
     - 68.65 fF
     - 86.76 fF
   * - Y
     - 66.68 fF
     - 83.93 fF
   * - X
     - 47.25 fF
     - 58.69 fF
   * - P
     - 44.21 fF
     - 54.61 fF
   * - Q1
     - 40.01 fF
     - 47.73 fF
   * - Q2
     - 51.97 fF
     - 60.55 fF
   * - R
     - 55.90 fF
     - 66.96 fF

The strap figures count the plate's own wiring, the straps, the bus, the rise and
the driver's output track, with couplings to every other net. The n straps are
larger because their buses are the lower half of the bus stack and their rises
are longer.

Sign-off
--------

``signoff/cdac.toml`` checks this block alone: DRC (KLayout and Magic), LVS,
extraction and one row. The row holds the largest bottom-plate step of the
cdac_step bench (the 011 case in DAC2 and its mirror in DAC1) to LSB/4 within
0.8 ns at ss_hot. The bench loads the top plates with the comparators and the
decoupling block, which it includes from ``blocks/`` because they are not drawn
cells of this configuration. Each line is driven through a copy of the kit's
a21o_2 cell (its B1 input, with its own output stage and 5 fF of wire), and the
step is timed from the rising line of the deciding group at half supply, so the
input stage's delay is inside the figure. The falling line of the same group
crosses about 40 ps later. The LSB is read from the step of Q1 2.2 ns after its
line, because the 1-unit driver needs about 1.3 ns at ss_hot to bring its plates
within a percent. The extracted netlist carries no wire resistance, so
the settling figure leaves out the straps' resistance.

A run of ``signoff run signoff/cdac.toml`` with the input stages and the 8-unit
decode at 1.5 times its first cut ended SIGNOFF PASS. It gave 0.660 ns at ss_hot on
the extracted layout. ``signoff sim
signoff/cdac.toml cdac_step --corner CORNER`` on the extracted layout gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_ns
     - lsb_mv
   * - tt
     - 0.592 ns
     - 32.7 mV
   * - ss_hot
     - 0.660 ns
     - 33.7 mV
   * - ff_hot
     - 0.475 ns
     - 31.5 mV

On the schematic, which has no wire loads, ``signoff sim signoff/cdac.toml
cdac_step --corner ss_hot --schematic`` gave 0.378 ns and 38.7 mV. Most of the
difference is the wiring of the decode nodes in the 8-unit drivers (see the design
notes).

The configuration plants one fault, ``tests/faults/cap_strap.patch``, which puts
one n-side unit of X on the strap of Y. The fault redraws the GDS with ``make gds``,
and LVS must find the unit counts of X and Y apart. In that run LVS caught it.
