CONFIG := signoff/ppf.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim $(CONFIG)

.PHONY: sim test pytest signoff stage crossings plots

# MAIN JOB: the whole filter at typical
sim:
	$(SIM) ac --corner tt

# WHAT CI RUNS
test: pytest signoff

# pytest exits 5 when it collects nothing, which must fail here too
pytest:
	python3 -m pytest -q -p no:cacheprovider tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

# DESIGN AIDS
stage:
	$(SIM) stage --corner tt,ss_cold,ff_hot

# Corners that the specification's ranges allow but no locked corner holds.
crossings:
	$(SIM) ac im3 stage --corner ff_hot --at vdd=1.08
	$(SIM) ac im3 stage --corner ss_cold --at vdd=1.32
	$(SIM) ac im3 --corner tt --at temp=-40,85

plots:
	$(SIM) ac --corner tt,ss_cold,ff_hot --samples 0 --out build/plots
	python3 doc/plots.py build/plots doc
