Input-referred noise above the 100 uV stretch goal
==================================================

Seen
   The noise bench gives 185.1 uV over 4 to 12 MHz at tt against the
   stretch row's 100 uV (`signoff sim signoff/ppf.toml noise --corner
   tt`, stage 3 extracted, the rest schematic). The budget of `make
   noise-budget` (one noise run at tt, every block on the schematic,
   185.81 uV, the shares adding in power to the bench's figure) gives
   stage 1 92.2 uV, stage 2 98.3 uV, stage 3 128.0 uV and the bias
   nothing that reaches the differential output. Stage 3's split copies
   and split diodes give 112.3 uV of its 128.0 uV.

Cause
   Stages 1 and 2 alone give sqrt(92.2^2 + 98.3^2) = 134.7 uV, so the
   goal is missed even with a noiseless stage 3. A current-mode stage's
   noise power at a fixed overdrive goes as one over its current, so
   halving a stage's noise voltage takes four times its current.
   Reaching 100 uV with the three stages scaled together needs
   (185.8/100)^2 = 3.45 times their current, and stages 1 and 2 alone
   need 1.81 times theirs. The power bench gives 4.79 mW at the reset
   code and 6.86 mW at code 31 (`signoff sim signoff/ppf.toml power
   --corner tt`, stage 3 extracted), where row power_trim_ends allows 7
   mW, so 2 % is left to spend at the top code.

Fix
   None inside the binding rows and the trim's rows. The stretch row
   stays printed as missed, and the budget by stage and device role is
   its recorded reason.

