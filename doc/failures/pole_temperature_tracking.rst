Pole tracking over temperature
==============================

Seen
   At the reset code and in the default mode, ff with bcs passives at -40 C
   read 32.74 dB of image rejection at 1.32 V and 33.85 dB at 1.08 V, and ss
   with wcs passives at 85 C read 33.81 dB at 1.08 V, against the 35 dB of the
   specification (ac bench, stage 3 and the bias extracted, sources of
   commit cb97afe). No locked corner and no design aid ran a process corner
   with its own passives at the other end of the temperature range.

Cause
   The poles did not follow 1/(R C) over temperature. The stage nulls at tt
   moved by 1.060 and 0.936 (stage 1), 1.064 and 0.932 (stage 2) and 1.023
   and 0.960 (stage 3) of their 27 C values at -40 and 85 C, of which the
   rppd's temperature coefficient explains about 1 % a side. An op of the
   bias with a split unit of each kind fed from its mirror, at -40, 27 and
   85 C (tt), split the rest in two:

   - The core's gm times R fell by 3.8 % from -40 to 85 C, because the core
     sits in moderate inversion and its inversion level rises with
     temperature.
   - The split diodes of stages 1 and 2 (w = 2.2 um, l = 3.65 um at 16.6 uA
     a square) lost 5.2 % of gm/Id over the range against the core's
     w = 2 um, l = 1 um unit, while stage 3's l = 1 um unit kept within 0.2 %.
     Probes of other units showed that the channel length, not the density,
     sets this: an l = 3.65 um unit at the core's density still drifted by
     2.5 %, an l = 1 um unit at 16.6 uA a square by 1.2 %.

   The locked corners pair bcs passives with 85 C and wcs with -40 C, where
   this drift cancels part of the passives' spread, so they passed.

Attempts
   Each attempt was judged on a bias op with test units (tt at -40, 27 and
   85 C, and the bias's device margins at tt, ss_cold, ff_hot and ff, 85 C,
   1.08 V at codes 0, 17 and 31, schematic):

   1. Core gm units equal to the split unit of stages 1 and 2 (w = 2.2 um,
      l = 3.65 um), K = 2 and 2.5, the old cascode bias (a gm unit stacked
      under a replica cascode). The drift of stages 1 and 2 fell from
      +7.0/-5.0 % to +2.8/-2.0 % and stage 3's to -0.6/0.0 %, but the long
      units' higher Vgs left the wide side's cascode XMN1 36 mV in triode at
      ss_cold and code 31.
   2. The same without the wide side's cascode (its drain on pbias). Every
      device kept its room, but the core's gm moved by 4.6 % between 1.08 and
      1.32 V at tt and by 10.8 % from -40 to 85 C, worse than the cascoded
      core's 7.0 %.
   3. The same units, K = 2.5, with the wide side's drain set by a follower:
      XMFL near threshold puts zc about the gm units' overdrive above the
      resistor's drop at every corner and code, and XMN13 lifts the
      cascode's source a little above zc. The replica's old stack of a gm
      unit's Vgs had followed the long units' threshold, which rises at ss
      and -40 C while pbias falls. The margins now tracked over the corners,
      but at ff, 85 C, 1.08 V and code 17 the wide side's stack had 13 mV for
      XMN1 and the gm units together, because the dense units' overdrive
      took the room.
   4. Core gm units of w = 3.3 um, l = 3.65 um at 11 uA a square, K = 3, the
      follower bias of attempt 3 with XMN1 widened to 12 um, and an rppd of
      12.5 kohm as the follower's sink, since a gm unit there sat in triode
      at ff_hot. This is the adopted fix. The lower density costs about 1 %
      of the tracking of stages 1 and 2.

Fix
   With the adopted bias the stage nulls at tt move by 1.004 and 0.968
   (stage 1), 1.008 and 0.962 (stage 2) and 0.969 and 0.994 (stage 3) of
   their 27 C values at -40 and 85 C (stage bench without its transient,
   stage 3 extracted, bias on its schematic, working sources before the
   commit). Stage 3's unit now differs from the core's, so its drift runs
   opposite to the others by about 3 %, which no single core removes. The
   poles were placed again for the wider spread at the locked corners and
   the four new cases: stage 3's split units from 14.93 to 14.11 um (null
   near 13.2 MHz), stage 1's cs from 4.26 to 4.37 pF and stage 2's from 1.79
   to 1.87 pF, and the trim target moved to stage 2's new null (6.998 MHz).
   The high-rejection mode needs larger steps from the wider placement: its
   switched units now move iref1 by 1.30 and iref3 by 0.78 of their rest
   values. The trim range (0.82 to 1.23 of the reset poles) is reached at
   both ends at 27 C, ss with wcs passives at code 31 and ff with bcs
   passives at code 0, so no code is left to spare there.
