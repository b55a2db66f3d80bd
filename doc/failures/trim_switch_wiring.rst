Trim switches out of step with their tap wiring
===============================================

Seen
   The trim switches were sized for an on-resistance under 2 % of their
   segments (32 to 512 um), which put 2.6 pF on the code lines, and the tap
   wiring of the drawn bias added 3 to 7 ohm to each switch path, which no
   simulation sees because extraction is capacitance only. Neither kept the
   binary weights.

Attempts
   1. Switches of 10 % of their segments (4.5 um fingers, 4.5 to 72 um),
      the LSB switch tied to the vss rail, the five switches side by side
      under the string. The trim_null sweep at tt (schematic) spanned 0.809
      to 1.256 of the reset null with every step within 5.3 % of the mean,
      but the drawn taps, computed from the shapes, came to 12.2, 8.1, 5.9,
      5.2 and 4.4 ohm (XMT4 to XMT0). The LSB's path through the vss rail
      and its two-via crossings alone would have taken about 20 ohm of its
      8.7 ohm.
   2. Each switch under the middle of its segment, the LSB switch off the
      rail by a fixed unit at the string's foot, 2.0 um tap lanes: 7.6, 5.0,
      3.5, 3.0 and 2.5 ohm. The vias (9 ohm each at typical) dominated, and
      XMT4 with one finger a side read 2.8 % more on-resistance than a
      binary copy of XMT0, so the step from 15 to 16 fell to 0.947 of the
      mean at tt.
   3. What a missing ohm costs: a carry into bit j is wrong by about
      0.81 (w_j - sum of w_k below j) over the 70 ohm step, so wiring that
      grows with the bit does no harm, and a fixed part of each path does.

Fix
   - Taps of 3.0 um on the low bits (s1, s0, foot), 2.0 um on s3 and s2 and
     1.5 um on trim_top, with three or five via rows on every pin, give
     2.25, 2.64, 4.76, 8.19 and 19.84 ohm (XMT0 to XMT4), close to the
     binary share, so the steps simulated without the wiring stay within
     3 % of the drawn ones.
   - The switches share a 2.83 um finger, with 37, 16, 8, 4 and 2 fingers
     less their wiring. XMT4 and XMT3 are 3 and 1.5 % wider for their
     sources, 23 and 11 mV up the string when they are on.
   - The trim_null sweep (``make trim-codes``' first part, schematic, every
     code) then reads every step of the reset null over the null within
     0.948 to 1.062 of the mean at tt, 0.951 to 1.057 at ss_cold and 0.962
     to 1.045 at ff_hot, monotonic, with the pole scale from 0.806 to 1.263
     at tt. The steps rise slowly with the code, since the null is not
     exactly 1/R_bias, and alternate by about 2 % where the LSB's wiring,
     a quarter of its path, is missing from the simulation.
