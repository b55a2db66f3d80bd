Tail current following the input common mode
============================================

Seen
   With the mixer's legs and vcm at 0.55 V, irr_band read 34.90 dB at
   ss_cold, worst at 12 MHz, against 36.16 dB at 0.60 V and 37.49 dB at
   0.65 V (ac bench, reset code, stage 3 and the bias extracted, sources of
   48691e2). The rows ran at 0.60 V only, although the port table states
   0.55 to 0.65 V.

Cause
   Every stage's tails sit at the input common mode less the input devices'
   Vgs, and the stage's reference diode sits at its own Vgs. At ss_cold the
   l = 2 um tails had 0.154, 0.196 and 0.238 V across them at 0.55, 0.60
   and 0.65 V, against 0.351 V on the reference, and carried 0.87 to 0.93
   of their ideal copy: 3.2 % of current for 50 mV. The stage nulls moved
   by 1.9 % for 50 mV with it (stage bench at ss_cold, stage 3 extracted:
   10.25, 10.45 and 10.65 MHz for stage 3). The drawn stage 3 puts its null
   at ss_cold near 10.45 MHz, under the band edge, so the edge's rejection
   follows the null, and 1.1 dB of the 1.26 dB lost from 0.60 to 0.55 V
   came from stage 3. On its schematic stage 3's null sits at 11.8 MHz,
   next to the edge, which hid the loss there. The same ratio read 0.986 at
   tt and 1.021 at ff_hot at 0.60 V, so it also spread the poles over the
   corners.

Fix
   Stage 3's four reference units take their drain from a replica of the
   input devices (w = 20, l = 0.5 um, 1 uA/um, the input quad's density)
   with its gate on vcm, so the reference's drain follows the tails'.
   Stage 3's tails then carry 1.006, 1.014 and 1.033 of their ideal copy at
   ss_cold, tt and ff_hot, and its null at ss_cold reads 12.44, 12.45 and
   12.46 MHz at 0.55, 0.60 and 0.65 V (stage bench, schematic, sources of
   34ea580). At tt and ff_hot the tails' drains sit above the reference's
   Vgs; the replica leaves saturation there and the reference's drain stays
   26 to 82 mV below the tails'.

   The replica's width was chosen in the same operating point: 10 um left
   1.022 at ss_cold, and 40 and 80 um put the reference's drain above the
   tails' there (0.993 and 0.981). The layout places the replica beside the
   reference units; the inner power straps on the right moved 1 um in, clear
   of the ctl strap that the wider row brought them onto (DRC M3.b).

   Stages 1 and 2 keep their diode reference. Their nulls still move by
   1.9 % for 50 mV at ss_cold, where the band's edges keep 2.4 dB of margin
   at 0.55 V; the same change there would move their nulls by up to 6 % at
   ss_cold, and with them the trim's target and typed codes.

Placement
   With 2.8 % more current at tt, 10 % at ss_cold and 1.2 % at ff_hot,
   stage 3's null at tt moved from 13.20 to 13.40 MHz, and the
   high-rejection mode at ss with wcs passives, 85 C, read 39.33 dB at
   1.08 V (code 31) and 41.23 dB at 1.32 V (code 28), against 39.50 and
   42.01 dB before; noise at tt read 187.71 uV with stage 3 and the bias
   extracted, against 186.97 uV on the parent's sources in the same run.
   Split capacitor units of 14.26 um put the null back at 13.21 MHz and the
   mode there at 39.44 and 41.74 dB. Units of 14.36 um put it at 13.08 MHz,
   the mode there at 39.52 and 42.09 dB, and noise at 187.04 uV extracted
   and 188.71 uV on the schematic (ac_mode, noise and stage benches by
   ``signoff sim``, sources of 702ae5b). In the CI run of f7844e9 every row
   holds, irr_band reads 37.04 dB or more at the nine cases that CI runs
   (36.16 dB before) and 37.72 dB at ss_cold with 0.55 V, and power at tt
   rose from 4.49 to 4.56 mW (README, Results).
