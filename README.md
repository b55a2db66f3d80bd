# pucpolyphase: active polyphase IF filter on SG13G2

pucpolyphase is an active polyphase filter for the low-IF receiver on IHP
SG13G2. It takes the mixer's quadrature differential outputs, passes the
wanted sequence and rejects the image from 4 to 12 MHz. It is built from three
current-mode low-high-pass stages with staggered poles, each with its own
common-mode loop, and a constant-gm bias with a 5-bit pole trim and a
high-rejection mode, all on
sg13_lv devices, rppd resistors and cap_cmim capacitors for 1.08 to 1.32 V
and -40 to 85 C.

```
            stage 1 (3.65 MHz)    stage 2 (7.00 MHz)    stage 3 (13.08 MHz)
in_ip ----> +-------------+       +-------------+       +-------------+ ----> out_ip
in_in ----> | LHF block I |  I    | LHF block I |  I    | LHF block I | ----> out_in
in_qp ----> | LHF block Q | ====> | LHF block Q | ====> | LHF block Q | ----> out_qp
in_qn ----> | sum, R load |  Q    | sum, R load |  Q    | sum, R load | ----> out_qn
            | CMFB        |       | CMFB        |       | CMFB        |       2 pF diff
            +------^------+       +------^------+       +------^------+       on I and Q
                   | iref1               | iref2               | iref3
            +------+---------------------+---------------------+------+
            | ppf_bias: beta multiplier (rppd), trim string, start-up  |
            +------------------------------^---------------------------+
vcm (0.60 V from the receiver)              | trim0..trim4, mode from ppf_trim
goes to the CMFB of every stage
```

The poles are the stage nulls of the I blocks at tt and the reset code (the
model bench's stage runs in the CI run, stage 3 extracted, stages 1 and 2 on
the schematic).

## Results

All figures below are from one complete run of `bash .ci/run` on commit
f7844e9 in a clean clone with an empty HOME (2026-12-24), called the CI run.
In it ppf, ppf_far_corners, ppf_schematic, ppf_stage3 and ppf_bias ran to
the end and each ended SIGNOFF PASS: every row of the specification and of
the project's own configurations holds. Stage 3 and the bias are drawn, and
every row of ppf and ppf_far_corners simulates their extracted netlists
with stages 1 and 2 on the schematic. The rows of the specification run in
the default mode at the reset code of the pole trim, untrimmed.

| Row of the specification | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Image rejection 4 to 12 MHz, stage 3 and bias extracted (irr_band) | at least 35 dB | 38.43 | 37.84 | 38.04 |
| Image rejection, worst of 20 mismatch samples, schematic (irr_mismatch, ppf_schematic.toml) | at least 32 dB | 33.40 |  |  |
| Same, stage 3 and bias extracted (irr_mismatch, ppf.toml) | at least 32 dB | 35.32 |  |  |
| Image rejection at typical (irr_typical, stretch) | at least 42 dB | 38.43, missed |  |  |
| Wanted gain 4 to 12 MHz (gain_band) | at least 0 dB | 5.05 | 3.22 | 6.22 |
| IM3, 9.5 and 10.5 MHz at 50 mV peak each (im3) | at most -40 dBc | -53.4 | -46.7 | -53.3 |
| Image rejection in transient (function_typical, function) | at least 35 dB | 43.20 | 37.47 | 38.13 |
| CM loop phase margin, worst stage (cm_phase_margin) | at least 55 deg | 61.1 | 64.8 | 57.9 |
| Bias current, least of a 1 ms ramp and a start from zero current (bias_startup) | at least 5 uA | 20.0 | 11.6 | 32.1 |
| Supply power (power) | at most 7 mW | 4.56 |  |  |
| Input-referred noise 4 to 12 MHz, schematic (noise, ppf_schematic.toml, stretch) | at most 100 uV | 188.7, missed |  |  |
| Same, stage 3 and bias extracted (noise, ppf.toml, stretch) | at most 100 uV | 187.0, missed |  |  |
| Model against transistors, worst-band rejection (model_agreement) | at most 3 dB | 0.12 |  |  |
| Trim register testbench failures (logic_bench) | 0 | 0 |  |  |
| Trim register outputs unknown after reset (logic_reset) | 0 | 0 |  |  |
| Trim register routing violations (flow_violations) | 0 | 0 |  |  |
| Trim register setup and hold slack, slow corner (flow_setup_slow, flow_hold_slow) | at least 0 ns | 18.94, 0.379 |  |  |
| Trim register setup and hold slack, fast corner (flow_setup_fast, flow_hold_fast) | at least 0 ns | 19.48, 0.129 |  |  |
| Stage 3 alone at its own null, extracted (stage3_null_irr, ppf_stage3.toml) | at least 35 dB | 35.58 | 35.76 | 35.53 |
| Drawn bias alone, extracted (bias_startup, ppf_bias.toml) | at least 5 uA | 20.04 | 11.63 | 32.14 |

The same rows at the process corners with their own passives at the other
end of the temperature range, where the passives' spread and the poles'
temperature drift add (signoff/ppf_far_corners.toml, same run, reset code,
default mode, the ac bench's source and load; the transient at the two
cases where the poles spread furthest):

| Row | Limit | ff, bcs, -40 C, 1.32 V (ff_cold) | ff, bcs, -40 C, 1.08 V | ss, wcs, 85 C, 1.08 V (ss_hot) | ss, wcs, 85 C, 1.32 V |
|---|---|---|---|---|---|
| Image rejection 4 to 12 MHz (irr_band) | at least 35 dB | 37.04 | 38.59 | 37.53 | 37.76 |
| Wanted gain 4 to 12 MHz (gain_band) | at least 0 dB | 5.95 | 5.30 | 3.85 | 4.70 |
| Image rejection in transient (function) | at least 35 dB | 37.28 |  | 37.87 |  |

ss_cold with the mixer's legs and vcm at both ends of the stated input
common-mode range (same configuration and run):

| Row | Limit | ss_cold, 0.55 V (ss_cold_cm055) | ss_cold, 0.65 V (ss_cold_cm065) |
|---|---|---|---|
| Image rejection 4 to 12 MHz (irr_band) | at least 35 dB | 37.72 | 37.99 |
| Wanted gain 4 to 12 MHz (gain_band) | at least 0 dB | 3.21 | 3.22 |

So the filter holds 35 dB untrimmed at every corner of process with its
passives, supply and temperature that the specification's ranges give. At
the other crossings of those ranges every row of the specification holds
at the reset code too (datasheet, Crossings: benches of `make crossings`
run with `signoff sim` on the sources of 702ae5b, not CI).

Rows of the project's own configuration, same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Centring code found by the trim bench, against the typed code (trim_code_offset) | 0 | 17, 0 | 30, 0 | 3, 0 |
| Stage 2 null at that code against its tt reset value (trim_centring_error) | at most 1 % | 0.005 % | 0.05 % | 0.23 % |
| Image rejection 4 to 12 MHz at that code (trim_centred_irr) | at least 35 dB | 38.43 | 37.81 | 38.64 |
| Wanted gain at that code (trim_centred_gain) | at least 0 dB | 5.05 | 5.63 | 4.52 |
| IM3 at the centring code (im3_centred_*) | at most -40 dBc |  | -50.8 | -54.6 |
| CM phase margin at the centring code (cm_phase_margin_centred_*) | at least 55 deg |  | 63.4 | 58.7 |
| Gain at codes 0 and 31 (gain_trim_ends) | at least 0 dB | 2.61, 7.30 | 0.36, 5.83 | 4.17, 7.88 |
| IM3 at codes 0 and 31 (im3_trim_ends at tt, im3_trim_ends_ss_cold, im3_trim_ends_ff_hot) | at most -40 dBc | -50.0, -57.2 | -42.3, -51.2 | -54.4, -41.6 |
| Power at codes 0 and 31 (power_trim_ends) | at most 7 mW | 3.15, 6.79 |  |  |
| Transient rejection after a code is written through ppf_trim (trim_write_irr); 18 at tt, the centring code elsewhere | at least 35 dB | 42.42 | 41.67 | 42.95 |
| Reset word before the write and written word after it, errors (trim_write_code) | 0 | 0 | 0 | 0 |
| Trim register maximum-capacitance and maximum-slew violations, slow and fast corners (flow_electrical_violations) | 0 | 0 |  |  |
| Model's worst-band rejection (model_irr_band) | at least 35 dB | 38.55 |  |  |
| Start-up with the mode bit set, drawn bias (bias_startup_mode, ppf_bias.toml) | at least 5 uA | 15.62 | 9.07 | 25.04 |

The high-rejection mode, trimmed once at 27 C (rows of the project's own, same
run). Each corner runs at its own temperature with the code that the trim
search finds at 27 C with the corner's process, supply and passives:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Code found at 27 C, against the typed code (trim_code_offset_27c; at tt trim_code_offset) | 0 | 17, 0 | 31, 0 | 0, 0 |
| Image rejection 4 to 12 MHz in the mode at that code (irr_mode_*) | at least 42 dB | 43.70 | 43.37 | 43.96 |
| Wanted gain in the mode at that code (gain_mode_*) | at least 0 dB | 5.30 | 6.08 | 4.43 |
| IM3 in the mode, worst corner (im3_mode_ss_cold) | at most -40 dBc |  | -49.0 |  |
| CM phase margin in the mode, worst corner (cm_phase_margin_mode_ff_hot) | at least 55 deg |  |  | 59.9 |
| Power in the mode at code 31 (power_top_code_in_mode) | at most 7 mW | 6.37 |  |  |
| Mode bit and reset code written through ppf_trim, word errors and transient rejection (trim_write_mode_code, trim_write_mode_irr) | 0, at least 35 dB | 0, 47.92 |  |  |

Power at tt reads 4.56 mW in the default mode at code 17 and 6.79 and 6.37
mW at code 31 in the default mode and in the mode. The codes found at 27 C
for ss and ff with their passives are the two end codes of the trim, so the
range keeps no code to spare there (signoff/pending). In the mode, ss with
wcs passives at 85 C and 1.08 V reads 39.52 dB with its code found at 27 C
(31), under 42 dB, because the bias's wide-side cascode runs out of room
at that code (ac_mode by `signoff sim` on the sources of 702ae5b, stage 3
and the bias extracted, not a row; signoff/pending). The mode's worst of
20 mismatch samples was not run on this version.
Untrimmed, the mode misses the band at ss_cold and ff_hot (datasheet, from
the previous version).

The planted faults are stage 3's high-pass copies (irr_band, 29.92 to 30.86
dB over the corners), stage 2's split capacitor (model_irr_band, 29.24 dB,
the model's figure), a
capacitor unit in stage 3's layout script (LVS), the code register clocked
on the wrong edge of cs_n (logic_bench, 620 failures), and the bias's
start-up injector with its drain on vss (bias_startup). The CI run caught
all five.

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, worst-case
passives) and ff_hot (ff, 1.32 V, 85 C, best-case passives). The two stretch
rows are missed, and they stand in `signoff/pending` with every other
figure of this version that is not met or not run. The datasheet gives the
trim, the high-rejection mode, the model, the capacitor area, the mismatch
runs (300 samples), the noise budget, the crossings, the pole placement and
the device headroom.

## Area

| Block | Drawn size | Area |
|---|---|---|
| ppf_stage3 | 169.0 by 292.3 um | 49,394 um2 (LVS) |
| ppf_bias | 181.0 by 140.7 um | 25,465 um2 (LVS) |
| ppf_stage1, ppf_stage2 | not drawn | |

The filter's schematic holds 29,407 um2 of cmim (split and CMFB capacitors
of the three stages, without dummies, computed from the cells): 14,320 um2
in stage 1 (four 4.37 pF split halves and 4 pF), 7,787 um2 in stage 2 (four
1.87 pF halves and 4.2 pF) and 7,300 um2 in stage 3 (sixteen 14.36 um units
and 6 pF), against about 105,000 um2 in a passive RC polyphase network with
the poles of the previous version (within 2 % of these). The kit recommends at most 174,800 um2 of MIM on a chip
(rule MIM.gR). Stage 3's drawn dummy ring adds to its figure.

## Use

The input common mode is 0.60 V (0.55 to 0.65 V), and the common-mode
reference `vcm` is the same voltage. Every row of the ac, tran, im3, cmloop
and power benches holds at 0.55 and 0.65 V at the reset and centring codes
(`make vcm-range` on the sources of 702ae5b, see the datasheet), and CI
runs irr_band and gain_band at ss_cold at both ends. The mixer drives the filter through 1 kohm differential (500 ohm a leg), and the
filter drives 2 pF differential on each of its I and Q outputs. The wanted
channel has Q lagging I by 90 degrees.

| Port | Direction | Notes |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| in_ip, in_in, in_qp, in_qn | input | common mode 0.60 V (0.55 to 0.65 V) |
| vcm | input | equal to the input common mode, gates only |
| out_ip, out_in, out_qp, out_qn | output | common mode at vcm |
| trim0 to trim4 | input | pole trim code from ppf_trim, trim0 the LSB; reset code 17 |
| mode | input | high-rejection mode from ppf_trim at vdd, default mode at vss (reset); 15.3 fF |

The top cell is `ppf` in `cells/ppf.spice`. The pole trim code and the mode
are held by `ppf_trim` in `rtl/ppf_trim.sv`: six bits shifted on rising sclk
while cs_n is low, the mode bit first and then the code MSB first, taken
when cs_n rises if the frame had exactly six bits, and an active-low
asynchronous reset to the default mode and code 17, the one definition of
the reset code (the decks take it from `benches/trim_code.inc`, which a test
holds to the register). The centring codes, 30 at ss_cold and 3 at ff_hot,
and the high-rejection mode's codes found at 27 C, 17 at tt, 31 at ss_cold
and 0 at ff_hot, are typed once, in the rows of `signoff/ppf.toml` that run
at them. The mode is trimmed once at 27 C: a part in the mode keeps the code
that the trim search finds for it at 27 C. The datasheet is [doc/datasheet.rst](doc/datasheet.rst),
and the review of the plan with the run that covers each finding is
[doc/design_review.rst](doc/design_review.rst).

## Setting up and running

The project needs ngspice 45 (with its d_cosim and Icarus bridge), the IHP
SG13G2 kit under `$PDK_ROOT`, KLayout with IHP's PCells (it draws stage 3
and the bias), Icarus Verilog, Yosys with read_slang, the OpenROAD flow
scripts under `$FLOW_HOME` (the kit's stock flow for ppf_trim), Python 3.11
or later (the scripts read TOML with tomllib) with numpy 2 or later (they
call np.trapezoid), scipy and pytest (matplotlib for `make plots` only), GNU
make,
and `signoff`, the project's sign-off command. Its last line is the verdict:
only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`.

The main job draws stage 3 and the bias and simulates the whole filter once
at typical and the reset code, with both extracted as in `signoff/ppf.toml`.
It prints the worst-band image rejection and gain and writes the curve to
build/sim/spec/curve/tt/curve.csv (about 30 s):

    make sim

The tests run the project's own tests (pytest) and then `signoff run` on
each configuration in `signoff/`, side by side, printing each one's log and
run time and then `signoff/pending`, the list of every figure not met or not
run and every part not built:

    make test

The full rows, with the 20 mismatch samples, the trim's centring and end
codes and the planted faults, run in `make test`, or one bench at a time
with `signoff sim signoff/ppf.toml BENCH --corner tt`.

`.ci/run` checks for Python 3.11, installs numpy 2 or later, scipy and
pytest, and calls `make test`, which builds the GDS of stage 3 and the bias
(`make layout`, under build/gds, never committed) before signoff runs.

The CI run took 20.6 minutes (1233 s) on 8 cores with nothing else running:
pytest 38 s, the layouts a few seconds, then the five configurations side by
side, ppf 1187 s (its faults 77 s), ppf_far_corners 331 s, ppf_bias 133 s,
ppf_stage3 126 s and ppf_schematic 102 s. ppf's rows add up to 124.9
core-minutes over 73 runs, within the plan's budget of 150, and the longest
run is trim_write at ff_hot (5.7 minutes); its faults add 1.9 core-minutes
(`python3 design/run_times.py build/signoff/ppf/spec` and `.../faults` after
`make test`). These are wall times of each run while five configurations
shared the 8 cores, so they count the waiting too, and they vary from run
to run: clean-clone runs of 41e5420 and 2a3562f, with the same benches and
two fewer far-corner cases, took 29.8 and 34.4 minutes (188 and 219
core-minutes). ppf's netlist simulates 1,477 MOS devices (budget
2,000): the extractions of stage 3 and the bias, one a finger, and 168
schematic instances in each of stages 1 and 2 (design/device_count.py on
the CI run's netlist, as `make device-count` runs it).

Other targets are design aids, run outside CI:

| Target | What it runs |
|---|---|
| `make stage` | per-stage LP/HP figures at the three corners |
| `make poles` | the stage bench without its transient at the corners and crossings, then the pole placement of benches/poles.py with stage 3 held |
| `make crossings` | each block's shortest benches at the cases that the ranges allow and no locked corner holds |
| `make headroom` | device margins at rest and at the two-tone peak at tt, at ff, 85 C, 1.08 V, and at ss_cold and ff_hot at codes 0 and 31, the reset code and the centring code |
| `make trim-codes` | stage 2's null at every trim code at the three corners with the steps of benches/trim_steps.py, and the ac bench with the 35 dB band at every code and corner |
| `make noise-budget` | the noise bench at tt on the schematic, and each device's share by stage and role |
| `make vcm-range` | the filter's rows at other input common modes (VCM=...), at the reset and centring codes of each corner |
| `make supply` | differential output per volt on vdd at 1 and 8 MHz at the three corners |
| `make flow` | the kit's OpenROAD flow on ppf_trim, and the figures of its reports |
| `make model-plots` | the model bench at the three corners and on the schematic, and its two plots |
| `make mismatch` | 300 fixed-seed samples of the ac bench at tt on the schematic |
| `make mismatch-stages` | 20 samples with mismatch in one block at a time |
| `make plots` | the datasheet's curves (with trim-codes, mismatch and model-plots) and the layout pictures; needs matplotlib |
| `make device-count` | the MOS devices that ppf's netlist simulates (extracted fingers and schematic instances) |
| `make mode-codes` | the trim search at 27 C at the corners and crossings beside the typed codes of the high-rejection mode |
| `make poles-mode` | the stage bench in the mode at its nine cases with their codes found at 27 C, and the placement of stages 1 and 3 about stage 2 |
| `make headroom-mode` | device margins in the mode at its nine cases and at ss_cold's top code |
| `make mismatch-mode` | the mode's worst of 20 mismatch samples at tt (design/mode.toml, each run limited to 6 minutes) |
| `make mode-switch` | the filter's settling when the mode is set and cleared under an 8 MHz tone, at the three corners |
| `make mode-plots` | the datasheet's curve of both modes at tt and the mode with and without the trim; needs matplotlib |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file: ppf, ppf_bias, ppf_stage1..3 (stage 3 flat, with every unit listed), the shared stage body ppf_stage, ppf_lhfd, ppf_cmfb |
| benches/ | ngspice decks for ac, tran, im3, cmloop, startup, power, noise, stage, stage3, headroom, supply, trim_null, trim_write and mode_switch, measure.py, poles.py, noise_budget.py, centring.py, trim_steps.py, and the command benches trim.py, trim_write.py, trim_logic.py, trim_flow.py and curve.py |
| model/ | ppf_model.py, the Python model, and bench.py, its command bench |
| rtl/ | ppf_trim.sv, its testbench, reset test and d_cosim wrapper |
| flow/ | the OpenROAD flow script for ppf_trim, its settings and SDC |
| layout/ | ppf_stage3.py and ppf_bias.py, the klayout.db scripts, and placement.py, their shared helpers |
| signoff/ | ppf.toml, ppf_far_corners.toml, ppf_schematic.toml, ppf_stage3.toml and ppf_bias.toml, the locked limits and the pending list |
| design/ | configurations and scripts for the design aids that CI does not run, with device_count.py and run_times.py for the CI budget |
| tests/ | tests of the project's measurement scripts, their cases, and the planted faults |
| doc/ | datasheet, review table, failure notes, plots |
