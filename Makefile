CONFIG := signoff/sasxo.toml
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: negres drift steady slicer qualify powerup bypass restart model noise logic mc layout merged picture selftest check crossings flow
BLOCKS := pierce_core amp_reg bias_pwl load_caps

negres drift steady slicer qualify powerup bypass restart model noise: merged
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# mismatch rows: slicer duty and the bias generator's share of negative resistance and drift
mc: merged
	signoff sim $(CONFIG) negres drift slicer --corner $(CORNER) --samples 30

layout:
	$(PYTHON_EXE) layout/draw.py

# the configurations simulate Magic's extraction with its parallel fingers merged
merged: layout
	signoff extract layout/extract.toml --out build/extract --to build/extracted
	@mkdir -p build/merged
	for block in $(BLOCKS); do \
		$(PYTHON) layout/merge_fingers.py build/extracted/$$block.spice build/merged/$$block.spice || exit 1; \
	done

picture: layout
	$(PYTHON_EXE) doc/layout_picture.py

selftest:
	$(PYTHON) -m pytest -q tests

# every configuration runs, side by side, so that each verdict is printed; the
# target fails at the end if any failed
check: selftest merged
	@mkdir -p build/check; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cores=2; [ $$name = sasxo ] && cores=12; \
		( signoff run $$config -j $$cores > build/check/$$name.log 2>&1; \
		  echo $$? > build/check/$$name.status ) & \
	done; wait; \
	failed=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== $$config"; cat build/check/$$name.log; \
		[ "$$(cat build/check/$$name.status)" = 0 ] || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

# osc_check's testbench around the model and its reset test, in Icarus
logic:
	signoff sim $(CONFIG) logic --corner tt --samples 0

# osc_check through the kit's OpenROAD flow, into build/flow
flow:
	bash flow/run.sh

crossings: merged
	$(PYTHON) crossings/run.py
