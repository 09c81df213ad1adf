# Each block's shortest bench at the crossings of the ranges, outside CI, three runs at a time
.PHONY: crossings

crossings:
	$(PYTHON) benches/crossings.py
