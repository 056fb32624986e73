# BADGE: build, the main job and the tests.
#   make          the ac bench at tt through signoff: gain and bandwidth at each x
#   make test     the project's own tests (what .ci/run calls)
#   make gmid     gm/ID tables of the four devices at the four corners (build/gmid)
#   make size     the sizing script's table of each block's devices
#   make logic    the calibration logic for d_cosim (build/logic/badge_cal.vvp)
#   make model    the Verilog-A model, compiled (build/model/badge_vga.osdi)
#   make signoff  the whole sign-off, every configuration in signoff/
#   make layout   badge_core's GDS (build/layout), make layout-png its picture
#   make crossings  each block's shortest bench at the crossings, and the calibration
#                   with mismatch at the supply and temperature crossings, outside CI
#   make datasheet-curves  the datasheet's curve benches at tt
#   make datasheet RUN=... RUN_NAME="..."  doc/datasheet.md and its plots
#   make recal-sweep  the recalibration sweep at tt, outside CI (doc/recal_sweep.md)
#   make records RUN=...  records too long for CI, on the model (doc/records.md)
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/badge.limits.toml,$(CONFIGS))

.PHONY: all ac test pytest gmid size signoff clean

all: ac

include rtl/logic.mk
include model/model.mk

# (at the input CM of 1.0 V alone: the rows at the CM's ends would add two runs)
ac: logic model layout
	$(SIGNOFF) sim signoff/badge.toml ac --corner tt --at vicm=1.0
	@grep -h '^acpt' build/signoff/badge.sim.ac/spec/ac/tt_vicm_1.0/run.log | sed 's/^acpt /  /'

gmid: build/gmid/tt.csv

build/gmid/tt.csv: sizing/gmid.py
	$(PYTHON) sizing/gmid.py build/gmid

size: gmid
	$(PYTHON) sizing/size.py

test: logic model pytest logic-bench

pytest: gmid
	$(PYTHON) -m pytest -q tests

signoff: logic model layout
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build

include layout/layout.mk
include datasheet.mk
include records.mk

# Each block's shortest bench at the specification's crossings, and the
# calibration with mismatch at the crossings of supply and temperature
# (outside CI: crossings/ is not under signoff/); the tables go to
# doc/crossings.md.
.PHONY: crossings
# Both configurations run, each table is kept for a failed run too, and make
# still fails with either.
crossings: logic layout
	@status=0; $(SIGNOFF) run crossings/crossings.toml || status=$$?; \
	cp build/signoff/crossings/spec/table.md build/crossings-table.md || status=1; \
	$(SIGNOFF) run crossings/calibration.toml || status=$$?; \
	cp build/signoff/calibration/spec/table.md build/calibration-table.md || status=1; \
	exit $$status
