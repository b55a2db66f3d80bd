Stage 3 split stack at low current
==================================

Seen
   With the codes that the trim search finds at 27 C, stage 3 runs at ff,
   85 C, 1.08 V at code 3 and at ff_hot at code 1, and in the
   high-rejection mode at about 0.55 of its rest current. The headroom bench
   (schematic) read its split diodes at 3.3 mV above Vdsat at ff, 85 C,
   1.08 V, and 6.6 mV with the mode's stage 3 current left at its rest
   value, so the code alone already broke the 10 mV rule.

Cause
   The cascode bias of stage 3's split diodes was a replica cascode (XBCN,
   four 0.47 um fingers at 40 uA) over a 1.03 kohm rppd (XBRN). The
   resistor's drop goes with the current, faster than the split units'
   Vdsat, which goes about as its square root. It was sized for the top of
   the trim (ff_hot, code 31), and at low current it took the diode's room.

Fix
   XBRN is cut to 0.5 um (about 0.1 kohm), and the room follows the
   replica's overdrive alone. The replica's width was set by a sweep of the
   headroom bench (schematic, ``signoff sim`` on the working sources before
   commit 8727c9a) at ff_hot code 1 and ff, 85 C, 1.08 V code 3 in the
   mode, and ff_hot code 31 in the default mode. The first and the 1.57 um
   rows scaled the bias's output units in place of the switched units:

   =====================  =================  ======================
   XBCN                   diode / cascode    diode / cascode
                          ff 1.08 V, code 3  ff_hot, code 1
   =====================  =================  ======================
   1.88 um, 4 fingers,    4.2 / 36.7         not run
   1.03 kohm (before)
   1.16 um, 2 fingers     34.2 / 5.3         44.6 / -6.6
   1.57 um, 2 fingers     -5.8 / 47.2        3.8 / 36.0
   1.36 um, 2 fingers     12.6 / 27.8        22.6 / 16.3
   =====================  =================  ======================

   Four 0.29 um fingers (1.16 um in all) failed the gate poly spacing rule
   in the drawn stage, so the replica has two fingers. The window between
   the two cases is narrow, about 1.14 to 1.21 times 1.16 um, because the
   split stack has only about 38 mV in all at ff_hot code 1.
