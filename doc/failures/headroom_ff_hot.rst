PMOS copies in triode at ff, 85 C, 1.08 V
=========================================

Seen
   The second reading of the plan (case H1 in the design review) put the
   output PMOS copies out of saturation at fast, hot and low supply. The
   first cut confirmed it in an operating-point listing and the im3 bench
   at that crossing (schematic). At ff, 85 C, 1.08 V the PMOS mirror devices sat
   6 to 10 mV inside triode and their cascodes 30 to 40 mV, and the im3
   bench read -40.5 dBc against -51 dBc at tt.

Cause
   The mirrors ran at 2 uA/um and the cascodes at 4 uA/um. Hot, fast
   devices at these densities need about 0.23 and 0.3 V of Vdsat, and with
   the output at 0.60 V only 0.48 V is left under a 1.08 V supply.

Fix
   PMOS mirror devices and their cascodes run at 1 uA/um (twice and four
   times the width), the PMOS cascode bias puts the mirror drains 0.20 V
   below vdd, and the NMOS cascodes run at 2.5 uA/um. At that crossing the
   PMOS devices now sit 40 to 53 mV inside saturation at rest and im3 reads
   -49.1 dBc. The matching of the PMOS mirrors moves little, because the
   area doubles as gm/Id rises.

Diode cascodes
   The cascodes inside the low-voltage cascode diodes had Vgs minus the
   mirror drain voltage across them, which is too little at ff and 85 C.
   The NMOS split-diode cascodes sat 50 mV inside triode there, because the
   split diode's Vgs of 0.41 V must hold its own Vdsat of 0.245 V and the
   cascode's 0.178 V. In every stage the NMOS cascodes and their replica
   now run at 1 uA/um and L = 0.35 um (Vdsat 0.150 V there), and the NMOS
   mirror drains sit 0.18 V above vss (17.6 kohm in place of 20 kohm).
   ``make headroom`` at ff, 85 C, 1.08 V (schematic) now gives every stage
   device a positive margin at rest, the least being 6.4 mV.

Still open
   At the two-tone peak stage 3's output PMOS cascodes sit 41 mV inside
   triode there, because the copy and its cascode need 0.40 V where 0.39 V
   is left above the 0.69 V peak. IM3 reads -48.7 dBc at that crossing
   (``make crossings``). With wcs passives at ff and 85 C the larger IR drop
   takes the split-diode cascodes 5 to 7 mV into triode at rest. Both are
   listed in signoff/pending.
