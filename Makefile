VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/dalrail.toml

BLOCKS := bench/blocks.toml

.PHONY: check test signoff typical plots datasheet flow reg startup coldstart bias pump pfd divider ldw preset passives bandsweep cost wireloads rejection rejection_loop rejection_doc clean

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

# The datasheet from the last whole sign-off run in build/signoff/dalrail, made on commit RUN_COMMIT
datasheet: $(VENV)/ready
	$(if $(RUN_COMMIT),,$(error give RUN_COMMIT, the commit of the sign-off run))
	$(PYTHON) doc/datasheet.py --commit $(RUN_COMMIT)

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

# The controller's calibration on the tt band table scaled from 0.83 to 1.25 in 0.5% steps, against
# the model's at every point; the logic bench runs a fifth of the points
bandsweep: $(VENV)/ready
	$(PYTHON) bench/logic.py --band-sweep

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

# SUPPLY-REJECTION SWEEP
# The model's sweep at ss, regulators in and modelled out, then the document from it and from the
# transistor loop's tone runs where they are there. rejection_loop runs the whole transistor loop at
# ss with the tone at 2.5, 10 and 50 MHz, three runs side by side, 49 minutes of wall time.
TONES := tone_2m5 tone_10m tone_50m

rejection: $(VENV)/ready
	git rev-parse --short HEAD > build/rejection_ss.commit
	/usr/bin/time -v -o build/rejection_ss.time signoff sim $(BLOCKS) rejection --corner ss --out build/rejection_ss
	$(MAKE) rejection_doc

rejection_loop: $(VENV)/ready
	for tone in $(TONES); do git rev-parse --short HEAD > build/$${tone}_ss.commit; done
	for tone in $(TONES); do \
		/usr/bin/time -v -o build/$${tone}_ss.time signoff sim $(BLOCKS) $$tone --corner ss --out build/$${tone}_ss & \
	done; wait
	$(MAKE) rejection_doc

rejection_doc: $(VENV)/ready
	$(PYTHON) doc/supply_rejection.py

clean:
	rm -rf build
