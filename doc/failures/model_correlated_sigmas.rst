Model mismatch spread too wide
==============================

Seen
   The first model drew a gain sigma and a pole sigma for each stage. Its
   mismatch spread at tt came out about 1 dB wider than the transistor
   samples.

Cause
   In the stage runs the errors of LP gain, HP gain and pole are strongly
   correlated (0.72 to 0.96), so one gain sigma applied to both paths and
   drawn apart from the pole overstated the I/Q error at the null.

Fix
   The model draws the LP gain, the HP gain and the pole of each block
   independently with their own sigmas from the ten mismatch runs. Its
   spread then sits beside the 300 transistor samples (datasheet, Mismatch).
