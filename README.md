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

All figures below are from the CI run of 2026-12-22 on commit b180242
(`bash .ci/run` in a clean clone, ending SIGNOFF OPEN for ppf and SIGNOFF
PASS for ppf_stage3). Stage 3 is drawn, and every row simulates its
extracted netlist with the bias and stages 1 and 2 on the schematic.

| Row of the specification | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Image rejection 4 to 12 MHz, stage 3 extracted (irr_band) | at least 35 dB | 38.55 | 37.85 | 38.59 |
| Image rejection, worst of 20 mismatch samples (irr_mismatch) | at least 32 dB | 35.05 | | |
| Image rejection at typical (irr_typical, stretch) | at least 42 dB | 38.55, missed | | |
| Wanted gain 4 to 12 MHz (gain_band) | at least 0 dB | 4.70 | 3.37 | 5.65 |
| IM3, 9.5 and 10.5 MHz at 50 mV peak each (im3) | at most -40 dBc | -53.6 | -47.4 | -57.1 |
| Image rejection in transient (function_typical, function) | at least 35 dB | 43.25 | 37.23 | 38.70 |
| CM loop phase margin, worst stage (cm_phase_margin) | at least 55 deg | 77.5 | 79.0 | 74.9 |
| Bias current after a 1 ms supply ramp (bias_startup) | at least 5 uA | 20.4 | 13.5 | 30.0 |
| Supply power (power) | at most 7 mW | 4.80 | | |
| Input-referred noise 4 to 12 MHz (noise, stretch) | at most 100 uV | 185.1, missed | | |
| Model against transistors (model_agreement) | at most 3 dB | not built | | |
| Pole trim logic bench, reset test, routing and slack | | not built | | |
| Stage 3 alone at its own null, extracted (stage3_null_irr) | at least 35 dB | 36.74 | 36.96 | 37.63 |

Stage 3's layout passes the kit's KLayout DRC with no error and matches its
schematic in LVS. It measures 164.5 by 253.4 um (ppf_stage3.area_um2 =
41,682 um2) with 4,956 fF of extracted wiring capacitance.

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, worst-case
passives) and ff_hot (ff, 1.32 V, 85 C, best-case passives). Rows that are not
met, and parts of the specification that are not built yet (the model, the
model fault, the digital pole trim and its logic), are listed in
`signoff/pending`. The datasheet gives the mismatch runs (300 samples), the
crossings, the pole placement and the device headroom.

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

The top cell is `ppf` in `cells/ppf.spice`. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst), and the review of the plan with the
run that covers each finding is [doc/design_review.rst](doc/design_review.rst).

## Setting up and running

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout
with IHP's PCells (it draws stage 3), Python 3 with numpy and pytest, GNU
make, and `signoff`, the project's sign-off command. Only a `signoff run` that ends in SIGNOFF PASS is signed off;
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
| `make headroom` | device margins, im3 and the CM loop at ss_cold with the bias resistor at 0.8, and at ff, 85 C, 1.08 V |
| `make mismatch` | 300 fixed-seed samples of the ac bench at tt on the schematic |
| `make mismatch-stages` | 20 samples with mismatch in one block at a time |
| `make plots` | the datasheet's curves and the layout picture |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file: ppf, ppf_bias, ppf_stage1..3 (stage 3 flat, with every unit listed), the shared stage body ppf_stage, ppf_lhfd, ppf_cmfb |
| benches/ | ngspice decks for ac, tran, im3, cmloop, startup, power, noise, stage, stage3 and headroom, measure.py and poles.py |
| layout/ | ppf_stage3.py, the klayout.db script that draws stage 3 |
| signoff/ | ppf.toml and ppf_stage3.toml, their locked limits and the pending list |
| design/ | configurations and scripts for the design aids that CI does not run |
| tests/ | tests of the project's measurement scripts, their cases, and the planted faults |
| doc/ | datasheet, review table, failure notes, plots |
