# ============================================================================
# Makefile                gomflamectia build, benches and tests
# ============================================================================

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/ctia.toml
CORNER   ?= tt

CELLS        := ctia_bias ctia_limiter ctia_amp ctia_bank ctia_buffer
DRAWN        := ctia_bias ctia_limiter ctia_amp ctia_bank ctia_buffer
SIM_NETLISTS := $(CELLS:%=build/xschem/%.spice)
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)
LAYOUTS      := $(DRAWN:%=build/layout/%.gds)
CHANNEL      := build/layout/ctia_channel.gds build/lvs/ctia_channel.spice
CONFIGS      := $(CONFIG) $(DRAWN:%=signoff/%.toml) signoff/ctia_channel.toml

MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)

# xschem needs its user folder, and many at once clash on undo files
XSCHEM := HOME=$${HOME:-/tmp} xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'

.PHONY: all netlists layout channel wiring pictures sim crossings datasheet records test pytest signoff pending clean

all: netlists layout channel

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

channel: $(CHANNEL)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && timeout 600 $(MAGIC) $(abspath $<) </dev/null >$*.log 2>&1 || true
	@test -s $@ || { tail -30 $(@D)/$*.log; echo "magic wrote no layout for $<"; exit 1; }

# Every script draws with layout/rows.tcl. The channel also reads the five
# cells' layouts and their LVS ports, and draws the nets between them.
$(LAYOUTS) build/layout/ctia_channel.gds: layout/rows.tcl
build/layout/ctia_channel.gds: netlist/ctia_channel.spice $(LAYOUTS) $(LVS_NETLISTS)

# The channel's LVS netlist: its blocks without the wire loads
build/lvs/ctia_channel.spice: netlist/ctia_channel.spice $(LVS_NETLISTS)
	@mkdir -p $(@D)
	{ awk '/^\*/ {held = held $$0 "\n"; next} /^\.include channel_loads/ {held = ""; next} {printf "%s", held; held = ""; print}' $<; \
	  for cell in $(CELLS); do echo ".include $$cell.spice"; done; } >$@

# Wire loads of the nets between cells and IN's coupling to VINT: the
# channel's extraction less the five cells' own flat extractions.
WIRING := build/wiring

wiring: $(CHANNEL)
	signoff extract signoff/ctia_channel.toml ctia_channel
	@mkdir -p $(WIRING)
	cp $(LAYOUTS) $(WIRING)/
	cd $(WIRING) && timeout 600 $(MAGIC) $(abspath layout/extract_flat.tcl) </dev/null >extract.log 2>&1
	$(PYTHON) layout/channel_wiring.py build/extracted/ctia_channel.spice $(WIRING)

# pictures of the drawn cells for the documents
pictures: $(LAYOUTS) $(CHANNEL)
	for cell in $(DRAWN) ctia_channel; do $${PYTHON_EXE:-python3} layout/plot_layout.py build/layout/$$cell.gds doc/layout_$$cell.png || exit 1; done

# ---------------------------------------------------------------- benches
sim: netlists
	signoff sim $(CONFIG) function --corner $(CORNER)
	$(PYTHON) benches/plot_ramp.py build/signoff/ctia.sim.function/spec/function/$(CORNER) doc/ramp_$(CORNER).png

# Crossings of the operating ranges, run once outside CI; the figures are
# recorded in doc/crossings.rst.
CROSSING_CONFIG  := crossings/ctia_crossings.toml
CROSSING_BENCHES := bias_block limiter_block amp_block bank_block buffer_block limiter_capacity startup pedestal stability
CROSSING_CORNERS := tt,ss_cold_hv,ff_hot_lv,ss_hot_hv,ss_rc_low,ff_rc_high,ss_cold_vhv33,ff_hot_vhv33

crossings: netlists layout
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	    signoff sim $(CROSSING_CONFIG) $$bench --corner $(CROSSING_CORNERS) --out build/crossings/$$bench \
	        >build/crossings/$$bench.txt 2>&1 || { cat build/crossings/$$bench.txt; exit 1; }; \
	    cat build/crossings/$$bench.txt; \
	done

# Curves and tables of the datasheet, outside CI; every run is named in the
# caption line that doc/plots.py prints.
PLOTS := build/plots
VENV  := PATH=$(abspath build/venv/bin):$$PATH

datasheet: netlists layout pictures
	@mkdir -p $(PLOTS)
	$(VENV) signoff sim $(CONFIG) function --corner tt --out $(PLOTS)/function_tt -j 1
	$(VENV) signoff sim $(CONFIG) model --corner tt --out $(PLOTS)/model_tt -j 1
	$(VENV) signoff sim $(CONFIG) slope_sweep --corner tt,ss_cold,ff_hot --out $(PLOTS)/slope_sweep -j 3
	$(VENV) signoff sim $(CONFIG) clamp --corner tt --out $(PLOTS)/clamp_tt -j 1
	$(VENV) signoff sim $(CONFIG) power_blocks --corner tt --out $(PLOTS)/power_blocks -j 1
	$(VENV) python3 model/records.py $(PLOTS)/model_tt/spec/model/tt $(PLOTS)/records_tt
	$(VENV) python3 doc/plots.py slope $(PLOTS)/slope_sweep doc/slope_sweep.png
	$(VENV) python3 doc/plots.py noise $(PLOTS)/model_tt doc/noise_tt.png
	$(VENV) python3 doc/plots.py ptc $(PLOTS)/model_tt doc/ptc_tt.png --records $(PLOTS)/records_tt
	$(VENV) python3 doc/plots.py quench $(PLOTS)/clamp_tt doc/quench_tt.png
	$(VENV) python3 benches/plot_ramp.py $(PLOTS)/function_tt/spec/function/tt doc/ramp_tt.png

# long model records (photon transfer at 40 levels, full linearity) at CORNER
records: netlists layout
	$(VENV) signoff sim $(CONFIG) model --corner $(CORNER) --out build/records/model_$(CORNER) -j 1
	$(VENV) python3 model/records.py build/records/model_$(CORNER)/spec/model/$(CORNER) build/records/$(CORNER)

# ---------------------------------------------------------------- tests
pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout channel
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "---- signoff/pending: open items"
	@cat signoff/pending

test: netlists pytest signoff pending

clean:
	rm -rf build
