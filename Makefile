# Build and test targets

.PHONY: all test sine signoff crossings
all: logic layout flow

# Main job: the modulator with a -3 dBFS sine at the typical corner, with its progress shown from the run log
SINE_RUN := build/sine
sine: logic layout
	@rm -rf $(SINE_RUN)
	@signoff sim signoff/dsmod.toml sine --corner tt -j 1 --out $(SINE_RUN) & sim=$$!; \
	while kill -0 $$sim 2>/dev/null && [ ! -f $(SINE_RUN)/spec/sine/tt/run.log ]; do sleep 5; done; \
	tail --pid=$$sim -n +1 -f $(SINE_RUN)/spec/sine/tt/run.log 2>/dev/null | grep --line-buffered '^progress:' & \
	wait $$sim

# Whole sign-off of both configurations, one after the other (CI runs them side by side)
signoff: logic layout
	signoff run signoff/dsmod.toml
	signoff run signoff/int1.toml

# Each block's shortest bench at the crossings of the supply, temperature and passive ranges
CROSSING_CORNERS := ff_hot_low,ss_cold_high,tt_low,tt_high,ss_cold_bcs,ff_cold_wcs
CROSSING_BENCHES := loop1 loop2 loop3 settle1 impulse quantizer clockgen
CROSSING_CORES ?= 2
crossings: logic layout
	signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		-j $(CROSSING_CORES) --out build/crossings

# Unit tests of the measurement code, then the logic testbenches
test: logic
	python3 -m pytest -q tests
	$(MAKE) logic-test

# ---- logic: clock generator, DAC driver and output registers -------------------------------

KIT_CELLS ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_SPICE := $(KIT_CELLS)/spice/sg13g2_stdcell.spice
KIT_VERILOG := $(KIT_CELLS)/verilog/sg13g2_stdcell.v
KIT_LIBERTY := $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_BUILD := build/logic
LOGIC_BLOCKS := clockgen dac_driver output_logic

# abc hangs where TERM is unset or dumb and TMPDIR is long
YOSYS := TMPDIR=/tmp TERM=xterm yosys -q

.PHONY: logic logic-test logic-clean
logic: $(LOGIC_BLOCKS:%=$(LOGIC_BUILD)/%.spice)

$(LOGIC_BUILD)/sg13g2_blackbox.v: logic/blackbox.py $(KIT_SPICE) $(KIT_VERILOG)
	python3 logic/blackbox.py $(KIT_SPICE) $(KIT_VERILOG) $@

$(LOGIC_BUILD)/%.spice: rtl/%.sv logic/synth.tcl logic/map.tcl $(LOGIC_BUILD)/sg13g2_blackbox.v
	$(YOSYS) -l $(LOGIC_BUILD)/$*.log -p "tcl logic/synth.tcl $* $< $(LOGIC_BUILD)/sg13g2_blackbox.v $(KIT_LIBERTY) $@"
	@echo "logic: $@ written, $$(grep -c ' sg13g2_' $@) cells"

logic-test:
	KIT_VERILOG=$(KIT_VERILOG) sh logic/run_tests.sh --strict

logic-clean:
	rm -rf $(LOGIC_BUILD)

# ---- end of logic ---------------------------------------------------------

# ---- layout: ota1, ota2, integrator1 and bias ------------------------------

LAYOUT_BUILD := build/layout

# Run the kit's PCells one at a time, also under make -j
# The kit's PCell library writes one fixed file into the temporary directory as it loads and removes it again, so
# two KLayout runs at once break each other.
PCELL_LOCK := build/.pcell.lock
KLAYOUT := mkdir -p build && flock $(PCELL_LOCK) env KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: layout
layout: $(LAYOUT_BUILD)/ota1.gds $(LAYOUT_BUILD)/ota2.gds $(LAYOUT_BUILD)/integrator1.gds $(LAYOUT_BUILD)/bias.gds

$(LAYOUT_BUILD)/ota1.gds $(LAYOUT_BUILD)/ota2.gds: $(LAYOUT_BUILD)/%.gds: layout/%.py layout/ota.py layout/draw.py
	@mkdir -p $(LAYOUT_BUILD)
	$(KLAYOUT) -r layout/$*.py -rd output=$@

$(LAYOUT_BUILD)/integrator1.gds: layout/integrator1.py $(LAYOUT_BUILD)/ota1.gds
	$(KLAYOUT) -r layout/integrator1.py -rd ota1=$(LAYOUT_BUILD)/ota1.gds -rd output=$@

$(LAYOUT_BUILD)/bias.gds: layout/bias.py layout/draw.py
	@mkdir -p $(LAYOUT_BUILD)
	$(KLAYOUT) -r layout/bias.py -rd output=$@

# ---- end of layout --------------------------------------------------------

# ---- flow: the logic placed and routed on ORFS ----------------------------

FLOW_BUILD := build/flow
FLOW_BLOCKS := clockgen dac_driver output_logic
FLOW_SOURCES := flow/config.mk flow/keep.tcl flow/no_tree.tcl flow/pdn.tcl flow/make_tracks.tcl flow/fastroute.tcl flow/summary.tcl

# The blocks run side by side with make -j3, one core each
.PHONY: flow flow-clean
flow: $(FLOW_BLOCKS:%=$(FLOW_BUILD)/%.spice)

flow-clean:
	rm -rf $(FLOW_BUILD)

$(FLOW_BUILD)/%.v: rtl/%.sv flow/netlist.tcl logic/map.tcl $(LOGIC_BUILD)/sg13g2_blackbox.v
	@mkdir -p $(FLOW_BUILD)
	$(YOSYS) -l $(FLOW_BUILD)/$*.yosys.log -p "tcl flow/netlist.tcl $* $< $(LOGIC_BUILD)/sg13g2_blackbox.v $(KIT_LIBERTY) $@"

# Run ORFS from synthesis to the final report in a fresh work folder
# ORFS runs one stage at a time on one core, out of this make's job server:
# under -j its stage rules fail with a missing 2_1_floorplan.sdc.
ORFS_MAKE := MAKEFLAGS= MAKELEVEL= make --no-print-directory -C $(FLOW_HOME)
.PRECIOUS: $(FLOW_BUILD)/%.v $(FLOW_BUILD)/%/done
$(FLOW_BUILD)/%/done: $(FLOW_BUILD)/%.v flow/%.sdc $(FLOW_SOURCES)
	@rm -rf $(FLOW_BUILD)/$* && mkdir -p $(FLOW_BUILD)/$*
	@echo "flow: $* started"
	@start=$$(date +%s); \
	$(ORFS_MAKE) DESIGN_CONFIG=$(CURDIR)/flow/config.mk BLOCK=$* \
		WORK_HOME=$(CURDIR)/$(FLOW_BUILD)/$* finish > $(FLOW_BUILD)/$*/flow.log 2>&1 \
		|| { echo "flow: $* failed, see $(FLOW_BUILD)/$*/flow.log"; tail -20 $(FLOW_BUILD)/$*/flow.log; exit 1; }; \
	echo "flow: $* routed in $$(( $$(date +%s) - start )) s"
	@touch $@

# Routed netlist with its extracted wire loads
# The hand-built blocks must come back with exactly their synthesised cells.
FLOW_RESULTS = $(FLOW_BUILD)/$*/results/ihp-sg13g2/$*/base
FLOW_KEEP := clockgen dac_driver
$(FLOW_BUILD)/%.spice: $(FLOW_BUILD)/%/done flow/routed_spice.py
	python3 -m flow.routed_spice --verilog $(FLOW_RESULTS)/6_final.v --spef $(FLOW_RESULTS)/6_final.spef \
		--ports $(FLOW_BUILD)/$*.v --cells $(KIT_SPICE) $(if $(filter $*,$(FLOW_KEEP)),--same-cells) --output $@

# ---- end of flow ----------------------------------------------------------
