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
