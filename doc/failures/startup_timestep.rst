Start-up ramp stopping at ss_cold
=================================

Seen
   While the bias was drawn again with the mode's units, one run of the
   startup bench at ss_cold stopped on "timestep too small" at 0.476 ms on
   pbias. Nudging the temperature by up to 0.26 C around -40 C, 2 to 5 of
   40 to 56 runs stopped, with the mode set or not, on the extracted and on
   the schematic bias, and 3 of 40 with only XMP18 narrowed on the earlier
   schematic.

Cause
   The 1 ms ramp ran with a maximum step of 2 us. Where the core leaves its
   zero-current state the step is cut hard, and at some sizes and
   temperatures ngspice gives up. It is a property of the bench, not of the
   circuit, and any resize of the bias re-rolls it.

Fix
   The ramp's maximum step is 0.5 us. No run of the same 40 stopped, on
   the extracted bias in either mode and on the schematic. The bench takes
   about 2.5 times as long.
