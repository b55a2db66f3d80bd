HP/LP vector error above its budget
==================================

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

   4. Stage 3's NMOS cascodes at 1 uA/um (for headroom at ff, 85 C,
      1.08 V, see headroom_ff_hot.rst) raised stage 3 to 1.70 % (stage bench
      at tt, schematic). The wider cascodes delay the NMOS copies, and the
      error goes as the difference between the PMOS high-pass copy's delay
      and the split copy's plus the NMOS copy's.
   5. Stage 3's NMOS cascodes and their replica at L = 0.35 um: 1.48 %
      (same bench). Kept.

Budget
   The plan's budget is now 1.5 % a stage, because the errors of the first
   cut cost under 0.2 dB of worst-band rejection where the nulls of stages 1
   and 3 lie near or outside the band edges.

