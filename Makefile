# Build and test targets

.PHONY: all test sine signoff crossings
all: logic layout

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

$(LOGIC_BUILD)/%.spice: rtl/%.sv logic/synth.tcl $(LOGIC_BUILD)/sg13g2_blackbox.v
	$(YOSYS) -l $(LOGIC_BUILD)/$*.log -p "tcl logic/synth.tcl $* $< $(LOGIC_BUILD)/sg13g2_blackbox.v $(KIT_LIBERTY) $@"
	@echo "logic: $@ written, $$(grep -c ' sg13g2_' $@) cells"

logic-test:
	KIT_VERILOG=$(KIT_VERILOG) sh logic/run_tests.sh --strict

logic-clean:
	rm -rf $(LOGIC_BUILD)

# ---- end of logic ---------------------------------------------------------

# ---- layout: ota1 and integrator1 ----------------------------------------

LAYOUT_BUILD := build/layout
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: layout
layout: $(LAYOUT_BUILD)/ota1.gds $(LAYOUT_BUILD)/integrator1.gds

$(LAYOUT_BUILD)/ota1.gds: layout/ota1.py
	@mkdir -p $(LAYOUT_BUILD)
	$(KLAYOUT) -r layout/ota1.py -rd output=$@

$(LAYOUT_BUILD)/integrator1.gds: layout/integrator1.py $(LAYOUT_BUILD)/ota1.gds
	$(KLAYOUT) -r layout/integrator1.py -rd ota1=$(LAYOUT_BUILD)/ota1.gds -rd output=$@

# ---- end of layout --------------------------------------------------------
