Thin common-mode loop margin in stage 3
=======================================

Seen
   After the PMOS densities were lowered, the output CM sources grew wider
   and stage 3's CM loop margin fell to 59 deg at tt (cmloop bench, Tian's
   method), 4 deg above the specification's 55.

Cause
   The second pole is the CMFB load diode, which drives four output CM
   sources of twice its width at stage 3. The wider devices lowered that
   pole.

Fix
   A 1 kohm rppd in series with the compensation cmim puts a zero near the
   unity-gain frequency. The worst margin at tt is now 75 deg (cmloop bench, schematic).
