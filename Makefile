SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := jesquad_dda jesquad_ta jesquad_bias
NETLISTS := $(LEAVES:%=build/%.spice)
CONFIG := signoff/jesquad.toml
RANGE ?= L

# PYTHON PACKAGES, in a venv of the build folder
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlists layout venv cosim typ corners core ctl flow model datasheet test clean

all: netlists

venv: $(VENV)/ready

$(VENV)/ready:
	@mkdir -p build
	python3 -m venv $(VENV) || { apt-get update -q && apt-get install -y -q python3-venv && python3 -m venv $(VENV); }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest
	touch $@

netlists: $(NETLISTS)

# CONTROLLER FOR THE MODE-CHANGE BENCH, compiled for d_cosim
COSIM := build/cosim/jesquad_ctl_cosim.vvp

cosim: $(COSIM)

$(COSIM): benches/jesquad_ctl_cosim.sv rtl/jesquad_ctl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/%.spice: design/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*" >&2; rm -f $@; exit 1; }

# TYPICAL CORNER, ONE RANGE
typ: netlists layout venv
	signoff sim $(CONFIG) ac --corner tt --samples 0 | $(PYTHON) benches/pick_range.py $(RANGE)

# EVERY BINDING ROW AT EVERY CORNER AND IN THE MISMATCH RUN
corners: netlists layout venv cosim
	signoff run $(CONFIG)
	$(PYTHON) benches/corner_table.py $(CONFIG) build/signoff/jesquad/spec/values.csv

# DRAWN CORE: layout, its sign-off, then the amplifier rows on the extracted leaves
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORNERS := tt,ss_cold,ff_hot
LAYOUTS := build/layout/jesquad_dda.gds build/layout/jesquad_ta.gds

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/jesquad_ddta.tcl
	@mkdir -p build/layout
	cd build && magic -dnull -noconsole -rcfile $(MAGICRC) ../layout/jesquad_ddta.tcl > layout.log
	@grep '^DRC' build/layout.log
	@for gds in $(LAYOUTS); do [ -s $$gds ] || { echo "the layout script wrote no $$gds" >&2; exit 1; }; done

core: netlists layout venv
	@status=0; signoff run signoff/ddta_core.toml -j 2 --out build/core_run || status=$$?; \
	signoff sim $(CONFIG) dda loop --corner $(CORNERS) -j 2 --out build/core_sim || exit 1; \
	exit $$status

# RANGE CONTROLLER: bench and reset test in Icarus, then the stock flow to a routed layout
ctl:
	benches/ctl/run.sh build/ctl

flow: venv
	flow/run.sh build/flow

# REAL-NUMBER MODEL: fitted and compared with the transistors at every corner
model: netlists layout venv
	signoff sim $(CONFIG) model --corner $(CORNERS) -j 2 --out build/model_run
	$(PYTHON) benches/model_table.py build/model_run

# DATASHEET from the latest sign-off runs; each configuration is run first where it has no report
datasheet: netlists layout venv cosim
	@[ -f build/signoff/jesquad/report.json ] || signoff run $(CONFIG)
	@[ -f build/signoff/ddta_core/report.json ] || signoff run signoff/ddta_core.toml
	$(PYTHON) doc/make_datasheet.py

test: netlists layout venv cosim
	$(PYTHON) -m pytest -q tests
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  signoff run $$config 2>&1 | tee $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "$$config: $$(tail -n 1 $$log)" >&2; status=1; }; \
	done; exit $$status

clean:
	rm -rf build
