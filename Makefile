# ============================================================================
# Makefile                gomflamectia build, benches and tests
# ============================================================================

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/ctia.toml
CORNER   ?= tt

CELLS        := ctia_bias ctia_limiter ctia_amp ctia_bank ctia_buffer
DRAWN        := ctia_limiter ctia_amp ctia_bank
SIM_NETLISTS := $(CELLS:%=build/xschem/%.spice)
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)
LAYOUTS      := $(DRAWN:%=build/layout/%.gds)
CONFIGS      := $(CONFIG) $(DRAWN:%=signoff/%.toml)

MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)

# xschem needs its user folder, and many at once clash on undo files
XSCHEM := HOME=$${HOME:-/tmp} xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'

.PHONY: all netlists layout sim test pytest signoff pending clean

all: netlists layout

netlists: $(SIM_NETLISTS) $(LVS_NETLISTS)

# ---------------------------------------------------------------- netlists
# Simulation netlists keep the estimated wire loads; LVS netlists drop every
# element marked lvs_ignore.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	@rm -f $@
	$(XSCHEM) -o $(abspath $(@D)) -N $(@F) $< >$@.log 2>&1 || true
	@test -s $@ || { cat $@.log; echo "xschem wrote no netlist for $<"; exit 1; }

build/lvs/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	@rm -f $@
	$(XSCHEM) --tcl 'set lvs_ignore 1' -o $(abspath $(@D)) -N $(@F) $< >$@.log 2>&1 || true
	@test -s $@ || { cat $@.log; echo "xschem wrote no netlist for $<"; exit 1; }

# ---------------------------------------------------------------- layout
# Each script draws its cell in the build folder and writes CELL.gds there.
# Standard input is closed so that a script error ends Magic instead of
# leaving it at its prompt.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && timeout 600 $(MAGIC) $(abspath $<) </dev/null >$*.log 2>&1 || true
	@test -s $@ || { tail -30 $(@D)/$*.log; echo "magic wrote no layout for $<"; exit 1; }

# ---------------------------------------------------------------- benches
sim: netlists
	signoff sim $(CONFIG) function --corner $(CORNER)
	$(PYTHON) benches/plot_ramp.py build/signoff/ctia.sim.function/spec/function/$(CORNER) doc/ramp_$(CORNER).png

# ---------------------------------------------------------------- tests
pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "---- signoff/pending: open items"
	@cat signoff/pending

test: netlists pytest signoff pending

clean:
	rm -rf build
