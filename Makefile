PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORNER ?= tt

.PHONY: all netlists layout extracted model venv sim flow test signoff plots clean

all: netlists layout extracted model venv

netlists: $(NETLISTS)

# xschem needs its user folder, and an undo store in memory when several start at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@

# The core is drawn by one script that drives Magic; its GDS stays under build/
layout: build/layout/lucai_core.gds

build/layout/lucai_core.gds: layout/lucai_layout.py
	python3 layout/lucai_layout.py --out build/layout

# signoff/lucai.toml simulates the drawn core from Magic's extraction with each
# device's fingers merged, which halved the tune bench's cost and moved its figures by under 0.1%
extracted: build/extracted/lucai_core.merged.spice

build/extracted/lucai_core.merged.spice: build/layout/lucai_core.gds layout/merge_fingers.py $(NETLISTS) spice/lucai_core.spice
	signoff extract signoff/lucai_core.toml lucai_core
	python3 layout/merge_fingers.py build/extracted/lucai_core.spice $@

# signoff loads the compiled model and compiles nothing itself
model: build/model/lucai_model.osdi

build/model/lucai_model.osdi: model/lucai_model.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# signoff sim shows figures only, so the search's steps are followed in ngspice's log as they come
TRIM_LOG = build/signoff/lucai.sim.trim/spec/trim/$(CORNER)/trim.log
sim: netlists extracted venv
	rm -f $(TRIM_LOG)
	signoff sim signoff/lucai.toml trim --corner $(CORNER) & run=$$!; \
	tail --pid=$$run -n +1 -F $(TRIM_LOG) 2>/dev/null | grep --line-buffered '^step '; \
	wait $$run

# The benches' measurements and the tests run in a virtual environment of their own under build/
VENV := build/venv
PYTHON := $(VENV)/bin/python

venv: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy
	@touch $@

# The trim logic through the stock ORFS flow, timed at its slow and fast corners; the run stays in build/flow
flow: venv
	$(PYTHON) -m lucai.flow

test: venv
	$(PYTHON) -m pytest -q tests

signoff: netlists extracted venv
	signoff run signoff/lucai.toml

# The tuning plot is drawn from the tune runs of a whole sign-off, the layout plot from the drawn core.
# matplotlib comes into the virtual environment only here, since CI draws no plot.
TUNE_RUNS = build/signoff/lucai/spec/tune
plots: venv layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) scripts/plot_tuning.py doc/plots/tuning.png tt=$(TUNE_RUNS)/tt ss_hot=$(TUNE_RUNS)/ss_hot ss_cold=$(TUNE_RUNS)/ss_cold ff_cold=$(TUNE_RUNS)/ff_cold ff_hot=$(TUNE_RUNS)/ff_hot
	klayout -zz -r layout/snapshot.py -rd gds=build/layout/lucai_core.gds -rd png=doc/plots/lucai_core_layout.png

clean:
	rm -rf build
