HP/LP vector error above the 0.5 % budget
=========================================

Seen
   The stage bench at tt (schematic) gives 0.57, 0.84 and 1.42 % of vector
   error at the nulls of stages 1, 2 and 3, against the plan's 0.5 %. At
   stage 3 the error is mostly phase (about 0.8 deg at 13.6 MHz), and it
   grows with frequency.

Cause
   The high-pass current is the PMOS copy minus the NMOS copy of the split
   diode. Since the PMOS devices moved to 1 uA/um for headroom, the cascode
   of stage 3's PMOS high-pass copy is 180 um wide. Its source node delays
   the PMOS copy by roughly 0.1 ns more than the NMOS copies, which the
   low-pass path does not see.

Attempts
   1. Every cascode at L = 0.25 um (stage bench at tt, schematic): 1.16,
      1.17 and 1.24 %. Stage 3 improved a little, stages 1 and 2 got worse
      from the lower output resistance. Dropped.
   2. Stage 3 split ratio 0.4 with 3.6 pF (stage bench at tt, schematic):
      1.40 % at stage 3. The split branch is not the cause. Dropped.
   3. Split ratio 0.4 in stages 1 and 2, made for matching
      (mismatch_split_diode.rst), took those stages from 0.61 and 0.93 %
      to 0.57 and 0.84 %. Kept.

Still open
   The error is listed in signoff/pending. Image rejection meets its rows at
   every corner with it.
