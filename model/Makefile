# ==========================================================================
#  Makefile  LNA model cases in Icarus and Verilator
# ==========================================================================

ROOT  := $(abspath $(CURDIR)/..)
BUILD := $(ROOT)/build/model
CASES := $(ROOT)/tests/cases/model

# ------------------------------------------------------------------------
#  Sources and tables
# ------------------------------------------------------------------------
MODEL   := sagrin_constants.sv sagrin_params.sv sagrin_measure.sv sagrin_lna.sv
MEASURE := sagrin_constants.sv sagrin_measure.sv measure_tb.sv

# The typical and weak cases (50 ohm) and a typical one in 100 ohm, or the
# tables given (make model-run passes a sign-off run's)
TABLES ?= $(CASES)/typical.params $(CASES)/weak.params $(CASES)/typical_100ohm.params
GARBLED := $(filter-out $(CASES)/typical.params $(CASES)/weak.params $(CASES)/typical_100ohm.params,$(wildcard $(CASES)/*.params))

# ------------------------------------------------------------------------
#  Simulators
# ------------------------------------------------------------------------
IVERILOG  := iverilog -g2012 -Wall
VERILATOR := verilator --binary --timing -j 2 -Wall

ICARUS_MEASURE    := $(BUILD)/icarus/measure_tb.vvp
ICARUS_TB         := $(BUILD)/icarus/sagrin_lna_tb.vvp
VERILATOR_MEASURE := $(BUILD)/verilator/measure_tb/measure_tb
VERILATOR_TB      := $(BUILD)/verilator/sagrin_lna_tb/sagrin_lna_tb

.PHONY: all clean

all: $(ICARUS_MEASURE) $(ICARUS_TB) $(VERILATOR_MEASURE) $(VERILATOR_TB)
	@BUILD="$(BUILD)" TABLES="$(TABLES)" GARBLED="$(GARBLED)" \
	  TYPICAL="$(CASES)/typical.params" WEAK="$(CASES)/weak.params" \
	  TYPICAL_100="$(CASES)/typical_100ohm.params" \
	  MISSING="$(CASES)/no_such_table.params" bash cases.sh

$(ICARUS_MEASURE): $(MEASURE)
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

$(ICARUS_TB): $(MODEL) sagrin_lna_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

# Verilator's own make output goes to a log, shown on failure
$(VERILATOR_MEASURE): $(MEASURE)
	@mkdir -p $(@D)
	@echo "verilator: building $(@F)"
	@$(VERILATOR) --top-module measure_tb --Mdir $(@D) -o $(@F) $^ > $(@D).log 2>&1 \
	  || { cat $(@D).log; exit 1; }

$(VERILATOR_TB): $(MODEL) sagrin_lna_tb.sv
	@mkdir -p $(@D)
	@echo "verilator: building $(@F)"
	@$(VERILATOR) --top-module sagrin_lna_tb --Mdir $(@D) -o $(@F) $^ > $(@D).log 2>&1 \
	  || { cat $(@D).log; exit 1; }

clean:
	rm -rf $(BUILD)
