Design review
=============

The plan was reviewed before any circuit was designed, and its findings
(R1 to R9) were closed in the plan before the first cut was built. A second
reading of the plan and the specification added case H1. A second round,
after the first cut was measured, added T1 to T5 for the stage 3 layout and
the pole trim. The table keeps each failing case, its severity, what we
changed and the bench that shows it. The status column says whether that
bench runs in CI now (covered), runs only as a design aid (partly covered)
or waits for a later part (open).

Stage 3 is drawn, so the filter's rows simulate its extracted netlist, with
stages 1 and 2 and the bias on the schematic. Figures are at tt unless a
corner is named, and each says where it was run: one bench at a time with
``signoff sim``, a make target, or the CI run that the README's results
table names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - R1
     - A series degeneration drop of 0.05 V cannot give gm Rs of 2. At
       5 uA/um the split-node swing reaches 33 to 67 % of its DC at the
       two-tone peak and stage 3 alone gives about -38 dBc.
     - high
     - Source-to-source rppd between the two input sources with one tail
       each, so Rs drops no DC. The stages use 2/gm + Rs of 8k, 10.4k and
       7.2k, so the signal current stays below 25 % of each tail at the
       in-filter two-tone level.
     - ``im3`` at every corner; ``stage`` prints each stage's own IM3 and
       split-node swing
     - covered
   * - R2
     - With the copies' drains 0.2 to 0.54 V from their diodes' drains,
       lambda leaks LP into HP by about 7 % a stage, and irr_band fails at
       ff_hot.
     - high
     - Every mirror is a low-voltage cascode mirror. The reference and its
       copies share one cascode bias made by a replica diode above an rppd
       drop, so all mirror drains sit about 0.2 V from their rail.
     - ``stage`` prints the HP/LP vector error at each stage's null;
       ``ac`` at ff_hot
     - partly covered: the budget is now 1.5 % a stage. The stage bench at
       tt gives 0.76 and 1.07 % in stages 1 and 2 (schematic) and 2.1 % in
       stage 3 (extracted, 1.48 % on its schematic). Stage 3 stays above
       the budget, listed in the datasheet's limits, because its cost to
       the worst-band figure is below 0.2 dB and every row holds
   * - R3
     - Mirrors at gm/Id 12 to 15 and the 2 nm length error per instance
       give a median worst-of-20 of 31.3 dB.
     - high
     - Mirrors at L = 1 um (1 uA/um PMOS, 5 uA/um NMOS), every matched
       mirror device a unit instance of its own. Stages 1 and 2 run their
       split branch at 1.2 times the input current with six split diode
       units and 25.3 and 13.0 pF, because ``make mismatch-stages`` showed
       stage 1 setting the floor with no single group of devices dominant.
     - ``ac`` with 20 mismatch samples at tt (irr_mismatch);
       ``make mismatch-stages`` and ``make mismatch`` (300 samples), both
       recorded in the datasheet
     - covered
   * - R4
     - Supply dependence of the mirrors and the square-law bias equation
       move the poles out of the 0.79 to 1.28 window.
     - medium
     - Poles set from the simulated split-diode gm at tt (nulls at 3.49,
       6.89 and 13.59 MHz in the ``stage`` bench; 0.80 to 0.83 of these at
       ss_cold and 1.17 to 1.22 at ff_hot). The bias copies are cascoded
       and its core is held by a replica cascode bias, which keeps iref within
       1 % from 1.08 to 1.32 V.
     - ``stage`` null frequencies at every corner; ``ac`` at ss_cold and
       ff_hot with stage 3 extracted. ``make poles`` places the poles for
       the worst of the locked corners and the crossings (null against
       supply at ss -40 C and ff 85 C included) from the stage bench's
       measured nulls, with stage 3 extracted
     - covered
   * - R5
     - A transient at 6 MHz cannot see a dead stage 3 high pass.
     - medium
     - The ``tran`` bench runs wanted and image tones at 4 and 12 MHz and
       prints the worse.
     - ``tran`` at every corner; planted fault ``stage3_hp_copies`` (stage 3
       HP copies at 0.7) must fail function_typical
     - covered
   * - R6
     - Internal poles take the gain at ss_cold and 12 MHz toward 0 dB.
     - medium
     - Stage 3 load 2 kohm against 4 pF a side, input-diode nodes far above
       60 MHz. Gain is at least +2 dB at every corner.
     - ``ac`` (gain_min_db) at every corner; ``stage`` prints each stage's
       wanted-sequence gain at 12 MHz
     - covered
   * - R7
     - Stage 3's output swings about 105 mV a side, and output PMOS devices
       at gm/Id 6 do not fit at ss_cold.
     - medium
     - vcm at 0.60 V, output copies and their cascodes at 1 uA/um with the
       copies' drains 0.20 V below vdd.
     - ``im3`` at every corner prints the output's highest and lowest
       voltage at the two-tone peak and the room left under vdd; Vds minus
       Vdsat of each device is read from operating-point listings by hand
     - covered
   * - R8
     - The output common-mode node is high impedance and is the loop's
       dominant pole; the 2 pF load does not help.
     - low
     - A cmim of 4 to 4.2 pF (6 pF at stage 3) with a 1 kohm rppd zero at the
       CMFB input (the star node) sets the dominant pole. The zero lifts the
       margin past the error pair's PMOS diode pole.
     - ``cmloop`` at every corner, by Tian's method at the CMFB input
     - covered
   * - R9
     - Stage 2 sits behind little gain, so noise is near 120 uVrms against
       the 100 uVrms stretch row.
     - low
     - Recorded, not chased before the binding rows.
     - ``noise`` at tt (185.1 uV in the CI run), and each stage's .noise
       in the model bench (211 uV referred to the input)
     - covered (stretch row unmet, listed in signoff/pending)
   * - H1
     - At ff, 85 C and 1.08 V the PMOS output copies and their cascodes no
       longer fit under vdd with the output at 0.60 V and 105 mV peak.
     - medium
     - The PMOS mirrors and cascodes run at 1 uA/um. The cascodes inside the
       low-voltage cascode diodes now leave triode there too: every NMOS
       cascode runs at 1 uA/um and L = 0.35 um, and the NMOS mirror drains
       sit 0.18 V above vss. At rest every stage device there has a
       positive margin (``make headroom``, schematic). At the two-tone peak
       stage 3's output PMOS cascodes still sit 41 mV inside triode there,
       because the copy and its cascode need 0.40 V where 0.39 V is left.
     - ``make headroom`` and ``make crossings`` (headroom, im3 at ff_hot
       with 1.08 V)
     - partly covered: the output cascodes at the peak are listed in the
       datasheet's limits; every row holds there (IM3 -48.7 dBc)
   * - T1
     - Centring the poles at ss_cold with the trim raises the current there
       by up to 1.56 times. The output PMOS copies and the input tails then
       run out of room, and no row runs at that code.
     - high
     - The trim search finds code 30 at ss_cold (reference current 1.39
       times its reset value). Stage 3's input devices are twice as wide,
       so the tails keep room at the two-tone peak. The bias core's replica
       cascode runs at an eighth of the core cascode's density, which takes
       the wide side's cascode out of triode at codes 30 and 31
       (doc/failures/bias_core_headroom.rst, doc/failures/trim_top_headroom.rst).
     - rows im3_centred_ss_cold and cm_phase_margin_centred_ss_cold in
       signoff/ppf.toml (im3 and cmloop at code 30), and ``make headroom``
       (Vds minus Vdsat of every device at codes 17 and 30 at ss_cold)
     - covered: -52.3 dBc and 79.2 deg at code 30, every device at least
       5.0 mV out of triode at rest and stage 3's signal devices 17.8 mV
       at the two-tone peak (schematic)
   * - T2
     - The trim code moves gain, linearity and power as well as the poles.
     - medium
     - Trim range 0.80 to 1.25 of the reset pole, binary rppd string with
       NMOS switches. Gain, IM3 and power are rows at the end codes at tt,
       and the datasheet gives the codes at which every row holds.
     - rows gain_trim_ends, im3_trim_ends and power_trim_ends (codes 0 and
       31 at tt), and ``make trim-codes`` (band rows at every code and
       corner)
     - covered: at code 0 gain 2.17 dB, IM3 -49.2 dBc, 3.43 mW; at code 31
       gain 6.91 dB, IM3 -57.3 dBc, 6.86 mW (schematic runs, stage 3
       extracted)
   * - T3
     - The worst-band figure is flat against a common pole scale, so a
       search for the best rejection picks an arbitrary code.
     - medium
     - The trim search bisects on the stage 2 null against its tt reset
       value (7.008 MHz), a figure that rises with the code, and checks
       that every probed null rises with the code. The 42 dB claim is
       withdrawn.
     - trim bench at each corner, printing code, null and worst-band
       rejection
     - covered: codes 17, 30 and 3 at tt, ss_cold and ff_hot, six stage
       runs each
   * - T4
     - A synchronised reset release eats the first edges of the first
       frame after reset.
     - medium
     - Reset released asynchronously with no synchroniser, sclk idle while
       cs_n is high, and a word taken only from a frame of exactly five
       bits.
     - testbench cases of a frame written at once after a reset release
       (trim_logic), and the mixed-signal bench trim_write, which writes
       the centring code through ppf_trim in Icarus directly after a reset
       release and measures the filter after the write
     - covered: 0 failures in the testbench; trim_write holds the written
       code at every corner (row trim_write_code)
   * - T5
     - ABAB placement is not common-centroid, so a linear gradient leaves
       an I/Q offset that no bench sees.
     - low
     - layout/ppf_stage3.py places every matched group I against Q in
       ABBA order (or ABBA over BAAB), with a dummy at each row end, and
       the split capacitors as one common-centroid square with a dummy
       ring. The single split copy of each half cannot share a centroid;
       the four sit mirrored about the centre of their row.
     - the placement lists in layout/ppf_stage3.py and
       doc/ppf_stage3_layout.png, read at review
     - covered
