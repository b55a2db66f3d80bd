Bias layout slips
=================

These were met while the bias layout script was brought to a clean DRC
and LVS and an extracted start-up current equal to the schematic's. Each
was caught by signoff and is fixed in the script or the schematic.

Gate contacts wider than the switch fingers
   The poly bar that joins the gate fingers ran from the first finger's
   left edge to the last finger's right edge. At l = 0.13 um the end
   contacts stuck out of it (Cnt.g, M1.c on ten contacts of the trim
   switches). Fingers narrower than a contact with its enclosure now get
   a wider bar.

Well tie out of reach
   The 20 um wide PMOS mirror units as single fingers put the top of
   their active more than 20 um from the NWell tie (LU.a). They are two
   fingers of 10 um now, the same width and length.

Via2 near a wide lane's end
   The via arrays between the wide tap lanes and their straps ran past
   the lane ends (V2.c1) and the strap ends (M3.c1). Lanes and straps now
   reach past the whole array.

Base resistor in segments
   With the base resistor drawn as six series segments, the extracted
   bias gave 19.16, 12.74 and 27.78 uA at tt, ss_cold and ff_hot against
   20.38, 13.51 and 29.68 uA on the schematic (``signoff run
   signoff/ppf_bias.toml``, extracted), about 6 % low, because each
   segment adds the model's head resistance to R_bias while LVS merges
   the segments. It is one unit now, and the extracted currents equal
   the schematic's.
