# ------------------------------------------------------------------------------
# Makefile    build, bench and sign-off targets of circtrimfilter
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic layout core-netlist layout-rules layout-plot typ speed reference offset_check blocks crossings rail_start superposition ladder_dc bias_users flow datasheet-plots test check clean

all: logic

logic:
	$(MAKE) -C logic

# Whole filter with its logic at typical: calibrate, then a 10 kHz tone
typ: logic core-netlist
	$(SIGNOFF) sim signoff/circtrimfilter.toml typ_run --corner typ

# Whole-circuit simulation speed at typical, recorded and not gated
speed: logic core-netlist
	$(PYTHON) -m benches.speed

# Simulator settings against a converged reference at typ, slow_cold and
# fast, recorded in runs/reference.csv whether or not a setting holds
reference: logic core-netlist
	$(PYTHON) -m benches.reference

# Offset model from a DC trim curve against the offset bench's clocked model,
# 5 seeds at each corner, recorded in runs/offset_check.csv with the verdict
offset_check: logic core-netlist
	$(PYTHON) -m benches.offset_check

# Design benches of the blocks at their corners, recorded in runs/
blocks: logic core-netlist
	$(PYTHON) -m benches.record

# Shortest bench of each block at the crossings of the ranges, outside CI
CROSSINGS := cross_ss_cold,cross_ff_hot_low,cross_ss_bcs,cross_ff_wcs
crossings: logic core-netlist
	$(PYTHON) -m benches.record --jobs 4 --config benches/records.toml \
	    --corners $(CROSSINGS) --output runs/crossings.csv \
	    stab_in stab_out settle_in settle_out trim_dac tgate bias comparator clkgen logic_cosim

# Whole calibration with both integrators started at a rail, at typical
rail_start: logic core-netlist
	$(PYTHON) -m benches.record --jobs 1 --config benches/records.toml \
	    --corners typ --output runs/rail_start.csv rail_start

# Trim weights against a sweep of all 64 codes at each corner
superposition: logic core-netlist
	$(PYTHON) -m benches.superposition --config benches/records.toml

# Trim ladder DNL from its DC leg currents, schematic, at the four corners
# over 20 seeds; the record is written whether or not the rows are met
ladder_dc:
	mkdir -p build runs
	$(SIGNOFF) sim benches/records.toml ladder_dc -j $(JOBS) --out build/ladder_dc \
	    > build/ladder_dc.log 2>&1; rc=$$?; \
	{ echo "# written by make ladder_dc on $$(date -u '+%Y-%m-%d %H:%M UTC') from build/ladder_dc/spec/values.csv; signoff sim exit $$rc"; \
	  grep '^row ' build/ladder_dc.log | sed 's/^/# /'; \
	  cat build/ladder_dc/spec/values.csv; } > runs/ladder_dc.csv; \
	grep '^row ' build/ladder_dc.log; exit $$rc

# Bias line users of three kinds against their drain voltage, four corners
bias_users:
	mkdir -p build runs
	$(SIGNOFF) sim benches/records.toml bias_users -j 4 --out build/bias_users \
	    > build/bias_users.log 2>&1; rc=$$?; \
	{ echo "# written by make bias_users on $$(date -u '+%Y-%m-%d %H:%M UTC') from the lines printed in build/bias_users.log; signoff sim exit $$rc"; \
	  grep '^bias_users ' build/bias_users.log; } > runs/bias_users.txt; \
	grep '^bias_users ' build/bias_users.log; exit $$rc

# cal_logic through the stock OpenROAD flow, with a picture of the result
flow:
	flow/run.sh
	flow/routed_png.sh

# Main curves of the datasheet from a signoff run of both configurations
SIGNOFF_BUILD ?= build/signoff
datasheet-plots:
	$(PYTHON) -m benches.plot_datasheet $(SIGNOFF_BUILD) doc

test:
	$(PYTHON) -m pytest -q tests

# Every run of the filter's configuration starts at once (119 runs). The
# command benches lower their own priority, so typ_run, which the row order
# of the limits would start last, runs on a core of its own from the start.
# The other configurations run beside it, each into its own log, which is
# printed after the filter's; any verdict but a zero exit fails the target.
JOBS ?= 128
MAIN_CONFIG := signoff/circtrimfilter.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

check: logic core-netlist layout-rules test
	@mkdir -p build/check
	@rm -f build/check/*.log build/check/*.rc
	@for config in $(SIDE_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( $(SIGNOFF) run -j $(JOBS) $$config > build/check/$$name.log 2>&1; \
	      echo $$? > build/check/$$name.rc ) & \
	done; \
	echo "== signoff run $(MAIN_CONFIG)"; \
	$(SIGNOFF) run -j $(JOBS) $(MAIN_CONFIG); status=$$?; \
	wait; \
	for config in $(SIDE_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    cat build/check/$$name.log; \
	    test "$$(cat build/check/$$name.rc 2>/dev/null)" = 0 || status=1; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Drawn core of opamp_trim
# ------------------------------------------------------------------------------
# The GDS and the merged netlist are files made once from their sources, so
# targets that run at once share one drawing rather than redraw it.
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := build/layout/opamp_trim.gds
CORE_NET := build/layout/opamp_trim.spice

.DELETE_ON_ERROR:

layout: $(CORE_GDS)

core-netlist: $(CORE_NET)

# Magic from the kit's generators, then EXTBlock over the rppd
$(CORE_GDS): layout/opamp_trim.tcl layout/extblock.py
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/opamp_trim.tcl < /dev/null > magic.log 2>&1
	$(PYTHON) layout/extblock.py $@

# Extracted core for the filter's simulations, parallel fingers merged
$(CORE_NET): $(CORE_GDS) circuit/opamp_trim.spice layout/merge_fingers.py signoff/opamp_trim.toml
	$(SIGNOFF) extract signoff/opamp_trim.toml opamp_trim
	$(PYTHON) layout/merge_fingers.py build/extracted/opamp_trim.spice $@

# LU.b and wide-line spacing of the drawn core
layout-rules: $(CORE_GDS)
	$(PYTHON) layout/rules.py $(CORE_GDS)

# Picture in doc/, committed with its generator
layout-plot: $(CORE_GDS)
	klayout -zz -r layout/plot.py -rd gds=$(CORE_GDS) -rd png=doc/opamp_trim_layout.png

clean:
	rm -rf build
