High-rejection mode placement
=============================

Seen
   Three placements of the mode's stage 1 and stage 3 currents were run
   before the one adopted. Each figure is the ac bench's worst rejection over
   4 to 12 MHz with stage 3 extracted and the bias on its schematic, at each
   corner with the code that the trim search finds at 27 C (tt 17, ss_cold
   30, ff_hot 1). The trial's row is the plan's (section "High-rejection
   mode"); the others are ``signoff sim`` runs on the working sources
   before commit 8727c9a, and the adopted row equals the CI run of 8727c9a,
   where the bias is extracted.

   ========================  ==========  =========  ==========  =========
   iref1, iref3 in the mode  tt          ss_cold    ff_hot      stage 3
   ========================  ==========  =========  ==========  =========
   1.16, 0.86 (trial)        42.49       42.07      41.28       before
   1.24, 0.84 (scaled)       42.87       42.61      41.79       before
   1.24, 0.88 (switched)     42.85       41.90      43.31       after
   1.23, 0.86 (switched)     42.73       42.60      43.05       after
   ========================  ==========  =========  ==========  =========

   "Scaled" runs widened or narrowed the bias's output units in place,
   "switched" runs used the mode's switched units. "Before" and "after" are
   stage 3's NMOS cascode bias before and after the change below.

Cause
   Once each corner is trimmed at 27 C, only temperature moves the poles: at
   ss_cold (-40 C) every null sits about 7 % above its tt value, at ff_hot
   (85 C) about 6 % below. ss_cold's worst frequency is the 4 MHz band edge,
   below stage 1's null, so more stage 1 current costs it; ff_hot's is the
   12 MHz edge, above stage 3's null, so less stage 3 current costs it. The
   trial's 41.28 dB at ff_hot also had stage 3's split diodes in triode
   (about 0.55 of stage 3's rest current, design review Z5). The first
   switched cut (1.24, 0.88) read 1.248 for iref1 from stage 1's null,
   because the switched unit is one finger and carries about 3 % more a
   micron than the two-finger output units, which cost ss_cold 0.7 dB.

Fix
   The ratios were searched over the stage bench's nulls at the mode's nine
   cases, with the bias's output units scaled by 0.7 to 1.3 and the nulls
   interpolated between (ideal first-order stages: best worst case 41.91 dB
   at 1.24 and 0.84, at ff, 85 C, 1.08 V with wcs passives), then set from
   the filter's ac runs at the three corners, where the worst case of each
   corner sits at a different band edge. The switched unit on iref1 is 8.9
   um for 0.23, which stage 1's null reads as 1.231. Stage 3's cascode bias
   was changed so that its split stack keeps 10 mV at the mode's lowest
   current (doc/failures/stage3_cascode_low_current.rst).
