Design review
=============

The plan was reviewed before any circuit was designed, and its findings
(R1 to R9) were closed in the plan before the first cut was built. A second
reading of the plan and the specification added case H1. The table keeps
each failing case, its severity, what we changed and the bench that shows
it. The status column says whether that bench runs in CI now (covered), runs
only as a design aid (partly covered) or waits for a later part (open).

Figures quoted here are from the schematic at tt unless a corner is named.
They come from the benches of this repository, run one at a time with
``signoff sim`` during the first cut, and from the CI run that the README's
results table names.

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
     - partly covered: the vector error is 0.57, 0.84 and 1.42 % at tt
       against a 0.5 % budget (listed in signoff/pending)
   * - R3
     - Mirrors at gm/Id 12 to 15 and the 2 nm length error per instance
       give a median worst-of-20 of 31.3 dB.
     - high
     - Mirrors at L = 1 um (1 uA/um PMOS, 5 uA/um NMOS). Stages 1 and 2 run
       two split diode units (split ratio 0.4) with 8.6 and 4.25 pF, which
       took the worst of 20 from 31.5 to 33.2 dB. The copies are still
       single instances with fingers of the reference's width, not separate
       unit instances in common centroid, and the split diodes are far below
       the 40 um2 of the plan.
     - ``ac`` with 20 mismatch samples at tt (irr_mismatch)
     - covered; met with 1.2 dB of margin. Mismatch in one stage at a time
       is not run yet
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
       ff_hot. The null against supply and the extracted stage 3 are not
       run yet
     - partly covered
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
     - A cmim of 4 pF (6 pF at stage 3) with a 1 kohm rppd zero at the
       CMFB input (the star node) sets the dominant pole. The zero lifts the
       margin past the error pair's PMOS diode pole.
     - ``cmloop`` at every corner, by Tian's method at the CMFB input
     - covered
   * - R9
     - Stage 2 sits behind little gain, so noise is near 120 uVrms against
       the 100 uVrms stretch row.
     - low
     - Recorded, not chased before the binding rows.
     - ``noise`` at tt (192.6 uV in the CI run); a per-device summary is
       not printed yet
     - covered (stretch row unmet, listed)
   * - H1
     - At ff, 85 C and 1.08 V the PMOS output copies and their cascodes no
       longer fit under vdd with the output at 0.60 V and 105 mV peak.
     - medium
     - Confirmed on the schematic at that crossing: the PMOS copies and
       their cascodes sat 6 to 40 mV inside triode at rest and IM3 fell to
       -40.5 dBc. The PMOS mirrors and cascodes now run at 1 uA/um and the
       NMOS cascodes at 2.5 uA/um, which gives 40 to 53 mV of margin there
       and -49.1 dBc. The cascodes inside the low-voltage cascode diodes
       still sit up to 76 mV inside triode at ff and 85 C.
     - ``make crossings`` runs ``ac``, ``im3`` and ``stage`` at ff_hot with
       1.08 V; the im3 figure above is from that bench at that crossing
     - fixed for the output devices; the diode cascodes stay open (listed)
