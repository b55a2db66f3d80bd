Low-voltage cascodes short of room at rest
==========================================

Every mirror of the three stages is a low-voltage cascode mirror: the
diode's gate is taken from its cascode's drain, and the diode, its copies
and their cascodes share one cascode bias. The rule is that every device
of the stages sits at least 10 mV above its Vdsat at rest at tt, ss_cold,
ff_hot and the crossings (ff, 85 C, 1.08 V with bcs and wcs passives; ss,
-40 C with bcs passives). The margins below are Vds minus Vdsat at the
operating point of the headroom bench's circuit on the schematic, at the
reset code.

Seen
   The headroom bench at ff_hot itself, which no make target had run,
   gave at rest:

   ====================================================  ==========
   Devices                                               Least, mV
   ====================================================  ==========
   PMOS cascodes of the output-source references         -16.6
   PMOS cascodes of the input diodes, stages 1 and 2     -14.0
   same in stage 3, and its output-source reference      -13.0
   split-diode cascodes of stage 3                       -12.1
   split-diode cascodes of stages 1 and 2                -5.4
   ====================================================  ==========

   At ff, 85 C, 1.08 V with wcs passives the split diodes or cascodes of
   stages 1 and 2 read -7.7 mV and stage 3's -5.9 mV, and at ss_cold
   stage 3's split diode had 5.2 mV.

Cause
   In a low-voltage cascoded diode the margins of the diode and its cascode
   add up to Vgs - Vdsat(diode) - Vdsat(cascode), whatever the cascode
   bias. Two things were wrong.

   - The PMOS mirrors had about 64 mV of room at ff_hot, but their cascode
     bias put the mirror drains a fixed resistor drop (10 uA in 20 kohm)
     below vdd. That drop grew from 154 to 294 mV between ss_cold and
     ff_hot, about twice as fast as the mirrors' Vdsat (127 to 216 mV), so
     the mirrors had 27 mV at ss_cold and 78 mV at ff_hot and the cascodes
     went into triode at ff_hot.
   - The NMOS split stacks had no room to share. The l = 2 um split unit of
     stages 1 and 2 left 0.5 mV at ff_hot and -12 mV at ff, 85 C, 1.08 V
     with wcs passives; stage 3's unit (w = 2 um, l = 1 um) left 8.5 mV
     there.

Attempts
   PMOS cascode bias, mirror diode / its cascode, least over the stages,
   in mV:

   ==================================================  ===========  ===========  ===========  ===========
   Bias                                                ff_hot       ss_cold      ff, wcs      ff, 1.08 V
   ==================================================  ===========  ===========  ===========  ===========
   replica on 20 kohm (before)                         78 / -17     27 / 267     53 / 4.5     53 / 8.3
   diode from vdd, w = 2 um, l = 2 um                  - / -141     - / 190      - / -96      - / -119
   diode from vdd, w = 4.2 um, l = 2 um                53 / 9.4     18 / 276     14 / 32      39 / 23
   diode from vdd, w = 4.35 um, l = 2 um               47 / 16      11 / 279     8.4 / 37     22 / 29
   diode from vdd, w = 0.69 um, l = 0.3 um             42 / 21      33 / 255     19 / 37      24 / 33
   ==================================================  ===========  ===========  ===========  ===========

   A long diode from vdd takes the cascodes' Vsg out of the mirror drain
   voltage, which then follows Vov, but still spread by 35 mV from ss_cold
   to ff_hot. The short diode (l = 0.3 um) tracks the cascodes' threshold
   best and spreads by 9 mV. The worst device of the long-diode rows was
   the CMFB share of the output sources, which carries more than its
   nominal current at ff, 85 C with wcs passives; it and the CMFB loads now
   run at half the density (twice the width, same ratio).

   Split stacks of stages 1 and 2, split diode / cascode, and the low-pass
   and subtraction copies / their cascodes, in mV:

   ======================================================  ===========  ===========  ===========  ===========
   Units and cascode bias                                  ff_hot       ss_cold      ff, wcs      ff, 1.08 V
   ======================================================  ===========  ===========  ===========  ===========
   w = 4 um, l = 2 um, divider 7.5 and 12 kohm (before)    5.0 / -4.5   60 / 131     -5.6 / -6.4  -7.4 / 7.8
   w = 2 um, l = 4 um, same divider                        -71 / 157    21 / 208     -70 / 137    -91 / 177
   w = 2 um, l = 4 um, divider 13 and 12 kohm              73 / 6.1     116 / 111    55 / 5.9     49 / 30
                                                           copies -11 at ff_hot
   w = 2 um, l = 4 um, divider 11.4 and 12 kohm            40 / 41      93 / 135     26 / 36      17 / 63
                                                           copies 15.4 at ff, 1.08 V
   ======================================================  ===========  ===========  ===========  ===========

   The narrow long unit runs at four times the density for the same gate
   area and raised the stack's room at ff, 85 C, 1.08 V from 0.4 to
   86.5 mV. The split diodes' gm halved, so the split capacitors fell from
   7.76 and 3.71 pF to about 3.9 and 1.7 pF a half.

   Split stack of stage 3, split diode / cascode, in mV:

   ==========================================================  ===========  ===========  ===========  ===========
   Units and cascode bias                                      ff_hot       ss_bcs       ff, wcs      ff, 1.08 V
   ==========================================================  ===========  ===========  ===========  ===========
   w = 2 um, replica at 1 uA/um on 17.6 kohm (before)          31 / -12     2.6 / 233    14 / -5.9    9.7 / 10
   w = 1 um (twice the density), same bias                     -35 / 99     -36 / 306    -42 / 92     -58 / 124
   w = 1 um, replica on 23.4 kohm                              53 / 6.6     13 / 255     34 / 12      24 / 36
   w = 1 um, replica 2.5 um wide on 17.6 kohm                  46 / 14      15 / 253     30 / 16      22 / 39
   same, cascodes at 5 um fingers                              - / 1.5      31 / 237     - / 3.7      - / 26
   same, replica 2.9 um wide                                   46 / 14      22 / 246     31 / 15      22 / 38
   ==========================================================  ===========  ===========  ===========  ===========

   Twice the density gave the stack about 50 mV of room at ff, 85 C with
   wcs passives against 8.5 mV. A larger resistor alone moves the split
   node with the constant-gm current, which rises too fast at ff_hot; a
   narrow replica adds a share that follows Vov.

Fix
   The PMOS cascode bias is a short diode (w = 0.69 um, l = 0.3 um) from
   vdd in every stage, the CMFB shares and loads run at 0.5 uA/um, the
   split units of stages 1 and 2 are w = 2 um, l = 4 um with the divider at
   11.4 and 12 kohm, and stage 3's split units are w = 1 um, l = 1 um with
   a cascode replica 2.9 um wide (its cascodes' 5 um fingers moved
   their Vgs by about 13 mV against the 2 um fingers). At rest every
   device of the three stages then keeps at least 14.1 mV at tt, ss_cold,
   ff_hot and the three crossings (stage 3's split cascode at ff_hot), on
   the same operating point at the reset code.

   The denser units track the bias core less closely (stage nulls at 0.85
   to 0.90 of tt at ss_cold and 1.08 to 1.15 at ff_hot, ``make poles``).
   With stage 3's null held at 12.94 MHz the worst of 20 mismatch samples
   at tt on the schematic read 33.46 dB, because stage 3's schematic null
   sits 13 % above its extracted one. Stage 3's split capacitor was raised
   (units of 14.93 um) to put its extracted null at 12.39 MHz, and stages 1
   and 2 were placed at 3.75 and 7.25 MHz: the worst of 20 then read
   34.59 dB and the ac bench (stage 3 and the bias extracted) 38.86, 38.04
   and 39.32 dB at tt, ss_cold and ff_hot, with the kept cascode bias below.
