# ==============================================================================
# Makefile  builds and checks farlow-mixer
# ==============================================================================

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

# xschem exits 1 without a netlist where HOME has no .xschem folder
XSCHEM_HOME := $(if $(HOME),$(HOME),/tmp)

.PHONY: all setup netlists test typical check clean

all: netlists

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "$@: no subcircuit $* in the netlist"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

test: setup
	$(PYTHON) -m pytest -q tests

typical: setup netlists
	signoff sim signoff/farlow.toml conversion --corner tt

check: setup netlists
	signoff run signoff/farlow.toml

clean:
	rm -rf build
