Bias core devices in triode at the corners
==========================================

Seen
   The headroom bench (``signoff sim signoff/ppf.toml headroom``, schematic)
   prints Vds minus Vdsat of every device. On the first cut's bias it read:

   - the cascode of the replica branch (XMP9) 125 to 134 mV inside triode at
     every corner, because ncas sits two NMOS Vgs above vss;
   - the core's low-voltage cascode (XMP3) 41 mV inside triode at ff, 85 C,
     1.08 V;
   - the wide side's cascode (XMN1) 1 mV from the edge at ss_cold with the
     bias resistor at 0.8 of its value.

Cause
   XMP9 had no room by construction. XMP3 gets the PMOS diode's Vsg minus
   the Vsd that XMP7 sets for XMP1, and the long, narrow XMP7 (5/4 um) set
   0.36 V at ff, 85 C, far more than XMP1 needs there.

Fix
   - XMP9 is removed. XMP8 drives ncas directly, since the current of the
     replica branch only needs to be roughly right.
   - XMP7 is 8/4 um. XMP1 now sits at 0.16, 0.21 and 0.26 V at ss_cold,
     tt and ff, 85 C, 1.08 V (19 to 45 mV of margin), and XMP3 keeps 28 mV
     at ff, 85 C, 1.08 V.
   - The PMOS cascodes of the core and the reference outputs are 20 um
     wide (1 uA/um), and XMN1 and its replica XMN13 are twice as wide.

Later
   At the trim's top codes at ss_cold XMN1 still sat inside triode. That
   case and its fix are in trim_top_headroom.rst.
