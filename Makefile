# Fabric clock generator

PYTHON ?= python3
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps check pytest signoff lock loop-offset8 clean

all: cosim

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

include $(wildcard mk/*.mk)

# tests and sign-off
check: deps all pytest driver-test rtl-test rtl-synth cosim-smoke signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Each configuration's CPU time is printed against the 200 core-minute budget,
# which keeps CI inside its limit on a 2-core machine.
signoff: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(PYTHON) benches/core_minutes.py "signoff run $$config" signoff run $$config || exit 1; \
	done

# closed loop at one corner, lock transient as a PNG
LOCK_RUN = build/loop/$(CORNER)
lock: SHELL := /bin/bash
lock: deps all
	@mkdir -p $(LOCK_RUN)
	set -o pipefail; SIGNOFF_DIR=$(CURDIR)/$(LOCK_RUN) $(PYTHON) benches/loop.py --corner $(CORNER) \
	  --form full | tee $(LOCK_RUN).txt
	$(PYTHON) benches/plot_lock.py $(LOCK_RUN) doc/lock_transient.png \
	  --title "Closed loop at 4.0 GHz, $(CORNER) corner (schematic, make lock)"
	grep -q '^locked = 1' $(LOCK_RUN).txt

# preset moved by 8 fine LSB, typical only, on transistors
loop-offset8: all
	mkdir -p build/loop_offset8
	SIGNOFF_DIR=$(CURDIR)/build/loop_offset8 $(PYTHON) benches/loop.py --corner typical \
	  --form full --offset-lsb 8 | tee build/loop_offset8/result.txt

clean:
	rm -rf build
