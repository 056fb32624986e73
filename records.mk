# Records too long for CI, on the Verilog-A model (included from the top
# Makefile; paths are from the project's root).
#   make records RUN=build/signoff
#       gain against x in 0.01 steps, a long spectrum at maximum gain and the
#       calibration over seeded offsets, with the model cards of the sign-off
#       run in $(RUN)/badge (its model bench; RUN as for make datasheet);
#       results in build/records, then doc/records.md from them (failures
#       too: make fails after writing it)
RECORDS_OUT ?= build/records

.PHONY: records

records: logic model
	@status=0; $(PYTHON) scripts/records.py $(RUN)/badge $(RECORDS_OUT) gain spectrum cal || status=$$?; \
	$(PYTHON) scripts/records.py --doc $(RECORDS_OUT) && exit $$status
