# Loop logic: RTL testbenches in Icarus and Verilator, synthesis check, d_cosim library and smoke deck

RTL_MODULES := feedback_counter band_search fine_search loop_filter dsm lock_detector \
               factor_switch pll_regs startup_sequencer pll_ctrl pll_ctrl_cosim
RTL_SOURCES := $(RTL_MODULES:%=rtl/%.sv)
RTL_BENCHES := tb_loop_filter tb_search tb_lock_detector tb_factor_switch tb_sequencer tb_cosim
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

.PHONY: rtl-test rtl-test-icarus rtl-test-verilator rtl-reset rtl-synth cosim cosim-smoke

rtl-test: rtl-test-icarus rtl-test-verilator rtl-reset

# Icarus
$(RTL_BUILD)/icarus/%.vvp: tests/rtl/%.sv tests/rtl/pll_ctrl_ports.svh tests/rtl/checks.svh $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wno-timescale -I tests/rtl -s $* -o $@ $< $(RTL_SOURCES)

rtl-test-icarus: $(RTL_BENCHES:%=$(RTL_BUILD)/icarus/%.vvp)
	@status=0; for bench in $(RTL_BENCHES); do \
	  log=$(RTL_BUILD)/icarus/$$bench.log; \
	  $(VVP) -n $(RTL_BUILD)/icarus/$$bench.vvp > $$log 2>&1; run=$$?; \
	  echo "icarus $$bench: $$(tail -n 3 $$log | grep -E 'passed|FATAL' | head -n 1)"; \
	  grep '^FAIL' $$log; \
	  if [ $$run -ne 0 ] || ! grep -Eq '$(RTL_PASS_LINE)' $$log; then status=1; fi; \
	done; exit $$status

# Verilator
$(RTL_BUILD)/verilator/%: tests/rtl/%.sv tests/rtl/pll_ctrl_ports.svh tests/rtl/checks.svh $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(VERILATOR) --binary --timing -j $(RTL_JOBS) -Wno-fatal -Wno-lint -Itests/rtl --top-module $* \
	  --Mdir $(@D)/obj_$* -o ../$* $< $(RTL_SOURCES) > $(@D)/$*.build.log 2>&1 \
	  || (cat $(@D)/$*.build.log; false)

rtl-test-verilator: $(RTL_BENCHES:%=$(RTL_BUILD)/verilator/%)
	@status=0; for bench in $(RTL_BENCHES); do \
	  log=$(RTL_BUILD)/verilator/$$bench.log; \
	  $(RTL_BUILD)/verilator/$$bench > $$log 2>&1; run=$$?; \
	  echo "verilator $$bench: $$(grep -E 'passed' $$log | tail -n 1)"; \
	  grep '^FAIL' $$log; \
	  if [ $$run -ne 0 ] || ! grep -Eq '$(RTL_PASS_LINE)' $$log; then status=1; fi; \
	done; exit $$status

# Reset test of the whole controller, which fails on any unknown output
rtl-reset: $(RTL_BUILD)/icarus/tb_reset.vvp
	$(VVP) -n $< | tee $(RTL_BUILD)/icarus/tb_reset.log | grep '^reset_unknown_outputs'
	grep -q '^reset_unknown_outputs = 0$$' $(RTL_BUILD)/icarus/tb_reset.log

# Synthesis check of every module, which fails on any inferred latch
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
