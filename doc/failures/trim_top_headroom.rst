Bias core cascode in triode at the trim's top codes
====================================================

Seen
   With the trim string in ppf_bias, a bias-only operating point at ss_cold
   (schematic, stage-like diode loads) put the wide side's cascode XMN1
   12 mV inside triode at code 30, the centring code there, and the
   headroom bench agreed (-12.2 mV). The gm units XMN2 to XMN9 kept 230 mV
   at ss_cold but only 47 mV at ff_hot.

Cause
   XMN1's drain is pbias, one PMOS Vsg under the supply, and its source is
   the wide side's drain, set by the replica cascode gate ncas. At 1.08 V
   and -40 C with 1.39 times the reset current the PMOS Vsg leaves too
   little between the two.

Fix
   - The replica cascode XMN13 is twice as wide (32 um, an eighth of the
     core cascode's density), which lowers ncas and the wide side's drain.
   - Narrowing XMN1 instead gave a little more room at ss_cold but took
     the gm units to 9 mV at ff_hot; widening the replica keeps them at
     21 mV there.
   - The lower wide-side drain moved the reset current at tt by -1.5 %
     through the gm units' DIBL, so the base of the resistor string is
     0.26 um shorter, which puts the reset current back within 0.3 %.

   XMN1 now keeps 5.0 mV at code 30 at ss_cold (headroom bench,
   schematic) and 0.7 mV at code 31 (bias operating point).
