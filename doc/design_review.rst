Design review
=============

The plan was reviewed before any circuit was designed, and its findings
(R1 to R9) were closed in the plan before the first cut was built. A second
reading of the plan and the specification added case H1. A second round,
after the first cut was measured, added T1 to T5 for the stage 3 layout and
the pole trim. A third round, after the filter was signed off, added U1 to
U5 (noise), W1 to W5 (every block drawn) and X1 to X5 (half the capacitor
area). A fourth round, before stages 1 and 2 are drawn, added Y1 to Y5
(room at rest, trim switches, the tran records, the CI budget and the
schematic rows). The table keeps each failing case, its severity, what we
changed and the bench that shows it. The status column says whether that
bench runs in CI now (covered), runs only as a make target outside CI
(partly covered, with the target) or waits for a later part (open).

Stage 3 and the bias are drawn, so the filter's rows simulate their
extracted netlists, with stages 1 and 2 on the schematic. Figures are at tt unless a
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
       each, so Rs drops no DC. The stages use 2/gm + Rs of 8.6k, 11.2k and
       about 7.2k (rs of 6.3k, 8.8k and 6k in cells/ppf_stage1.spice,
       ppf_stage2.spice and ppf_stage3.spice), so the signal current stays
       below 25 % of each tail at the in-filter two-tone level.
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
       tt gives 1.17 and 1.88 % in stages 1 and 2 (schematic, split units
       of l = 2 um, see X5) and 2.1 % in stage 3 (extracted, 1.48 % on its
       schematic). Stage 2 at every corner, stage 1 at ff_hot and stage 3
       stay above the budget and are listed in signoff/pending; their cost
       to the worst-band figure is below 0.2 dB and every row holds
   * - R3
     - Mirrors at gm/Id 12 to 15 and the 2 nm length error per instance
       give a median worst-of-20 of 31.3 dB.
     - high
     - Mirrors at L = 1 um (1 uA/um PMOS, 5 uA/um NMOS), every matched
       mirror device a unit instance of its own. Stages 1 and 2 run their
       split branch at 0.4 times the input current with split diodes and
       copies of w = 4 um, l = 2 um units (8 um2 each, 5 uA a square),
       because ``make mismatch-stages`` showed stage 1 setting the floor
       with no single group of devices dominant, and gate area buys the
       matching for less gm than a larger split current (X1).
     - ``ac`` with 20 mismatch samples at tt (irr_mismatch);
       ``make mismatch-stages`` and ``make mismatch`` (300 samples), both
       recorded in the datasheet
     - covered
   * - R4
     - Supply dependence of the mirrors and the square-law bias equation
       move the poles out of the 0.79 to 1.28 window.
     - medium
     - Poles set from the measured nulls, not from the square-law
       equation. ``make poles`` places stages 1 and 2 with stage 3 held at
       its drawn value, for the worst of the locked corners and six
       crossings; the stage bench now reads nulls of 3.77, 7.17 and 12.93
       MHz at tt, 0.833 to 0.844 of these at ss_cold and 1.15 to 1.17 at
       ff_hot. The bias copies are cascoded and its core is held by a
       replica cascode bias.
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
       HP copies at 0.7), aimed at irr_band, the short bench that sees the
       same slip at 12 MHz (30.46 dB at tt in a ``signoff sim`` run on a
       patched copy)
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
       voltage at the two-tone peak and the room left under vdd;
       ``make headroom`` prints Vds minus Vdsat of every device at rest and
       of stage 3's signal devices at the two-tone peak
     - covered: stage 3's signal devices keep 43.9, 21.4 and 13.9 mV at
       the peak at ss_cold at codes 17, 28 and 31 (schematic)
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
     - ``noise`` at tt (192.8 uV in the CI run), ``make noise-budget``
       with each device's share
     - covered (stretch row unmet, listed in signoff/pending; see U4)
   * - H1
     - At ff, 85 C and 1.08 V the PMOS output copies and their cascodes no
       longer fit under vdd with the output at 0.60 V and 105 mV peak.
     - medium
     - The PMOS mirrors and cascodes run at 1 uA/um. The cascodes inside the
       low-voltage cascode diodes now leave triode there too: every NMOS
       cascode runs at 1 uA/um and L = 0.35 um, and the NMOS mirror drains
       sit 0.18 V above vss. At rest every stage device there has a
       positive margin in stage 3 and the bias (``make headroom``,
       schematic). Stages 1 and 2 moved to l = 2 um split units, whose
       split diode and cascode share about 0 mV there (-7.4 mV at rest,
       X3). At the two-tone peak stage 3's output PMOS cascodes sit 39.6 mV
       inside triode there, because the copy and its cascode need more
       than the 0.39 V left.
     - ``make headroom`` and ``make crossings`` (headroom, im3 at ff, 85 C,
       1.08 V)
     - partly covered: the negative margins stand in signoff/pending; every
       row holds there (IM3 -49.2 dBc)
   * - T1
     - Centring the poles at ss_cold with the trim raises the current there
       by up to 1.56 times. The output PMOS copies and the input tails then
       run out of room, and no row runs at that code.
     - high
     - The trim search finds code 28 at ss_cold. Stage 3's input devices
       are twice as wide, so the tails keep room at the two-tone peak. The
       bias core's replica cascode runs at an eighth of the core cascode's
       density, which takes the wide side's cascode out of triode at the top
       codes (doc/failures/bias_core_headroom.rst,
       doc/failures/trim_top_headroom.rst).
     - rows im3_centred_ss_cold and cm_phase_margin_centred_ss_cold in
       signoff/ppf.toml (im3 and cmloop at code 28), and ``make headroom``
       (Vds minus Vdsat of every device at codes 17, 28 and 31 at ss_cold)
     - covered: -51.5 dBc and 77.2 deg at code 28 (CI run); every
       device at least 12.7 mV out of triode at rest at codes 28 and 31 and
       stage 3's signal devices 13.9 mV at the two-tone peak at code 31
       (schematic); the bias's 30 mV goal at the top codes is listed in
       signoff/pending
   * - T2
     - The trim code moves gain, linearity and power as well as the poles.
     - medium
     - Trim range 0.80 to 1.25 of the reset pole, binary rppd string with
       NMOS switches. Gain, IM3 and power are rows at the end codes at tt,
       and the datasheet gives the codes at which every row holds.
     - rows gain_trim_ends, im3_trim_ends and power_trim_ends (codes 0 and
       31 at tt), and ``make trim-codes`` (band rows at every code and
       corner)
     - covered: at codes 0 and 31 gain 2.64 and 7.11 dB, IM3 -49.6 and -57.6 dBc,
       power 3.25 and 6.47 mW (CI run)
   * - T3
     - The worst-band figure is flat against a common pole scale, so a
       search for the best rejection picks an arbitrary code.
     - medium
     - The trim search bisects on the stage 2 null against its tt reset
       value (7.165 MHz on the current design), a figure that rises with the code, and checks
       that every probed null rises with the code. The 42 dB claim is
       withdrawn.
     - trim bench at each corner, printing code, null and worst-band
       rejection
     - covered: codes 17, 28 and 6 at tt, ss_cold and ff_hot, six stage
       runs each; row trim_code_offset holds the found codes to the ones
       typed in signoff/ppf.toml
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
     - covered: 0 failures in the testbench; trim_write reads the reset
       code before the write and the written code after it at every corner
       (row trim_write_code), and writes 18 at tt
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
   * - U1
     - Raising stage 3's split ratio from 0.2 to 1.2 adds about 0.7 mW at
       code 31, where power_trim_ends read 6.86 mW, so a met row breaks.
     - high
     - Dropped. Stage 3 keeps ks = 0.2.
     - row power_trim_ends at codes 0 and 31
     - covered: 3.25 and 6.47 mW at codes 0 and 31 (CI run)
   * - U2
     - The proposed stage 3 split capacitor left out the split node's own
       capacitance (about 36 % MOS and wiring).
     - medium
     - Dropped with U1. The area is stated from the drawn blocks and the
       schematic's capacitors.
     - area of each drawn block and the filter's cmim in the README
     - covered
   * - U3
     - A resistance R between the split diodes and the split capacitor
       gives an HP/LP vector error of gm_d R that capacitance extraction
       does not show (0.06 % an ohm in stages 1 and 2).
     - medium
     - Split straps wide and short, their resistance computed from the
       kit's sheet resistances.
     - computed strap resistance of every split net in the datasheet
     - open: stage 3's split straps are not computed yet (listed in
       signoff/pending); stages 1 and 2 wait for their layout
   * - U4
     - The 100 uV stretch row is out of reach inside the other rows.
     - medium
     - The stretch row stays printed as missed, with the noise budget as
       its reason.
     - ``make noise-budget``; noise (stretch) printed by CI
     - covered: 193.6 uV in all, stages 1 and 2 alone 147.8 uV
       (schematic, tt)
   * - U5
     - Six split-copy units would pull stage 3's input-diode pole to about
       53 MHz.
     - low
     - Dropped with U1.
     - ``stage`` gain at 12 MHz
     - covered
   * - W1
     - One cmim a half cannot pass LVS in stages 1 and 2: it exceeds the
       kit's largest MIM area, and netgen compares summed area and
       perimeter.
     - high
     - ppf_lhfd lists each split capacitor as four unit instances a half
       (w = l = sqrt(cs/(4 1.5e-3)), 36.0 and 24.9 um), each under the
       kit's 5,625 um2.
     - lvs in signoff/ppf_stage1.toml and ppf_stage2.toml
     - open: the units are listed in the schematic; the LVS run waits for
       the drawn stages 1 and 2
   * - W2
     - Extraction moves the nulls, and the repair's shields can take
       ss_cold below 35 dB.
     - medium
     - Poles placed again from the extracted blocks' nulls before the rows
       are signed.
     - ``make poles``; irr_band at every corner with every block extracted
     - partly covered: stages 1 and 2 were placed with stage 3 and the
       bias extracted; the placement is repeated once stages 1 and 2 are
       drawn
   * - W3
     - Full-size dummy rings would take the filter to about 249,000 um2 of
       MIM, 1.4 times the kit's recommended figure for a chip.
     - medium
     - Rings of narrow dummy strips. The README gives the filter's MIM
       area beside the kit's recommended 174,800 um2.
     - area table in the README; DRC of each block
     - partly covered: the schematic holds 44,217 um2; the drawn figure
       waits for stages 1 and 2
   * - W4
     - Three more configurations at stage 3's cost would add about 15
       minutes to CI in sequence.
     - medium
     - ``make signoff`` runs the configurations side by side and prints
       each one's run time.
     - CI time of each configuration in the README
     - covered
   * - W5
     - The noise shares quoted earlier did not add up to the printed total.
     - low
     - The budget is taken from one .noise run on one view, and the
       script fails unless its shares add in power to the bench's figure.
     - ``make noise-budget`` and its test on a known case
     - covered: 193.60 uV from the shares and from the bench
   * - X1
     - With l = 4 um units a stage 2 split node would be mostly gate
       capacitance, so its pole would not track the cmim corner and its
       I/Q match would rest on wiring.
     - high
     - l = 2 um units. The gate capacitance is counted when cs is set, and
       the stage bench prints each split node's shares.
     - ``stage`` split-node shares; ``make poles``
     - covered: 92.0 and 84.6 % cmim at tt in stages 1 and 2 (schematic)
   * - X2
     - Moving the bias core to the longer unit would put stage 3's split
       node mostly in gate capacitance.
     - medium
     - The bias core keeps its l = 1 um gm unit; the length offset is
       absorbed by the pole placement.
     - ``make poles``; irr_band at every corner
     - covered: irr_band 39.06, 38.76 and 39.49 dB at tt, ss_cold and ff_hot (CI run)
   * - X3
     - The longer unit's lower threshold leaves the split diodes' cascodes
       in triode at ff, 85 C.
     - medium
     - The NMOS cascodes of stages 1 and 2 are biased from a divider on a
       replica of two split units, and run at 0.5 uA/um.
     - ``make headroom`` at ss_cold (codes 17, 28, 31), ``make crossings``
       headroom at ff, 85 C, 1.08 V with both passive corners
     - partly covered: the split diode and its cascode share about 0 mV
       there, so one of them sits up to 7.7 mV inside its Vdsat; listed in
       signoff/pending
   * - X4
     - The re-sized figures give about 202 uV of noise, above the 200 uV
       bound.
     - medium
     - The figure is taken from one ``make noise-budget`` run.
     - ``make noise-budget``; noise (stretch) printed by CI
     - covered: 193.6 uV (schematic, tt)
   * - X5
     - The copies' fT falls as 1/L^2 and adds HP/LP phase error at the
       stage nulls.
     - low
     - The vector error is printed per corner.
     - ``stage`` vector error at every corner
     - partly covered: stage 2 reads 1.51 to 3.08 % over the corners and
       crossings, stage 1 up to 2.28 %, against 1.5 %; listed in
       signoff/pending
