# Fabric clock generator

PYTHON ?= python3
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check pytest signoff lock loop-behavioural loop-offset8 clean

all: cosim

include $(wildcard mk/*.mk)

# tests and sign-off
check: all pytest rtl-test cosim-smoke signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# closed loop at one corner, lock transient as a PNG
lock: all
	signoff sim signoff/bbpll.toml loop --corner $(CORNER)
	$(PYTHON) benches/plot_lock.py build/signoff/bbpll.sim.loop/spec/loop/$(CORNER) doc/lock_transient.png

# behavioural DCO and divider around the same logic
loop-behavioural: all
	$(PYTHON) benches/loop_behavioural.py --out build/loop_behavioural

# preset moved by 8 fine LSB, typical only
loop-offset8: all
	mkdir -p build/loop_offset8
	PRESET_OFFSET_LSB=8 SIGNOFF_DIR=$(CURDIR)/build/loop_offset8 $(PYTHON) benches/loop.py --corner typical | tee build/loop_offset8/result.txt

clean:
	rm -rf build
