Image rejection under mismatch below 32 dB
==========================================

Seen
   The first CI run on the schematic gave 31.54 dB in the worst of the 20
   mismatch samples at tt (sample 12), against the specification's 32 dB.

Cause
   Stages 1 and 2 ran their split branch at 10 uA, so the split diode was a
   single w=2u, l=1u unit (2 um2). Its current error is about 2.8 % (sigma)
   at gm/Id near 10, and every part of it leaks low pass into the high-pass
   output, because the high pass is the input copy minus the diode copy.
   Stage 1's errors act on the full image.

Attempts
   1. Split diode and its copies at L = 2 um, capacitors scaled by the
      lower gm. The copies' gates then crowd stage 3's split node, the
      stage 3 null fell to 8.9 MHz and the worst of 20 read 27.6 dB before
      any retuning. Dropped, because the bias core would have to move to
      the same length as well.
   2. Split ratio 0.4 in stages 1 and 2 (one split diode of two fingers, 20 uA), capacitors
      doubled to 8.6 and 4.25 pF. The worst of 20 reads 33.25 dB (ac bench
      with 20 samples at tt, schematic), and the vector errors of stages 1
      and 2 fall to 0.57 and 0.84 %. Kept.

Later
   The split ratio went on to 1.2 with six separate units
   (mismatch_split_ratio.rst).
