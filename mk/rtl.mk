# Loop logic: RTL testbench in Icarus and Verilator, d_cosim library and smoke deck

RTL_SOURCES := rtl/loop_filter.sv rtl/dsm.sv rtl/pll_ctrl_cosim.sv
RTL_TB      := tests/rtl/tb_loop_filter.sv
RTL_BUILD   := build/rtl
COSIM_BUILD := build/cosim
COSIM_LIB   := $(COSIM_BUILD)/pll_ctrl_cosim.so
COSIM_DECK  := tests/cosim/cosim_smoke.sp

IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator
NGSPICE   ?= ngspice
YOSYS     ?= yosys
NGSPICE_SCRIPTS ?= /usr/local/share/ngspice/scripts
RTL_JOBS  ?= 2

RTL_PASS_LINE := ^[0-9]+ passed, 0 failed$$

.PHONY: rtl-test rtl-test-icarus rtl-test-verilator rtl-synth cosim cosim-smoke

rtl-test: rtl-test-icarus rtl-test-verilator

# Icarus
$(RTL_BUILD)/icarus/tb_loop_filter.vvp: $(RTL_SOURCES) $(RTL_TB)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s tb_loop_filter -o $@ $(RTL_TB) $(RTL_SOURCES)

rtl-test-icarus: $(RTL_BUILD)/icarus/tb_loop_filter.vvp
	$(VVP) -n $< > $(RTL_BUILD)/icarus/sim.log 2>&1; \
	  status=$$?; cat $(RTL_BUILD)/icarus/sim.log; \
	  test $$status -eq 0 && grep -Eq '$(RTL_PASS_LINE)' $(RTL_BUILD)/icarus/sim.log

# Verilator
$(RTL_BUILD)/verilator/tb_loop_filter: $(RTL_SOURCES) $(RTL_TB)
	@mkdir -p $(@D)
	$(VERILATOR) --binary --timing -j $(RTL_JOBS) -Wno-fatal --top-module tb_loop_filter \
	  --Mdir $(@D)/obj -o ../tb_loop_filter $(RTL_TB) $(RTL_SOURCES) > $(@D)/build.log 2>&1 \
	  || (cat $(@D)/build.log; false)

rtl-test-verilator: $(RTL_BUILD)/verilator/tb_loop_filter
	$< > $(RTL_BUILD)/verilator/sim.log 2>&1; \
	  status=$$?; cat $(RTL_BUILD)/verilator/sim.log; \
	  test $$status -eq 0 && grep -Eq '$(RTL_PASS_LINE)' $(RTL_BUILD)/verilator/sim.log

# Synthesis check, which fails on any inferred latch
$(RTL_BUILD)/synth.log: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(YOSYS) -p "read_slang $(RTL_SOURCES); synth -top pll_ctrl_cosim; \
	  select -assert-none t:\$$dlatch t:\$$_DLATCH_*; stat" > $@.tmp 2>&1 \
	  || (tail -n 30 $@.tmp; false)
	mv $@.tmp $@

rtl-synth: $(RTL_BUILD)/synth.log

# d_cosim library
# The stock shim shifts a plain int (1 << bit) to address port bits, which is
# undefined for bits 31 and up, and both of our vectors are wider than that. We
# build from a copy with 64-bit shifts placed in the build folder, where
# vlnggen finds it first because "." leads the sourcepath. vlnggen only takes
# the library name from a .v file, so it writes ".so" and we rename it.
# Verilator is two-state and sees no falling edge on a reset held low from time
# zero, so --x-initial-edge is passed to apply the reset before the first clock.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(RTL_SOURCES) $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp mk/rtl.mk
	rm -rf $(COSIM_BUILD)
	mkdir -p $(COSIM_BUILD)
	sed 's/(1 << /(1ULL << /g' $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp > $(COSIM_BUILD)/verilator_shim.cpp
	! grep -q '(1 << ' $(COSIM_BUILD)/verilator_shim.cpp
	ln -s $(NGSPICE_SCRIPTS)/src/verilator_main.cpp $(COSIM_BUILD)/verilator_main.cpp
	ln -s $(NGSPICE_SCRIPTS)/src/ngspice $(COSIM_BUILD)/ngspice
	cd $(COSIM_BUILD) && $(NGSPICE) vlnggen -- -j $(RTL_JOBS) --x-initial-edge --top-module pll_ctrl_cosim \
	  $(abspath $(RTL_SOURCES)) < /dev/null > vlnggen.log 2>&1; \
	  grep -q -- '-o verilator_shim.o ../verilator_shim.cpp' vlnggen.log && test -f .so \
	  || (cat vlnggen.log; false)
	mv $(COSIM_BUILD)/.so $@

cosim-smoke: $(COSIM_LIB)
	$(NGSPICE) -b $(COSIM_DECK) > $(COSIM_BUILD)/cosim_smoke.log 2>&1; \
	  grep -E '^(at |mismatch|cosim_ok)' $(COSIM_BUILD)/cosim_smoke.log; \
	  grep -q '^cosim_ok = 1$$' $(COSIM_BUILD)/cosim_smoke.log
