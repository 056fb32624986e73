# Calibration logic: Icarus builds for the d_cosim wrapper and the logic bench.
# Included by the top Makefile; paths are from the project's root.
#   make logic        build/logic/badge_cal.vvp, loaded by decks through d_cosim
#   make logic-tb     build/logic/tb_badge_cal.vvp, the self-checking bench
#   make logic-lint   Verilator lint of the RTL
#   make logic-bench  benches/logic.sh (prints failures and x_outputs)

IVERILOG ?= iverilog
VERILATOR ?= verilator
LOGIC_DIR := build/logic
LOGIC_RTL := rtl/badge_cal.sv
LOGIC_WRAP := rtl/badge_cal_cosim.sv
LOGIC_TB := tests/logic/tb_badge_cal.sv

.PHONY: logic logic-tb logic-lint logic-bench

logic: $(LOGIC_DIR)/badge_cal.vvp

$(LOGIC_DIR)/badge_cal.vvp: $(LOGIC_WRAP) $(LOGIC_RTL)
	@mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -g2012 -Wall -s badge_cal_cosim -o $@ $(LOGIC_WRAP) $(LOGIC_RTL)

logic-tb: $(LOGIC_DIR)/tb_badge_cal.vvp

$(LOGIC_DIR)/tb_badge_cal.vvp: $(LOGIC_TB) $(LOGIC_RTL)
	@mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -g2012 -Wall -s tb_badge_cal -o $@ $(LOGIC_TB) $(LOGIC_RTL)

logic-lint:
	$(VERILATOR) --lint-only -Wall $(LOGIC_RTL)
	$(VERILATOR) --lint-only -Wall --top-module badge_cal_cosim $(LOGIC_WRAP) $(LOGIC_RTL)

logic-bench:
	bash benches/logic.sh
