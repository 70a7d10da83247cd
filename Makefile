PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORNER ?= tt

.PHONY: all netlists sim test signoff plots clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its user folder, and an undo store in memory when several start at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@

sim: netlists
	signoff sim signoff/lucai.toml trim --corner $(CORNER)

test:
	python3 -m pip install --quiet --disable-pip-version-check pytest numpy
	python3 -m pytest -q tests

signoff: netlists
	signoff run signoff/lucai.toml

# The tuning plot is drawn from the tune runs of a whole sign-off
plots:
	python3 scripts/plot_tuning.py doc/plots/tuning.png tt=build/signoff/lucai/spec/tune/tt ff_cold=build/signoff/lucai/spec/tune/ff_cold

clean:
	rm -rf build
