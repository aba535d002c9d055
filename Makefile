CONFIG := signoff/sasxo.toml
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: negres drift steady slicer powerup bypass restart mc layout picture selftest check crossings

negres drift steady slicer powerup bypass restart:
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# mismatch rows: slicer duty and the bias generator's share of negative resistance and drift
mc:
	signoff sim $(CONFIG) negres drift slicer --corner $(CORNER) --samples 30

layout:
	$(PYTHON_EXE) layout/draw.py

picture: layout
	$(PYTHON_EXE) doc/layout_picture.py

selftest:
	$(PYTHON) -m pytest -q tests

# every configuration runs, side by side, so that each verdict is printed; the
# target fails at the end if any failed
check: selftest layout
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

crossings: layout
	$(PYTHON) crossings/run.py
