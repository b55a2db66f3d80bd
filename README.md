# pucpolyphase: active polyphase IF filter on SG13G2

pucpolyphase is an active polyphase filter for the low-IF receiver on IHP
SG13G2. It takes the mixer's quadrature differential outputs, passes the
wanted sequence and rejects the image from 4 to 12 MHz. It is built from three
current-mode low-high-pass stages with staggered poles, each with its own
common-mode loop, and a constant-gm bias with a 5-bit pole trim, all on
sg13_lv devices, rppd resistors and cap_cmim capacitors for 1.08 to 1.32 V
and -40 to 85 C.

```
            stage 1 (3.77 MHz)    stage 2 (7.17 MHz)    stage 3 (12.93 MHz)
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
vcm (0.60 V from the receiver)              | trim0..trim4 from ppf_trim
goes to the CMFB of every stage
```

The poles are the stage nulls at tt and the reset code (stage bench,
``make poles`` run).

## Results

All figures below are from a run of `bash .ci/run` on commit 6cfe070
in a clean clone (2026-12-23). In it ppf_stage3 and ppf_bias ended SIGNOFF
PASS, and ppf measured every row but the tran bench at tt, which reached
signoff's 30-minute time-out while a trim sweep shared the machine; that
run was stopped during ppf's planted faults, and signoff/ppf.toml now
doubles its time-outs (patience = 2). Stage 3 and the bias are drawn, and every row simulates
their extracted netlists with stages 1 and 2 on the schematic. The rows of
the specification run at the reset code of the pole trim.

| Row of the specification | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Image rejection 4 to 12 MHz, stage 3 and bias extracted (irr_band) | at least 35 dB | 39.06 | 38.76 | 39.49 |
| Image rejection, worst of 20 mismatch samples (irr_mismatch) | at least 32 dB | 34.95 |  |  |
| Image rejection at typical (irr_typical, stretch) | at least 42 dB | 39.06, missed |  |  |
| Wanted gain 4 to 12 MHz (gain_band) | at least 0 dB | 4.96 | 3.78 | 5.75 |
| IM3, 9.5 and 10.5 MHz at 50 mV peak each (im3) | at most -40 dBc | -53.8 | -47.6 | -56.8 |
| Image rejection in transient (function_typical, function) | at least 35 dB | not measured (time-out) | 38.47 | 39.99 |
| CM loop phase margin, worst stage (cm_phase_margin) | at least 55 deg | 75.1 | 77.6 | 72.5 |
| Bias current, least of a 1 ms ramp and a start from zero current (bias_startup) | at least 5 uA | 20.4 | 13.5 | 29.7 |
| Supply power (power) | at most 7 mW | 4.53 |  |  |
| Input-referred noise 4 to 12 MHz (noise, stretch) | at most 100 uV | 192.8, missed |  |  |
| Model against transistors, worst-band rejection (model_agreement) | at most 3 dB | 0.02 |  |  |
| Trim register testbench failures (logic_bench) | 0 | 0 |  |  |
| Trim register outputs unknown after reset (logic_reset) | 0 | 0 |  |  |
| Trim register routing violations (flow_violations) | 0 | 0 |  |  |
| Trim register setup and hold slack, slow corner (flow_setup_slow, flow_hold_slow) | at least 0 ns | 19.11, 0.379 |  |  |
| Trim register setup and hold slack, fast corner (flow_setup_fast, flow_hold_fast) | at least 0 ns | 19.54, 0.126 |  |  |
| Stage 3 alone at its own null, extracted (stage3_null_irr, ppf_stage3.toml) | at least 35 dB | 36.71 | 36.92 | 37.26 |
| Drawn bias alone, extracted (bias_startup, ppf_bias.toml) | at least 5 uA | 20.38 | 13.51 | 29.68 |

Rows of the project's own configuration, same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Centring code found by the trim bench, against the typed code (trim_code_offset) | 0 | 17, 0 | 28, 0 | 6, 0 |
| Stage 2 null at that code against its tt reset value (trim_centring_error) | at most 1 % | 0.00 % | 0.72 % | 0.27 % |
| Image rejection 4 to 12 MHz at that code (trim_centred_irr) | at least 35 dB | 39.06 | 38.66 | 39.55 |
| Wanted gain at that code (trim_centred_gain) | at least 0 dB | 4.96 | 5.65 | 4.37 |
| IM3 at the centring code (im3_centred_*) | at most -40 dBc |  | -51.5 | -54.8 |
| CM phase margin at the centring code (cm_phase_margin_centred_*) | at least 55 deg |  | 77.2 | 73.1 |
| Gain at codes 0 and 31 (gain_trim_ends) | at least 0 dB | 2.64, 7.11 |  |  |
| IM3 at codes 0 and 31 (im3_trim_ends) | at most -40 dBc | -49.6, -57.6 |  |  |
| Power at codes 0 and 31 (power_trim_ends) | at most 7 mW | 3.25, 6.47 |  |  |
| Transient rejection after a code is written through ppf_trim (trim_write_irr); 18 at tt, the centring code elsewhere | at least 35 dB | 44.24 | 44.48 | 45.69 |
| Reset code before the write and written code after it, errors (trim_write_code) | 0 | 0 | 0 | 0 |
| Model's worst-band rejection (model_irr_band) | at least 35 dB | 39.08 |  |  |

The planted faults are stage 3's high-pass copies (function_typical),
stage 2's split capacitor (model_irr_band, the model's figure), a capacitor
unit in stage 3's layout script (LVS), the code register clocked on the
wrong edge of cs_n (logic_bench), and the bias's start-up injector with its
drain on vss (bias_startup). In the run named above ppf_stage3 and ppf_bias
caught theirs; the run was stopped before ppf's three were judged, and
stage 2's split capacitor was run by hand on a patched copy (model 30.07 dB
at tt, against 35 dB).

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, worst-case
passives) and ff_hot (ff, 1.32 V, 85 C, best-case passives). The two stretch
rows are missed, and they stand in `signoff/pending` with every other
figure of this version that is not met. The datasheet gives the trim, the
model, the capacitor area, the mismatch runs (300 samples), the noise
budget, the input common-mode range, the crossings, the pole placement and
the device headroom.

## Area

| Block | Drawn size | Area |
|---|---|---|
| ppf_stage3 | 164.5 by 253.4 um | 41,682 um2 (LVS) |
| ppf_bias | 177.0 by 116.3 um | 20,578 um2 (LVS) |
| ppf_stage1, ppf_stage2 | not drawn | |

The filter's schematic holds 44,217 um2 of cmim (split and CMFB capacitors
of the three stages, without dummies): 23,360 um2 in stage 1, 12,693 um2 in
stage 2 and 8,164 um2 in stage 3, against 115,763 um2 before stages 1 and 2
were re-sized and about 105,000 um2 in a passive RC polyphase network with
the same poles. The kit recommends at most 174,800 um2 of MIM on a chip
(rule MIM.gR). Stage 3's drawn dummy ring adds to its figure.

## Use

The input common mode is 0.60 V, and the common-mode reference `vcm` is the
same voltage. The rows hold from 0.55 to 0.65 V (see the datasheet). The
mixer drives the filter through 1 kohm differential (500 ohm a leg), and the
filter drives 2 pF differential on each of its I and Q outputs. The wanted
channel has Q lagging I by 90 degrees.

| Port | Direction | Notes |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| in_ip, in_in, in_qp, in_qn | input | common mode 0.60 V |
| vcm | input | equal to the input common mode, gates only |
| out_ip, out_in, out_qp, out_qn | output | common mode at vcm |
| trim0 to trim4 | input | pole trim code from ppf_trim, trim0 the LSB; reset code 17 |

The top cell is `ppf` in `cells/ppf.spice`. The pole trim code is held by
`ppf_trim` in `rtl/ppf_trim.sv`: five bits shifted MSB first on rising sclk
while cs_n is low, taken when cs_n rises if the frame had exactly five bits,
and an active-low asynchronous reset to code 17. The centring codes, 28 at
ss_cold and 6 at ff_hot, are typed once, in the rows of `signoff/ppf.toml`
that run at them. The datasheet is [doc/datasheet.rst](doc/datasheet.rst),
and the review of the plan with the run that covers each finding is
[doc/design_review.rst](doc/design_review.rst).

## Setting up and running

The project needs ngspice 45 (with its d_cosim and Icarus bridge), the IHP
SG13G2 kit under `$PDK_ROOT`, KLayout with IHP's PCells (it draws stage 3
and the bias), Icarus Verilog, Yosys with read_slang, the OpenROAD flow
scripts under `$FLOW_HOME` (the kit's stock flow for ppf_trim), Python 3
with numpy, scipy and pytest (matplotlib for `make plots` only), GNU make,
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
run time:

    make test

The full rows, with the 20 mismatch samples, the trim's centring and end
codes and the planted faults, run in `make test`, or one bench at a time
with `signoff sim signoff/ppf.toml BENCH --corner tt`.

`.ci/run` installs the Python packages and calls `make test`, which builds
the GDS of stage 3 and the bias (`make layout`, under build/gds, never
committed) before signoff runs. In the run named above, ppf_stage3 took
127 s and ppf_bias 65 s beside ppf, whose rows took 50 minutes with a trim
sweep on three cores beside them (the earlier filter alone took 23 minutes
on 8 cores).

Other targets are design aids, run outside CI:

| Target | What it runs |
|---|---|
| `make stage` | per-stage LP/HP figures at the three corners |
| `make poles` | the stage bench without its transient at the corners and crossings, then the pole placement of benches/poles.py with stage 3 held |
| `make crossings` | each block's shortest benches at the cases that the ranges allow and no locked corner holds |
| `make headroom` | device margins at ss_cold at the reset code, its centring code and code 31, and at ff, 85 C, 1.08 V |
| `make trim-codes` | stage 2's null at every trim code at tt, and the ac bench with the 35 dB band at every code and corner |
| `make noise-budget` | the noise bench at tt on the schematic, and each device's share by stage and role |
| `make vcm-range` | the filter's rows at other input common modes (VCM=...), at the reset and centring codes of each corner |
| `make supply` | differential output per volt on vdd at 1 and 8 MHz at the three corners |
| `make flow` | the kit's OpenROAD flow on ppf_trim, and the figures of its reports |
| `make model-plots` | the model bench at the three corners and on the schematic, and its two plots |
| `make mismatch` | 300 fixed-seed samples of the ac bench at tt on the schematic |
| `make mismatch-stages` | 20 samples with mismatch in one block at a time |
| `make plots` | the datasheet's curves (with trim-codes and model-plots) and the layout pictures |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file: ppf, ppf_bias, ppf_stage1..3 (stage 3 flat, with every unit listed), the shared stage body ppf_stage, ppf_lhfd, ppf_cmfb |
| benches/ | ngspice decks for ac, tran, im3, cmloop, startup, power, noise, stage, stage3, headroom, supply, trim_null and trim_write, measure.py, poles.py, noise_budget.py, centring.py, and the command benches trim.py, trim_write.py, trim_logic.py, trim_flow.py and curve.py |
| model/ | ppf_model.py, the Python model, and bench.py, its command bench |
| rtl/ | ppf_trim.sv, its testbench, reset test and d_cosim wrapper |
| flow/ | the OpenROAD flow script for ppf_trim, its settings and SDC |
| layout/ | ppf_stage3.py and ppf_bias.py, the klayout.db scripts, and placement.py, their shared helpers |
| signoff/ | ppf.toml, ppf_stage3.toml and ppf_bias.toml, their locked limits and the pending list |
| design/ | configurations and scripts for the design aids that CI does not run |
| tests/ | tests of the project's measurement scripts, their cases, and the planted faults |
| doc/ | datasheet, review table, failure notes, plots |
