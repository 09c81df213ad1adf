# Divider, detector and spine driver: block decks at each corner, benches by hand

BLOCK_CORNERS ?= typical slow fast

.PHONY: blocks blocks-divider blocks-detector blocks-spine divider-bench detector-bench

blocks: blocks-divider blocks-detector blocks-spine

blocks-divider:
	@for corner in $(BLOCK_CORNERS); do \
	  echo "== divider_ratios $$corner"; \
	  $(PYTHON) benches/blocks/divider_ratios.py --corner $$corner || exit 1; \
	done

blocks-detector:
	@for corner in $(BLOCK_CORNERS); do \
	  echo "== bbpd_offset $$corner"; \
	  $(PYTHON) benches/blocks/bbpd_offset.py --corner $$corner || exit 1; \
	done

blocks-spine:
	@for corner in $(BLOCK_CORNERS); do \
	  echo "== spine_driver $$corner"; \
	  $(PYTHON) benches/spicerun.py benches/blocks/spine_driver.sp --corner $$corner || exit 1; \
	done

# the divider and detector benches by hand at one corner
divider-bench:
	$(PYTHON) benches/divider.py --corner $(CORNER)

detector-bench:
	$(PYTHON) benches/detector.py --corner $(CORNER)
