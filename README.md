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

All figures below are from the CI run of 2026-12-22 (`bash .ci/run` in a
clean clone, ending SIGNOFF OPEN), simulated on the schematic. No block is
drawn yet, so none of them is from an extracted layout.

| Row of the specification | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Image rejection 4 to 12 MHz (irr_band) | at least 35 dB | 37.36 | 36.48 | 37.84 |
| Image rejection, worst of 20 mismatch samples | at least 32 dB | 33.20 | | |
| Image rejection at typical (stretch) | at least 42 dB | 37.36, missed | | |
| Wanted gain 4 to 12 MHz | at least 0 dB | 4.48 | 3.16 | 5.37 |
| IM3, 9.5 and 10.5 MHz at 50 mV peak each | at most -40 dBc | -53.6 | -47.1 | -56.5 |
| Image rejection in transient (function_typical, function) | at least 35 dB | 40.12 | 37.43 | 38.65 |
| CM loop phase margin, worst stage | at least 55 deg | 75.1 | 77.4 | 75.1 |
| Bias current after a 1 ms supply ramp | at least 5 uA | 20.0 | 13.2 | 29.3 |
| Supply power | at most 7 mW | 4.30 | | |
| Input-referred noise 4 to 12 MHz (stretch) | at most 100 uV | 192.6, missed | | |
| Model against transistors | at most 3 dB | not built | | |

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, worst-case
passives) and ff_hot (ff, 1.32 V, 85 C, best-case passives). Rows that are not
met, and parts of the specification that are not built yet (the model, the
stage 3 layout, the layout and model faults, the digital pole trim), are
listed in `signoff/pending`.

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

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with numpy and pytest, GNU make, and `signoff`, the project's sign-off
command. Only a `signoff run` that ends in SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

The main job simulates the whole filter at typical and prints its image
rejection and gain:

    make sim

The tests run the project's own tests (pytest) and then `signoff run` on each
configuration in `signoff/`:

    make test

`.ci/run` installs the Python packages and calls `make test`. Other targets
are design aids: `make stage` (per-stage LP/HP figures at the three corners),
`make crossings` (the corners that the ranges allow but no locked corner
holds) and `make plots` (the datasheet's curves).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file: ppf, ppf_bias, ppf_stage1..3, the shared stage body ppf_stage, ppf_lhfd, ppf_cmfb |
| benches/ | ngspice decks for ac, tran, im3, cmloop, startup, power, noise and stage, and measure.py |
| signoff/ | ppf.toml, the locked ppf.limits.toml and the pending list |
| tests/ | tests of measure.py, their cases, and the planted faults |
| doc/ | datasheet, review table, failure notes, plots |
