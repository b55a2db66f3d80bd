pucpolyphase datasheet
======================

The filter is a three-stage current-mode polyphase network. Each stage holds
two low-high-pass (LHF) blocks, one for I and one for Q. In each block an
NMOS pair converts the input voltage to a current, PMOS mirrors copy it, and
at the split node an NMOS diode takes the low-pass part while a cmim
capacitor takes the high-pass part, so both parts share one pole gm/C. The
outputs of a stage form

- out_I = LP(in_I) + HP(in_Q)
- out_Q = LP(in_Q) - HP(in_I)

which passes the sequence with Q lagging I and puts a null on the image at
the stage's pole. A constant-gm bias (beta multiplier with an rppd resistor)
makes the split diodes' gm track 1/R, so the poles move mostly with the RC
product of the kit.

Stage 3 is drawn (layout/ppf_stage3.py) and every row of the filter
simulates its extracted netlist, with the bias and stages 1 and 2 on the
schematic. The row figures are from the CI run of 2026-12-22 on commit
b180242 (``bash .ci/run`` in a clean clone, ending SIGNOFF OPEN for ppf and
SIGNOFF PASS for ppf_stage3). The schematic column and the per-stage,
mismatch, crossing and headroom figures come from the make targets named
beside them, run on the same sources.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Input and output common mode
     - 0.60 V, the vcm input
   * - Source
     - 1 kohm differential (500 ohm a leg)
   * - Load
     - 2 pF differential on I and on Q
   * - Supply power at tt
     - 4.80 mW at 1.2 V (power bench, CI run)

Performance
-----------

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs
passives) and ff_hot (ff, 1.32 V, 85 C, bcs passives). Figures are from the
CI run with stage 3 extracted.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Image rejection, worst 4 to 12 MHz (ac)
     - at least 35 dB
     - 38.55 dB
     - 37.85 dB
     - 38.59 dB
   * - Same, worst of 20 mismatch samples (ac)
     - at least 32 dB
     - 35.05 dB (sample 14)
     -
     -
   * - Wanted gain, least over 4 to 12 MHz (ac)
     - at least 0 dB
     - 4.70 dB
     - 3.37 dB
     - 5.65 dB
   * - Image rejection in transient, worse of 4 and 12 MHz (tran)
     - at least 35 dB
     - 43.25 dB
     - 37.23 dB
     - 38.70 dB
   * - IM3, two tones of 50 mV peak (im3)
     - at most -40 dBc
     - -53.6 dBc
     - -47.4 dBc
     - -57.1 dBc
   * - CM loop phase margin, stages 1, 2, 3 (cmloop)
     - at least 55 deg
     - 82.0, 77.5, 78.1 deg
     - 84.3, 80.0, 79.0 deg
     - 79.4, 74.9, 76.9 deg
   * - Bias current after a 1 ms supply ramp (startup)
     - at least 5 uA
     - 20.4 uA
     - 13.5 uA
     - 30.0 uA
   * - Supply power (power)
     - at most 7 mW
     - 4.80 mW
     -
     -
   * - Image rejection at typical (ac, stretch)
     - at least 42 dB
     - 38.55 dB, missed
     -
     -
   * - Input-referred noise 4 to 12 MHz (noise, stretch)
     - at most 100 uV
     - 185.1 uV, missed
     -
     -

.. image:: ppf_ac.png

The curves are from ``make plots`` (ac bench, stage 3 extracted).

With stage 3 on its schematic instead (``signoff sim signoff/ppf.toml ...
--schematic`` on the same sources) the filter reads as below. The split
capacitor of stage 3 is set for the extracted stage, whose wiring lowers the
null by about 8 %, so on the schematic stage 3's null sits high (14.1 MHz in
the stage3 bench at tt) and the corner figures are lower.

.. list-table::
   :header-rows: 1

   * - Figure, stage 3 on its schematic
     - tt
     - ss_cold
     - ff_hot
   * - Image rejection, worst 4 to 12 MHz (ac)
     - 36.86 dB
     - 35.89 dB
     - 38.26 dB
   * - Worst of 20 mismatch samples (ac)
     - 34.11 dB (sample 3)
     -
     -
   * - Wanted gain, least (ac)
     - 4.77 dB
     - 3.47 dB
     - 5.69 dB
   * - Image rejection in transient (tran)
     - 39.05 dB
     - 37.89 dB
     - 38.27 dB
   * - IM3 (im3)
     - -53.5 dBc
     - -47.2 dBc
     - -57.1 dBc
   * - CM loop phase margin (cmloop)
     - 76.9 deg
     - 77.5 deg
     - 75.3 deg
   * - Stage 3 alone at its own null (stage3)
     - 42.29 dB
     - 42.08 dB
     - 42.96 dB

The stretch row of 42 dB cannot be met by poles that also hold 35 dB at
the corners, and a common pole scale does not narrow the pole spacing. The
noise row is recorded and not chased before the binding rows.

Pole placement
--------------

The poles are placed from the stage bench's measured nulls, not from an
ideal RC spread, because stage 3's null tracks less than stages 1 and 2
(its split node carries MOS and wiring capacitance that does not follow the
cmim corner). ``make poles`` runs the stage bench at the locked corners and
at the crossings, takes each stage's null over its tt value, and
benches/poles.py searches the three nominal poles that give the best worst
case of three ideal first-order stages over 4 to 12 MHz.

.. list-table::
   :header-rows: 1

   * - Null over tt (stage bench, stage 3 extracted)
     - Stage 1
     - Stage 2
     - Stage 3
   * - ss_cold
     - 0.803
     - 0.804
     - 0.834
   * - ff_hot
     - 1.227
     - 1.223
     - 1.165
   * - ss, -40 C, 1.32 V
     - 0.819
     - 0.817
     - 0.855
   * - ff, 85 C, 1.08 V
     - 1.215
     - 1.206
     - 1.141
   * - ss, -40 C, bcs passives, 1.08 V
     - 1.174
     - 1.173
     - 1.130
   * - ff, 85 C, wcs passives, 1.08 V
     - 0.837
     - 0.837
     - 0.854

The search put the poles at 3.65, 7.04 and 12.89 MHz, for 38.34 dB in the
ideal product at the worst of these runs (computed, not simulated). The
split capacitors were set for it, and the stage bench with stage 3 extracted
now reads these nulls (MHz):

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage 1
     - Stage 2
     - Stage 3
   * - tt
     - 3.64
     - 7.01
     - 12.96
   * - ss_cold
     - 2.92
     - 5.62
     - 10.82
   * - ff_hot
     - 4.47
     - 8.58
     - 15.07

Stages
------

The stage bench drives each stage alone on its I input, loaded by the next
stage (stage 3 by 2 pF), and runs a two-tone transient at about the level
that the stage sees inside the filter. The vector error is
|HP / (j LP) - 1| at the stage's image null. Figures from
``signoff sim signoff/ppf.toml stage`` at the three corners (stage 3
extracted).

.. list-table::
   :header-rows: 1

   * - Figure at tt (ss_cold, ff_hot)
     - Stage 1
     - Stage 2
     - Stage 3
   * - LP gain at low frequency (dB)
     - -0.61
     - -0.36
     - 0.13
   * - HP/LP vector error at the null (%)
     - 0.76 (0.88, 0.56)
     - 1.07 (1.14, 0.91)
     - 2.11 (2.13, 1.97)
   * - Wanted-sequence gain at 12 MHz (dB)
     - 1.18
     - 2.18
     - 1.41
   * - Own IM3 at the in-filter tone level (dBc)
     - -64.0 (-56.1, -69.3)
     - -62.0 (-54.9, -66.5)
     - -61.5 (-54.1, -65.8)
   * - Split-node swing at the two-tone peak (mV)
     - 7.5
     - 13.1
     - 18.1

Stage 3's vector error is 1.48 % on its schematic (stage bench at tt). The
layout's wiring on the copy drain nodes adds the rest, which is above the
1.5 % budget of the plan and listed in signoff/pending. It costs under
0.2 dB of worst-band rejection, because stage 3's null lies above the band.

Stage 3 alone, extracted
------------------------

The stage3 bench (signoff/ppf_stage3.toml) drives stage 3 from stage 2
through the 1 kohm source, loads it with 2 pF, solves stage 3's two-by-two
response from a wanted and an image run, and gives its rejection at its own
null. CI run, extracted: 36.74, 36.96 and 37.63 dB at tt, ss_cold and
ff_hot, against 35 dB.

.. list-table::
   :header-rows: 1

   * - Layout figure (signoff run signoff/ppf_stage3.toml)
     - Value
   * - DRC, kit's KLayout deck
     - 0 errors (density and antenna rules not run)
   * - LVS
     - match, 249 devices and 14 ports
   * - Size
     - 164.5 by 253.4 um, 41,682 um2
   * - Extracted wiring capacitance
     - 4,956 fF

.. image:: ppf_stage3_layout.png

Every matched group is interleaved I against Q in ABBA order, or ABBA over
BAAB in two rows, with a dummy at each row end. The 16 split capacitor
units form one common-centroid square with a dummy ring and equal top-plate
wiring. The single split copy of each half cannot share a centroid, so the
four sit mirrored about the middle of their row. The area is 1.85 times the
plan's 150 by 150 um, because the rows that carry the split, copy and
output nodes keep 0.45 um between their Metal2 lanes. With 0.25 um the
stage measured 34.4 dB at its null (doc/failures/stage3_wiring_coupling.rst).

Mismatch
--------

Mismatch is drawn per device by the kit's models with fixed seeds. Every
matched mirror device is an instance of its own, since the fingers of one
instance share one draw.

.. list-table::
   :header-rows: 1

   * - Run
     - Worst irr_min_db
     - At or above 32 dB
   * - 20 samples at tt, stage 3 extracted (CI run)
     - 35.05 dB (sample 14)
     - 20 of 20
   * - 20 samples at tt, schematic (first 20 of ``make mismatch``)
     - 34.11 dB (sample 3)
     - 20 of 20
   * - 300 samples at tt, schematic (``make mismatch``)
     - 33.29 dB (sample 150)
     - 300 of 300 (100 %); 293 at or above 34 dB
   * - 20 samples, mismatch in stage 1 only (``make mismatch-stages``)
     - 35.03 dB
     - 20 of 20
   * - same, stage 2 only
     - 35.72 dB
     - 20 of 20
   * - same, stage 3 only
     - 36.25 dB
     - 20 of 20
   * - same, bias only
     - 36.73 dB
     - 20 of 20

The mean of the 300 samples is 35.66 dB and the median 35.73 dB. Stage 1
sets the floor. Its split branch runs at 1.2 times the input current with
six units of the bias core's gm unit, which is why stage 1 and stage 2 carry
25.3 and 13.0 pF of split capacitance a block
(doc/failures/mismatch_split_ratio.rst).

Crossings
---------

``make crossings`` runs each block's shortest benches at the cases that the
ranges allow and no locked corner holds. The passives against the
transistors use design/crossings.toml, which CI does not run. Stage 3 is
extracted; every row holds at every crossing.

.. list-table::
   :header-rows: 1

   * - Case
     - IRR (dB)
     - Gain (dB)
     - IM3 (dBc)
     - CM margin (deg)
     - Bias (uA)
   * - ff, 85 C, 1.08 V
     - 39.00
     - 4.97
     - -48.7
     - 75.6
     - 29.7
   * - ss, -40 C, 1.32 V
     - 37.74
     - 4.11
     - -47.9
     - 78.6
     - 13.7
   * - tt, -40 C
     - 38.57
     - 4.84
     - -48.3
     - 77.2
     - 15.5
   * - tt, 85 C
     - 38.56
     - 4.50
     - -57.8
     - 78.3
     - 25.7
   * - ss, -40 C, bcs passives, 1.08 V
     - 38.86
     - 4.99
     - -47.8
     - 74.6
     - 18.4
   * - ff, 85 C, wcs passives, 1.08 V
     - 38.38
     - 3.55
     - -53.8
     - 80.9
     - 21.6

Headroom
--------

The headroom bench (design/crossings.toml, run with ``--schematic``) lists
Vds minus Vdsat of every MOS device at rest and of stage 3's signal devices
at the two-tone peak. ``make headroom`` runs it at ss_cold with the bias
resistor at 0.8 of its value (``rscale``, the current that the pole trim
will set there, 1.25 times the reset value) and at ff, 85 C, 1.08 V.
Start-up devices are left out.

.. list-table::
   :header-rows: 1

   * - Case (least margin, mV)
     - Bias
     - Stage 1
     - Stage 2
     - Stage 3
     - Stage 3 at the peak
   * - ss_cold
     - 10.9
     - 5.8
     - 6.4
     - 5.2
     - 43.4
   * - ss_cold, rscale 0.8
     - -14.0
     - 41.6
     - 41.9
     - 40.7
     - 17.0
   * - ff, 85 C, 1.08 V
     - 27.8
     - 7.1
     - 6.4
     - 9.0
     - -41.1
   * - ss, -40 C, bcs passives, 1.08 V
     - -8.9
     - 5.1
     - 5.7
     - 4.4
     - 22.6
   * - ff, 85 C, wcs passives, 1.08 V
     - 33.4
     - -6.5
     - -7.4
     - -5.0
     - -24.1

At ss_cold with rscale 0.8, im3 reads -52.5 dBc and the CM phase margin
79.2 deg (``make headroom``, stage 3 extracted). The negative entries are listed in
signoff/pending:

- the bias core's wide-side cascode XMN1 at the trim's top code and at ss
  with bcs passives;
- stage 3's output PMOS cascodes at the two-tone peak at ff, 85 C, 1.08 V,
  where the copy and its cascode need 0.40 V and 0.39 V is left;
- the split-diode cascodes at ff, 85 C with wcs passives, because the
  IR-drop cascode bias leaves a window of about 10 mV over the corners.

Sizing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Stage 1
     - Stage 2
     - Stage 3
   * - Tail current a half
     - 50 uA
     - 50 uA
     - 100 uA
   * - Output copy ratio M
     - 1
     - 1
     - 1.8
   * - Split ratio
     - 1.2
     - 1.2
     - 0.2
   * - Degeneration rs
     - 6.3 kohm
     - 8.8 kohm
     - 6 kohm
   * - Split capacitor
     - 25.3 pF
     - 13.0 pF
     - 1.56 pF (four 16.13 um squares)
   * - Load to the star
     - 4.33 kohm
     - 5.64 kohm
     - 2 kohm
   * - CM compensation
     - 4 pF, 1 kohm
     - 4.2 pF, 1 kohm
     - 6 pF, 1 kohm

PMOS mirrors and cascodes run at 1 uA/um. The NMOS split diodes and their
copies run at 5 uA/um and L = 1 um, the density of the bias core's gm unit,
and the NMOS cascodes at 1 uA/um and L = 0.35 um. Every unit of a mirror
has its reference's finger width, because the kit's current per width
depends on it (doc/failures/mirror_finger_width.rst).

Changes from the published form
-------------------------------

The LHF block follows "The Design of Wideband and Low-Power CMOS Active
Polyphase Filter and Its Application in RF Double-Quadrature Receivers"
(Chou and Wu, Section III). We changed it as follows.

- We use its folded low-voltage form (Section III-B) in every stage, because
  the stacked form does not fit 1.08 V at ss and -40 C.
- The high-pass current is the PMOS copy of the whole input current minus
  the NMOS copy of the diode current, instead of a copy of the capacitor's
  current taken at a second low-impedance node. The split node's own
  capacitance then only adds to C, and no second pole sits between the two
  paths.
- The input pair is degenerated by an rppd resistor between the two
  sources, with a tail on each side, so the degeneration drops no DC.
- Every mirror is a low-voltage cascode mirror whose reference and copies
  share one cascode bias, because the subtraction leaks low pass into high
  pass by lambda times any drain-voltage difference.
- Each stage has its own continuous-time CMFB loop, since the loads carry
  no common-mode current and the outputs are high impedance.

Limits of this version
----------------------

- The Python model, the digital pole trim and its logic are not built. The
  bias has only the ``rscale`` parameter that the trim will drive.
- Stage 3's vector error on the extracted stage is above the 1.5 % budget.
- The headroom margins listed above are negative at the trim's top code and
  at some crossings. Every row holds there.
- Noise is 185 uV against the 100 uV stretch goal.
- Stages 1 and 2 are not drawn. Their split capacitors alone take about
  0.1 mm2 of cmim.
