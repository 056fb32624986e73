# BADGE's datasheet (included from the top Makefile; paths are from the
# project's root).
#   make datasheet-curves   the datasheet's curve benches (curve_ac, curve_thd,
#                           curve_noise, curve_cal: benches/curves/) at tt, through
#                           signoff sim, into $(CURVES), with the file RUN that
#                           names the commit they ran on (commit= and tree=
#                           lines: scripts/datasheet.py refuses curves of a
#                           dirty tree or of another commit than the run's)
#   make datasheet RUN=build/signoff RUN_NAME="CI run of commit abc1234"
#                           doc/datasheet.md and doc/plots/*.png from the sign-off
#                           run in $(RUN)/badge and $(RUN)/core and the curves in
#                           $(CURVES); fails, naming the input, when a section's
#                           input is missing
#   make recal-sweep        the recalibration sweep (bench curve_recal, 10 samples
#                           at tt, outside CI) into $(SWEEP), and its summary
#                           doc/recal_sweep.csv and doc/plots/recal_sweep.png
#                           (scripts/recal_sweep.py; doc/recal_sweep.md records
#                           the run and what it found; about 11 minutes of one
#                           core)
#   make datasheet-draft RUN=... RUN_NAME=...
#                           the same into build/datasheet-draft/, with missing
#                           sections marked as gaps (never into doc/)
# CURVES_CONFIG is the configuration that lists the curve benches
# (signoff/badge.toml; a copy that includes it while they are not there yet).
RUN ?= build/signoff
RUN_NAME ?=
CURVES ?= build/signoff/curves
CURVES_CONFIG ?= signoff/badge.toml
CURVE_BENCHES := curve_ac curve_thd curve_noise curve_cal
DATASHEET_ARGS = --run-name "$(RUN_NAME)" --badge $(RUN)/badge --core $(RUN)/core --curves $(CURVES)

SWEEP ?= build/signoff/sweep

.PHONY: datasheet datasheet-curves datasheet-draft recal-sweep

recal-sweep: logic model layout
	$(SIGNOFF) sim $(CURVES_CONFIG) curve_recal --corner tt --samples 10 -j 2 --out $(SWEEP)
	$(PYTHON) scripts/recal_sweep.py $(SWEEP)/spec/curve_recal \
		--run "signoff sim signoff/badge.toml curve_recal --corner tt --samples 10 -j 2 (seed 1, extracted core) on commit $$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain)" || echo ' with uncommitted changes')" \
		--csv doc/recal_sweep.csv --png doc/plots/recal_sweep.png

datasheet-curves: logic model layout
	$(SIGNOFF) sim $(CURVES_CONFIG) $(CURVE_BENCHES) --corner tt -j 2 --out $(CURVES)
	@tree=clean; test -z "$$(git status --porcelain)" || tree=dirty; \
	{ echo "signoff sim at tt on commit $$(git rev-parse --short HEAD)$$( [ $$tree = clean ] || echo ' with uncommitted changes'), $$(date -u +%Y-%m-%d)"; \
	  echo "commit=$$(git rev-parse HEAD)"; echo "tree=$$tree"; } > $(CURVES)/RUN
	@cat $(CURVES)/RUN

datasheet:
	@test -n "$(RUN_NAME)" || { echo "make datasheet: give RUN_NAME, the name of the sign-off run in $(RUN) (e.g. RUN_NAME=\"CI run of commit abc1234\")" >&2; exit 1; }
	$(PYTHON) scripts/datasheet.py $(DATASHEET_ARGS) --out doc/datasheet.md --plots doc/plots

datasheet-draft:
	@test -n "$(RUN_NAME)" || { echo "make datasheet-draft: give RUN_NAME, the name of the sign-off run in $(RUN)" >&2; exit 1; }
	$(PYTHON) scripts/datasheet.py $(DATASHEET_ARGS) --out build/datasheet-draft/datasheet.md \
		--plots build/datasheet-draft/plots --draft
