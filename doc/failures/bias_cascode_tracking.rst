Bias gm times R drifting at ss_cold
===================================

Seen
   In standalone operating points of ppf_bias (schematic), with the wide side's cascode gate taken from a plain long diode, gm
   times R of the beta multiplier moved by 8 % at ss_cold, because the wide
   side's drain moved between 0.15 and 0.38 V over the corners and L = 1 um
   has visible DIBL.

Fix
   The cascode gate now comes from a replica of one gm unit at the core
   diode's density under a diode-connected cascode. The wide side's drain
   then stays about 0.09 V below the diode voltage at every corner, and
   gm times R stays within +1.4 % (ss_cold) and -2.0 % (ff_hot) of tt.

Related slips on the way
   - A replica cascode at the core cascode's density left 0.05 V across the
     wide side's cascode at ss_cold, 1.08 V. It now runs at four times the
     replica's density, which gives 0.17 V.
   - The start-up pull-up at l=20u drew 0.6 to 1.1 uA for good. At l=40u
     it draws 0.3 to 0.5 uA.
