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
schematic rows), and a fifth, on the high-rejection mode, added Z1 to Z5.
Cases P1 and P2 are faults found at corners and common modes that no locked
file held.
The table keeps each failing case, its severity, what we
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
     - partly covered (``make poles``, ``make stage``): the budget is 1.5 %
       a stage. The model bench of the CI run gives the worse of the I and
       Q block at tt as 1.15, 2.28 and 2.65 % in stages 1 to 3 (stage 3
       extracted). Stages 2 and 3 stay above the budget at every corner and
       are listed in signoff/pending; every row holds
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
       same slip at 12 MHz (31.26 to 33.13 dB over the corners in the CI
       run)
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
     - partly covered (``make headroom``): stage 3's signal devices keep
       52.2, 35.0 and 19.0 mV at the peak at ss_cold at codes 17, 25 and 31
       (schematic); the im3 rows are in CI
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
     - ``noise`` at tt (188.7 uV on the schematic and 187.0 uV extracted in the CI run), ``make noise-budget``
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
     - partly covered (``make headroom``, ``make crossings``): every stage
       device keeps at least 11.7 mV at rest at ff, 85 C, 1.08 V; stage 3's
       signal devices at the peak stand in signoff/pending
   * - T1
     - Centring the poles at ss_cold with the trim raises the current there
       by up to 1.56 times. The output PMOS copies and the input tails then
       run out of room, and no row runs at that code.
     - high
     - The trim search finds code 25 at ss_cold. Stage 3's input devices
       are twice as wide, so the tails keep room at the two-tone peak. The
       bias core's replica cascode runs at an eighth of the core cascode's
       density, which takes the wide side's cascode out of triode at the top
       codes (doc/failures/bias_core_headroom.rst,
       doc/failures/trim_top_headroom.rst).
     - rows im3_centred_ss_cold and cm_phase_margin_centred_ss_cold in
       signoff/ppf.toml (im3 and cmloop at code 25), and ``make headroom``
       (Vds minus Vdsat of every device at codes 17, 25 and 31 at ss_cold)
     - covered by the rows: -50.8 dBc and 63.4 deg at code 30 (CI run);
       the headroom is partly covered (``make headroom``): the bias's XMN1
       keeps 6.7 mV at code 31, listed in signoff/pending
   * - T2
     - The trim code moves gain, linearity and power as well as the poles.
     - medium
     - Trim range 0.80 to 1.25 of the reset pole, binary rppd string with
       NMOS switches. Gain, IM3 and power are rows at the end codes at tt,
       and the datasheet gives the codes at which every row holds.
     - rows gain_trim_ends and im3_trim_ends with its ss_cold and ff_hot
       rows (codes 0 and 31 at every corner) and power_trim_ends (tt), and ``make trim-codes`` (band rows
       at every code and corner)
     - covered: gain at least 0.36 dB, power 3.15 and 6.79 mW, IM3 at most
       -41.6 dBc (ff_hot, code 31) at the six cases (CI run)
   * - T3
     - The worst-band figure is flat against a common pole scale, so a
       search for the best rejection picks an arbitrary code.
     - medium
     - The trim search bisects on the stage 2 null against its tt reset
       value (7.260 MHz, 0.13 % under this version's 7.270 MHz), a figure that rises with the code, and checks
       that every probed null rises with the code. The 42 dB claim is
       withdrawn.
     - trim bench at each corner, printing code, null and worst-band
       rejection
     - covered: codes 17, 25 and 11 at tt, ss_cold and ff_hot, six stage
       runs each; row trim_code_offset holds the found codes to the ones
       typed in signoff/ppf.toml
   * - T4
     - A synchronised reset release eats the first edges of the first
       frame after reset.
     - medium
     - Reset released asynchronously with no synchroniser, sclk idle while
       cs_n is high, and a word taken only from a frame of exactly five
       bits (six since the mode bit was added).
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
       doc/ppf_stage3_layout.png
     - partly covered: LVS in CI merges parallel devices, so the unit
       placement rests on the script's lists
   * - U1
     - Raising stage 3's split ratio from 0.2 to 1.2 adds about 0.7 mW at
       code 31, where power_trim_ends read 6.86 mW, so a met row breaks.
     - high
     - Dropped. Stage 3 keeps ks = 0.2.
     - row power_trim_ends at codes 0 and 31
     - covered: 3.15 and 6.79 mW at codes 0 and 31 (CI run)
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
     - covered: 185.4 uV on the schematic and 184.0 uV extracted (CI
       run); the budget by stage (193.6 uV, previous version) is from
       ``make noise-budget``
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
     - covered (the README's CI time is from the CI run)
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
     - partly covered (``make poles``): 92.0 and 84.6 % cmim at tt on the
       previous version; the denser units of this version carry 0.78 pF of
       gate on split nodes of about 4.7 and 2.4 pF
   * - X2
     - Moving the bias core to the longer unit would put stage 3's split
       node mostly in gate capacitance.
     - medium
     - The bias core keeps its l = 1 um gm unit; the length offset is
       absorbed by the pole placement.
     - ``make poles``; irr_band at every corner
     - covered: irr_band 38.43, 37.84 and 38.04 dB at tt, ss_cold and ff_hot (CI run)
   * - X3
     - The longer unit's lower threshold leaves the split diodes' cascodes
       in triode at ff, 85 C.
     - medium
     - The NMOS cascodes of stages 1 and 2 run at 0.5 uA/um and are biased
       from a replica of two split units less the Vgs of a follower near its
       threshold, so that the split diodes' drains follow their Vdsat
       (doc/failures/output_cascode_top_code.rst).
     - ``make headroom`` at ss_cold and ff_hot (codes 0 and 31, the reset
       and the centring code), ``make crossings`` headroom at ff, 85 C,
       1.08 V with both passive corners
     - partly covered (``make headroom``, ``make crossings``): the split
       stacks of stages 1 and 2 keep at least 11.7 mV at rest at every
       corner and crossing at the reset code, and 5.6 mV at ff_hot and
       code 0 (listed in signoff/pending)
   * - X4
     - The re-sized figures give about 202 uV of noise, above the 200 uV
       bound.
     - medium
     - The figure is taken from one ``make noise-budget`` run.
     - ``make noise-budget``; noise (stretch) printed by CI
     - covered: 188.7 uV (schematic, tt, CI run)
   * - X5
     - The copies' fT falls as 1/L^2 and adds HP/LP phase error at the
       stage nulls.
     - low
     - The vector error is printed per corner.
     - ``stage`` vector error of the I and Q block at every corner
     - partly covered (``make poles``): stage 2 reads 2.2 to 2.35 % and
       stage 3 2.3 to 2.7 % over the corners against 1.5 %, listed in
       signoff/pending
   * - Y1
     - A wider or shorter split unit of the same gate area lowers the split
       diode's current density, and the room of a low-voltage cascoded
       diode (Vgs less the two Vdsat) falls with it: about -24 and -21 mV at
       ff, 85 C, 1.08 V against the 10 mV wanted.
     - high
     - Split units at a higher density for the same gate area (w = 2 um,
       l = 4 um in stages 1 and 2, w = 1 um, l = 1 um in stage 3), a PMOS
       cascode bias that follows the mirrors' Vdsat, and the bias's
       cascode-bias diode as short as its cascodes; three recorded attempts
       a device group (doc/failures/cascode_room_at_rest.rst,
       doc/failures/bias_cascode_share.rst).
     - ``make headroom`` and ``make crossings`` headroom; stage vector error
       at every corner; ``make mismatch``
     - partly covered (``make headroom``, ``make crossings``): every device
       keeps at least 11.7 mV at rest at every corner and crossing at the
       reset and centring codes; the bias at ss_cold (XMN1 6.7 mV at code
       31, its PMOS mirror units 6.5 mV at code 0) and stages 1 and 2 at ff_hot and codes 31 and
       0 (down to -0.7 mV) are listed in signoff/pending; the 300 samples
       all read at least 34.58 dB
   * - Y2
     - Equal trim switches make the step from 15 to 16 3.1 % of R_bias, so
       trim_centring_error fails where the target falls mid-step.
     - medium
     - Each switch with its tap wiring is f/(1 - f) of its segment, f =
       10 %, on a 78 ohm unit (widths 5.8 to 104.7 um, 0.32 pF on the code
       lines); the register's SDC carries each code line's real load and
       the flow prints its capacitance and slew violations.
     - trim_centring_error and trim_code_offset at every corner;
       flow_electrical_violations; ``make trim-codes`` (every step)
     - covered by the rows (CI run: null error at most 0.23 %, offsets 0,
       no capacitance or slew violation); every step within 0.948 to 1.062
       of the mean from ``make trim-codes`` (schematic, bias of this
       version with the previous stages)
   * - Y3
     - A tran run with the wanted tone at 4 MHz and the image tone at
       12 MHz misreads the image, since the wanted tone's third harmonic is
       an image-sequence tone at 12 MHz.
     - medium
     - Three runs of 2 us: the wanted tone at 12 MHz with the image tone at
       4 MHz, and each of the other two alone. The three-run bench read the
       four-run figure within 0.03 dB at each corner before it replaced it.
     - function and function_typical; trim_write
     - covered: 46.07, 37.34 and 40.65 dB at tt, ss_cold and ff_hot (CI
       run)
   * - Y4
     - About 2,100 simulated devices and 180 core-minutes put ``make test``
       near 33 minutes with every block drawn.
     - medium
     - Stage 3's cascodes at 10 um fingers, tails and cascodes at 5 to
       10 um, shorter transient records, the HP-copies fault on irr_band,
       no doubled time-outs.
     - CI time, core-minutes and device count in the README
     - covered: see the README for the CI run's figures
   * - Y5
     - With every block extracted, irr_mismatch and noise run where each
       finger draws its own mismatch, which reads optimistic against the
       specification's schematic.
     - medium
     - signoff/ppf_schematic.toml runs both rows on the schematic; ppf.toml
       keeps them on the extracted blocks, and both figures are printed.
     - irr_mismatch and noise in signoff/ppf_schematic.toml
     - covered: 33.40 dB on the schematic against 35.32 dB extracted, noise
       188.7 against 187.0 uV (CI run)
   * - Z1
     - The trim range cannot hold the codes found at 27 C: ff at 27 C needed
       code 0 and ss code 30 on a narrower range.
     - high
     - The trim unit of 78 ohm at f = 10 % spans 0.81 to 1.26 of the reset
       poles. The codes found at 27 C are 17 (tt), 30 (ss_cold), 1
       (ff_hot), 8, 26, 3 and 27 at the four crossings, and the centring
       codes 25 and 8, all within 1 to 30.
     - trim_code_offset_27c at ss_cold and ff_hot; ``make mode-codes``
     - covered: 31 and 0, offset 0 (CI run); crossings 0 offset (``make
       mode-codes``, sources of 8727c9a)
   * - Z2
     - The trial's placement missed its worst case, ff_hot with its 27 C
       code (41.28 dB).
     - high
     - Ratios searched from the mode's own cases under the two headroom
       bounds and set from the ac runs at the three corners: 1.23 and 0.86
       (doc/failures/mode_placement.rst).
     - irr_mode_tt, irr_mode_ss_cold, irr_mode_ff_hot; ``make poles-mode``
     - covered: 43.70, 43.37 and 43.96 dB (CI run); the mode at the
       crossings, in signoff/pending
   * - Z3
     - A mismatch sample that stalls would hold a core until the time-out
       in every CI run.
     - high
     - The mode's worst of 20 is a make target, and every mode bench has a
       run-time limit (6 minutes for ac, cmloop and power, 20 for im3).
     - ``make mismatch-mode``
     - partly covered: 20 of 20 samples ran, none stalled, worst 38.27 dB
       (sources of 8727c9a)
   * - Z4
     - The mode's rows as first listed add 44 to 98 core-minutes.
     - medium
     - In CI one ac run a corner, IM3 and the CM margin at their worst
       corner, power at code 31, two searches at 27 C and one write of the
       mode bit; the worst of 20 and the headroom as make targets.
     - CI time and core-minutes in the README
     - covered: 1233 s, 124.9 core-minutes in ppf's rows (CI run)

   * - Z5
     - At ff_hot with its 27 C code stage 3 runs at about 0.55 of its rest
       current and its split stack goes into triode.
     - medium
     - Stage 3's split cascode bias follows the replica's overdrive alone
       (short rppd, replica two 0.68 um fingers), and the placement bounds
       stage 3's current
       (doc/failures/stage3_cascode_low_current.rst).
     - headroom bench in the mode at its nine cases (``make headroom-mode``)
     - partly covered: stage 3's split stack keeps at least 12.6 mV at
       every case of the mode (sources of 8727c9a)
   * - P1
     - ff with bcs passives cold and ss with wcs passives hot missed 35 dB; the poles drifted 12 % over temperature.
     - high
     - Bias gm units at the split units' length (doc/failures/pole_temperature_tracking.rst).
     - signoff/ppf_far_corners.toml
     - covered: 37.04 dB worst (CI run)
   * - P2
     - At 0.55 V of input common mode ss_cold read 34.90 dB; the tails' current followed the common mode.
     - low
     - Stage 3's reference drain follows the tails' through a replica of the input devices (doc/failures/tail_common_mode.rst).
     - signoff/ppf_far_corners.toml (ss_cold_cm055, ss_cold_cm065)
     - covered: 37.72 dB worst (CI run)
