Image rejection under mismatch below 34 dB
==========================================

Stages 1 and 2 now run their split branch at 1.2 times the input current,
with six split diode units of the bias core's gm unit (w=2u l=1u at 10 uA),
and every matched mirror device of the LHF block is a unit instance. The
numbers below are from the ac bench at tt on the schematic unless stated.

Seen
   With the split ratio of 0.4 (``mismatch_split_diode.rst``) the worst of
   20 samples read 33.20 dB in the first CI run and 33.61 dB (sample 6) once
   stage 3 was a flat netlist and the bias core had been reworked. Over 100
   samples the worst was 32.89 dB and the mean 35.59 dB. We wanted at least
   34 dB in the worst of 20, so that stage 3's layout and the other blocks
   have room.

Cause
   ``make mismatch-stages`` puts mismatch in one block at a time (20
   samples each). Stage 1 sets the floor, as the plan expects:

   ========  ===============
   Block     Worst of 20, dB
   ========  ===============
   stage 1   33.79
   stage 2   36.02
   stage 3   37.22
   bias      37.47
   ========  ===============

   Inside stage 1, mismatch on one group of devices at a time gave the
   following worst of 20 (nominal 37.48 dB). No single group dominates, so
   area has to go to several of them.

   =========================================  ===============
   Devices with mismatch                      Worst of 20, dB
   =========================================  ===============
   split diodes (2 um2 units)                 34.54
   low-pass copies of the split diode         35.64
   input diodes (PMOS)                        35.94
   input pair, tails and degeneration         35.96
   split copies of the input diode (PMOS)     36.18
   high-pass copies of the input diode        36.48
   cascodes                                   37.18
   copies that remove the low-pass part       37.24
   stage reference, output sources and CMFB   37.12
   split capacitors                           37.48
   =========================================  ===============

Attempts
   1. Split ratio 0.8 in stages 1 and 2, capacitors doubled. Worst of 20
      33.96 dB, rms image leakage 9 % lower. Not enough.
   2. As 1, with the PMOS mirror devices at L = 2 um. Worst of 20 34.46 dB,
      but the larger gates load the input diode node, the high-pass gain fell
      by 0.7 dB in stage 1 and the wanted gain by 1.3 dB. Dropped.
   3. Split ratio 1.0 in both stages. The worst of 20 fell to 32.89 dB
      (sample 14) although the mean rose to 35.99 dB. The samples changed
      with the netlist (``mismatch_one_block.rst``), so from here on designs
      were compared over 100 samples.
   4. Split ratio 1.2 in both stages with unit instances for the input
      diodes, split copies, high-pass copies, split diodes and their copies.
      Over 100 samples the worst rose from 32.89 to 34.33 dB and the mean
      from 35.59 to 36.01 dB. Kept.

Side effects and their fixes
   - The larger split copies load the input diode node. The wanted gain
     fell by 0.12 to 0.16 dB and the filter's IM3 rose by 0.4 to 0.6 dB at
     the three corners.
   - The degeneration went up by about 5 % (rs 6.3k and 8.8k) and the loads
     with it (rl 4.33k and 5.64k), which brings both back above their
     earlier values.
   - With capacitors of exactly three times the old value the ss_cold nulls
     sat 0.2 % lower, which cost 0.1 dB at ss_cold. The capacitors (25.9 and
     13.0 pF) place the tt nulls 0.9 % and 0.6 % above the earlier ones,
     which keeps the worst-band rejection at every corner at or above its
     earlier value.
   - The larger rl of stage 2 lowered its CM phase margin at tt by 0.1 deg.
     Its compensation went from 4 to 4.2 pF.
   - Power rose by 0.38 mW (160 uA a stage for the split branches).
   - The split capacitors grow from 51 to 156 pF in all, about 0.1 mm2 of
     cmim.

Result
   Both columns use the same bias core and stage 3 schematic. Image
   rejection and gain are the worst over 4 to 12 MHz (ac bench), IM3 is the
   im3 bench, the phase margin is the worst stage of the cmloop bench and
   power is the power bench at tt. The phase margins were taken on the later
   stage 3 schematic named below, on both sides, because the compensation of
   stage 2 changed last.

   ==========================================  ===========  ===========
   Figure                                      Before       After
   ==========================================  ===========  ===========
   worst of 20 samples, tt, dB                 33.61        34.41
   worst of 100 samples, tt, dB                32.89        34.33
   mean of 100 samples, tt, dB                 35.59        36.01
   worst of 300 samples, tt, dB                             33.89
   rejection tt, ss_cold, ff_hot, dB           37.47 36.76  37.60 36.86
                                               37.89        37.99
   gain tt, ss_cold, ff_hot, dB                4.72 3.44    4.82 3.51
                                               5.62         5.73
   IM3 tt, ss_cold, ff_hot, dBc                -53.4 -47.1  -53.6 -47.4
                                               -56.5        -56.7
   CM phase margin tt, ss_cold, ff_hot, deg    76.5 77.5    77.0 77.5
                                               74.1         75.3
   power, mW                                   4.43         4.81
   stage 1 null tt, ss_cold, ff_hot, MHz       3.538 2.844  3.569 2.864
                                               4.331        4.379
   stage 2 null tt, ss_cold, ff_hot, MHz       6.983 5.630  7.022 5.644
                                               8.502        8.586
   ==========================================  ===========  ===========

   All 300 samples are above 32 dB. The one-block runs after the change
   read 34.89 dB for stage 1 and 35.65 dB for stage 2 (20 samples each, on
   a later stage 3 schematic whose nominal rejection is 0.8 dB lower). With
   that later stage 3 the whole filter reads 33.98 dB in the worst of 20
   against 32.98 dB before the change.

Later
   To halve the filter's cmim, stages 1 and 2 went back to a split ratio
   of 0.4, now with split diodes, low-pass copies and subtraction copies
   of w = 4 um, l = 2 um units (8 um2 each, 5 uA a square), and split
   capacitors of 7.76 and 3.71 pF a half. On the schematic at tt the worst
   of 20 samples reads 35.05 dB (sample 13), and ``make mismatch`` gives a
   worst of 32.71 dB (sample 35), 300 of 300 at or above 32 dB, 297 at or
   above 34 dB and a mean of 36.32 dB, against 32.81 dB, 292 and 35.69 dB
   with the split ratio of 1.2 (doc/failures/split_cascode_headroom.rst
   for the cascode bias that the longer units needed).
