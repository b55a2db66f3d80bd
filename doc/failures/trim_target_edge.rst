Trim target between two codes at ss_cold
========================================

Seen
   After the split units were re-sized, stage 2's null at tt and the reset
   code read 7.270 MHz against the trim search's target of 7.260 MHz. With
   the target set to 7.270 MHz the CI run of commit 8e41767 failed on
   trim_code_offset at ss_cold: the search found code 26, and the rows run
   at the typed code 25.

Cause
   At ss_cold codes 25 and 26 put stage 2's null at 7.215 and 7.323 MHz,
   0.75 and 0.73 % from 7.270 MHz: the target sat midway between two codes,
   and the nearer one changed by 0.02 %.

Fix
   The target stays at 7.260 MHz, 0.13 % under the tt null (row
   trim_centring_error reads 0.13 % at tt), where code 25 is the clear
   nearest at ss_cold (0.62 against 0.87 %) and ff_hot's code 8 reads
   0.15 %. A target is chosen where every corner's nearest code is clear,
   not only where it equals the tt null.
