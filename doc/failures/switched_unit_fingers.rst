Switched mirror units off their width ratio
===========================================

Seen
   With the mode's switched units sized by width alone, iref1 in the mode
   read 1.248 of its rest current where 1.24 was drawn (from stage 1's
   null at tt), and iref3 in the default mode read 20.60 uA against
   20.40 uA for iref1 and iref2 (an op of the schematic bias at tt). The
   first cost ss_cold 0.7 dB of the mode's rejection
   (doc/failures/mode_placement.rst). The second moved the default mode,
   which must stay as it was.

Cause
   The output units are two fingers of 10 um. A switched unit of one
   finger carries about 3 % more current a micron, and XMP18's 7.2 um
   fingers about 1 % more, from the edge effects of narrower and fewer
   fingers.

Fix
   The switched units are sized for the current that they carry, not for
   their width: XMP20 is 8.9 um for 0.23 of iref1, and XMP22 5.2 um, so
   that iref3 reads 20.40 uA in the default mode (op at tt, sources of
   8727c9a: 20.39, 20.39 and 20.40 uA).
