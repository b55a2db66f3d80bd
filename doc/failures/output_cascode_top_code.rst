Output cascodes in triode at ff_hot and the top trim code
=========================================================

Seen
   With the end-code rows run at every corner, IM3 at ff_hot and code 31
   read -37.9 dBc against -40 dBc (im3 bench, stage 3 and the bias
   extracted, CI run of commit 54a829f). The other five end-code cases read
   -43.9 to -54.0 dBc, and ff_hot at its centring code 11 reads -54.0 dBc.
   The headroom bench at ff_hot and code 31 (schematic) puts the NMOS output
   cascodes of every stage inside their Vdsat at rest: -77 mV in stage 1,
   -80 mV in stage 2 and -44 mV in stage 3, and stage 3's signal devices
   131 mV inside triode at the two-tone peak.

Cause
   Code 31 at ff_hot runs the fastest corner at about 1.5 times its reset
   current. The split units of the denser split stacks (w = 2 um, l = 4 um in
   stages 1 and 2, w = 1 um, l = 1 um in stage 3) give their LP and
   subtraction copies a larger Vdsat, and the NMOS cascode bias follows the
   split stack (a divider on a split-unit replica in stages 1 and 2, a
   narrow replica on 17.6 kohm in stage 3), so at that current the cascode
   sources rise until the cascodes meet the output common mode of 0.60 V.
   The room at rest was set at the reset code of each corner, where it
   holds.

   The shared bias is not the whole story. In stage 1 at ff_hot and code 31
   the LP copy keeps 65.8 mV and its cascode -77.2 mV, so the NMOS copy and
   cascode together are 11 mV short under the 0.60 V output common mode,
   while the PMOS output source and its cascode keep 47 and 186 mV.

Still open
   No device change has been tried yet. A lower cascode bias alone cannot
   help, because the NMOS output stack as a whole is short. The fix is NMOS
   copies and cascodes at a lower density (a larger Vgs margin for the same
   current), weighed against the gate capacitance that the copies put on
   the split node and the room of the split stack. The row im3_trim_ends_ff_hot
   stands in signoff/pending with its figure.
