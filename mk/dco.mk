# DCO tuning curves at the three corners, from the dco bench on the schematic

DCO_CORNERS := typical slow fast
DCO_PLOTS   := $(foreach corner,$(DCO_CORNERS),doc/dco_tuning_$(corner).png)

.PHONY: dco-plots

dco-plots: $(DCO_PLOTS)

doc/dco_tuning_%.png: circuits/dco.sp benches/dco.py benches/blocks/plot_tuning.py measure/overlap.py
	@mkdir -p build/dco
	$(PYTHON) benches/dco.py --corner $* --out build/dco/$* > build/dco/$*.log
	$(PYTHON) benches/blocks/plot_tuning.py build/dco/$*/dco_table.csv $@ \
	  --title "DCO tuning, $* corner (schematic, make dco-plots)"
