# ==============================================================================
# Makefile : netlists, benches, tests and plots of AROX
# ==============================================================================

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNER   ?= tt

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS   := $(patsubst cells/%.sch,build/xschem/%.spice,$(SCHEMATICS))
HEADERS    := build/corners/tt.spice build/corners/ss.spice build/corners/ff.spice

.PHONY: all netlists headers layout extract quartet lane channel decision crossed test plots clean

all: netlists headers extract logic-build

# ------------------------------------------------------------------------------
# Leaf cell netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits with no netlist when HOME has no .xschem folder
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(@D) -N $(@F) $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

headers: $(HEADERS)

# ------------------------------------------------------------------------------
# QUARTET layout and its extracted netlist
# ------------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT  := layout/quartet.tcl layout/summer.tcl layout/strongarm.tcl layout/sel_mux.tcl

layout: build/layout/quartet.gds

build/layout/quartet.gds: $(LAYOUT)
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/quartet.tcl </dev/null >build/layout/magic.log 2>&1 \
	    || { tail -20 build/layout/magic.log >&2; exit 1; }
	@test -s $@ || { echo "magic wrote no $@" >&2; exit 1; }

# The lane and the benches outside signoff simulate this netlist, the one that signoff extracts
extract: build/extracted/quartet.spice

build/extracted/quartet.spice: build/layout/quartet.gds signoff/quartet.toml spice/quartet.spice \
    build/xschem/summer.spice build/xschem/strongarm.spice build/xschem/sel_mux.spice
	signoff extract signoff/quartet.toml quartet

$(HEADERS): arox/corners.py
	$(PYTHON) -m arox.corners build/corners

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

lane: netlists headers extract
	$(PYTHON) -m arox.lane --corner $(CORNER)

channel: headers
	$(PYTHON) -m arox.channel --corner $(CORNER)

decision: netlists headers extract
	$(PYTHON) -m arox.decision --corner $(CORNER)

quartet: netlists headers extract
	$(PYTHON) -m arox.quartet --corner $(CORNER)

# Crossed corners, outside CI: each block's shortest benches, one log a bench
# and corner in build/crossed; every failure is listed at the end
CROSSED := ss_cold ff_hot ss_rc_low ff_rc_high vddq_high vddq_low

crossed: all
	@mkdir -p build/crossed
	@failed=""; \
	for corner in $(CROSSED); do \
	    for bench in "frontend --bench dc" "dqs" "dac" "offset --samples 4" "decision"; do \
	        name=$${bench%% *}; log=build/crossed/$$corner-$$name.log; \
	        echo "$$corner $$name"; \
	        SIGNOFF_CORNER=$$corner SIGNOFF_DIR=build/crossed/$$corner $(PYTHON) -m arox.$$bench \
	            $$(case $$name in dac) ;; *) echo --corner $$corner ;; esac) >$$log 2>&1 \
	            || failed="$$failed $$corner-$$name"; \
	    done; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

# ------------------------------------------------------------------------------
# Tests and plots
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

plots: all doc/plots/quartet_layout.png
	$(PYTHON) -m arox.plots

# The klayout module is in the EDA Python, not in the project's own
doc/plots/quartet_layout.png: build/layout/quartet.gds layout/render.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set" >&2; exit 1; }
	$(PYTHON_EXE) layout/render.py $< $@

clean:
	rm -rf build

include rtl/rtl.mk
include model/model.mk
