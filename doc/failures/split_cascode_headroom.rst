Split-diode cascode out of saturation with l = 2 um split units
================================================================

Stages 1 and 2 now run their split branch at ks = 0.4 with split diodes,
low-pass copies and subtraction copies of w = 4 um, l = 2 um units at 10 uA
(5 uA a square, the bias core's current per square), and split capacitors of
8.0 and 3.82 pF a half during these runs (7.76 and 3.71 pF after the poles
were placed again). The margins below are Vds minus Vdsat of the split
diode and of its cascode at rest, from the operating point of the stage
bench with tran=0 (stage 3 extracted, stages 1 and 2 on the schematic).

Seen
   With the old cascode bias (a cascode replica on 17.6 kohm) the cascode
   sat 40 mV inside triode at ff_hot, and the split diode had only 7 mV at
   ss_cold.

Cause
   The longer unit has a lower Vgs (0.334 V against 0.360 V at ff, 85 C,
   10 uA) and the same Vdsat, so the room between the split diode's Vdsat
   and its cascode's Vdsat under the split node's Vgs is about 0 mV at
   ff_hot. The bias can only share that room between the two devices.

Attempts
   ==========================================================  ==============  ==============  ==============
   Cascode source bias, margin diode / cascode in mV           tt              ss_cold         ff_hot
   ==========================================================  ==============  ==============  ==============
   cascode replica on 17.6 kohm (as before)                    20 / 64         7 / 182         31 / -40
   cascode replica on 16 split units at a sixteenth (J/16)     38 / 46         154 / 31        -82 / 82
   same on 24 units (J/24)                                     22 / 61         143 / 42        -106 / 110
   divider from a split-unit replica, 8.2 and 13.7 kohm        3 / 81          34 / 154        -31 / 26
   divider, 9.6 and 13.7 kohm                                  24 / 60         53 / 134        -7 / 1
   ==========================================================  ==============  ==============  ==============

   A replica of the split unit alone follows the threshold too far: it
   falls 150 mV from ss_cold to ff_hot, where the split diode's Vdsat
   rises. A resistor alone carries the constant-gm current, which rises at
   ff_hot.

   The 9.6 and 13.7 kohm divider left the split diode 20.7 and 16.8 mV
   inside its Vdsat at ff, 85 C, 1.08 V and at ff, 85 C with wcs passives
   (``make poles``, stage runs with tran=0). We then halved the density
   of every NMOS cascode of the LHF block and of its replica (0.5 uA/um,
   twice the width) for a lower Vdsat, and moved the divider to 7.5 and
   12 kohm fed by 40 uA, so the cascode source sits at 0.38 of the
   replica's Vgs plus 10 uA in 4.6 kohm. The wider cascodes left the
   vector error unchanged (1.14 against 1.15 % in stage 1 at tt). Margins
   of the kept bias, diode / cascode in mV (second ``make poles`` run):

   ==================================  ==============
   Run                                 Diode / cascode
   ==================================  ==============
   tt                                  31.9 / 56.5
   ss_cold                             60.0 / 130.6
   ff_hot                              5.0 / -4.5
   ff, 85 C, 1.08 V                    -7.4 / 7.8
   ff, 85 C, wcs passives, 1.08 V      -5.6 / -6.4
   tt, 85 C                            9.4 / 24.1
   ==================================  ==============

Fix
   The split diode and its cascode share about 0 mV of room at ff, 85 C
   with this unit, so no bias can fix it. The units of stages 1 and 2 are
   now w = 2 um, l = 4 um, as the note "Low-voltage cascodes short of room
   at rest" records.
