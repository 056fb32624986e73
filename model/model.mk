# The Verilog-A model of BADGE (model/badge_vga.va), compiled by OpenVAF.
# Included by the top Makefile; paths are from the project's root.
#   make model    build/model/badge_vga.osdi, which signoff loads ([spice] osdi)
#                 and the logic bench runs around the calibration logic
OPENVAF ?= openvaf
MODEL_DIR := build/model

.PHONY: model

model: $(MODEL_DIR)/badge_vga.osdi

$(MODEL_DIR)/badge_vga.osdi: model/badge_vga.va
	@mkdir -p $(MODEL_DIR)
	$(OPENVAF) model/badge_vga.va -o $@
