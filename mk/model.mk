# Loop model: committed parameter sets, the tracking-gain sweep and the phase-noise plot

MODEL_CORNERS := typical slow fast
MODEL_BUILD   := build/model-params

.PHONY: model-params model-gains phase-noise model-bench

# All 128 bands at each corner; about 20 CPU minutes a corner on two ngspice runs at a time
model-params:
	@mkdir -p $(MODEL_BUILD)
	for corner in $(MODEL_CORNERS); do \
	  SIGNOFF_DIR=$(CURDIR)/$(MODEL_BUILD)/$$corner $(PYTHON) benches/model.py --corner $$corner \
	    --extract model/params/$$corner.toml > $(MODEL_BUILD)/$$corner.log 2>&1 \
	    || { cat $(MODEL_BUILD)/$$corner.log; exit 1; }; \
	done

# Jitter and bandwidth for each tracking beta at every corner, from the committed sets
model-gains:
	@mkdir -p build
	$(PYTHON) -m model.gains $(foreach c,$(MODEL_CORNERS),model/params/$(c).toml) | tee build/model-gains.txt

phase-noise: doc/phase_noise.png

doc/phase_noise.png: model/params/slow.toml model/figures.py model/loop.py model/phase_noise.py
	$(PYTHON) -m model.phase_noise model/params/slow.toml $@ --run "make phase-noise"

# The signoff bench by hand, one corner
model-bench:
	SIGNOFF_DIR=$(CURDIR)/build/model/$(CORNER) $(PYTHON) benches/model.py --corner $(CORNER)
