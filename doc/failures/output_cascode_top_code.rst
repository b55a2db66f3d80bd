Output cascodes in triode at ff_hot and the top trim code
=========================================================

Seen
   With the end-code rows run at every corner, IM3 at ff_hot and code 31
   read -37.9 dBc against -40 dBc (im3 bench, stage 3 and the bias
   extracted, CI run of commit 54a829f). The other five end-code cases read
   -43.9 to -54.0 dBc. At ff_hot and code 31 the operating point of the
   schematic put the NMOS output cascodes of every stage inside their Vdsat
   at rest: -77 mV in stage 1, -80 mV in stage 2 and -44 mV in stage 3
   (stage 3's split-diode cascodes too), and stage 3's signal devices
   131 mV inside triode at the two-tone peak. Stage 3's split diodes kept
   0.2 mV at ff_hot and code 0.

Cause
   Code 31 at ff_hot runs the split units at 2.25 times their nominal
   10 uA (22.5 uA). Two things were wrong.

   - The NMOS cascode biases put the split diodes' drains at a voltage that
     grew in proportion to the current: in stages 1 and 2, 0.49 of a
     replica's Vgs plus 10 uA (scaled by the code) in 5.9 kohm; in stage 3,
     10 uA in 17.6 kohm plus a narrow replica's Vgs less a cascode's. The
     split units' Vdsat grows about as the square root of the current, so
     from code 0 to code 31 (2.4 times the current) the drains rose too far:
     stage 3's split diodes had 0.2 mV at code 0 and their cascodes -44 mV
     at code 31, with 44 and 77 mV of room in all.
   - In stages 1 and 2 the copies' stack had no room left at all: the copy
     (w = 2 um, l = 4 um, Vdsat 487 mV at 22.5 uA) and its cascode (148 mV)
     need more than the 0.62 V output common mode, 11 mV short in all,
     while the PMOS side kept 233 mV.

Attempts
   Margins at rest in mV, from operating points of the whole filter on the
   schematic at each case, run by a scratch script while designing (not a
   make target; the chosen design's figures are those of make headroom
   below). IM3 is the im3 bench on the schematic (signoff sim
   design/crossings.toml im3 --schematic --corner ff_hot --at code=31);
   "rule" is the least over the cases of the 10 mV rule (tt, ss_cold,
   ff_hot, ss_cold's centring code, the crossings, all at their codes),
   "all" the least over these and codes 0 and 31 at tt, ss_cold and ff_hot.

   Stage 3, split diode, split cascode, copies and copy cascodes:

   ===============================================================  =======  =======
   Cascode bias                                                     rule     all
   ===============================================================  =======  =======
   17.6 kohm, replica w = 2.9 um, l = 0.35 um (before)              14.3     -44.2
   8.8 kohm, w = 0.8 um                                             17.2     -4.0
   4.4 kohm, w = 0.5 um                                             10.7     10.7
   longer replicas (l = 0.7 and 1 um), 3.3 to 6.6 kohm               19.0     5.7 best
   4 fingers of 0.47 um at 40 uA, 1.03 kohm (chosen)                14.3     14.3
   ===============================================================  =======  =======

   The four-finger replica at four times the current gives the narrow
   single replica's densities with four times its gate area, for its
   mismatch. The margin moves by about 12 mV for 0.05 um of finger width,
   so the finger width is the design's sensitive size.

   Stages 1 and 2, the split units and their cascode bias (copies and
   copy cascodes at ff_hot and code 31 / least over the rule's cases), and
   IM3 at ff_hot and code 31 with stage 3's new bias (schematic, dBc):

   ================================================================  ==============  ======
   Split unit and NMOS cascode bias                                  code 31 / rule  IM3
   ================================================================  ==============  ======
   w = 2 um, l = 4 um, divider (before)                              -77 / 14.9      -39.2
   w = 2.4 um, l = 4 um, same divider                                -58 / 14.6      -39.6
   w = 2.4 um, divider 14.0 k and 9.4 k, 2 uA into it                -34 / 20.2
   w = 2.4 um, 5 uA into the divider                                 5.2 / -21.4     -43.5
   w = 2.4 um, self-cascoded replica of a split unit                 -55 to -384 / below -15
   w = 2.4 um, follower w = 60 um, l = 4 um from a replica           1.8 / 10.2      -43.1
   w = 2.2 um, l = 3.65 um, same follower (chosen)                   -0.7 / 11.7     -43.3
   ================================================================  ==============  ======

   W/L = 0.6 lowers the copies' Vdsat by about 40 mV at code 31 and gives
   the copies' stack 24 mV in all there; the split stack loses about 15 mV
   at ff, 85 C, 1.08 V, where it has the most room to spare. A divider on a
   replica cannot share that room at every code: the room of the split
   stack sets the drains' upper bound at low currents and the output common
   mode sets it at high currents, so the drains must follow the split
   units' Vdsat plus a small constant. A wide follower near its threshold
   (0.67 uA a square) takes that constant off the replica's Vgs; its
   replica is cascoded so that its current does not follow vdd (the
   divider's replica had 32 mV more at 1.32 V than at 1.08 V). The
   self-cascoded replica moved the drains with the corners the wrong way.
   The unit at w = 2.2 um, l = 3.65 um has the same W/L on the gate area of
   the w = 2 um, l = 4 um unit: w = 2.4 um, l = 4 um raised stage 1's
   vector error from 1.10 to 1.44 % and stage 2's from 2.29 to 2.72 % with
   its larger gate (stage bench, tt, stages 1 and 2 and stage 3 on the
   schematic, signoff sim design/crossings.toml stage --schematic), the
   chosen unit reads 1.16 and 2.29 %
   with the split capacitors placed again (4.26 and 1.79 pF for 3.89 and
   1.60 pF).

Where it stands
   Headroom bench (schematic, make headroom) at ff_hot and code 31: stage 1
   1.2 mV, stage 2 -0.7 mV, stage 3 13.5 mV at rest; at code 0, 5.7, 5.6
   and 17.5 mV. The rule's cases keep at least 11.7 mV. IM3 at ff_hot and
   code 31 reads -43.1 dBc with stage 3 and the bias extracted (im3 bench
   while designing; the figures of record are those of the CI run that the
   README names).
