Stage 3 tails at the two-tone peak with the trim at its top
===========================================================

Seen
   With the bias resistor at 0.8 of its value at ss_cold (the current that
   the pole trim will set there), the headroom bench (schematic) put stage 3's
   input tails at -0.4 mV of margin at the two-tone peak, against 59 mV at
   rest. IM3 still read -53.8 dBc.

Cause
   The tails' drains are the input pair's sources, which follow the input
   at the peak. The input devices ran at 2 uA/um, so their Vgs left only
   0.175 V for the tail at rest.

Fix
   Stage 3's input devices are twice as wide (1 uA/um). Their lower Vgs
   raises the sources, and the tails keep 21 mV at the peak in the same
   case. The pair's gm/Id rises a little, which helps the degeneration.
