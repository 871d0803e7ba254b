SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := jesquad_dda jesquad_ta jesquad_bias
NETLISTS := $(LEAVES:%=build/%.spice)
CONFIG := signoff/jesquad.toml
RANGE ?= L

.PHONY: all netlists typ corners core model datasheet test clean

all: netlists

netlists: $(NETLISTS)

build/%.spice: design/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*" >&2; rm -f $@; exit 1; }

# TYPICAL CORNER, ONE RANGE
typ: netlists
	signoff sim $(CONFIG) ac --corner tt --samples 0 | python3 benches/pick_range.py $(RANGE)

# EVERY BINDING ROW AT EVERY CORNER AND IN THE MISMATCH RUN
corners: netlists
	signoff run $(CONFIG)

core model datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

test: netlists
	python3 -m pytest -q tests
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  signoff run $$config 2>&1 | tee $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "$$config: $$(tail -n 1 $$log)" >&2; status=1; }; \
	done; exit $$status

clean:
	rm -rf build
