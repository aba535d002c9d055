CONFIG := signoff/sasxo.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: negres drift steady slicer powerup bypass mc selftest check

negres drift steady slicer powerup bypass:
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# mismatch rows: slicer duty and the bias generator's share of negative resistance and drift
mc:
	signoff sim $(CONFIG) negres drift slicer --corner $(CORNER) --samples 30

selftest:
	$(PYTHON) -m pytest -q tests

check: selftest
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config; \
	done
