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
the stage's pole. The stage nulls sit at 3.49, 6.89 and 13.59 MHz at tt. A
constant-gm bias (beta multiplier with an rppd resistor) makes the split
diodes' gm track 1/R, so the poles move only with the RC product of the kit.

Every figure in this datasheet is from the schematic. The row figures are
from the CI run of 2026-12-22 (``bash .ci/run``). The per-stage figures are
from ``make stage`` and the curves from ``make plots`` on the same sources.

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
   * - Supply current at tt
     - 3.58 mA (4.30 mW at 1.2 V, power bench)

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Image rejection, worst 4 to 12 MHz (ac)
     - at least 35 dB
     - 37.36 dB at 10.1 MHz
     - 36.48 dB at 8.25 MHz
     - 37.84 dB at 5.7 MHz
   * - Same, worst of 20 mismatch samples (ac)
     - at least 32 dB
     - 33.20 dB
     -
     -
   * - Wanted gain, least and most 4 to 12 MHz (ac)
     - at least 0 dB
     - 4.48 to 6.29 dB
     - 3.16 to 5.86 dB
     - 5.37 to 6.45 dB
   * - Image rejection in transient at 4 and 12 MHz (tran)
     - at least 35 dB
     - 40.12 and 41.11 dB
     - 37.43 and 41.38 dB
     - 43.26 and 38.65 dB
   * - IM3, two tones of 50 mV peak (im3)
     - at most -40 dBc
     - -53.6 dBc
     - -47.1 dBc
     - -56.5 dBc
   * - Output at the two-tone peak, lowest and highest (im3)
     -
     - 0.498 to 0.680 V
     - 0.505 to 0.663 V
     - 0.495 to 0.692 V
   * - CM loop phase margin, stages 1, 2, 3 (cmloop)
     - at least 55 deg
     - 81.0, 77.7, 75.1 deg
     - 83.6, 80.7, 77.4 deg
     - 78.7, 75.4, 75.1 deg
   * - Bias current after a 1 ms supply ramp (startup)
     - at least 5 uA
     - 20.0 uA
     - 13.2 uA
     - 29.3 uA
   * - Input-referred noise 4 to 12 MHz (noise)
     - at most 100 uV (stretch)
     - 192.6 uV
     -
     -

.. image:: ppf_ac.png

Stages
------

The stage bench drives each stage alone on its I input, loaded by the next
stage (stage 3 by 2 pF), and runs a two-tone transient at about the level
that the stage sees inside the filter. The vector error is
|HP / (j LP) - 1| at the stage's image null.

.. list-table::
   :header-rows: 1

   * - Figure at tt (ss_cold, ff_hot)
     - Stage 1
     - Stage 2
     - Stage 3
   * - Image null (MHz)
     - 3.49 (2.81, 4.27)
     - 6.89 (5.55, 8.39)
     - 13.59 (11.29, 15.88)
   * - LP gain at low frequency (dB)
     - -0.74
     - -0.50
     - -0.13
   * - HP/LP vector error at the null (%)
     - 0.57 (0.66, 0.36)
     - 0.84 (0.91, 0.02)
     - 1.42 (1.42, 0.58)
   * - Wanted-sequence gain at 12 MHz (dB)
     - 1.07
     - 2.15
     - 1.28
   * - Own IM3 at the in-filter tone level (dBc)
     - -62.3
     - -61.0
     - -61.2
   * - Split-node swing at the two-tone peak (mV)
     - 7.8
     - 14.0
     - 18.3

The null moves to 0.80 to 0.83 of its tt value at ss_cold and to 1.17 to
1.22 at ff_hot, inside the 0.79 to 1.28 window of the plan. The split-node
swing of 18 mV is about 18 % of the split current, estimated with the
split unit's gm/Id of 10.2 from a standalone operating point at tt; the plan
allows 25 %.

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
     - 0.4
     - 0.4
     - 0.2
   * - Degeneration rs
     - 5.7 kohm
     - 8 kohm
     - 6 kohm
   * - Split capacitor
     - 8.6 pF
     - 4.25 pF
     - 1.64 pF
   * - Load to the star
     - 4 kohm
     - 5.2 kohm
     - 2 kohm
   * - CM compensation
     - 4 pF, 1 kohm
     - 4 pF, 1 kohm
     - 6 pF, 1 kohm

Mirror devices use fingers of their reference's own width, because the
kit's current per width at L = 2 um changes by 2.5 times between 5 and 100 um
(see doc/failures). PMOS mirrors and cascodes run at 1 uA/um and the NMOS
split diodes and their copies at 5 uA/um and L = 1 um, the density of the
bias core's gm unit.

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
  sources, with a tail on each side, so the degeneration drops no DC. This
  keeps 2/gm + Rs at 7 to 10 kohm for the linearity row.
- Every mirror is a low-voltage cascode mirror whose reference and copies
  share one cascode bias, because the subtraction leaks low pass into high
  pass by lambda times any drain-voltage difference.
- Each stage has its own continuous-time CMFB loop, since R_L carries no
  common-mode current and the outputs are high impedance.

Limits of this version
----------------------

- Stage 3 is not drawn, so irr_band is met on the schematic only.
- Stage 3's HP/LP vector error (1.42 % at tt) is above the 0.5 % budget of
  the plan. The wide PMOS cascodes of its high-pass copies delay that path.
- The cascodes inside the low-voltage cascode diodes sit in triode at ff and
  85 C. The filter still meets every row there, but the mirrors' copy
  accuracy drops.
- Noise is 192.6 uV against the 100 uV stretch goal.
- The model, the layout and the digital pole trim are not built. The open
  items are listed in signoff/pending.
