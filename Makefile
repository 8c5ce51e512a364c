# Deskew DLL

PYTHON := .venv/bin/python
CONFIG := signoff/deskew.toml
CORNER ?= tt
JOBS ?= 1
LOOP_RUN := build/signoff/deskew.sim.loop/spec/loop/$(CORNER)

.PHONY: all venv lock model logic flow layout-plot test pytest signoff plots wireloads crossings bench-% clean

all: test

venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --no-cache-dir --upgrade pip
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $(PYTHON)

# closed loop at one corner
lock: venv
	signoff sim $(CONFIG) loop --corner $(CORNER)

# loop model from the block benches at one corner
model: venv
	signoff sim $(CONFIG) model --corner $(CORNER)

# controller around the model
logic: venv
	$(PYTHON) bench/logic.py

# controller through the stock flow on asap7, timed at its slow and fast corners; work files in build/flow/run
flow: venv
	$(PYTHON) flow/run_flow.py --build build/flow/run

# routed controller from the last make flow
layout-plot:
	$$PYTHON_EXE flow/plot_layout.py --build build/flow/run

# unit tests, then every check of the sign-off configuration
test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run $(CONFIG)

# lock transient from the last loop run, tuning curves from the last model runs at tt, ss and ff
plots: venv
	$(PYTHON) bench/plot_lock.py $(LOOP_RUN)/loop_errors.csv doc/plots/lock_$(CORNER).png
	$(PYTHON) bench/plot_tuning.py

# every bench at every corner with doubled wire loads, against the last signoff run; doc/wireloads.csv (outside CI)
wireloads: venv
	$(PYTHON) bench/wireloads.py --run -j $(JOBS)

# each block's shortest bench at the crossings of corner, temperature, supply and passives; doc/crossings.csv
# (outside CI)
crossings: venv
	$(PYTHON) bench/crossings.py -j $(JOBS)

# one block deck by hand, e.g. make bench-line
bench-%: venv
	$(PYTHON) bench/run_deck.py bench/tb_$*.sp --corner $(CORNER)

clean:
	rm -rf build
