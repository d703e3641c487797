VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/dalrail.toml

BLOCKS := bench/blocks.toml

.PHONY: check test signoff typical plots flow reg startup coldstart bias pump pfd divider ldw preset passives cost wireloads clean

# PYTHON ENVIRONMENT
# The benches run python3 from the PATH, so every target that simulates puts the venv first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# Unit tests, then the whole sign-off; only SIGNOFF PASS is signed off, OPEN lists signoff/pending
check: test signoff

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/ready
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

# MAIN JOB AT THE TYPICAL CORNER
typical: $(VENV)/ready
	signoff sim $(CONFIG) vco --corner tt --at temp=25
	signoff sim $(CONFIG) loop --corner tt
	signoff sim $(CONFIG) model --corner tt
	$(MAKE) plots

plots: $(VENV)/ready
	$(PYTHON) doc/plots.py

# BLOCK BENCHES OUTSIDE CI
reg:
	signoff sim $(BLOCKS) reg --corner ss

coldstart:
	signoff sim $(BLOCKS) coldstart --corner ss --at temp=125 --out build/cs_ss_125
	signoff sim $(BLOCKS) coldstart --corner ff --at temp=-40 --out build/cs_ff_-40
	signoff sim $(BLOCKS) coldstart --corner ss --at temp=-40 --out build/cs_ss_-40
	signoff sim $(BLOCKS) coldstart --corner ff --at temp=125 --out build/cs_ff_125
	signoff sim $(BLOCKS) coldstart --corner tt --at temp=25 --out build/cs_tt_25

startup:
	for corner in ss ff; do signoff sim $(BLOCKS) startup --corner $$corner --at temp=-40,125 || exit 1; done

bias:
	for corner in tt ss ff; do signoff sim $(BLOCKS) bias --corner $$corner --at temp=-40,125 || exit 1; done

pump pfd:
	for corner in tt ss ff; do signoff sim $(BLOCKS) $@ --corner $$corner || exit 1; done

ldw:
	for corner in ss ff; do signoff sim $(BLOCKS) ldw --corner $$corner --at temp=-40,125 || exit 1; done
	signoff sim $(BLOCKS) ldw --corner tt --at temp=25

divider:
	signoff sim $(BLOCKS) divider --corner ss
	signoff sim $(BLOCKS) divider --corner ff

preset:
	for corner in tt ss ff; do signoff sim $(BLOCKS) preset --corner $$corner --at temp=-40,125 || exit 1; done
	signoff sim $(BLOCKS) preset --corner tt --at temp=25

# Bias, pump and pfd with the passive spread set against the process (ss with 0.8, ff with 1.2).
# ngspice runs them directly, because signoff looks for res_scale in the deck alone and their
# resistors sit in the cells.
passives: $(VENV)/ready
	$(PYTHON) bench/passives.py

# CONTROLLER FLOW
# The stock OpenROAD flow in build/flow, then the picture of its routed GDS
flow:
	python3 bench/flow.py
	$(PYTHON_EXE) doc/layout.py build/flow/orfs/results/asap7/ctrl/base/6_final.gds

# Every bench run measured once, COST_JOBS side by side, and the whole CI run projected from them
COST_JOBS ?= 2

cost: $(VENV)/ready
	$(PYTHON) bench/cost.py --jobs $(COST_JOBS)

# DOUBLED WIRE LOADS
# Every sign-off bench at 0.30 fF and at 0.15 fF side by side, WIRELOAD_JOBS shared between the two,
# or at 0.30 fF against BASELINE (a sign-off run folder) when it is given.
WIRELOAD_JOBS ?= 4

wireloads: $(VENV)/ready
	$(PYTHON) doc/wire_loads.py --jobs $(WIRELOAD_JOBS) $(if $(BASELINE),--baseline $(BASELINE))

clean:
	rm -rf build
