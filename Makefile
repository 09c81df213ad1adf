# Fabric clock generator

PYTHON ?= python3
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps check pytest signoff lock loop-behavioural loop-offset8 loop-offset8-behavioural clean

all: cosim

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

include $(wildcard mk/*.mk)

# tests and sign-off
check: deps all pytest rtl-test cosim-smoke signoff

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
# signoff sim exits non-zero while the model row is unmeasured, so the lock is
# judged from the bench's own line instead.
LOCK_RUN = build/signoff/bbpll.sim.loop/spec/loop/$(CORNER)
lock: deps all
	-signoff sim signoff/bbpll.toml loop --corner $(CORNER)
	grep -q '^locked = 1' $(LOCK_RUN)/command.log
	$(PYTHON) benches/plot_lock.py $(LOCK_RUN) doc/lock_transient.png \
	  --title "Closed loop at 4.0 GHz, $(CORNER) corner (schematic, make lock)"

# behavioural DCO, divider and detector around the same logic
loop-behavioural: all
	$(PYTHON) benches/loop_behavioural.py --out build/loop_behavioural
	$(PYTHON) benches/plot_lock.py build/loop_behavioural build/loop_behavioural/lock.png \
	  --title "Settling run, behavioural blocks (model)"

# preset moved by 8 fine LSB, typical only; fixed gear lengths stand in for the
# lock detector, and each gear's integrator needs about beta/alpha cycles
OFFSET8_GEARS ?= 0:64,1:64,2:128,3:60
loop-offset8-behavioural: all
	$(PYTHON) benches/loop_behavioural.py --offset-lsb 8 --gears $(OFFSET8_GEARS) \
	  --out build/loop_offset8_behavioural | tee build/loop_offset8_behavioural.txt

loop-offset8: all
	mkdir -p build/loop_offset8
	PRESET_OFFSET_LSB=8 LOOP_GEARS=$(OFFSET8_GEARS) SIGNOFF_DIR=$(CURDIR)/build/loop_offset8 \
	  $(PYTHON) benches/loop.py --corner typical | tee build/loop_offset8/result.txt

clean:
	rm -rf build
