CONFIG := signoff/ppf.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim $(CONFIG)

.PHONY: sim test pytest signoff stage crossings poles headroom plots

# MAIN JOB: the whole filter at typical and the reset code, as signoff/ppf.toml simulates it
AIDS := signoff sim design/aids.toml
sim: layout
	$(AIDS) curve --corner tt -j 1 --out build/sim
	@echo "curve in build/sim/spec/curve/tt/curve.csv"

# WHAT CI RUNS
test: pytest signoff

# pytest exits 5 when it collects nothing, which must fail here too
pytest:
	python3 -m pytest -q -p no:cacheprovider tests

# The configurations run side by side, since the drawn blocks' DRC is single-threaded. Each log
# is printed whole once all have ended, with its run time, then the pending list; any failure,
# or a pending list that can't be read, fails the target.
signoff: layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@mkdir -p build/runs
	@pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( start=$$(date +%s); signoff run $$config > build/runs/$$name.log 2>&1; status=$$?; \
	    echo "signoff run $$config: exit $$status after $$(( $$(date +%s) - start )) s" >> build/runs/$$name.log; \
	    exit $$status ) & pids="$$pids $$!"; \
	done; \
	failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/runs/$$name.log; done; \
	echo "== signoff/pending: figures not met or not run, and parts not built"; \
	cat signoff/pending || failed=1; \
	exit $$failed

# LAYOUTS OF THE DRAWN BLOCKS
.PHONY: layout
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
layout:
	@mkdir -p build/gds
	$(KLAYOUT) layout/ppf_stage3.py
	$(KLAYOUT) layout/ppf_bias.py

# DESIGN AIDS
stage:
	$(SIM) stage --corner tt,ss_cold,ff_hot

# Corners that the specification's ranges allow but no locked corner holds. The passives
# against the transistors (ss_bcs, ff_wcs) are corners of design/crossings.toml, outside CI.
CROSS := signoff sim design/crossings.toml
CROSS_BENCHES := ac im3 stage startup cmloop
crossings:
	$(CROSS) $(CROSS_BENCHES) --corner ff_hot --at vdd=1.08 --samples 0 --out build/crossings/ff_hot_1v08 -j 3
	$(CROSS) $(CROSS_BENCHES) --corner ss_cold --at vdd=1.32 --samples 0 --out build/crossings/ss_cold_1v32 -j 3
	$(CROSS) $(CROSS_BENCHES) --corner tt --at temp=-40,85 --samples 0 --out build/crossings/tt_temp -j 3
	$(CROSS) $(CROSS_BENCHES) --corner ss_bcs,ff_wcs --samples 0 --out build/crossings/passives -j 3
	$(CROSS) headroom --schematic --corner ff_hot,ss_bcs,ff_wcs --at vdd=1.08 --out build/crossings/headroom -j 3

# Stage poles for the worst of the locked corners and the crossings, from the stage bench's AC part
# (tran=0). Stage 3 is drawn, so its pole stays where its layout puts it.
poles:
	$(CROSS) stage --corner tt,ss_cold,ff_hot,ss_bcs,ff_wcs --at tran=0 --out build/poles/corners -j 3
	$(CROSS) stage --corner ff_hot --at vdd=1.08 --at tran=0 --out build/poles/ff_hot_1v08 -j 3
	$(CROSS) stage --corner ss_cold --at vdd=1.32 --at tran=0 --out build/poles/ss_cold_1v32 -j 3
	$(CROSS) stage --corner tt --at temp=-40,85 --at tran=0 --out build/poles/tt_temp -j 3
	python3 benches/poles.py --hold 3 build/poles/*/spec/stage

# Device margins at tt, at ss_cold and ff_hot at the end codes, the reset code and the centring
# code, and at ff, 85 C, 1.08 V
CENTRING_CODE_SS_COLD = $(or $(shell python3 benches/centring.py ss_cold),$(error no centring code for ss_cold in signoff/ppf.toml))
CENTRING_CODE_FF_HOT = $(or $(shell python3 benches/centring.py ff_hot),$(error no centring code for ff_hot in signoff/ppf.toml))
RESET_CODE = $(or $(shell python3 benches/centring.py tt),$(error no reset code in rtl/ppf_trim.sv))
headroom:
	$(CROSS) headroom --schematic --corner ss_cold --at code=0,$(RESET_CODE),$(CENTRING_CODE_SS_COLD),31 --out build/headroom/ss_cold -j 4
	$(CROSS) headroom --schematic --corner ff_hot --at code=0,$(RESET_CODE),$(CENTRING_CODE_FF_HOT),31 --out build/headroom/ff_hot -j 4
	$(CROSS) headroom --schematic --corner tt --out build/headroom/tt -j 1
	$(CROSS) headroom --schematic --corner ff_hot --at vdd=1.08 --out build/headroom/ff_hot_1v08 -j 1

# HIGH-REJECTION MODE, OUTSIDE CI
# The mode runs each case at its own temperature with the code that the trim search finds at 27 C
# with the case's process, supply and passives. The locked corners' codes are typed in the mode's
# rows of signoff/ppf.toml, the crossings' here; make mode-codes runs the searches at 27 C beside
# the typed codes, and each run's code_offset must read 0.
MODE_CODE_TT = $(or $(shell python3 benches/centring.py --mode tt),$(error no mode code for tt in signoff/ppf.toml))
MODE_CODE_SS_COLD = $(or $(shell python3 benches/centring.py --mode ss_cold),$(error no mode code for ss_cold in signoff/ppf.toml))
MODE_CODE_FF_HOT = $(or $(shell python3 benches/centring.py --mode ff_hot),$(error no mode code for ff_hot in signoff/ppf.toml))
MODE_CODE_SS_BCS := 8
MODE_CODE_FF_WCS := 27
MODE_CODE_FF_HOT_1V08 := 2
MODE_CODE_SS_COLD_1V32 := 28
MODE := --at mode=1
MODE_STAGE := $(CROSS) stage $(MODE) --at tran=0

.PHONY: mode-codes poles-mode headroom-mode mismatch-mode mode-plots
mode-codes: layout
	$(SIM) trim --corner ss_cold,ff_hot --at temp=27 --out build/mode/codes/locked -j 2
	$(CROSS) trim --corner ss_bcs --at temp=27 --at typed=$(MODE_CODE_SS_BCS) --out build/mode/codes/ss_bcs -j 1
	$(CROSS) trim --corner ff_wcs --at temp=27 --at typed=$(MODE_CODE_FF_WCS) --out build/mode/codes/ff_wcs -j 1
	$(CROSS) trim --corner ff_hot --at temp=27 --at vdd=1.08 --at typed=$(MODE_CODE_FF_HOT_1V08) --out build/mode/codes/ff_hot_1v08 -j 1
	$(CROSS) trim --corner ss_cold --at temp=27 --at vdd=1.32 --at typed=$(MODE_CODE_SS_COLD_1V32) --out build/mode/codes/ss_cold_1v32 -j 1

# Stage nulls in the mode at its nine cases, and the placement of stages 1 and 3 about stage 2
poles-mode: layout
	$(MODE_STAGE) --corner tt --at code=$(MODE_CODE_TT) --out build/poles_mode/tt -j 1
	$(MODE_STAGE) --corner tt --at code=$(MODE_CODE_TT) --at temp=-40,85 --out build/poles_mode/tt_temp -j 2
	$(MODE_STAGE) --corner ss_cold --at code=$(MODE_CODE_SS_COLD) --out build/poles_mode/ss_cold -j 1
	$(MODE_STAGE) --corner ff_hot --at code=$(MODE_CODE_FF_HOT) --out build/poles_mode/ff_hot -j 1
	$(MODE_STAGE) --corner ss_bcs --at code=$(MODE_CODE_SS_BCS) --out build/poles_mode/ss_bcs -j 1
	$(MODE_STAGE) --corner ff_wcs --at code=$(MODE_CODE_FF_WCS) --out build/poles_mode/ff_wcs -j 1
	$(MODE_STAGE) --corner ff_hot --at vdd=1.08 --at code=$(MODE_CODE_FF_HOT_1V08) --out build/poles_mode/ff_hot_1v08 -j 1
	$(MODE_STAGE) --corner ss_cold --at vdd=1.32 --at code=$(MODE_CODE_SS_COLD_1V32) --out build/poles_mode/ss_cold_1v32 -j 1
	python3 benches/poles.py --hold 2 build/poles_mode/*/spec/stage

# Device margins in the mode at its nine cases, and at ss_cold's top code
MODE_HEADROOM := $(CROSS) headroom --schematic $(MODE)
headroom-mode:
	$(MODE_HEADROOM) --corner tt --at code=$(MODE_CODE_TT) --at temp=-40,27,85 --out build/headroom_mode/tt -j 3
	$(MODE_HEADROOM) --corner ss_cold --at code=$(MODE_CODE_SS_COLD),31 --out build/headroom_mode/ss_cold -j 2
	$(MODE_HEADROOM) --corner ff_hot --at code=$(MODE_CODE_FF_HOT) --out build/headroom_mode/ff_hot -j 1
	$(MODE_HEADROOM) --corner ss_bcs --at code=$(MODE_CODE_SS_BCS) --out build/headroom_mode/ss_bcs -j 1
	$(MODE_HEADROOM) --corner ff_wcs --at code=$(MODE_CODE_FF_WCS) --out build/headroom_mode/ff_wcs -j 1
	$(MODE_HEADROOM) --corner ff_hot --at vdd=1.08 --at code=$(MODE_CODE_FF_HOT_1V08) --out build/headroom_mode/ff_hot_1v08 -j 1
	$(MODE_HEADROOM) --corner ss_cold --at vdd=1.32 --at code=$(MODE_CODE_SS_COLD_1V32) --out build/headroom_mode/ss_cold_1v32 -j 1

# The datasheet's curve of both modes at tt, and the mode at ss_cold and ff_hot with and without the
# trim. The default-mode and untrimmed curves miss the mode's rows by design, so signoff's verdict is
# ignored here; the plot script fails on any run that left no curve.
mode-plots: layout
	-$(SIM) ac_mode --corner tt --at code=$(MODE_CODE_TT) --at mode=0,1 --samples 0 --out build/mode_plots/tt -j 2
	-$(SIM) ac_mode --corner ss_cold $(MODE) --at code=$(MODE_CODE_SS_COLD),17 --samples 0 --out build/mode_plots/ss_cold -j 2
	-$(SIM) ac_mode --corner ff_hot $(MODE) --at code=$(MODE_CODE_FF_HOT),17 --samples 0 --out build/mode_plots/ff_hot -j 2
	python3 doc/mode_plots.py build/mode_plots doc

# 20 fixed-seed samples in the mode at tt, by the mode's own ac bench and its run-time limit
mismatch-mode: layout
	signoff sim design/mode.toml ac_mode --corner tt $(MODE) --at code=$(MODE_CODE_TT) --samples 20 \
	  --out build/mismatch_mode -j $(MISMATCH_CORES)
	python3 design/mismatch_summary.py build/mismatch_mode/spec/values.csv --samples 20 \
	  --row irr_mismatch_mode --at-least 42 --label mode

plots: layout trim-codes model-plots
	$(SIM) ac --corner tt,ss_cold,ff_hot --samples 0 --out build/plots
	python3 doc/plots.py build/plots doc
	python3 doc/trim_plots.py build/trim doc
	$(KLAYOUT) doc/layout_plots.py

# NOISE BUDGET, OUTSIDE CI
# One noise run of the whole filter at tt on the schematic, each device's share by stage and role
.PHONY: noise-budget
noise-budget:
	$(SIM) noise --corner tt --schematic -j 1 --out build/noise_budget
	python3 benches/noise_budget.py build/noise_budget/spec/noise/tt --detail

# INPUT COMMON MODE AND SUPPLY REJECTION, OUTSIDE CI
# The rows of the filter's benches at other input common modes, at the reset code and the centring
# code of each corner, and the differential output per volt on vdd.
.PHONY: vcm-range supply
VCM := 0.55,0.65
VCM_BENCHES := ac,tran,im3,cmloop,power
vcm-range: layout
	python3 design/vcm_range.py --vcm $(VCM) --benches $(VCM_BENCHES) --out build/vcm -j 2

supply: layout
	$(AIDS) supply --corner tt,ss_cold,ff_hot -j 2 --out build/supply

# MODE CHANGE, OUTSIDE CI
# Settling of the output common mode and the wanted amplitude after the high-rejection mode is set
# and cleared under an 8 MHz tone, at each corner's code found at 27 C
.PHONY: mode-switch
mode-switch: layout
	$(AIDS) mode_switch --corner tt --at code=$(MODE_CODE_TT) --out build/mode_switch/tt -j 1
	$(AIDS) mode_switch --corner ss_cold --at code=$(MODE_CODE_SS_COLD) --out build/mode_switch/ss_cold -j 1
	$(AIDS) mode_switch --corner ff_hot --at code=$(MODE_CODE_FF_HOT) --out build/mode_switch/ff_hot -j 1

# MISMATCH, OUTSIDE CI
# 300 fixed-seed samples of the whole filter on the schematic, and 20 with mismatch in one block
# at a time
.PHONY: mismatch mismatch-stages
MISMATCH_CELLS := ppf_bias ppf_stage1 ppf_stage2 ppf_stage3
MISMATCH_BLOCKS := stage1:ppf_stage1 stage2:ppf_stage2 stage3:ppf_stage3 bias:ppf_bias
MISMATCH_CORES := 3

mismatch:
	$(SIM) ac --corner tt --samples 300 --schematic --out build/mismatch -j $(MISMATCH_CORES)
	python3 design/mismatch_summary.py build/mismatch/spec/values.csv --samples 300

mismatch-stages:
	@set -e; for block in $(MISMATCH_BLOCKS); do \
	  label=$${block%%:*}; cell=$${block#*:}; \
	  python3 design/quiet_cells.py --cells $(MISMATCH_CELLS) --noisy $$cell \
	    --out build/mismatch_stages/cells/$$label; \
	  signoff sim design/mismatch.toml ac --corner tt --samples 20 -D noisy=$$label \
	    --out build/mismatch_stages/runs/$$label -j $(MISMATCH_CORES); \
	done
	@for block in $(MISMATCH_BLOCKS); do \
	  label=$${block%%:*}; \
	  python3 design/mismatch_summary.py build/mismatch_stages/runs/$$label/spec/values.csv \
	    --samples 20 --label $$label || exit 1; \
	done

# POLE TRIM LOGIC
# The register through the kit's OpenROAD flow, and the reports' figures
.PHONY: flow
flow:
	flow/flow.sh build/flow
	python3 benches/trim_flow.py --read build/flow

# POLE TRIM SWEEP, OUTSIDE CI
# Stage 2's null and the trim steps at every code, and the 35 dB band and band rows at every code,
# at the three corners.
.PHONY: trim-codes
TRIM_CODES := $(shell seq -s, 0 31)
TRIM_CORES := 2
trim-codes: layout
	$(CROSS) trim_null --corner tt,ss_cold,ff_hot --at code=$(TRIM_CODES) --out build/trim/null -j $(TRIM_CORES)
	python3 benches/trim_steps.py build/trim/null/spec/trim_null
	$(CROSS) band --corner tt,ss_cold,ff_hot --at code=$(TRIM_CODES) --samples 0 --out build/trim/band -j $(TRIM_CORES)

# MODEL PLOTS, OUTSIDE CI
# The model against the transistors at the three corners, and the model's mismatch spread on the
# schematic beside the 300 samples of 'make mismatch'.
.PHONY: model-plots
model-plots: layout mismatch
	$(SIM) model --corner tt,ss_cold,ff_hot --out build/model/plots -j 1
	$(SIM) model --corner tt --schematic --out build/model/plots_schematic -j 1
	python3 doc/model_plots.py build/model/plots/spec/model build/model/plots_schematic/spec/model/tt \
	  build/mismatch/spec/values.csv doc

# SIMULATED DEVICE COUNT
# MOS devices of the whole filter as ppf.toml simulates it: extracted fingers of the drawn blocks and
# schematic instances of the others
.PHONY: device-count
device-count: layout
	$(SIM) power --corner tt -j 1 --out build/devices
	python3 design/device_count.py build/devices/spec/power/tt/cells.spice cells/ppf.spice --top ppf
