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
product of the kit. A 5-bit code sets that resistor from a string of rppd
units, which moves every pole by one common scale. The code is held by a
small register, ppf_trim, written through a three-wire serial port.

Stage 3 is drawn (layout/ppf_stage3.py) and every row of the filter
simulates its extracted netlist, with the bias and stages 1 and 2 on the
schematic. The row figures are from the CI run of 2026-12-22 on commit
20b31c3 (``bash .ci/run`` in a clean clone, ending SIGNOFF PASS for ppf
and for ppf_stage3). Other figures come from the make targets and
``signoff sim`` runs named beside them, on the same sources unless said
otherwise.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port of ppf
     - Direction
     - Notes
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - in_ip, in_in, in_qp, in_qn
     - input
     - common mode 0.60 V, 1 kohm differential source
   * - vcm
     - input
     - 0.60 V reference, gates only
   * - out_ip, out_in, out_qp, out_qn
     - output
     - common mode at vcm, 2 pF differential load on I and on Q
   * - trim0 to trim4
     - input
     - pole trim code, trim0 the LSB, at vdd or vss (from ppf_trim); reset code 17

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
   * - Supply power at tt, reset code
     - 4.79 mW at 1.2 V (power bench, CI run)

Performance
-----------

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs
passives) and ff_hot (ff, 1.32 V, 85 C, bcs passives). The rows of the
specification run at the reset code. Figures are from the CI run with
stage 3 extracted.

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
     - 38.96 dB
   * - Same, worst of 20 mismatch samples (ac)
     - at least 32 dB
     - 34.92 dB (sample 8)
     -
     -
   * - Wanted gain, least over 4 to 12 MHz (ac)
     - at least 0 dB
     - 4.67 dB
     - 3.37 dB
     - 5.60 dB
   * - Image rejection in transient, worse of 4 and 12 MHz (tran)
     - at least 35 dB
     - 43.10 dB
     - 37.25 dB
     - 39.29 dB
   * - IM3, two tones of 50 mV peak (im3)
     - at most -40 dBc
     - -53.5 dBc
     - -47.4 dBc
     - -57.1 dBc
   * - CM loop phase margin, stages 1, 2, 3 (cmloop)
     - at least 55 deg
     - 82.0, 77.5, 78.1 deg
     - 84.3, 80.0, 79.0 deg
     - 79.5, 75.0, 76.9 deg
   * - Bias current after a 1 ms supply ramp (startup)
     - at least 5 uA
     - 20.4 uA
     - 13.5 uA
     - 29.7 uA
   * - Supply power (power)
     - at most 7 mW
     - 4.79 mW
     -
     -
   * - Model against transistors, worst-band rejection (model)
     - at most 3 dB
     - 0.03 dB
     -
     -
   * - Trim register, testbench failures and unknown outputs after reset (trim_logic)
     - 0 and 0
     - 0 and 0
     -
     -
   * - Trim register, routing violations (trim_flow)
     - 0
     - 0
     -
     -
   * - Trim register, setup and hold slack, slow and fast corners, 5 % derate (trim_flow)
     - at least 0 ns
     - slow 19.11 and 0.379 ns, fast 19.54 and 0.126 ns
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

The rows of the project's own configuration (the trim at its centring and
end codes, the mixed-signal write and the model's own band row) are in the
sections below, and every one of them holds.

.. image:: ppf_ac.png

The curves are from ``make plots`` (ac bench at the reset code, stage 3
extracted).

The stage figures, the crossings, the headroom and the 20-sample schematic
runs of the sections that follow were run before the trim string was added
to ppf_bias (commit 25e5dc4), unless they say otherwise. At the reset code
the string moved the stage 2 null at tt by -0.2 %, and the rows by at most
0.6 dB (tran at ff_hot, from 38.70 to 39.29 dB).

With stage 3 on its schematic instead (``signoff sim signoff/ppf.toml ...
--schematic``, commit 25e5dc4) the filter reads as below. The split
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

Pole trim
---------

The trim moves every pole by one common scale. ppf_bias sets R_bias from
a base rppd resistor and a string of 31 equal rppd units (4 by 0.75 um,
66 ohm at typical) in binary segments of 1, 2, 4, 8 and 16 units. Each
segment is shorted by an NMOS switch whose gate is a bit of the code, so
R_bias is the base plus (31 - code) units and a higher code raises every
pole. The switches sit at the low end of the string, which drops under
45 mV at any code (computed), and are sized so that each has under 2 % of its segment's resistance when on.
The reset code, 17, gives the untrimmed design: the stage 2 null at tt
moved from 7.008 to 6.995 MHz (-0.2 %) when the string was added.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Code
     - 5 bits, binary, trim0 (LSB) to trim4, static during operation
   * - Reset code
     - 17 (10001)
   * - Pole scale at tt, code 0 to 31
     - 0.794 to 1.250 of the reset value
   * - Step
     - 1.29 to 1.78 % a code
   * - Supply power at tt, code 0 and 31
     - 3.43 and 6.86 mW (power bench, CI run), 4.79 mW at code 17

.. image:: ppf_trim.png

The pole scale is stage 2's null over its value at code 17 (trim_null
deck, ``make trim-codes``, tt, stage 3 extracted). The band edges are where
the worse output's image rejection crosses 35 dB, on either side of its
deepest point (ac bench at every code and corner, same run).

Centring
~~~~~~~~

The trim bench bisects over the code at each corner for the code whose
stage 2 null lies nearest 7.008 MHz, the null of the untrimmed design at tt
(stage bench, commit 25e5dc4; 6.995 MHz with the string at code 17). The
null rises with the code, and the bench checks that it does at every code
it probes. It then runs the whole filter's AC at that code. The
worst-band figure itself is flat against a common scale, so it cannot
steer the search. CI run, stage 3 extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - Centring code
     - Stage 2 null
     - Image rejection 4 to 12 MHz
     - Wanted gain, least
   * - tt
     - 17
     - 6.995 MHz
     - 38.55 dB
     - 4.67 dB
   * - ss_cold
     - 30
     - 6.959 MHz
     - 37.89 dB
     - 5.71 dB
   * - ff_hot
     - 3
     - 7.052 MHz
     - 38.99 dB
     - 3.77 dB

With the poles centred the rejection barely moves (37.85 to 37.89 dB at
ss_cold), because the reset poles were placed for the corners. What the
trim gives is a band that sits at the same frequencies at every corner
(about 3.1 to 15 MHz at the centring codes) and a band that a chosen code
moves.

Codes and rows
~~~~~~~~~~~~~~

The current follows the code, so gain, linearity, headroom and power move
with it. These rows of the project's own configuration run at the centring
and end codes (CI run, stage 3 extracted):

.. list-table::
   :header-rows: 1

   * - Row
     - Case
     - Limit
     - Figure
   * - im3_centred_ss_cold
     - ss_cold, code 30
     - at most -40 dBc
     - -52.3 dBc
   * - cm_phase_margin_centred_ss_cold
     - ss_cold, code 30
     - at least 55 deg
     - 79.2 deg
   * - im3_centred_ff_hot
     - ff_hot, code 3
     - at most -40 dBc
     - -54.2 dBc
   * - cm_phase_margin_centred_ff_hot
     - ff_hot, code 3
     - at least 55 deg
     - 75.8 deg
   * - gain_trim_ends
     - tt, codes 0 and 31
     - at least 0 dB
     - 2.17 and 6.91 dB
   * - im3_trim_ends
     - tt, codes 0 and 31
     - at most -40 dBc
     - -49.2 and -57.3 dBc
   * - power_trim_ends
     - tt, codes 0 and 31
     - at most 7 mW
     - 3.43 and 6.86 mW

The band rows (image rejection at least 35 dB and gain at least 0 dB over 4
to 12 MHz) were run at every code at the three corners by ``make
trim-codes`` (ac bench, stage 3 extracted). They hold at these codes:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes at which irr_band and gain_band hold
     - 35 dB band at code 0
     - 35 dB band at code 31
   * - tt
     - 1 to 31 (34.45 dB at code 0)
     - 2.48 to 11.90 MHz
     - 3.91 to 18.71 MHz
   * - ss_cold
     - 15 to 31
     - 1.97 to 9.72 MHz
     - 3.17 to 15.64 MHz
   * - ff_hot
     - 0 to 20
     - 3.03 to 14.00 MHz
     - 4.74 to 21.78 MHz

Every row of the specification also holds at the reset code at every
corner, which is where CI runs them. The headroom bench at ss_cold puts
every device at least 5.0 mV out of triode at rest at code 30, and stage
3's signal devices 17.8 mV at the two-tone peak (``make headroom``,
schematic).

Trim register
-------------

ppf_trim (rtl/ppf_trim.sv) holds the code. A host writes it through a
three-wire port, and it drives trim0 to trim4 of ppf.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Notes
   * - sclk
     - input
     - serial clock, idle while cs_n is high; sdi is sampled on its rising edge
   * - sdi
     - input
     - data, code[4] first
   * - cs_n
     - input
     - frame select, active low; the word is taken when it rises
   * - rst_n
     - input
     - active low, asynchronous in both directions; returns code 17
   * - code[4:0]
     - output
     - code[i] drives trim<i> of ppf

A frame of exactly five bits is taken when cs_n rises. A shorter or longer
frame is ignored and the code holds. There is no free-running clock, so the
reset is released without a synchroniser. A two-flop release clocked by
sclk would swallow the first two bits of the first frame. The frame's bit
count starts from the later of cs_n falling and the reset release, so a
reset in mid-frame drops the bits already shifted.

.. list-table::
   :header-rows: 1

   * - Check (CI run)
     - Figure
   * - Self-checking testbench against a reference model (trim_logic): the
       first frame at once after a release with sclk idle, all 32 codes,
       short and long frames, 600 random frames from a fixed seed, 60
       resets in mid-frame, 40 releases each followed at once by a frame
     - 0 failures
   * - Reset test in Icarus, outputs unknown during and after reset
     - 0
   * - Kit's stock OpenROAD flow (trim_flow), violations after routing
     - 0
   * - Setup and hold slack, slow corner (1.08 V, 125 C), 5 % derate
     - 19.11 ns and 0.379 ns
   * - Setup and hold slack, fast corner (1.32 V, -40 C), 5 % derate
     - 19.54 ns and 0.126 ns

The flow (flow/flow.sh, ``make flow``) runs with sclk at 10 MHz. cs_n is
constrained as a clock that rises half an sclk period after the last rising
sclk edge of a frame, and rst_n moves only while cs_n is high.

The mixed-signal bench trim_write runs ppf_trim's RTL in Icarus through
ngspice's d_cosim, with 3 ns edges at the bridges, inside the whole filter.
It releases the reset, writes the corner's centring code at once, and then
measures the image rejection in transient as the tran bench does (worse of
4 and 12 MHz, wanted then image). CI run, stage 3 extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code written
     - Code held
     - Image rejection after the write
   * - tt
     - 17
     - 17
     - 43.10 dB
   * - ss_cold
     - 30
     - 30
     - 41.77 dB
   * - ff_hot
     - 3
     - 3
     - 44.09 dB

Model
-----

The model (model/ppf_model.py) describes each LHF block as H_L = A_L
wp/(s + wp) and H_H = A_H s/(s + wp) with a delay on the high-pass path for
the vector error, for the I and the Q block of every stage, and multiplies
the stages for the wanted and the image sequence. Its command bench (model)
runs at the corner each stage's AC for the I and the Q block, ten mismatch
samples of the stages for the sigmas of the LP gain, HP gain and pole, each
stage's .noise, and the whole filter's AC for the transistor figure.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, ``make model-plots``, stage 3 extracted)
     - tt
     - ss_cold
     - ff_hot
   * - Model, worst image rejection 4 to 12 MHz
     - 38.58 dB
     - 38.02 dB
     - 39.04 dB
   * - Transistors, same
     - 38.55 dB
     - 37.85 dB
     - 38.96 dB
   * - Agreement (model_agreement, at most 3 dB at tt)
     - 0.03 dB
     - 0.17 dB
     - 0.08 dB

.. image:: model_corners.png

The tt column is also the CI run's. The plot shows the model's rejection
(lines) over the transistors' (the whole filter's AC in the same run).

.. list-table::
   :header-rows: 1

   * - Stage sigma, I against Q (model bench, tt)
     - LP gain
     - HP gain
     - Pole
   * - Stage 1
     - 0.54 %
     - 0.33 %
     - 0.31 %
   * - Stage 2
     - 0.52 %
     - 0.23 %
     - 0.24 %
   * - Stage 3
     - 0.83 %
     - 0.23 %
     - 0.23 %

We draw the three figures of each stage independently. The measured errors
of gain and pole are strongly correlated (0.72 to 0.96 in the samples), and
drawing a gain and a pole sigma alone made the spread about 1 dB too
pessimistic.

The model's noise, each stage's .noise referred to the input through the
gains of the stages ahead, is 211 uV at tt against 185 uV from the
noise bench. It reads high because the noise that a stage makes at its
outputs is half image sequence, which the later stages reject.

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
1.5 % budget of the plan and listed under the limits of this version. It
costs under
0.2 dB of worst-band rejection, because stage 3's null lies above the band.

Stage 3 alone, extracted
------------------------

The stage3 bench (signoff/ppf_stage3.toml) drives stage 3 from stage 2
through the 1 kohm source, loads it with 2 pF, solves stage 3's two-by-two
response from a wanted and an image run, and gives its rejection at its own
null. CI run, extracted: 36.71, 36.95 and 37.23 dB at tt, ss_cold and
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
     - 34.92 dB (sample 8)
     - 20 of 20
   * - 20 samples at tt, schematic (first 20 of ``make mismatch``)
     - 34.04 dB (sample 6)
     - 20 of 20
   * - 300 samples at tt, schematic (``make mismatch``)
     - 32.81 dB (sample 74)
     - 300 of 300 (100 %); 292 at or above 34 dB
   * - 20 samples, mismatch in stage 1 only (``make mismatch-stages``, commit 25e5dc4)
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

The mean of the 300 samples is 35.69 dB and the median 35.84 dB. Stage 1
sets the floor. Its split branch runs at 1.2 times the input current with
six units of the bias core's gm unit, which is why stage 1 and stage 2 carry
25.3 and 13.0 pF of split capacitance a block
(doc/failures/mismatch_split_ratio.rst).

The model draws 1000 sets of stage errors from the sigmas that its bench
measures. With stage 3 extracted (CI run, tt) it gives a mean of 37.33 dB,
a sigma of 0.82 dB, a 1st percentile of 35.11 dB and a worst of 34.34 dB.
With stage 3 on its schematic (model bench with ``--schematic``, tt) it
gives a mean of 35.82 dB, a sigma of 0.72 dB, a 1st percentile of 33.87 dB and a worst of 33.19 dB, beside the 300 transistor samples on the schematic:

.. image:: model_mismatch.png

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
at the two-tone peak. ``make headroom`` runs it at ss_cold at the reset
code and at code 30, the centring code there (1.39 times the reset
current), and at ff, 85 C, 1.08 V. Start-up devices and the trim switches
are left out, since they sit in triode by design.

.. list-table::
   :header-rows: 1

   * - Case (least margin, mV)
     - Bias
     - Stage 1
     - Stage 2
     - Stage 3
     - Stage 3 at the peak
   * - ss_cold, code 17
     - 10.9
     - 5.8
     - 6.4
     - 5.3
     - 43.4
   * - ss_cold, code 30
     - 5.0
     - 40.5
     - 40.8
     - 39.5
     - 17.8
   * - ff, 85 C, 1.08 V (commit 25e5dc4)
     - 27.8
     - 7.1
     - 6.4
     - 9.0
     - -41.1
   * - ss, -40 C, bcs passives, 1.08 V (commit 25e5dc4)
     - -8.9
     - 5.1
     - 5.7
     - 4.4
     - 22.6
   * - ff, 85 C, wcs passives, 1.08 V (commit 25e5dc4)
     - 33.4
     - -6.5
     - -7.4
     - -5.0
     - -24.1

At ss_cold every device keeps room at both codes. Three negative entries
remain at crossings that no locked corner holds, and every row holds there
(``make crossings``):

- stage 3's output PMOS cascodes at the two-tone peak at ff, 85 C, 1.08 V,
  where the copy and its cascode need 0.40 V and 0.39 V is left (IM3 there
  -48.7 dBc);
- the split-diode cascodes at ff, 85 C with wcs passives, because the
  IR-drop cascode bias leaves a window of about 10 mV over the corners;
- the bias core's wide-side cascode XMN1 at ss with bcs passives. This run
  predates the wider replica cascode, which gave XMN1 19 mV more at ss_cold
  (doc/failures/trim_top_headroom.rst), and it was not run again.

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

- The stretch rows are missed: 38.55 dB against 42 dB at typical, and
  185 uV of noise against 100 uV. Poles that hold 35 dB at every corner
  cannot give 42 dB, and a common pole scale does not narrow their
  spacing.
- Stage 3's vector error on the extracted stage is 2.1 %, above the plan's
  1.5 % budget. It costs under 0.2 dB of worst-band rejection, because
  stage 3's null lies above the band.
- The negative headroom entries above, all at crossings that no locked
  corner holds. Every row holds there.
- At the lowest code the 4 to 12 MHz rejection at tt is 34.45 dB, because
  that code moves the band down by design (2.48 to 11.90 MHz).
- Stages 1 and 2 and the bias are not drawn. The split capacitors of
  stages 1 and 2 alone take about 0.1 mm2 of cmim.
- ppf_trim has been through the flow as a block of its own. It is not
  placed beside the filter, and trim_write simulates its RTL, not its
  gate-level netlist.
