Stage 3 null rejection lost to wiring
=====================================

Seen
   The first layout that passed DRC and LVS gave 34.4 dB of image rejection
   at the stage's own null (stage3 bench, extracted, tt), against 42.5 dB on
   the schematic and the 35 dB of the specification. The null moved from
   13.6 to 12.4 MHz.

Cause
   The copy drain nodes (u, v, w) and the split nodes (n) of every half run
   across the interleaved rows on Metal2 lanes 0.25 um apart. Extraction
   gave 150 to 170 fF on each copy node and 210 to 230 fF on each split
   node, much of it coupling between neighbouring lanes. Scaling parts of
   the extracted capacitance in a copy of the netlist showed that the copy
   nodes and the coupling cost most of the rejection: the high-pass current
   is the difference of two large copies, and a small phase difference
   between their drain nodes leaks low-pass current into it. The split node
   capacitance itself mostly moves the null.

   Before that, the split nodes had also coupled to each other by up to
   76 fF between an I and a Q node, through the four Metal4 straps in each
   gap of the capacitor array (0.6 um pitch) and the four Metal5 buses
   (0.9 um pitch).

Fix
   The capacitor straps now have a 1 um pitch and the buses a 1.8 um pitch,
   and the split node lanes of the copy rows are kept one lane apart. The
   rows that carry split, copy and output nodes use 0.45 um between lanes.
   The copy nodes now carry 105 to 120 fF, the split nodes 190 to 205 fF
   (at most 33 fF between an I and a Q node), and the null rejection is
   37.0 to 37.9 dB over the three corners (extracted). The wider rows raised
   the area from 37,300 to 41,700 um^2. The null still sits near 12.6 MHz at
   tt, so the split capacitor unit will be retuned for the extracted stage.
