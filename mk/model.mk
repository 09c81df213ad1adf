# Loop model: committed parameter sets, the tracking-gain sweep and the phase-noise plot

MODEL_CORNERS := typical slow fast
MODEL_BUILD   := build/model-params

.PHONY: model-params model-gains model-gear0 model-step-up model-supply-seeds model-relock phase-noise model-bench

# All 128 bands at each corner, and the bands of the relock lanes at each drift case
# at that supply and temperature, with the DCO on the regulator's settled rail;
# 25 to 27 CPU minutes a corner on two ngspice runs at a time (the run of 002d869)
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

# Gear 0 over a grid of beta and alpha, and the step-up's run length, against the
# relock run, supply steps and jitter at every corner, four processes at a time;
# about 10 and 6 CPU minutes. MODEL_ARGS passes options through (--step-up 24).
# The gear 0 sweep fails when no point has a plateau around it.
model-gear0:
	@mkdir -p build
	$(PYTHON) -m model.gear0 $(foreach c,$(MODEL_CORNERS),model/params/$(c).toml) $(MODEL_ARGS) \
	  > build/model-gear0.txt; status=$$?; cat build/model-gear0.txt; exit $$status

model-step-up:
	@mkdir -p build
	$(PYTHON) -m model.step_up $(foreach c,$(MODEL_CORNERS),model/params/$(c).toml) $(MODEL_ARGS) \
	  > build/model-step-up.txt; status=$$?; cat build/model-step-up.txt; exit $$status

# Supply steps of the default settings over seeds 1 to 10 at every corner, three
# processes; build/model-supply-seeds.txt is generated and has no test of its own
model-supply-seeds:
	@mkdir -p build
	$(PYTHON) -m model.supply_seeds $(foreach c,$(MODEL_CORNERS),model/params/$(c).toml) \
	  > build/model-supply-seeds.txt; status=$$?; cat build/model-supply-seeds.txt; exit $$status

# Relock on the whole band table at every corner, noiseless and with seeds 1 to 3,
# with the landings against gear 0's pull-in; MODEL_ARGS=--arithmetic-only lands
# every change by the drift arithmetic alone. Fails on a failing lane or a landing
# outside the margin.
model-relock:
	@mkdir -p build
	$(PYTHON) -m model.relock_table $(foreach c,$(MODEL_CORNERS),model/params/$(c).toml) $(MODEL_ARGS) \
	  > build/model-relock.txt; status=$$?; cat build/model-relock.txt; exit $$status

phase-noise: doc/phase_noise.png

doc/phase_noise.png: model/params/slow.toml model/figures.py model/loop.py model/phase_noise.py
	$(PYTHON) -m model.phase_noise model/params/slow.toml $@ --run "make phase-noise"

# The signoff bench by hand, one corner
model-bench:
	SIGNOFF_DIR=$(CURDIR)/build/model/$(CORNER) $(PYTHON) benches/model.py --corner $(CORNER)
