# pucpolyphase: active polyphase IF filter on SG13G2

pucpolyphase is an active polyphase filter for the low-IF receiver on IHP
SG13G2. It takes the mixer's quadrature differential outputs, passes the
wanted sequence and rejects the image from 4 to 12 MHz. It is built from three
current-mode low-high-pass stages with staggered poles, each with its own
common-mode loop, and a constant-gm bias, all on sg13_lv devices, rppd
resistors and cap_cmim capacitors for 1.08 to 1.32 V and -40 to 85 C.

```
            stage 1 (3.50 MHz)    stage 2 (6.89 MHz)    stage 3 (13.55 MHz)
in_ip ----> +-------------+       +-------------+       +-------------+ ----> out_ip
in_in ----> | LHF block I |  I    | LHF block I |  I    | LHF block I | ----> out_in
in_qp ----> | LHF block Q | ====> | LHF block Q | ====> | LHF block Q | ----> out_qp
in_qn ----> | sum, R load |  Q    | sum, R load |  Q    | sum, R load | ----> out_qn
            | CMFB        |       | CMFB        |       | CMFB        |       2 pF diff
            +------^------+       +------^------+       +------^------+       on I and Q
                   | iref1               | iref2               | iref3
            +------+---------------------+---------------------+------+
            | ppf_bias: beta multiplier (rppd), start-up, 3 x 20 uA    |
            +----------------------------------------------------------+
vcm (0.60 V from the receiver) goes to the CMFB of every stage
```

## Results

All figures below are from the CI run of 2026-12-22 on commit 20b31c3
(`bash .ci/run` in a clean clone, ending SIGNOFF PASS for ppf and for
ppf_stage3). Stage 3 is drawn, and every row simulates its extracted netlist
with the bias and stages 1 and 2 on the schematic. The rows of the
specification run at the reset code of the pole trim.

| Row of the specification | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Image rejection 4 to 12 MHz, stage 3 extracted (irr_band) | at least 35 dB | 38.55 | 37.85 | 38.96 |
| Image rejection, worst of 20 mismatch samples (irr_mismatch) | at least 32 dB | 34.92 | | |
| Image rejection at typical (irr_typical, stretch) | at least 42 dB | 38.55, missed | | |
| Wanted gain 4 to 12 MHz (gain_band) | at least 0 dB | 4.67 | 3.37 | 5.60 |
| IM3, 9.5 and 10.5 MHz at 50 mV peak each (im3) | at most -40 dBc | -53.5 | -47.4 | -57.1 |
| Image rejection in transient (function_typical, function) | at least 35 dB | 43.10 | 37.25 | 39.29 |
| CM loop phase margin, worst stage (cm_phase_margin) | at least 55 deg | 77.5 | 79.0 | 75.0 |
| Bias current after a 1 ms supply ramp (bias_startup) | at least 5 uA | 20.4 | 13.5 | 29.7 |
| Supply power (power) | at most 7 mW | 4.79 | | |
| Input-referred noise 4 to 12 MHz (noise, stretch) | at most 100 uV | 185.1, missed | | |
| Model against transistors, worst-band rejection (model_agreement) | at most 3 dB | 0.03 | | |
| Trim register testbench failures (logic_bench) | 0 | 0 | | |
| Trim register outputs unknown after reset (logic_reset) | 0 | 0 | | |
| Trim register routing violations (flow_violations) | 0 | 0 | | |
| Trim register setup and hold slack, slow corner (flow_setup_slow, flow_hold_slow) | at least 0 ns | 19.11, 0.379 | | |
| Trim register setup and hold slack, fast corner (flow_setup_fast, flow_hold_fast) | at least 0 ns | 19.54, 0.126 | | |
| Stage 3 alone at its own null, extracted (stage3_null_irr) | at least 35 dB | 36.71 | 36.95 | 37.23 |

Rows of the project's own configuration, same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Centring code found by the trim bench | | 17 | 30 | 3 |
| Stage 2 null at that code against its tt reset value (trim_centring_error) | at most 1 % | 0.19 % | 0.70 % | 0.62 % |
| Image rejection 4 to 12 MHz at that code (trim_centred_irr) | at least 35 dB | 38.55 | 37.89 | 38.99 |
| Wanted gain at that code (trim_centred_gain) | at least 0 dB | 4.67 | 5.71 | 3.77 |
| IM3 at the centring code (im3_centred_*) | at most -40 dBc | | -52.3 | -54.2 |
| CM phase margin at the centring code (cm_phase_margin_centred_*) | at least 55 deg | | 79.2 | 75.8 |
| Gain at codes 0 and 31 (gain_trim_ends) | at least 0 dB | 2.17, 6.91 | | |
| IM3 at codes 0 and 31 (im3_trim_ends) | at most -40 dBc | -49.2, -57.3 | | |
| Power at codes 0 and 31 (power_trim_ends) | at most 7 mW | 3.43, 6.86 | | |
| Transient rejection after the centring code is written through ppf_trim (trim_write_irr) | at least 35 dB | 43.10 | 41.77 | 44.09 |
| Code held against the code written (trim_write_code) | 0 | 0 | 0 | 0 |
| Model's worst-band rejection (model_irr_band) | at least 35 dB | 38.58 | | |

Stage 3's layout passes the kit's KLayout DRC with no error and matches its
schematic in LVS. It measures 164.5 by 253.4 um (ppf_stage3.area_um2 =
41,682 um2) with 4,956 fF of extracted wiring capacitance. Four planted
faults are caught: stage 3's high-pass copies (function_typical), stage 2's
split capacitor (model_irr_band, the model's figure), a capacitor unit in
the layout script (LVS) and the code register clocked on the wrong edge of
cs_n (logic_bench).

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, worst-case
passives) and ff_hot (ff, 1.32 V, 85 C, best-case passives). The two stretch
rows are missed and stay listed in `signoff/pending`. The datasheet gives
the trim, the model against the transistors, the mismatch runs (300
samples), the crossings, the pole placement and the device headroom.

## Use

The input common mode is 0.60 V, and the common-mode reference `vcm` is the
same 0.60 V. The mixer drives the filter through 1 kohm differential (500 ohm
a leg), and the filter drives 2 pF differential on each of its I and Q
outputs. The wanted channel has Q lagging I by 90 degrees.

| Port | Direction | Notes |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| in_ip, in_in, in_qp, in_qn | input | common mode 0.60 V |
| vcm | input | 0.60 V, gates only |
| out_ip, out_in, out_qp, out_qn | output | common mode at vcm |
| trim0 to trim4 | input | pole trim code from ppf_trim, trim0 the LSB; reset code 17 |

The top cell is `ppf` in `cells/ppf.spice`. The pole trim code is held by
`ppf_trim` in `rtl/ppf_trim.sv`: five bits shifted MSB first on rising sclk
while cs_n is low, taken when cs_n rises if the frame had exactly five bits,
and an active-low asynchronous reset to code 17. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst), and the review of the plan with the
run that covers each finding is [doc/design_review.rst](doc/design_review.rst).

## Setting up and running

The project needs ngspice 45 (with its d_cosim and Icarus bridge), the IHP
SG13G2 kit under `$PDK_ROOT`, KLayout with IHP's PCells (it draws stage 3),
Icarus Verilog, Yosys with read_slang, the OpenROAD flow scripts under
`$FLOW_HOME` (the kit's stock flow for ppf_trim), Python 3 with numpy, scipy
and pytest (matplotlib for `make plots` only), GNU make, and `signoff`, the
project's sign-off command. Only a `signoff run` that ends in SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

The main job draws stage 3 and simulates the whole filter at typical with
stage 3 extracted, and prints its image rejection and gain:

    make sim

The tests run the project's own tests (pytest) and then `signoff run` on each
configuration in `signoff/`:

    make test

`.ci/run` installs the Python packages and calls `make test`, which builds
the stage 3 GDS (`make layout`, under build/gds, never committed) before
signoff runs. Other targets are design aids, run outside CI:

| Target | What it runs |
|---|---|
| `make stage` | per-stage LP/HP figures at the three corners |
| `make poles` | the stage bench at the corners and crossings, then the pole placement of benches/poles.py |
| `make crossings` | each block's shortest benches at the cases that the ranges allow and no locked corner holds |
| `make headroom` | device margins at ss_cold at the reset code and at its centring code 30, and at ff, 85 C, 1.08 V |
| `make trim-codes` | stage 2's null at every trim code at tt, and the ac bench with the 35 dB band at every code and corner |
| `make flow` | the kit's OpenROAD flow on ppf_trim, and the figures of its reports |
| `make model-plots` | the model bench at the three corners and on the schematic, and its two plots |
| `make mismatch` | 300 fixed-seed samples of the ac bench at tt on the schematic |
| `make mismatch-stages` | 20 samples with mismatch in one block at a time |
| `make plots` | the datasheet's curves (with trim-codes and model-plots) and the layout picture |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file: ppf, ppf_bias, ppf_stage1..3 (stage 3 flat, with every unit listed), the shared stage body ppf_stage, ppf_lhfd, ppf_cmfb |
| benches/ | ngspice decks for ac, tran, im3, cmloop, startup, power, noise, stage, stage3, headroom, trim_null and trim_write, measure.py, poles.py, and the command benches trim.py, trim_write.py, trim_logic.py and trim_flow.py |
| model/ | ppf_model.py, the Python model, and bench.py, its command bench |
| rtl/ | ppf_trim.sv, its testbench, reset test and d_cosim wrapper |
| flow/ | the OpenROAD flow script for ppf_trim, its settings and SDC |
| layout/ | ppf_stage3.py, the klayout.db script that draws stage 3 |
| signoff/ | ppf.toml and ppf_stage3.toml, their locked limits and the pending list |
| design/ | configurations and scripts for the design aids that CI does not run |
| tests/ | tests of the project's measurement scripts, their cases, and the planted faults |
| doc/ | datasheet, review table, failure notes, plots |
