Mismatch in one block at a time
===============================

``make mismatch-stages`` copies the cells into ``build/mismatch_stages/cells/``
with ``mm_ok=0`` on every kit device of the blocks that must be quiet, and
runs the ac bench with 20 samples at tt on those copies through
``design/mismatch.toml``. Two traps were met on the way.

Copies of a shared block
   Seen
      In the first quiet copies, quieting stage 2 made no difference and
      quieting stage 1 quieted stages 1 and 2 together.

   Cause
      Each cell's netlist carries its own copy of the blocks that it
      includes (ppf_stage, ppf_lhfd, ppf_cmfb), and ngspice keeps the first
      definition of a name and ignores the others with a warning
      ("redefinition of .subckt"). Stage 1 comes first, so its copy served
      both stages.

   Fix
      ``design/quiet_cells.py`` reads the includes in place and renames
      every block other than the cell itself with the cell's name as a
      suffix (``ppf_stage_ppf_stage2``). The nominal figures of the copies
      equal those of ``cells/``.

Samples are not shared between netlists
   Seen
      Sample 6 of the whole filter read 33.61 dB while sample 6 of every
      one-block run read above 37 dB, and a change of the split ratio from
      0.8 to 1.0 moved the worst sample from 6 to 14 and the worst of 20
      from 33.96 to 32.89 dB although the mean rose (ac bench, 20 samples
      at tt, schematic).

   Cause
      A sample number fixes the seed, not the draws of each device. The
      draws follow the netlist, so quieting a block or changing its device
      list deals new draws to the other blocks as well.

   What follows
      - The one-block runs are separate sets of 20 samples. Their worst
        values tell which block to spend area on, but they do not add up to
        the whole filter's samples.
      - Two designs are compared on the spread of 100 or more samples (mean
        and the rms image leakage over the nominal), and the worst of 20 is
        read last.
