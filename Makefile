# ==============================================================================
# Makefile  builds and checks farlow-mixer
# ==============================================================================

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= $(PYTHON)

# xschem exits 1 without a netlist where HOME has no .xschem folder
XSCHEM_HOME := $(if $(HOME),$(HOME),/tmp)

.PHONY: all setup netlists subckts layout layout-plot model test typical check crossings crossing-runs offset-studies \
        startup-records datasheet clean

all: netlists subckts layout model

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "$@: no subcircuit $* in the netlist"; rm -f $@; exit 1; }

# xschem comments out the top level's .subckt lines, so the core's benches,
# which include the other leaves as files, take a copy with them restored.
SUBCKTS := $(addprefix build/subckt/,$(addsuffix .spice,$(filter-out mixer_core,$(CELLS))))

subckts: $(SUBCKTS)

build/subckt/%.spice: build/cells/%.spice
	@mkdir -p $(@D)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: build/layout/mixer_core.gds

build/layout/mixer_core.gds: layout/mixer_core.tcl
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mixer_core.tcl
	@test -s $@ || { echo "$@: Magic wrote no layout"; exit 1; }

layout-plot: build/layout/mixer_core.gds
	$(PYTHON_EXE) layout/plot_layout.py build/layout/mixer_core.gds doc/mixer_core_layout.png

# ------------------------------------------------------------------------------
# Verilog-A model
# ------------------------------------------------------------------------------

model: build/model/farlow_mixer.osdi

build/model/farlow_mixer.osdi: model/farlow_mixer.va
	@mkdir -p $(@D)
	openvaf $< -o $@
	@test -s $@ || { echo "$@: OpenVAF wrote no model"; exit 1; }

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib

test: setup
	$(PYTHON) -m pytest -q tests

typical: setup all
	signoff sim signoff/farlow.toml conversion --corner tt

check: setup all
	signoff run signoff/farlow.toml
	signoff run signoff/core.toml

# ------------------------------------------------------------------------------
# Crossings of the ranges, outside CI
# ------------------------------------------------------------------------------
# Each block's shortest bench at each crossing, one signoff run per bench and
# crossing with one ngspice process, so `make -j 2 crossings` holds two. A run
# that fails is logged with its exit code and the rest still run. Startup runs
# are listed first because they are the longest.
CROSSINGS        := ss_cold_high_supply ff_hot_low_supply ss_hot_passives_low ss_cold_passives_low \
                    ff_cold_passives_high_low_supply ff_cold_passives_high
CROSSING_BENCHES := startup conversion stability gate_bias
CROSSING_OUT     ?= build/crossings/runs
CROSSING_LOGS    := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench).$(corner).log))

crossings: setup all
	@rm -f build/crossings/*.log build/crossings/summary.txt
	@$(MAKE) --no-print-directory crossing-runs
	@for log in $(CROSSING_LOGS); do \
	  echo "== $$(basename $$log .log) $$(tail -n 1 $$log)"; \
	  grep -E '^(row|[a-z_]+ [a-z_0-9]+( vdd=[0-9.]+)?:)' $$log; \
	done > build/crossings/summary.txt
	@cat build/crossings/summary.txt

crossing-runs: $(CROSSING_LOGS)

build/crossings/%.log:
	@mkdir -p $(@D)
	-signoff sim crossings/farlow_crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  --samples 0 -j 1 --out $(CROSSING_OUT)/$* > $@ 2>&1; echo "exit $$?" >> $@

# ------------------------------------------------------------------------------
# Offset studies, outside CI
# ------------------------------------------------------------------------------
# The mismatch bench's checks on three samples (no RF, 4 ps ceiling, 40 MHz IF)
# and the offset sensitivity of each part at the nominal draw. The budget
# takes the sensitivity run.
STUDIES := build/studies

offset-studies: setup all
	signoff sim studies/offset.toml mismatch_checks --samples 3 -j 2 --out $(STUDIES)/checks
	signoff sim studies/offset.toml offset_sensitivity --samples 0 -j 2 --out $(STUDIES)/sensitivity

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# Tables, plots and the README's results table from a whole sign-off run, which
# must hold farlow/ and core/ as signoff run leaves them.
RUN_FOLDER ?= build/signoff

RUN_NAME   ?= bash .ci/run on a clean clone

datasheet: setup
	$(PYTHON) doc/datasheet.py $(RUN_FOLDER) --run "$(RUN_NAME)"
	$(PYTHON) doc/budget.py $(RUN_FOLDER)/farlow --sensitivity $(STUDIES)/sensitivity --run-name "$(RUN_NAME)"
	$(PYTHON) doc/cpu.py $(RUN_FOLDER) --readme README.md \
	  --intro "The times below are from the sign-off run of $(RUN_NAME) at commit $$(git -C $(RUN_FOLDER) rev-parse --short HEAD), generated by doc/cpu.py. Each is the wall time of one run, from its command line to its last file. Every ngspice run has one thread, so on 8 cores with no more runs than cores it is close to the run's CPU time."

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Start-up records, outside CI
# ------------------------------------------------------------------------------
# The 100 us supply ramp with the LO running and the LO started 3 us after en,
# at tt, one run at a time. A run that fails is logged and the other still runs.
RECORD_BENCHES := startup_ramp startup_late_lo

startup-records: setup all
	@mkdir -p build/records
	@rm -f build/records/summary.txt
	@for bench in $(RECORD_BENCHES); do \
	  log=build/records/$$bench.tt.log; \
	  signoff sim records/farlow_records.toml $$bench --corner tt --samples 0 --out build/records/$$bench > $$log 2>&1; \
	  echo "== $$bench tt exit $$?" >> build/records/summary.txt; \
	  grep -E "^$$bench " $$log >> build/records/summary.txt; \
	done
	@cat build/records/summary.txt
