Headroom at rest taken with the tones on
=========================================

Seen
   The headroom bench read stage 3's split diode 6.1 mV above its Vdsat at
   rest at ss, -40 C, 1.08 V with bcs passives, and stage 1's high-pass
   copies 18.9 mV (make crossings, headroom line, schematic), while an
   operating point of the same circuit with the inputs at their DC value
   (a scratch op deck while designing, schematic) read 20.6 and 37.1 mV. Only the devices of the
   I blocks' positive halves were low.

Cause
   At that corner ngspice's op did not converge by gmin or source stepping
   and fell back to a transient op, which takes each source's value at
   time zero. The two-tone sources of the I inputs start at their peak
   (phases of 90 and 270 degrees), so the state "at rest" carried 50 mV of
   differential input on I. The bench's log says "Transient op started",
   which nothing read.

Fix
   The bench silences the tones (.param tones=0 through alterparam and
   reset) for the op at rest and turns them on again for the transient, so
   the state at rest is the DC state whichever way op converges. With the
   tones silenced the earlier circuit read about 20 mV for stage 3 at ss,
   -40 C, 1.08 V with bcs passives (operating point alone), and the present
   one reads 40.5 mV there (make crossings, headroom line), so the row
   that listed 6.1 mV left the pending list.
