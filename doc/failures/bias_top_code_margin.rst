Bias margin at the trim's top codes
===================================

Seen
   The goal is 30 mV of Vds minus Vdsat on every bias device at codes 30
   and 31 at ss_cold. After the mirror units were drawn as two fingers
   (for the well tie), the headroom bench read at ss_cold (``signoff sim
   design/crossings.toml headroom --schematic --at code=17,30,31``,
   schematic):

   - the wide side's cascode XMN1 62.6, 17.0 and 12.7 mV at codes 17, 30
     and 31 (5.0 and 0.7 mV at codes 30 and 31 with single fingers);
   - the PMOS mirror units XMP1 to XMP18 (XMP8 apart) 11.6 to 13.2 mV at
     code 17 and 19.5 to 21.8 mV at codes 30 and 31.

   At ff, 85 C, 1.08 V (same bench, schematic) the gm units XMN2 to XMN9
   keep 13.2 mV and the core cascode XMP3 14.7 mV (28.2 mV with single
   fingers).

Cause
   Each pair of margins shares one stack. XMN1's margin and the gm
   units' margin add up to the supply less the PMOS diode's Vsg, the
   drop across R_bias and two Vdsat, and the replica's density offset
   only moves room between them. That offset is the same at every
   corner, while the room itself swings by about 200 mV from ss_cold to
   ff, 85 C. The PMOS units and their cascode XMP3 share the PMOS
   diode's Vsg in the same way, split by XMP7.

Attempts
   - Two fingers on the mirror units moved about 12 mV from XMP3 at ff,
     85 C, 1.08 V to XMN1 at ss_cold. The reset current at tt did not move
     (20.38 uA, startup bench, schematic and extracted).
   - Narrowing XMN1 or widening the replica cascode XMN13 (earlier notes)
     buys room at ss_cold only by taking it from the gm units at ff, 85 C,
     1.08 V, which have 13 mV.

Result
   Open. A split that depends on the corner is needed, for example a
   replica cascode of another length, whose threshold moves differently
   from XMN1's over the corners.
