Output common mode outside the CMFB range
=========================================

Seen
   In an operating point of stage 3 alone at tt (schematic), after the finger fix, its outputs sat at 0.81 V with the CMFB
   output devices off (gate at 0.87 V), so the loop had lost control.

Cause
   The fixed share of each output source is copied from a 20 uA NMOS sink
   on the stage reference. That sink had 0.61 V across it against 0.31 V
   on the reference diode and carried 22.6 uA, 13 % high. At stage 3 this
   fixed share (8 times the sink) then exceeded the low-pass sink current,
   and the CMFB share of 20 uA could not take it back.

Fix
   A cascode holds the sink's drain near the tails' drain voltage, and
   stage 3's CMFB share is 40 uA, so the loop has room for the remaining
   mismatch between the fixed share and the low-pass copies.
