# ------------------------------------------------------------------------------
# Makefile    builds the calibration logic for d_cosim and Icarus
# ------------------------------------------------------------------------------

ROOT    := $(abspath $(CURDIR)/..)
BUILD   := $(ROOT)/build/logic
SOURCES := $(CURDIR)/cal_logic.sv $(CURDIR)/cal_logic_cosim.sv
TESTS   := $(ROOT)/tests/logic

VERILATOR ?= verilator
NGSPICE   ?= ngspice
IVERILOG  ?= iverilog
VVP       ?= vvp
PYTHON    ?= python3

.PHONY: all lint test clean

all: $(BUILD)/cal_logic.so

lint: $(SOURCES)
	$(VERILATOR) --lint-only -Wall --top-module cal_logic_cosim $(SOURCES)

# vlnggen names its library after the first .v argument, and an .sv source
# leaves the name empty (a hidden file ".so"), so the result is renamed here.
# It also exits 0 when Verilator fails, so the library is checked for.
$(BUILD)/cal_logic.so: $(SOURCES) $(CURDIR)/Makefile
	$(VERILATOR) --lint-only -Wall --top-module cal_logic_cosim $(SOURCES)
	rm -rf $(BUILD)/vlnggen
	mkdir -p $(BUILD)/vlnggen
	cd $(BUILD)/vlnggen && $(NGSPICE) vlnggen -- --top-module cal_logic_cosim \
	    -Wall $(SOURCES) > vlnggen.log 2>&1 < /dev/null
	test -f $(BUILD)/vlnggen/.so || { cat $(BUILD)/vlnggen/vlnggen.log; exit 1; }
	mv $(BUILD)/vlnggen/.so $@

$(BUILD)/reset_test.vvp: $(CURDIR)/cal_logic.sv $(TESTS)/reset_test.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $^

# The reset test and the cocotb bench print their figures through one script,
# which exits non-zero when either can't be run or read.
test: $(BUILD)/reset_test.vvp
	$(PYTHON) $(TESTS)/run_bench.py --vvp $(VVP) --reset-vvp $< --build $(BUILD)/cocotb

clean:
	rm -rf $(BUILD)
