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
small register, ppf_trim, written through a three-wire serial port. A
sixth bit of the register sets a high-rejection mode, which moves stages 1
and 3 towards stage 2 through their reference currents and, once the trim
has centred the poles at 27 C, holds 42 dB over 4 to 12 MHz at tt, ss_cold
and ff_hot (39.52 dB at ss with wcs passives, 85 C, 1.08 V, see
High-rejection mode).

Stage 3 (layout/ppf_stage3.py) and the bias (layout/ppf_bias.py) are drawn,
and every row of the filter simulates their extracted netlists, with stages
1 and 2 on the schematic. The row figures are from a run of ``bash
.ci/run`` on commit f7844e9 in a clean clone with an empty HOME
(2026-12-24), called the CI run below. In it ppf, ppf_far_corners,
ppf_schematic, ppf_stage3 and ppf_bias each ended SIGNOFF PASS. Other
figures come from the make targets and ``signoff sim`` runs named beside
them, each with the commit of its sources. Commit 41e5420 changed the bias
core, the split capacitors and the codes (see Pole placement and Bias,
drawn), and commits 34ea580 and 702ae5b stage 3's reference and split
capacitor (see Input common mode), so a figure named by an earlier commit
describes a previous circuit and was not run again on this version unless
the text says so.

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
     - common mode 0.60 V (0.55 to 0.65 V), 1 kohm differential source
   * - vcm
     - input
     - reference equal to the input common mode, gates only
   * - out_ip, out_in, out_qp, out_qn
     - output
     - common mode at vcm, 2 pF differential load on I and on Q
   * - trim0 to trim4
     - input
     - pole trim code, trim0 the LSB, at vdd or vss (from ppf_trim); reset code 17
   * - mode
     - input
     - high-rejection mode at vdd, default mode at vss (from ppf_trim, reset to the default mode); 15.3 fF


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
     - 0.60 V nominal, the vcm input; every row of the ac, tran, im3, cmloop and power benches holds from 0.55 to 0.65 V (see Input common mode)
   * - Source
     - 1 kohm differential (500 ohm a leg)
   * - Load
     - 2 pF differential on I and on Q
   * - Supply power at tt, reset code
     - 4.56 mW at 1.2 V (power bench, CI run)


Performance
-----------

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs
passives) and ff_hot (ff, 1.32 V, 85 C, bcs passives). The rows of the
specification run at the reset code. Figures are from the CI run with
stage 3 and the bias extracted.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Image rejection, worst 4 to 12 MHz (ac)
     - at least 35 dB
     - 38.43 dB
     - 37.84 dB
     - 38.04 dB
   * - Same, worst of 20 mismatch samples (ac), schematic (ppf_schematic.toml)
     - at least 32 dB
     - 33.40 dB (sample 7)
     -
     -
   * - Same, stage 3 and the bias extracted (ppf.toml)
     - at least 32 dB
     - 35.32 dB (sample 8)
     -
     -
   * - Wanted gain, least over 4 to 12 MHz (ac)
     - at least 0 dB
     - 5.05 dB
     - 3.22 dB
     - 6.22 dB
   * - Image rejection in transient, worse of 4 and 12 MHz (tran)
     - at least 35 dB
     - 43.20 dB
     - 37.47 dB
     - 38.13 dB
   * - IM3, two tones of 50 mV peak (im3)
     - at most -40 dBc
     - -53.4 dBc
     - -46.7 dBc
     - -53.3 dBc
   * - CM loop phase margin, worst stage (cmloop)
     - at least 55 deg
     - 61.1 deg
     - 64.8 deg
     - 57.9 deg
   * - Bias current, least of a 1 ms supply ramp and a start from the zero-current state (startup)
     - at least 5 uA
     - 20.0 uA
     - 11.6 uA
     - 32.1 uA
   * - Supply power (power)
     - at most 7 mW
     - 4.56 mW
     -
     -
   * - Model against transistors, worst-band rejection (model)
     - at most 3 dB
     - 0.12 dB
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
     - slow 18.94 ns and 0.379 ns, fast 19.48 ns and 0.129 ns
     -
     -
   * - Image rejection at typical (ac, stretch)
     - at least 42 dB
     - 38.43 dB, missed (43.70 dB in the high-rejection mode)
     -
     -
   * - Input-referred noise 4 to 12 MHz (noise, stretch), schematic (ppf_schematic.toml)
     - at most 100 uV
     - 188.7 uV, missed
     -
     -
   * - Same, stage 3 and the bias extracted (ppf.toml)
     - at most 100 uV
     - 187.0 uV, missed
     -
     -


.. image:: ppf_ac.png

The curves are the ac bench at the three corners and the reset code
(``signoff sim signoff/ppf.toml ac --samples 0``, stage 3 and the bias
extracted), drawn by doc/plots.py as ``make plots`` does, on commit 6387757;
they were not drawn again for this version.

At the process corners with their own passives at the other end of the
temperature range the passives' spread and the poles' temperature drift
add. signoff/ppf_far_corners.toml runs the same ac bench and the transient
there, and at ss_cold at both ends of the stated input common-mode range,
at the reset code in the default mode (CI run, stage 3 and the bias
extracted):

.. list-table::
   :header-rows: 1

   * - Case
     - Image rejection, worst 4 to 12 MHz (ac, at least 35 dB)
     - Wanted gain (ac, at least 0 dB)
     - Image rejection in transient (tran, at least 35 dB)
   * - ff, bcs passives, -40 C, 1.32 V (ff_cold)
     - 37.04 dB
     - 5.95 dB
     - 37.28 dB
   * - ff, bcs passives, -40 C, 1.08 V
     - 38.59 dB
     - 5.30 dB
     -
   * - ss, wcs passives, 85 C, 1.08 V (ss_hot)
     - 37.53 dB
     - 3.85 dB
     - 37.87 dB
   * - ss, wcs passives, 85 C, 1.32 V
     - 37.76 dB
     - 4.70 dB
     -
   * - ss_cold, input common mode and vcm 0.55 V (ss_cold_cm055)
     - 37.72 dB
     - 3.21 dB
     -
   * - ss_cold, input common mode and vcm 0.65 V (ss_cold_cm065)
     - 37.99 dB
     - 3.22 dB
     -

With these and the locked corners the filter holds 35 dB untrimmed at
every corner of process with its passives, supply and temperature. Before
the bias core was changed the first two cases read 32.74 and 33.85 dB and
ss_hot 33.81 dB (doc/failures/pole_temperature_tracking.rst), and before
stage 3's reference took the tails' drain voltage ss_cold read 34.90 dB at
0.55 V (doc/failures/tail_common_mode.rst).


The rows of the project's own configuration (the trim at its centring and
end codes, the high-rejection mode, the mixed-signal write and the model's
own band row) are in the sections below. Every one of them holds.

The specification judges irr_mismatch and noise on the schematic, so
signoff/ppf_schematic.toml runs those two rows with every block on its
schematic, and ppf.toml runs them again on the extracted blocks. Both
figures are in the table above. On the schematic the filter's own rejection
at tt reads 38.19 dB (``make mismatch``, nominal run, sources of commit 2692176).

The tran bench runs three transients of 2 us and reads the last
microsecond: the wanted tone at 12 MHz together with the image tone at
4 MHz, the wanted tone at 4 MHz alone, and the image tone at 12 MHz alone.
The wanted tone at 4 MHz cannot share a run with the image tone at 12 MHz,
because its third harmonic is an image-sequence tone at exactly 12 MHz.
Before it replaced the four-run bench (four 3 us records), both were run on
the same sources (commit 5bbe6b3, stage 3 and the bias extracted, ``signoff
sim signoff/ppf.toml tran``): 45.28 against 45.27 dB at tt, 38.47 against
38.44 dB at ss_cold and 39.99 against 39.98 dB at ff_hot, four runs first,
within 0.03 dB at each corner. The run at tt took 18.9 minutes as four runs
and 6.9 minutes as three. trim_write runs the same three tones for 2 us
after the write and read 44.22 dB at tt against 44.24 dB with four 4 us
runs.

The stretch row of 42 dB cannot be met by poles that also hold 35 dB at
the corners untrimmed, and a common pole scale does not narrow the pole
spacing. The high-rejection mode reaches it on trimmed parts (see
High-rejection mode); the stretch row stays at the default mode. The
noise row is out of reach inside the power rows (see Noise).


Capacitor area
--------------

On this version the schematic holds 29,407 um2 of cmim (computed from the
cells, dummies not counted): stage 1 has four 4.37 pF split halves and a
4 pF CMFB capacitor (14,320 um2), stage 2 four 1.87 pF halves and 4.2 pF
(7,787 um2), and stage 3 sixteen 14.36 um units and 6 pF (7,300 um2). The
denser split units of stages 1 and 2 (W/L = 0.6, see Headroom) have about
half the gm of the w = 4 um, l = 2 um units at the same current, so their
split capacitors are about half of that version's for the same poles; W/L
= 0.6 raised them by 9.5 and 12 % over the w = 2 um, l = 4 um units of
commit 54a829f (27,670 um2 in all). The text and tables below, down to the
split node, describe the version of commit 44146f6.

The split capacitor of a stage is set by its split diodes' gm (C = gm/wp),
and the matching of the split diodes by their gate area. Stages 1 and 2 run
their split branch at 0.4 times the input current, with split diodes and
their copies made of w = 4 um, l = 2 um units (8 um2 of gate, 5 uA a
square, the bias core's current per square). Gate area buys the matching
for a third of the gm that the earlier split ratio of 1.2 used, so the split
capacitors fall from 25.3 and 13.0 pF a half to 7.76 and 3.71 pF. The bias
core keeps its l = 1 um gm unit, so stage 3 is unchanged.

The cmim of the schematic (split and CMFB capacitors of the three stages,
without dummies):

.. list-table::
   :header-rows: 1

   * - Block
     - Split capacitors
     - CMFB capacitor
     - Before (split ratio 1.2)
   * - Stage 1
     - 4 x 7.76 pF, 20,693 um2
     - 4 pF, 2,667 um2
     - 67,467 + 2,667 um2
   * - Stage 2
     - 4 x 3.71 pF, 9,893 um2
     - 4.2 pF, 2,800 um2
     - 34,667 + 2,800 um2
   * - Stage 3
     - 16 units of 16.13 um, 4,163 um2
     - 6 pF, 4,001 um2
     - same
   * - Filter
     - 44,217 um2 in all
     -
     - 115,763 um2


A passive RC polyphase network with the same three poles on the kit's rppd
and cmim holds about 105,000 um2, and the kit recommends at most
174,800 um2 of MIM on a chip (rule MIM.gR). Each split capacitor is listed
in ppf_lhfd as four unit instances a half, squares of 36.0 um (stage 1) and
24.9 um (stage 2), so that a drawn stage can match them one by one in LVS.
Drawn stage 3 adds a dummy ring to its 16 units.

The gate capacitance on the split node is counted when cs is set. The
stage bench prints the split node's capacitance from the operating point
(``make poles`` run on the sources of commit 2692176, tt, schematic):

.. list-table::
   :header-rows: 1

   * - Split node at tt
     - Stage 1
     - Stage 2
   * - Total
     - 5.06 pF
     - 2.59 pF
   * - cmim
     - 84.5 %
     - 69.6 %
   * - Gate of the split diodes and their copies
     - 15.3 %
     - 29.9 %
   * - Rest (cascode and copy drains)
     - 0.2 %
     - 0.4 %


The split node of stage 3 is extracted as one flat netlist, so the bench
does not split its capacitance by device. Its split node is about 59 %
cmim.

Pole placement
--------------

The poles are placed from the stage bench's measured nulls, not from an
ideal RC spread. The stage bench runs without its transient at each case,
each stage's null is taken over its tt value, and benches/poles.py searches
the placement for the best worst case of three ideal first-order stages
over 4 to 12 MHz.

A constant-gm bias makes the split diodes' gm track 1/R only where the
split diode and the core's gm unit share their channel length and
inversion level. The split units of stages 1 and 2 are long (l = 3.65 um),
and the core's gm units are now of the same length (w = 3.3 um, l = 3.65 um
at 11 uA a square, against the split units' 16.6), so the poles of stages 1
and 2 follow the RC product over temperature. Stage 3's split unit (l = 1 um)
drifts up to 2 % the other way, which no single core can remove. The nulls
over their tt values, from stage bench runs on the sources of 702ae5b
(without the transient, stage 3 and the bias extracted, stages 1 and 2 on
the schematic, ``make poles``'s cases and the far corners by ``signoff
sim``, a design aid outside CI), with the ideal product at the placed nulls
of this version (3.648, 6.998 and 13.081 MHz at tt):

.. list-table::
   :header-rows: 1

   * - Case
     - Stage 1
     - Stage 2
     - Stage 3
     - Ideal product, worst 4 to 12 MHz
   * - tt, -40 C
     - 1.003
     - 1.008
     - 0.981
     - 38.65 dB
   * - tt, 85 C
     - 0.968
     - 0.962
     - 0.989
     - 38.39 dB
   * - ss_cold
     - 0.808
     - 0.827
     - 0.824
     - 37.92 dB
   * - ff_hot
     - 1.178
     - 1.145
     - 1.175
     - 38.59 dB
   * - ff, bcs, -40 C, 1.32 V
     - 1.248
     - 1.226
     - 1.180
     - 37.18 dB
   * - ff, bcs, -40 C, 1.08 V
     - 1.226
     - 1.203
     - 1.162
     - 38.76 dB
   * - ss, wcs, 85 C, 1.08 V
     - 0.797
     - 0.807
     - 0.837
     - 37.98 dB
   * - ss, wcs, 85 C, 1.32 V
     - 0.823
     - 0.836
     - 0.856
     - 37.93 dB
   * - ss, -40 C, 1.32 V
     - 0.825
     - 0.845
     - 0.840
     - 37.91 dB
   * - ff, 85 C, 1.08 V
     - 1.138
     - 1.102
     - 1.151
     - 38.12 dB
   * - ss, -40 C, bcs passives, 1.08 V
     - 1.129
     - 1.118
     - 1.125
     - 38.84 dB
   * - ff, 85 C, wcs passives, 1.08 V
     - 0.847
     - 0.851
     - 0.866
     - 38.29 dB
   * - ss, 27 C, wcs passives, 1.08 V
     - 0.817
     - 0.832
     - 0.844
     - 37.91 dB
   * - ff, 27 C, bcs passives, 1.32 V
     - 1.227
     - 1.199
     - 1.196
     - 38.59 dB

The previous core (w = 2 um, l = 1 um units, K = 4) put the nulls at 1.060,
1.064 and 1.023 of their tt values at -40 C and 0.936, 0.932 and 0.960 at
85 C (``make poles`` on commit 2692176), so the locked corners, which pair
wcs passives with -40 C and bcs with 85 C, saw part of the passives' spread
cancelled while the other pairs saw it doubled
(doc/failures/pole_temperature_tracking.rst).

Stage 3's reference takes its drain from a replica of its input devices
(see Input common mode), so its tails copy the reference at their own drain
voltage. Its null at ss_cold rose from 0.791 to 0.824 of its tt value, and
its split units grew from 14.11 to 14.36 um, which moved its null at tt from
13.20 to 13.08 MHz and kept the high-rejection mode at ss with wcs passives
and 85 C at or above its earlier figures (39.52 and 42.09 dB at 1.08 and
1.32 V; doc/failures/tail_common_mode.rst). Stages 1 and 2
keep the placement that was searched over these cases together with the
mode's (see High-rejection mode): stage 1 at 3.65 MHz (cs 4.37 pF) and
stage 2 at 7.00 MHz (cs 1.87 pF). The stage nulls at tt in the CI run
(model bench, I block, stage 3 and the bias extracted) are 3.648, 6.998 and 13.081 MHz.

The ideal worst case, 37.18 dB for ff with bcs passives at -40 C and
1.32 V, is under the plan's budget of 37.4 dB and stands in
signoff/pending; benches/poles.py with stage 3 held proposes stage 1 at
3.618 and stage 2 at 6.961 MHz for 37.78 dB, which would move the trim's
target and codes. The filter's own figure there is 37.04 dB, and its
least at the locked corners 37.84 dB (irr_band, CI run).

Pole trim
---------

The trim moves every pole by one common scale. ppf_bias sets R_bias from
a base rppd resistor, a fixed unit at the foot and a string of 31 equal rppd
units (4 by 0.935 um, 78 ohm at typical) in binary segments of 1, 2, 4, 8
and 16 units. Each segment is shorted by an NMOS switch whose gate is a bit
of the code, so a higher code raises every pole. A switch that is on, with
its tap wiring, stands for f/(1 - f) of its segment with f = 10 %, so every
code step is 0.9 of a unit (70 ohm) and the switches' spread over the
corners only narrows the range. The switches sit at the low end of the
string, which drops under 55 mV at any code, and the fixed foot unit keeps
the least switch off the vss rail. The reset code, 17, gives the untrimmed
design.

.. list-table::
   :header-rows: 1

   * - Switch
     - Width (2.83 um fingers, l = 0.13 um)
     - On-resistance at tt
     - Tap wiring (computed)
   * - XMT0 (trim0)
     - 104.7 um, 37 fingers
     - 6.4 ohm
     - 2.25 ohm
   * - XMT1 (trim1)
     - 45.3 um, 16 fingers
     - 14.9 ohm
     - 2.64 ohm
   * - XMT2 (trim2)
     - 22.8 um, 8 fingers
     - about 29.5 ohm
     - 4.76 ohm
   * - XMT3 (trim3)
     - 11.5 um, 4 fingers
     - about 58.7 ohm
     - 8.19 ohm
   * - XMT4 (trim4)
     - 5.8 um, 2 fingers
     - about 116 ohm
     - 19.84 ohm

The tap wiring is computed by layout/ppf_bias.py from the drawn shapes at
the kit's typical Metal2 and Metal3 sheet resistance (88 mohm/sq) and 9 ohm a
via, and printed at every layout build. Extraction is capacitance only, so
no simulation sees it. The wiring grows with each bit's weight, which keeps
the simulated steps within about 3 % of the drawn ones
(doc/failures/trim_switch_wiring.rst). The on-resistance of XMT0 and XMT1 is
from an operating point at tt on the schematic, the others are scaled from
runs at slightly narrower widths, all on the bias's own branch before the
stages were merged in. The five switches put 0.32 pF of gate on the code lines,
against 2.6 pF before, and 0.17 pF on trim0.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Code
     - 5 bits, binary, trim0 (LSB) to trim4, static during operation, and the mode bit
   * - Reset code
     - 17 (10001), defined once as RESET_CODE in rtl/ppf_trim.sv
   * - Pole scale at tt, code 0 to 31
     - 0.82 to 1.23 of the reset value (gm of a split unit of stages 1 and 2 fed from the bias, op at tt, schematic, sources of 41e5420)
   * - Step, reset null over null, against the mean step
     - 0.948 to 1.062 at tt, 0.951 to 1.057 at ss_cold, 0.962 to 1.045 at ff_hot, monotonic
   * - Supply power at tt, code 0 and 31
     - 3.15 and 6.79 mW (power bench, CI run), 4.56 mW at code 17; 6.37 mW at code 31 in the high-rejection mode

The steps are from ``make trim-codes``' trim_null sweep (every code at the
three corners, benches/trim_steps.py, schematic) on the previous bias core
with the previous stages; it was not run again on this version.
The step is taken on the reset null over the null, a figure linear in
R_bias, since a step in per cent of the pole cannot be constant even for a
perfect string.

.. image:: ppf_trim.png

The curves are drawn by doc/trim_plots.py (``make plots``) from a ``make
trim-codes`` run of the previous version (commit 44146f6, the earlier
switches); they were not drawn again for this version. The pole scale is
stage 2's null over its value at code 17 (trim_null deck, stage 3 and the
bias extracted). The band edges are where the worse output's image
rejection crosses 35 dB, on either side of its deepest point (ac bench at
every code and corner, same run).

Centring
~~~~~~~~

The trim bench bisects over the code at each corner for the code whose
stage 2 null lies nearest 6.998 MHz, the null of this version at tt and the
reset code (trim_null deck, stage 3 extracted, the bias on its schematic,
while designing; the CI run reads 6.998 MHz with the bias extracted). The
null rises with the code, and the bench checks that it does at every code
it probes. It then runs the whole filter's AC at that code. The worst-band
figure itself is flat against a common scale, so it cannot steer the
search. The centring codes are typed once, in the rows of signoff/ppf.toml
that run at them, and row trim_code_offset fails when the search finds
another code. CI run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Centring code
     - Stage 2 null
     - Image rejection 4 to 12 MHz
     - Wanted gain, least
   * - tt
     - 17
     - 6.998 MHz
     - 38.43 dB
     - 5.05 dB
   * - ss_cold
     - 30
     - 7.002 MHz
     - 37.81 dB
     - 5.63 dB
   * - ff_hot
     - 3
     - 6.982 MHz
     - 38.64 dB
     - 4.52 dB


With the poles centred the rejection barely moves, because the reset poles
were placed for the corners. What the trim gives is a band that sits at the
same frequencies at every corner and a band that a chosen code moves.

Codes and rows
~~~~~~~~~~~~~~

The current follows the code, so gain, linearity, headroom and power move
with it. These rows of the project's own configuration run at the centring
and end codes (CI run):

.. list-table::
   :header-rows: 1

   * - Row
     - Case
     - Limit
     - Figure
   * - im3_centred_ss_cold
     - ss_cold, code 30
     - at most -40 dBc
     - -50.8 dBc
   * - cm_phase_margin_centred_ss_cold
     - ss_cold, code 30
     - at least 55 deg
     - 63.4 deg
   * - im3_centred_ff_hot
     - ff_hot, code 3
     - at most -40 dBc
     - -54.6 dBc
   * - cm_phase_margin_centred_ff_hot
     - ff_hot, code 3
     - at least 55 deg
     - 58.7 deg
   * - gain_trim_ends
     - codes 0 and 31 at tt, ss_cold, ff_hot
     - at least 0 dB
     - 2.61 and 7.30, 0.36 and 5.83, 4.17 and 7.88 dB
   * - im3_trim_ends, im3_trim_ends_ss_cold, im3_trim_ends_ff_hot
     - codes 0 and 31 at tt, ss_cold, ff_hot
     - at most -40 dBc
     - -50.0 and -57.2, -42.3 and -51.2, -54.4 and -41.6 dBc
   * - power_trim_ends
     - tt, codes 0 and 31
     - at most 7 mW
     - 3.15 and 6.79 mW

At ff_hot and code 31, the top code of the fastest corner, the split units
run at 2.25 times their nominal current. There the previous version's NMOS
output copies and cascodes ran out of room under the 0.60 V output common
mode and IM3 read -37.9 dBc; the split units' W/L of 0.6 and the cascode
biases that follow the units' Vdsat brought it to -43.1 dBc
(doc/failures/output_cascode_top_code.rst, see Headroom), and -43.9 dBc with
stage 3's split cascode bias of commit 8727c9a. With the bias core of this
version it reads -41.6 dBc (CI run), and ss_cold at code 0 reads -42.3 dBc
IM3 and 0.36 dB of gain, the least margins of the trim's end-code rows. The
wider trim range raised power at code 31 from 6.47 to 6.80 mW; this version
reads 6.79 mW.

The band rows (image rejection at least 35 dB and gain at least 0 dB over 4
to 12 MHz) were run at every code at the three corners by ``make
trim-codes`` (ac bench, stage 3 and the bias extracted) on the previous
version, with the earlier switches; that sweep was not run again. They held
at these codes:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes at which irr_band and gain_band hold
     - 35 dB band at code 0
     - 35 dB band at code 31
   * - tt
     - 0 to 31
     - 2.63 to 12.07 MHz
     - 3.98 to 18.75 MHz
   * - ss_cold
     - 14 to 31 (26.21 dB at code 0, 34.63 dB at code 13)
     - 2.18 to 9.98 MHz
     - 3.34 to 15.83 MHz
   * - ff_hot
     - 0 to 21 (34.29 dB at code 22, 27.13 dB at code 31)
     - 3.06 to 13.99 MHz
     - 4.67 to 21.60 MHz

Every row of the specification holds at the reset code at every corner,
which is where CI runs them, and at each corner's centring code (rows of
the project's own). The end codes move the band by design; in the CI run
the band rows read 37.71 and 37.88 dB at tt, 26.41 and 37.81 dB at ss_cold
and 38.73 and 30.20 dB at ff_hot at codes 0 and 31.



Trim register
-------------

ppf_trim (rtl/ppf_trim.sv) holds the code and the mode. A host writes them
through a three-wire port, and the register drives trim0 to trim4 and mode
of ppf.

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
     - data, the mode bit first, then code[4] to code[0]
   * - cs_n
     - input
     - frame select, active low; the word is taken when it rises
   * - rst_n
     - input
     - active low, asynchronous in both directions; returns the default mode and code 17
   * - code[4:0]
     - output
     - code[i] drives trim<i> of ppf
   * - mode
     - output
     - drives mode of ppf; 1 sets the high-rejection mode

A frame of exactly six bits is taken when cs_n rises. A shorter or longer
frame is ignored and the mode and code hold. There is no free-running clock, so the
reset is released without a synchroniser. A two-flop release clocked by
sclk would swallow the first two bits of the first frame. The frame's bit
count starts from the later of cs_n falling and the reset release, so a
reset in mid-frame drops the bits already shifted.

.. list-table::
   :header-rows: 1

   * - Check (CI run)
     - Figure
   * - Self-checking testbench against a reference model (trim_logic): the
       first frame at once after a release with sclk idle, all 64 words,
       the mode bit set and cleared, frames of 5 and 7 bits in both modes,
       random frames and frame lengths from a fixed seed, resets in
       mid-frame, releases each followed at once by a frame (7,530 checks)
     - 0 failures
   * - Reset test in Icarus, outputs unknown during and after reset
     - 0
   * - Kit's stock OpenROAD flow (trim_flow), violations after routing
     - 0
   * - Setup and hold slack, slow corner (1.08 V, 125 C), 5 % derate
     - 18.94 ns and 0.379 ns
   * - Setup and hold slack, fast corner (1.32 V, -40 C), 5 % derate
     - 19.48 ns and 0.129 ns
   * - Maximum-capacitance and maximum-slew violations, slow and fast corners (flow_electrical_violations)
     - 0

The flow (flow/flow.sh, ``make flow``) runs with sclk at 10 MHz. Each code
output carries its real load in the SDC, the switch's gate (on, at ff) and
the line's wiring in the extracted bias: 0.183, 0.080, 0.041, 0.021 and
0.011 pF on code[0] to code[4], and 0.016 pF on mode (the switches' gates
and wiring, extracted, 15.3 fF at most over the corners). The worst pin is code[0]'s sg13g2_buf_1 at
0.19 of its 0.30 pF limit and a slew of 1.17 ns (slow) against 2.51 ns, so
no stronger cell is needed while the route to the bias, not drawn yet, adds
under 0.11 pF. cs_n is
constrained as a clock that rises half an sclk period after the last rising
sclk edge of a frame, and rst_n moves only while cs_n is high.

The mixed-signal bench trim_write runs ppf_trim's RTL in Icarus through
ngspice's d_cosim, with 3 ns edges at the bridges, inside the whole filter.
It releases the reset, reads the held code inside the first frame (the
reset word, default mode and code 17), writes a mode and a code at once,
reads the held word again, and then
measures the image rejection in transient as the tran bench does (worse of
4 and 12 MHz, three runs of 2 us after the write). At ss_cold and ff_hot it writes the
centring code in the default mode. At tt the centring code is the reset code, so it writes 18
(10010 against 10001), which clears one bit and sets another and keeps the
poles within one step of centred, and in a second run the mode bit with
code 17, so that only the mode changes the outputs. CI run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code before the write
     - Code written
     - Code held
     - Image rejection after the write
   * - tt
     - 17
     - 18
     - 18
     - 42.42 dB
   * - tt, mode bit written
     - 17, default mode
     - 17, high-rejection mode
     - 17, high-rejection mode
     - 47.92 dB
   * - ss_cold
     - 17
     - 30
     - 30
     - 41.67 dB
   * - ff_hot
     - 17
     - 3
     - 3
     - 42.95 dB


High-rejection mode
-------------------

The default mode places the poles so that 35 dB holds at every corner
untrimmed, which spreads them over the corners' tracking and leaves 38.4 dB
at tt. Once the trim has centred stage 2's null, only temperature moves the
poles much, and a narrower placement reaches 42 dB. The mode bit raises
stage 1's reference current and lowers stage 3's, which moves their nulls
towards stage 2's (a null goes as about I^0.45 to I^0.52 of its reference
current over the cases below). Stage 2, the trim search and the circuits of
the stages are the same in both modes.

The mode is trimmed once at 27 C. At each corner the trim search at 27 C,
with the corner's process, supply and passives, finds the code, and the
part keeps that code over temperature. Without the trim the mode misses the
band (curve below, previous version).

This version
~~~~~~~~~~~~

The bias core of commit 41e5420 makes the poles follow 1/(R C) over
temperature much more closely (see Pole placement), and the default mode's
poles were placed again for the wider spread of the corners, at 3.65, 7.00
and 13.20 MHz at tt (stage 3 at 13.08 MHz since its reference change). The
mode therefore needs larger steps than before. Its
switched units now move iref1 by 1.30 and iref3 by 0.78 of their rest
values, the bounds that the placement search was given for stage 1's range
at ss_cold's top code and stage 3's room at low current.

.. list-table::
   :header-rows: 1

   * - Reference current at tt, schematic (an op of the bias into three diode loads, sources of 41e5420)
     - Default mode
     - High-rejection mode
   * - iref1 (XMP20, 12.06 um, on in the mode)
     - 20.04 uA
     - 26.04 uA (1.300)
   * - iref2
     - 20.04 uA
     - 20.04 uA
   * - iref3 (XMP22, 8.8 um, on in the default mode; fixed part 0.78)
     - 20.05 uA
     - 15.61 uA (0.779)

The ratios were chosen with the ideal product of first-order stages over
the stage bench's nulls (stage 3 extracted, the bias on its schematic,
working sources before commit 41e5420): the default placement over the
three corners, the four cases of signoff/ppf_far_corners.toml and six
crossings, and the mode over tt, tt at -40 and 85 C, and ss and ff with
their passives at their own temperatures with the codes found at 27 C. The
chosen placement reads 36.69 dB worst in the default mode and 42.92 dB in
the mode, ideal.

Codes found at 27 C (trim search at 27 C, stage 3 and the bias extracted;
the corners' codes are rows of the CI run, the crossings' were searched with
design/crossings.toml on the sources of commit 41e5420, as ``make
mode-codes`` runs them):

.. list-table::
   :header-rows: 1

   * - Case, at 27 C
     - Code
     - Stage 2 null
     - Centring code at the case's own temperature
   * - tt
     - 17
     - 6.998 MHz
     - 17
   * - ss, 1.08 V, wcs (ss_cold)
     - 31
     - 6.994 MHz
     - 30
   * - ff, 1.32 V, bcs (ff_hot)
     - 0
     - 6.995 MHz
     - 3
   * - ss, 1.08 V, bcs (ss_bcs)
     - 8
     - 7.018 MHz
     -
   * - ff, 1.08 V, wcs (ff_wcs)
     - 27
     - 7.015 MHz
     -
   * - ff, 1.08 V, bcs
     - 2
     - 7.009 MHz
     -
   * - ss, 1.32 V, wcs
     - 28
     - 6.952 MHz
     -

Now that the poles no longer narrow with temperature at the locked
corners, ss with wcs passives and ff with bcs passives at 27 C take the two
end codes of the trim, so the range keeps no code to spare there
(signoff/pending).

Rows of the mode in the CI run, each corner at its own temperature with
its code found at 27 C:

.. list-table::
   :header-rows: 1

   * - Row
     - tt (17)
     - ss_cold (31)
     - ff_hot (0)
   * - irr_mode (at least 42 dB)
     - 43.70
     - 43.37
     - 43.96
   * - gain_mode (at least 0 dB)
     - 5.30
     - 6.08
     - 4.43
   * - im3_mode_ss_cold (at most -40 dBc)
     -
     - -49.0
     -
   * - cm_phase_margin_mode_ff_hot (at least 55 deg)
     -
     -
     - 59.9
   * - power_top_code_in_mode (at most 7 mW, code 31)
     - 6.37
     -
     -
   * - trim_write_mode_code and trim_write_mode_irr
     - 0 and 47.92 dB

     -
     -

At ss with wcs passives, 85 C and 1.08 V, with its code 31, the mode reads
39.52 dB, under 42 dB (see Crossings). ``make poles-mode``, ``make
headroom-mode``, ``make mismatch-mode``, ``make mode-switch`` and ``make
mode-plots`` were not run on this version. The
subsections below describe the version of commit 8727c9a, with its bias
core and placement.

Hardware
~~~~~~~~

iref1 and iref3 of ppf_bias each have a switched PMOS mirror unit beside
their fixed units, with its own cascode. The cascode's gate is passed pcas
by a transmission gate to turn the unit on and pulled to vdd to turn it
off, so no switch sits in a current path. The unit on iref1 (8.9 um, one
finger) is on in the mode, the unit on iref3 (5.2 um) in the default mode,
and iref3's fixed part is 0.86 of its rest current. The mode input comes
from ppf_trim and presents 15.3 fF at most over the corners (gates and
wiring, extracted bias, measured with ``signoff sim`` on the drawing before
XMP22 went from 5.6 to 5.2 um; the mode net's wiring was not measured again).

.. list-table::
   :header-rows: 1

   * - Reference current at tt, schematic (an op of the bias into three diode loads, sources of 8727c9a)
     - Default mode
     - High-rejection mode
   * - iref1
     - 20.39 uA
     - 24.95 uA (1.223)
   * - iref2
     - 20.39 uA
     - 20.39 uA
   * - iref3
     - 20.40 uA
     - 17.67 uA (0.867)

Read from the stage nulls at tt (the model bench of the CI run in the
default mode against ``make poles-mode``, sources of 8727c9a, stage 3 and
the bias extracted), the mode moves stage 1's null from 3.758 to 4.131 MHz
(1.099, a current ratio of 1.231 at I^0.455) and stage 3's from 12.327 to
11.451 MHz (0.929, 0.861 at I^0.493).

Placement
~~~~~~~~~

The two ratios were searched from the mode's own cases: the stage bench at
the three corners and six crossings, each at its own temperature with the
code found at 27 C, with the bias's output units scaled from 0.7 to 1.3 and
the nulls interpolated between. Two bounds held the search: stage 3's split
diodes and cascodes keep 10 mV at rest at every case, and stage 1's sources
and tails stay in range at ss_cold's top code. The ideal product of
first-order stages was best at 1.24 and 0.84 (41.91 dB worst, at ff, 85 C,
1.08 V with wcs passives). The ratios were then set from the filter's ac
runs at the three corners, where ss_cold's worst frequency is the 4 MHz
edge and ff_hot's the 12 MHz edge. doc/failures/mode_placement.rst records
each placement that was run.

Stage 3 first missed the headroom bound: its split cascode bias followed the
current through a 1.03 kohm resistor and left the split diodes 3.3 mV at ff,
85 C, 1.08 V at code 3 in the mode. The bias now follows the replica's
overdrive alone (doc/failures/stage3_cascode_low_current.rst), in both
modes.

Codes found at 27 C (trim search at 27 C, ``make mode-codes``, sources of
8727c9a, stage 3 and the bias extracted; the three corners' codes are also
rows of the CI run):

.. list-table::
   :header-rows: 1

   * - Case, at 27 C
     - Code
     - Stage 2 null
     - Centring code at the case's own temperature
   * - tt
     - 17
     - 7.270 MHz
     - 17
   * - ss, 1.08 V, wcs (ss_cold)
     - 30
     - 7.256 MHz
     - 25
   * - ff, 1.32 V, bcs (ff_hot)
     - 1
     - 7.253 MHz
     - 8
   * - ss, 1.08 V, bcs (ss_bcs)
     - 8
     - 7.268 MHz
     -
   * - ff, 1.08 V, wcs (ff_wcs)
     - 26
     - 7.219 MHz
     -
   * - ff, 1.08 V, bcs
     - 3
     - 7.266 MHz
     -
   * - ss, 1.32 V, wcs
     - 27
     - 7.220 MHz
     -

Every code lies within 1 to 30, so the range keeps a code to spare at each
end. ss_cold at 27 C needs code 30 and ff_hot code 1.

Stage nulls in the mode, each case at its own temperature and its code
found at 27 C, over their tt values (make poles-mode, stage bench, stages 1
and 2 schematic, stage 3 and the bias extracted, sources of 8727c9a):

.. list-table::
   :header-rows: 1

   * - Case
     - Stage 1
     - Stage 2
     - Stage 3
     - Ideal product, worst 4 to 12 MHz
   * - tt (4.131, 7.270, 11.451 MHz)
     - 1.000
     - 1.000
     - 1.000
     - 42.92 dB
   * - tt, -40 C
     - 1.069
     - 1.064
     - 1.020
     - 42.22 dB
   * - tt, 85 C
     - 0.928
     - 0.932
     - 0.962
     - 42.44 dB
   * - ss_cold
     - 1.061
     - 1.073
     - 1.035
     - 42.78 dB
   * - ff_hot
     - 0.954
     - 0.937
     - 0.954
     - 43.39 dB
   * - ss, -40 C, 1.08 V, bcs
     - 1.074
     - 1.054
     - 1.008
     - 42.07 dB
   * - ff, 85 C, 1.08 V, wcs
     - 0.896
     - 0.912
     - 0.954
     - 41.85 dB
   * - ff, 85 C, 1.08 V, bcs
     - 0.947
     - 0.931
     - 0.960
     - 43.22 dB
   * - ss, -40 C, 1.32 V, wcs
     - 1.042
     - 1.054
     - 1.008
     - 42.98 dB

benches/poles.py, with stage 2 held, proposes 4.141 and 11.347 MHz for
41.93 dB, so the placement sits within 0.1 dB of the best that these ratios
allow. The crossing ff, 85 C, 1.08 V with wcs passives lies under 42 dB
ideal and stands in signoff/pending.

Rows
~~~~

The mode's rows are the project's own. Each runs one corner at its own
temperature with its code found at 27 C; IM3 and the CM loop run at their
worst corner of design runs (IM3 -50.8, -52.3 and -53.2 dBc at ss_cold, tt
and ff_hot, phase margin 63.9, 61.8 and 59.8 deg, bias on its schematic with
the first switched widths, ratios of about 1.25 and 0.88, ``signoff sim``
on the working sources before 8727c9a).
Each of the mode's benches has a run-time limit (6 minutes for ac, cmloop
and power, 20 for im3), so a run that hangs fails at once. CI run, stage 3
and the bias extracted:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, code 17
     - ss_cold, code 30
     - ff_hot, code 1
     - Default mode (rows of the specification, reset code)
   * - Image rejection 4 to 12 MHz (irr_mode_*)
     - at least 42 dB
     - 42.73 dB
     - 42.60 dB
     - 43.05 dB
     - 38.93, 38.01, 39.50 dB
   * - Wanted gain, least 4 to 12 MHz (gain_mode_*)
     - at least 0 dB
     - 5.45 dB
     - 6.73 dB
     - 4.15 dB
     - 5.18, 4.11, 5.89 dB
   * - IM3 (im3_mode_ss_cold)
     - at most -40 dBc
     -
     - -50.6 dBc
     -
     - -53.2, -47.7, -54.1 dBc
   * - CM phase margin, worst stage (cm_phase_margin_mode_ff_hot)
     - at least 55 deg
     -
     -
     - 59.9 deg
     - 61.3, 64.7, 58.3 deg
   * - Code found at 27 C against the typed code (trim_code_offset_27c, at tt trim_code_offset)
     - 0
     - 0
     - 0
     - 0
     -
   * - Power at code 31, tt (power_top_code_in_mode)
     - at most 7 mW
     - 6.63 mW
     -
     -
     - 6.80 mW at code 31, 4.55 mW at code 17
   * - Mode bit written through ppf_trim at tt, word errors and rejection after the write (trim_write_mode_code, trim_write_mode_irr)
     - 0, at least 35 dB
     - 0, 48.41 dB
     -
     -
     -

Power at code 31 is lower in the mode than in the default mode because
stage 3 loses more current (0.14 of 20 uA, and stage 3 carries the largest
share) than stage 1 gains.

.. image:: ppf_mode.png

The curves are the ac bench in both modes at tt, and in the mode at
ss_cold and ff_hot with their codes found at 27 C and untrimmed at code 17
(``make mode-plots``, sources of 8727c9a, stage 3 and the bias extracted,
the same figures as the CI run's rows where they overlap), drawn by
doc/mode_plots.py. Untrimmed, the
mode reads 34.83 dB at ss_cold and 37.98 dB at ff_hot: its poles hold 42 dB
only over the narrow spread that temperature leaves once the trim has
centred them.

Mismatch, headroom and switching
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Random mismatch, not the placement, sets the mode's floor, as it sets the
default mode's. The mode's worst of 20 at tt reads 38.27 dB (sample 11),
and 10 of the 20 samples read 42 dB or more (``make mismatch-mode``, sources
of 8727c9a, stage 3 and the bias extracted, each run limited to 6 minutes;
none stalled). The specification's 42 dB stretch figure is worded without
mismatch, and the 20 samples are printed beside it.

Least margin above Vdsat at rest in the mode, each case at its code found
at 27 C (``make headroom-mode``, schematic, sources of 8727c9a):

.. list-table::
   :header-rows: 1

   * - Case
     - Bias
     - Stage 1
     - Stage 2
     - Stage 3
     - Stage 3's split diode and cascode
   * - tt, code 17, -40 / 27 / 85 C
     - 22.8 / 24.1 / 26.5 mV
     - 38.0 / 31.1 / 20.3 mV
     - 33.9 / 29.4 / 25.9 mV
     - 41.6 / 35.2 / 27.3 mV
     - 43.2 / 35.2 / 27.3 mV
   * - ss_cold, code 30 and 31
     - 11.7 and 6.7 mV (XMN1)
     - 27.3 and 26.8 mV
     - 29.8 and 29.3 mV
     - 39.9 and 40.4 mV
     - 47.9 and 48.3 mV
   * - ff_hot, code 1
     - 22.5 mV
     - 21.9 mV
     - 7.3 mV (XMLNC)
     - 15.5 mV
     - 15.5 mV
   * - ss, -40 C, 1.08 V, bcs, code 8
     - 13.2 mV
     - 31.1 mV
     - 29.8 mV
     - 35.5 mV
     - 44.6 mV
   * - ff, 85 C, 1.08 V, wcs, code 26
     - 13.8 mV
     - 7.3 mV (XMKN5)
     - 12.6 mV
     - 13.9 mV
     - 13.9 mV
   * - ff, 85 C, 1.08 V, bcs, code 3
     - 12.0 mV
     - 14.5 mV
     - 14.6 mV
     - 12.6 mV
     - 12.6 mV
   * - ss, -40 C, 1.32 V, wcs, code 27
     - 28.9 mV
     - 45.7 mV
     - 41.1 mV
     - 51.4 mV
     - 59.2 mV

Stage 3's split diodes and cascodes keep at least 12.6 mV at every case,
and stage 1 keeps 26.8 mV at ss_cold's top code in the mode, which were the
two bounds of the placement. Stage 2 at ff_hot's code 1 and stage 1 at ff,
85 C, 1.08 V with wcs passives keep 7.3 mV, the bias's XMN1 6.7 mV at
ss_cold's code 31 as in the default mode; these stand in signoff/pending.
At the two-tone peak stage 3's signal devices reach triode at the fast
cases, as in the default mode (-17.3 mV at ff_hot code 1).

Switching the mode while the filter runs (``make mode-switch``, 8 MHz
wanted tone, mode set at 1 us and cleared at 2 us, sources of 8727c9a,
stage 3 and the bias extracted):

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Output CM settles within 1 %, set / cleared
     - Wanted amplitude settles within 1 %, set / cleared
     - Output CM kick, set / cleared
     - Amplitude step
   * - tt, 17
     - 90 / 85 ns
     - 100 / 112 ns
     - 15.1 / 20.3 mV
     - +0.31 dB
   * - ss_cold, 30
     - 83 / 79 ns
     - 103 / 135 ns
     - 17.3 / 23.8 mV
     - +0.31 dB
   * - ff_hot, 1
     - 98 / 93 ns
     - 99 / 109 ns
     - 14.2 / 20.2 mV
     - +0.32 dB

The amplitude is the magnitude of out_i + j out_q averaged over one period
of the tone, so the image residue's ripple does not read as unsettled. The
bias's pcas node takes a kick of 69 to 91 mV on the extracted bias (41 mV
on the schematic) and is back within 1 mV in about 50 ns (a transient of
the bias alone, one thread, on the drawing before XMP22 went from 5.6 to
5.2 um; not a make target); the plan had
about 30 mV and 6 ns, and the difference is the wiring of the switched
cascodes' gate lanes (signoff/pending).


Model
-----

The model (model/ppf_model.py) describes each LHF block as H_L = A_L
wp/(s + wp) and H_H = A_H s/(s + wp) with a delay on the high-pass path for
the vector error, for the I and the Q block of every stage, and multiplies
the stages for the wanted and the image sequence. Its command bench (model)
runs at the corner each stage's AC for the I and the Q block, ten mismatch
samples of the stages for the sigmas of the LP gain, HP gain and pole, each
stage's .noise, and the whole filter's AC for the transistor figure. CI run
at tt, stage 3 and the bias extracted:

.. list-table::
   :header-rows: 1

   * - Figure (model bench, tt)
     - Value
   * - Model, worst image rejection 4 to 12 MHz (model_irr_band, at least 35 dB)
     - 38.55 dB
   * - Transistors, same
     - 38.43 dB
   * - Agreement (model_agreement, at most 3 dB)
     - 0.12 dB
   * - Model, 1000 mismatch draws: mean, sigma, 1st percentile, worst
     - 37.45, 0.70, 35.56 and 34.85 dB
   * - Model noise
     - 216 uV


We draw the LP gain, HP gain and pole errors of each stage independently.
The measured errors of gain and pole are strongly correlated, and drawing a
gain and a pole sigma alone made the spread about 1 dB too pessimistic
(doc/failures/model_correlated_sigmas.rst). The planted fault
stage2_split_cap (stage 2 given stage 1's split capacitor) takes the
model's worst-band figure at tt to 30.07 dB (``signoff sim
signoff/ppf.toml model --corner tt`` on a patched copy, 0.13 dB from its
transistors, previous version). In the CI run it reads 29.24 dB.

The model was not run at ss_cold and ff_hot on this design, and its plots
of the earlier design were removed.


Stages
------

The stage bench drives each stage alone, loaded by the next stage (stage 3
by 2 pF), once on its I input and once on its Q input, and runs a two-tone
transient at about the level that the stage sees inside the filter. The
vector error is |HP / (j LP) - 1| at the block's image null, and the bench
prints it for the I and the Q block and the worse of the two. At tt the
model bench of the CI run gives, for the I and the Q block (stage 3
extracted):

.. list-table::
   :header-rows: 1

   * - Figure (CI run, tt)
     - Stage 1
     - Stage 2
     - Stage 3
   * - Null, I and Q block
     - 3.648 and 3.648 MHz
     - 6.998 and 6.980 MHz
     - 13.081 and 13.144 MHz
   * - HP/LP vector error, I and Q block
     - 1.15 and 1.15 %
     - 2.28 and 2.18 %
     - 2.51 and 2.65 %

Over the fifteen cases of the placement runs of this version (see Pole
placement) the worse block reads up to 1.60 % in stage 1, 2.81 % in stage 2
and 3.10 % in stage 3, at ff, -40 C, 1.08 V with bcs passives. The table

below is from the previous version.

The stage bench without its transient at the nine cases of ``make poles``
(sources of commit 2692176, stage 3 and the bias extracted, stages 1 and 2
on the schematic) gives the worse block of each stage:

.. list-table::
   :header-rows: 1

   * - Vector error, worse block (make poles)
     - Stage 1
     - Stage 2 (I block)
     - Stage 3 (Q block)
   * - tt
     - 1.16 %
     - 2.35 %
     - 2.53 %
   * - ss_cold
     - 1.15 %
     - 2.24 %
     - 2.40 %
   * - ff_hot
     - 0.96 %
     - 2.25 %
     - 2.64 %
   * - ss, -40 C, 1.32 V
     - 1.06 %
     - 2.15 %
     - 2.30 %
   * - ff, 85 C, 1.08 V
     - 0.83 %
     - 2.12 %
     - 2.88 %
   * - ss, -40 C, bcs passives, 1.08 V
     - 1.28 %
     - 2.52 %
     - 2.53 %
   * - ff, 85 C, wcs passives, 1.08 V
     - 1.13 %
     - 2.28 %
     - 2.87 %
   * - tt, -40 C
     - 1.28 %
     - 2.46 %
     - 2.58 %
   * - tt, 85 C
     - 0.76 %
     - 1.97 %
     - 2.42 %

Stage 1 is within the plan's 1.5 % budget. Stages 2 and 3 are above it and
listed in signoff/pending; the denser split units of stage 2 have a lower
fT, and stage 3's copy-drain wiring adds to its schematic figure. The error
costs under 0.2 dB of worst-band rejection (doc/failures/vector_error.rst,
previous version). The stages' own IM3 was last measured at tt on the
previous version (-64.7, -63.0 and -61.4 dBc) and was not run on this one.

Stage 3 alone, extracted
------------------------

The stage3 bench (signoff/ppf_stage3.toml) drives stage 3 from stage 2
through the 1 kohm source, loads it with 2 pF, solves stage 3's two-by-two
response from a wanted and an image run, and gives its rejection at its own
null. CI run, extracted: 35.58, 35.76 and 35.53 dB at tt, ss_cold and
ff_hot, against 35 dB (36.15, 36.30 and 35.80 dB on commit 2692176, before
its split cascode bias followed the replica's overdrive alone). Its matching repair is planned with the drawing of stages 1
and 2.

.. list-table::
   :header-rows: 1

   * - Layout figure (signoff run signoff/ppf_stage3.toml, CI run)
     - Value
   * - DRC, kit's KLayout deck
     - 0 errors (density and antenna rules not run)
   * - LVS
     - match
   * - Size
     - 169.0 by 292.3 um, 49,394 um2
   * - Extracted wiring capacitance
     - 4,701 fF (sum of the extracted capacitors in the CI run's netlist)
   * - Extracted MOS devices
     - 996 (1,578 before the cascodes went to 10 um fingers)


.. image:: ppf_stage3_layout.png

The picture is drawn from the GDS of ``make layout`` by doc/layout_plots.py
(``make plots``). Every matched group is interleaved I against Q in ABBA order, or ABBA over
BAAB in two rows, with a dummy at each row end. The 16 split capacitor
units form one common-centroid square with a dummy ring and equal top-plate
wiring. The single split copy of each half cannot share a centroid, so the
four sit mirrored about the middle of their row. The area is 2.20 times the
plan's 150 by 150 um, because the rows that carry the split, copy and
output nodes keep 0.45 um between their Metal2 lanes. With 0.25 um the
stage measured 34.4 dB at its null (doc/failures/stage3_wiring_coupling.rst).
LVS merges parallel devices before it compares, so the unit placement is
the script's placement list, not LVS's.

Bias, drawn
-----------

The core is a beta multiplier whose gm units have the length of the split
units of stages 1 and 2 (w = 3.3 um, l = 3.65 um, 10 uA a unit at tt), two
on the diode side and six on the wide side (K = 3), over a 3.6 kohm base
resistor and the trim string. The wide side's NMOS cascode XMN1 is biased
from zc, the source of a follower (XMFL) near its threshold below nbias,
which sits near the gm units' overdrive above the resistor's drop at every
corner and code; XMN13 lifts the cascode's source a little above zc, and a
12.5 kohm rppd (XRZ) sinks the follower and XMN13.

layout/ppf_bias.py draws the bias with IHP's PCells from one placement list,
unit by unit. The gm units and the core diode form one NMOS row, W W D W W
D W W about the row's middle, with XMN12 at the right, a second dummy in
its place at the left and dummies at the ends. The follower sits at the
right of the cascode row, and XRZ, in two series segments, shares the base
resistor's row. The PMOS mirror units form one row
with each output's pair centred on XMP8 and dummies at the ends, and the
PMOS cascodes another. The base resistor and the 31 trim units share one
row with a dummy at each end, and neighbouring units join head to head on
Metal1 with no via in the string. The base resistor has a row of its own.
Each of the five switches sits under the middle of the segment that it
shorts, and the start-up devices stand apart from the core. vdd and vss
straps 2 um wide stand in pairs at both sides. The mode's switched units
sit in the mirror row beside the core pairs, mirrored about XMP8, with
their cascodes beside XMP13 and XMP19; the transmission gates, pull-ups and
inverter sit at the left of the cascode rows, off the matched groups. In
the default mode iref1's centroid in the mirror row is unchanged and
iref3's is 0.14 pitch off; with the mode set they are 0.4 and 0.65 pitch
off.

.. list-table::
   :header-rows: 1

   * - Layout figure (signoff run signoff/ppf_bias.toml, CI run)
     - Value
   * - DRC, kit's KLayout deck
     - 0 errors (density and antenna rules not run)
   * - LVS
     - match
   * - Size
     - 181.0 by 140.7 um, 25,465 um2
   * - Extracted wiring capacitance
     - 783 fF (signoff's wiring figure)
   * - Extracted MOS devices
     - 145
   * - bias_startup, extracted (tt, ss_cold, ff_hot)
     - 20.04, 11.63 and 32.14 uA
   * - bias_startup_mode, extracted, mode set (tt, ss_cold, ff_hot)
     - 15.62, 9.07 and 25.04 uA


.. image:: ppf_bias_layout.png

The picture is drawn by doc/layout_plots.py from the GDS of ``make layout``
on commit 8727c9a, before the core changed; it was not drawn again.
The base resistor is drawn as one 27.6 um unit. Drawn as six series
segments it took the extracted currents about 6 % low, because each pair
of heads adds the model's head resistance and LVS merges the segments
(doc/failures/bias_layout_slips.rst). The mirror units are two fingers of
10 um each so that the well tie stays in reach. Computed from the kit's
sheet and via resistances, the strap from the base resistor to the gm
units adds about 8.8 ohm to R_bias (0.2 % at the reset code), and the
supply drop at the core is about 0.3 mV (previous drawing). The tap wiring
of each trim switch is part of its resistance (see Pole trim).

The startup bench runs two biases: one on a 1 ms ramp from 0 V with every
node at 0 V, and one on a supply that is already up, started from the
zero-current state (pbias and pcas at vdd, nbias and ncas at 0 V). The row
takes the lower current, the least of the three outputs (iref3 in the
mode). Its step is at most 0.5 us: with 2 us the ramp at ss_cold stopped on
"timestep too small" in a few of 40 runs nudged by a fraction of a degree,
with either mode and on the schematic before the mode units too. A core with no start-up injection leaves the zero
state by leakage alone at tt and ff_hot within a ramp, so only the second
case shows the start-up at every corner. The planted fault
bias_startup_drain ties the injector's drain to vss; its bias reads
0.0021, 1.3e-6 and 0.083 uA from the zero-current state at tt, ss_cold and
ff_hot (schematic), and row bias_startup catches it.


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
   * - 20 samples at tt, schematic (irr_mismatch in ppf_schematic.toml, CI run)
     - 33.40 dB (sample 7)
     - 20 of 20
   * - 20 samples at tt, stage 3 and the bias extracted (irr_mismatch in ppf.toml, CI run)
     - 35.32 dB (sample 8)
     - 20 of 20
   * - 300 samples at tt, schematic (``make mismatch`` on the sources of commit 2692176, before stage 3's split cascode bias and the bias's mode units changed; not run again)
     - 34.58 dB (sample 154)
     - 300 of 300 (100 %); 300 at or above 34 dB
   * - 20 samples at ss_cold, stage 3 and the bias extracted (``signoff sim signoff/ppf.toml ac`` while designing, not a row of the specification, which samples at tt)
     - 31.88 dB (sample 3)
     - 19 of 20
   * - 20 samples, mismatch in one block at a time (``make mismatch-stages``, schematic, previous version)
     - stage 1 35.01, stage 2 36.15, stage 3 36.97, bias 37.45 dB
     - 20 of 20 each

The mean of the 300 samples is 37.03 dB and the median 37.18 dB, against
36.90 and 36.96 dB on the version of commit 54a829f. At ss_cold one of 20
samples (sample 3) read 31.88 dB with stage 3 and the bias extracted, and
ff_hot's worst of 20 read 37.15 dB (design run, not CI). The specification
samples mismatch at tt, where the row holds; the ss_cold sample is recorded
here and was not followed up. The extracted blocks read
higher than the schematic, because extraction lists one device a finger and
each finger draws its own mismatch, which averages the multi-finger
devices.


Stage 1 sets the floor. Its split branch runs at 0.4 times the input
current with split diodes and copies of 8 um2 units, which gives back in
gate area the matching that the earlier split ratio of 1.2 bought with
current and capacitance (doc/failures/mismatch_split_ratio.rst).

Noise
-----

The noise bench integrates the filter's output noise over 4 to 12 MHz and
refers it to the input by the wanted-sequence gain. The CI run reads
188.7 uV on the schematic (ppf_schematic.toml) and 187.0 uV with stage 3
and the bias extracted (ppf.toml). The budget below is from the previous
version (``make noise-budget``, commit 44146f6), not run again. ``make noise-budget``
runs it once at tt with every block on its schematic and splits it into
each device's share (a .noise run that keeps every device's contribution),
referred to the input the same way. The shares add in power to 193.60 uV,
equal to the bench's own figure in that run; the CI run of that version,
with stage 3 and the bias extracted, read 192.8 uV. All 61 rppd resistors contribute
thermal noise (42.4 uV together).

.. list-table::
   :header-rows: 1

   * - Stage
     - Noise, uV
     - Share of the power
   * - Stage 1
     - 98.06
     - 25.7 %
   * - Stage 2
     - 110.53
     - 32.6 %
   * - Stage 3
     - 125.09
     - 41.7 %
   * - Bias
     - 0.00
     - 0 %


.. list-table::
   :header-rows: 1

   * - Device role
     - Noise, uV
     - Share of the power
   * - Split copies (PMOS)
     - 110.23
     - 32.4 %
   * - Split diodes
     - 79.48
     - 16.9 %
   * - Input diodes (PMOS)
     - 73.19
     - 14.3 %
   * - High-pass copies (PMOS)
     - 55.81
     - 8.3 %
   * - Output sources
     - 55.71
     - 8.3 %
   * - Tails
     - 47.99
     - 6.1 %
   * - Low-pass copies
     - 39.36
     - 4.1 %
   * - Subtraction copies
     - 39.10
     - 4.1 %
   * - Degeneration
     - 32.32
     - 2.8 %
   * - Loads
     - 27.38
     - 2.0 %
   * - Input pair
     - 15.41
     - 0.6 %
   * - Cascodes
     - 5.01
     - 0.1 %
   * - Split capacitors, references, CMFB
     - 0.12
     - 0 %


Stage 3's split copies and split diodes give 88.8 and 64.7 uV of its
125.1 uV, because its split branch carries 0.2 of the input current and its
LP copies multiply it by 9. The lower split ratio of stages 1 and 2 raised
their split branches' share: stage 1 went from 92.2 to 98.1 uV and stage 2
from 98.3 to 110.5 uV (same target on the design before the capacitor area
was halved, 185.8 uV in all).

The stretch row of 100 uV is out of reach inside the other rows. Stages 1
and 2 alone give sqrt(98.06^2 + 110.53^2) = 147.8 uV. A current-mode
stage's noise power at a fixed overdrive goes as one over its current, so
100 uV with the three stages scaled together takes (193.6/100)^2 = 3.7
times their current, and power_trim_ends reads 6.47 mW at code 31
against 7 mW (doc/failures/noise_stretch.rst).


Input common mode and supply
----------------------------

The benches set the input common mode and vcm from one parameter. ``make
vcm-range`` runs the filter's benches at other values at each corner's
reset and centring codes and prints signoff's own verdict on each row. On
the sources of 702ae5b (stage 3 and the bias extracted, stages 1 and 2 on
the schematic, one run a corner, code and voltage, ``design/vcm_range.py``
as ``make vcm-range`` runs it, split by corner and voltage to share the
cores) every row of the ac, tran, im3, cmloop and power benches holds at
0.55 and 0.65 V, at the reset code and at each corner's centring code. CI
runs irr_band and gain_band at ss_cold at 0.55 and 0.65 V itself
(ss_cold_cm055 and ss_cold_cm065 of signoff/ppf_far_corners.toml, see
Performance). IM3 at ss_cold and the centring code sets the lower edge, at
-46.1 dBc for 0.55 V. The range was not explored past 0.55 and 0.65 V.

Stage 3's reference takes its drain from a replica of the input devices
with its gate on vcm, so its tails copy the reference at their own drain
voltage and its null holds over the range (12.44, 12.45 and 12.46 MHz at
ss_cold for 0.55, 0.60 and 0.65 V, stage bench, schematic, sources of
34ea580). The tails of stages 1 and 2 copy a plain diode, and their nulls
still move by 1.9 % for 50 mV at ss_cold (doc/failures/tail_common_mode.rst).

.. list-table::
   :header-rows: 1

   * - Corner and code
     - vcm (V)
     - irr_band (dB)
     - gain_band (dB)
     - im3 (dBc)
     - function (dB)
     - cm_phase_margin (deg)
     - power (mW)
   * - tt, code 17
     - 0.55
     - 38.33
     - 5.11
     - -54.0
     - 42.36
     - 59.8
     - 4.52
   * - tt, code 17
     - 0.65
     - 38.50
     - 5.00
     - -53.4
     - 43.00
     - 62.5
     - 4.61
   * - ss_cold, code 17
     - 0.55
     - 37.72
     - 3.21
     - -47.2
     - 37.25
     - 62.6
     - -
   * - ss_cold, code 17
     - 0.65
     - 37.99
     - 3.22
     - -46.9
     - 37.71
     - 67.1
     - -
   * - ss_cold, code 30
     - 0.55
     - 37.64
     - 5.75
     - -46.1
     - 40.58
     - 61.5
     - -
   * - ss_cold, code 30
     - 0.65
     - 37.96
     - 5.57
     - -50.0
     - 42.63
     - 65.4
     - -
   * - ff_hot, code 17
     - 0.55
     - 37.96
     - 6.27
     - -47.7
     - 38.08
     - 57.2
     - -
   * - ff_hot, code 17
     - 0.65
     - 38.08
     - 6.15
     - -55.8
     - 38.13
     - 58.7
     - -
   * - ff_hot, code 3
     - 0.55
     - 38.59
     - 4.54
     - -52.9
     - 43.40
     - 57.8
     - -
   * - ff_hot, code 3
     - 0.65
     - 38.65
     - 4.50
     - -55.2
     - 42.42
     - 59.7
     - -


The supply figures below are from the previous version (commit 44146f6);
``make supply`` was not run on this one.

``make supply`` puts 1 V of AC on vdd with the inputs at their DC through
the 1 kohm source and gives the differential output per volt on vdd, the
worse of I and Q (stage 3 and the bias extracted, no mismatch, so the
output comes from the asymmetry of the drawn stage 3 alone; mismatch will
raise it):

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 MHz
     - 8 MHz
   * - tt
     - -60.9 dB
     - -44.6 dB
   * - ss_cold
     - -60.0 dB
     - -44.0 dB
   * - ff_hot
     - -62.0 dB
     - -45.4 dB


Crossings
---------

The crossings are the cases that the specification's ranges allow and no
locked corner holds. The four cases of signoff/ppf_far_corners.toml (each
process corner with its own passives at the other end of the temperature
range) run their image rejection, gain and transient rows in CI (see
Performance). The other rows were run at every crossing with the benches
of ``make crossings`` (ac, im3, cmloop and startup, ``signoff sim
design/crossings.toml`` at the reset code, stage 3 and the bias extracted,
sources of commit 702ae5b). The ac figures of the four far cases are the
CI run's.

.. list-table::
   :header-rows: 1

   * - Case
     - IRR (dB)
     - Gain (dB)
     - IM3 (dBc)
     - CM margin (deg)
     - Bias (uA)
   * - ff, bcs passives, -40 C, 1.32 V
     - 37.04
     - 5.95
     - -48.1
     - 58.4
     - 16.1
   * - ff, bcs passives, -40 C, 1.08 V
     - 38.59
     - 5.30
     - -47.7
     - 60.6
     - 15.8
   * - ss, wcs passives, 85 C, 1.08 V
     - 37.53
     - 3.85
     - -54.2
     - 65.3
     - 23.2
   * - ss, wcs passives, 85 C, 1.32 V
     - 37.76
     - 4.70
     - -60.3
     - 62.9
     - 23.7
   * - ff, 85 C, 1.08 V
     - 37.60
     - 5.32
     - -46.7
     - 61.2
     - 31.5
   * - ss, -40 C, 1.32 V
     - 37.79
     - 3.99
     - -47.0
     - 62.9
     - 11.9
   * - tt, -40 C
     - 38.55
     - 4.67
     - -47.5
     - 61.9
     - 13.7
   * - tt, 85 C
     - 37.89
     - 5.12
     - -56.2
     - 61.5
     - 27.2
   * - ss, -40 C, bcs passives, 1.08 V
     - 38.54
     - 4.75
     - -47.5
     - 58.1
     - 15.9
   * - ff, 85 C, wcs passives, 1.08 V
     - 38.12
     - 4.21
     - -52.8
     - 66.2
     - 22.9

Every row of the specification holds at every crossing, at the reset code
(limits 35 dB, 0 dB, -40 dBc, 55 deg and 5 uA). The rows at the trim's
other codes and in the high-rejection mode were not run at the crossings,
except the mode's image rejection at the far cases below.

The high-rejection mode at the far cases, each with the code found at 27 C
for its process, supply and passives (ac_mode, ``signoff sim
signoff/ppf.toml``, sources of 702ae5b, stage 3 and the bias extracted), reads 43.28 dB for ff with bcs
passives at -40 C and 1.32 V (code 0), 44.41 dB at 1.08 V (code 2) and
42.09 dB for ss with wcs passives at 85 C and 1.32 V (code 28), but 39.52 dB
for ss with wcs passives at 85 C and 1.08 V (code 31), where the bias's
wide-side cascode and pcas bias are in triode (see Headroom). The mode's 42
dB is therefore not held there (signoff/pending).

Headroom
--------

The headroom bench (design/crossings.toml, run with ``--schematic``) lists
Vds minus Vdsat of every MOS device at rest and of stage 3's signal devices
at the two-tone peak. ``make headroom`` runs it at tt, ff, 85 C, 1.08 V, and
at ss_cold and ff_hot at codes 0 and 31, the reset code and the centring
code; ``make crossings`` adds the two passive crossings at 1.08 V. The state
at rest is taken with the tones silenced (doc/failures/headroom_rest_tones.rst).
Start-up devices and the trim switches are left out, since they sit in
triode by design. Every device of the stages and the bias must keep 10 mV
at rest at the reset code of every corner and crossing.

``make headroom`` was not run on this version. Its bias was probed alone
(an op into three diode loads, schematic, sources of 41e5420) at tt, ss_cold
and ff_hot at codes 0, 17 and 31 and at ff, 85 C, 1.08 V and ss, 85 C, 1.08
V with wcs passives at codes 0, 17 and 31. At the rule's cases the wide
side's cascode XMN1 keeps at least 20.2 mV and the gm units at least 23.0
mV; the mirror units XMP1/XMP2 keep 3.6 mV at ss_cold and code 0, as
before. At code 31, at ff, 85 C, 1.08 V and at ss, 85 C, 1.08 V with wcs
passives, XMN1 and the pcas bias XMN12 sit 80 to 95 mV in triode. An ss
part with wcs passives trimmed at 27 C takes code 31, so such a part meets
that case in the high-rejection mode at 85 C (signoff/pending).

Runs on the sources of commit 8727c9a (schematic), in the default mode; the
high-rejection mode's cases are in its own section:

.. list-table::
   :header-rows: 1

   * - Case (least margin, mV)
     - Bias
     - Stage 1
     - Stage 2
     - Stage 3
     - Stage 3 at the peak
   * - tt
     - 24.1
     - 29.4
     - 29.4
     - 36.2
     - 73.1
   * - ss_cold, code 0
     - 6.5
     - 22.1
     - 22.1
     - 30.2
     - 75.6
   * - ss_cold, code 17
     - 12.1
     - 28.6
     - 28.6
     - 36.6
     - 47.2
   * - ss_cold, code 25 (centring)
     - 15.8
     - 31.7
     - 31.8
     - 39.8
     - 28.9
   * - ss_cold, code 31
     - 6.7
     - 29.4
     - 29.5
     - 42.5
     - 12.0
   * - ff_hot, code 0
     - 22.3
     - 5.7
     - 5.6
     - 20.1
     - -9.7
   * - ff_hot, code 8 (centring)
     - 24.1
     - 18.0
     - 18.1
     - 24.1
     - -4.5
   * - ff_hot, code 17
     - 25.8
     - 24.9
     - 25.2
     - 25.4
     - -24.2
   * - ff_hot, code 31
     - 12.0
     - 1.2
     - -0.7
     - 13.5
     - -81.9
   * - ff, 85 C, 1.08 V
     - 14.0
     - 11.9
     - 11.7
     - 13.7
     - -23.3
   * - ss, -40 C, bcs passives, 1.08 V
     - 16.9
     - 30.9
     - 31.0
     - 40.7
     - 30.2
   * - ff, 85 C, wcs passives, 1.08 V
     - 12.3
     - 15.2
     - 15.2
     - 13.7
     - 8.5

The rule holds at every corner and crossing at the reset code, with at
least 11.7 mV (stage 2 at ff, 85 C, 1.08 V), and at the centring codes.
Outside it, each in signoff/pending with its figure: the bias's wide-side
cascode XMN1 keeps 6.7 mV at ss_cold and code 31 and its PMOS mirror
units 6.5 mV at code 0; at ff_hot
and code 31 the NMOS output cascodes of stages 1 and 2 keep 1.2 and -0.7 mV
and at code 0 their split cascodes 5.7 and 5.6 mV. Stage 3's signal devices
go into triode at the two-tone peak at ff_hot and at ff, 85 C, where IM3
still reads -53.3 dBc at the reset code and -41.6 dBc at code 31 (CI run).

The split-diode drains of every stage now follow the split units' Vdsat
(doc/failures/output_cascode_top_code.rst). In stages 1 and 2 the split
units have W/L = 0.6 (w = 2.2 um, l = 3.65 um, the gate area of the earlier
w = 2 um, l = 4 um unit), and the NMOS cascode bias takes a split-unit
replica's Vgs less the Vgs of a wide follower near its threshold, with the
replica's current cascoded so that it does not follow vdd. In stage 3 the
narrow replica is two 0.68 um fingers at 40 uA over a short rppd (about
0.1 kohm), in place of one 2.9 um finger at 10 uA over 17.6 kohm and later
four 0.47 um fingers over 1.03 kohm. The earlier biases rose in proportion
to the current and left the output cascodes 44 to 80 mV inside their Vdsat
at ff_hot and code 31, where IM3 read -37.9 dBc; the 1.03 kohm version then
left stage 3's split diodes 3.3 mV at the low currents that the codes found
at 27 C give (doc/failures/stage3_cascode_low_current.rst).

The stages got their room from three changes
(doc/failures/cascode_room_at_rest.rst). The PMOS cascode bias is a short
diode from vdd whose Vsg less a cascode's follows the mirrors' Vdsat,
instead of a resistor drop that grew twice as fast as the Vdsat from
ss_cold to ff_hot. The split units run at a higher density for the same
gate area (w = 2 um, l = 4 um in stages 1 and 2 then, W/L = 0.6 now; w = 1 um, l = 1 um in
stage 3), because the room of a low-voltage cascoded diode is Vgs less the
two Vdsat and falls with the density. The CMFB shares and loads run at
0.5 uA/um. In the bias the cascode-bias diode XMP7 is now as short as the
cascodes (1.1 by 0.5 um), so that it follows them over the corners
(doc/failures/bias_cascode_share.rst).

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
   * - Split diode unit
     - w = 2.2 um, l = 3.65 um
     - w = 2.2 um, l = 3.65 um
     - w = 1 um, l = 1 um
   * - Degeneration rs
     - 6.3 kohm
     - 8.8 kohm
     - 6 kohm
   * - Split capacitor
     - 4.37 pF (four 27.0 um squares)
     - 1.87 pF (four 17.7 um squares)
     - 1.24 pF (four 14.36 um squares)
   * - Load to the star
     - 4.33 kohm
     - 5.64 kohm
     - 2 kohm
   * - CM compensation
     - 4 pF, 1 kohm
     - 4.2 pF, 1 kohm
     - 6 pF, 1 kohm


PMOS mirrors and cascodes run at 1 uA/um, the CMFB shares and loads at
0.5 uA/um. The NMOS split diodes and their copies run at 16.6 uA a square in
stages 1 and 2 (w = 2.2 um, l = 3.65 um units) and 10 uA a square in stage 3
(w = 1 um, l = 1 um), against the bias core's 11 uA a square (w = 3.3 um,
l = 3.65 um). The NMOS cascodes run at L = 0.35 um, at 0.5 uA/um in stages 1
and 2 and 1 uA/um in stage 3, and unmatched devices (cascodes, tails) use
fingers of 5 to 10 um. Every
unit of a mirror has its reference's finger width, because the kit's
current per width depends on it (doc/failures/mirror_finger_width.rst).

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
- Stage 3's reference takes its drain from a replica of the input devices
  whose gate is on vcm, so its tails copy the reference at their own drain
  voltage over the input common-mode range
  (doc/failures/tail_common_mode.rst).

Limits of this version
----------------------

Each of these stands in signoff/pending with its figure.

- The stretch rows are missed: 38.43 dB against 42 dB at typical in the
  default mode (43.70 dB in the high-rejection mode), and 188.7 uV of noise
  against 100 uV on the schematic.
- The HP/LP vector error is above the plan's 1.5 % budget in stage 2 (up to
  2.81 %) and stage 3 (up to 3.10 %, extracted) over the placement runs.
- The ideal product of the stage nulls reads 37.18 dB for ff with bcs
  passives at -40 C and 1.32 V, the worst of the placement runs, against
  the plan's 37.4 dB.
- The codes found at 27 C for ss with wcs passives and ff with bcs passives
  are the end codes 31 and 0, with no code to spare.
- At code 31 at ss, 85 C, 1.08 V with wcs passives, and at ff, 85 C, 1.08 V,
  the bias's XMN1 and XMN12 sit 80 to 95 mV in triode; an ss part with wcs
  passives trimmed at 27 C runs there in the high-rejection mode when hot.
  The bias's PMOS mirror units keep 3.6 mV at ss_cold and code 0.
- In the high-rejection mode, ss with wcs passives at 85 C and 1.08 V reads
  39.52 dB with its code found at 27 C, under the mode's 42 dB.
- irr_mismatch on the schematic reads 33.40 dB, under the plan's goal of
  34 dB (the row is 32 dB).
- ``make headroom``, ``make headroom-mode``, ``make poles-mode``, ``make
  mismatch``, ``make mismatch-mode``, ``make mode-switch``, the stages' own
  IM3 at ss_cold and ff_hot, ``make model-plots``, ``make plots`` (apart
  from the layout pictures) and ``make trim-codes`` were not run on this
  version; the sections that quote them name the commit of their run.
- The strap resistance of stage 3's split nets is not computed.
- Stages 1 and 2 are not drawn.
- ppf_trim has been through the flow as a block of its own. It is not
  placed beside the filter, its SDC loads leave out the route to the bias,
  and trim_write simulates its RTL, not its gate-level netlist.
