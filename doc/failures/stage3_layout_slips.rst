Stage 3 layout slips
====================

These were met while the stage 3 layout script was brought to a clean DRC and
LVS. Each was caught by signoff and is fixed in the script.

Top plates of stacked cmim units too close
   With the units of the split capacitor array placed at the kit's MIM
   spacing (bottom plates abutting), the PCell's TopMetal1 plates of two
   units in one column were 1.35 um apart and DRC reported TM1.b (1.64 um).
   The row pitch is now the unit side plus 1.8 um, and the gap between the
   bottom plates is filled with Metal5 so that a column stays one plate.

Bottom plates not on vss
   The Metal5 bar along the top of the array started 0.5 um above the top
   row's bottom plates. LVS found the four split capacitors without their
   bottom plates on vss, and DRC flagged the gap as M5.f. The bar now
   overlaps the plates.

Signal strap on a power strap
   A vbnc strap was placed 0.2 um from the centre of a 1 um vss strap, and
   LVS merged vbnc into vss (14 gates). Signal straps now keep clear of the
   power straps.

Vias of dummy gates on the tap
   Dummy gates first dropped to the tap lane with a via of their own, which
   merged with the tap's row of vias (V1.a, V1.b). They now land on the
   tap's Metal1 directly.

Shared lanes that touched
   Two nets that share one Metal2 lane of a row must not overlap in x. After
   a change of strap positions, xs and vbp met in the input row and vbnc and
   uqp in a copy row, and LVS reported vbnc and xs as one net. The script now
   stops with the names of any lanes that overlap.

Lanes after the cascode-bias change
   Seen: with the cascode-bias replica XBCN drawn as four fingers and XBCP
   as four units, ``make layout`` stopped with "lanes overlap in row 4: xs
   and zc, row 11: cda and vbpo". Cause: the wider units stretched the
   spans of zc and cda over their lane neighbours' (the script checks the
   spans before it draws). Fix: zc moved to the lane of win and cda to the
   lane of vbp; the stage then passed DRC and LVS (ppf_stage3.toml).
