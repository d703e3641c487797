PYTHON ?= python3
CONFIG := signoff/dalrail.toml
SIM := build/signoff/dalrail.sim

.PHONY: check test signoff typical plots reg pump pfd divider cost clean

# Unit tests, then the whole sign-off; only SIGNOFF PASS is signed off, OPEN lists signoff/pending
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

# MAIN JOB AT THE TYPICAL CORNER
typical:
	signoff sim $(CONFIG) vco --corner tt
	signoff sim $(CONFIG) loop --corner tt
	$(MAKE) plots

plots:
	$(PYTHON) doc/plots.py

# BLOCK BENCHES OUTSIDE CI
reg pump pfd divider:
	mkdir -p build
	$(PYTHON) bench/block.py $@

cost:
	$(PYTHON) bench/cost.py

clean:
	rm -rf build
