# flash_adc build and checks

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
SIGNOFF ?= signoff

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
STDCELL_LIB := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# leaf cells drawn in xschem
CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

all: netlist sampler layout extracted

netlist: $(NETLISTS)

# every netlist follows every schematic, because a parent carries its children
# xschem needs a writable HOME with a .xschem folder, and an undo buffer in memory when runs overlap
build/xschem/%.spice: cells/%.sch $(wildcard cells/*.sym) $(wildcard cells/*.sch)
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

.PHONY: all netlist sampler

# comparator slice drawn in Magic
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc


layout: build/layout/slice_comparator.gds

# Magic writes rppd without its EXTBlock layer, so the GDS gets it from a KLayout pass
build/layout/slice_comparator.gds: layout/comparator.tcl layout/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl </dev/null >build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON) layout/extblock.py build/layout/slice_comparator.gds

# the converter benches simulate the drawn slice from Magic's extraction, with the couplings under
# 50 aF moved to ground at both ends (scripts/reduce_couplings.py says why); signoff/slice.toml
# judges the slice on the whole extraction
extracted: build/extracted/slice_comparator_reduced.spice

build/extracted/slice_comparator_reduced.spice: build/layout/slice_comparator.gds build/xschem/slice_comparator.spice scripts/reduce_couplings.py
	$(SIGNOFF) extract signoff/slice.toml slice_comparator
	$(PYTHON) scripts/reduce_couplings.py build/extracted/slice_comparator.spice $@ --threshold-af 50

doc/slice_layout.png: build/layout/slice_comparator.gds layout/snapshot.py
	$(PYTHON) layout/snapshot.py $< $@

.PHONY: layout extracted

# sampler synthesised into kit cells
STDCELL_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SAMPLER_PORTS := VDD VSS CLK PD FACTOR2 FACTOR1 FACTOR0 FIRE

sampler: build/sampler/sampler.spice

SAMPLER_YOSYS := read_slang rtl/sampler.sv; synth -top sampler -flatten; \
  dfflibmap -liberty $(STDCELL_LIB); abc -liberty $(STDCELL_LIB); \
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; \
  tee -o build/sampler/stat.txt stat -liberty $(STDCELL_LIB); \
  write_verilog -noattr build/sampler/sampler.v; write_json build/sampler/sampler.json

build/sampler/sampler.json: rtl/sampler.sv
	@mkdir -p build/sampler
	yosys -q -l build/sampler/yosys.log -p '$(SAMPLER_YOSYS)'

build/sampler/sampler.spice: build/sampler/sampler.json scripts/json_to_spice.py
	$(PYTHON) scripts/json_to_spice.py $< $(STDCELL_SPICE) $@ --top sampler --ports '$(SAMPLER_PORTS)'

# checks
deps:
	$(PYTHON) -c 'import numpy, scipy, pytest, klayout.db' 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -q tests

convert: deps all
	$(SIGNOFF) sim signoff/adc.toml convert --corner tt

# every configuration in signoff/, the slice's first so the converter runs see its layout built
CONFIGS := signoff/slice.toml signoff/adc.toml

test: deps all pytest
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	  echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# crossings of the specification's ranges beyond the sign-off corners, outside CI
crossings: deps all
	$(SIGNOFF) run crossings/adc_crossings.toml --out build/signoff/crossings

.PHONY: deps pytest convert test crossings

# offset of the revised comparator by device group at tt, outside CI, about 10 minutes; the netlist
# copies sit in their own folder because signoff empties its output folder, and every run takes the
# schematics, whose device names the groups are chosen by
BREAKDOWN := build/breakdown
BREAKDOWN_GROUPS := pairs tails loads latch all

# the tails' run exits non-zero because its samples all agree to the bisection's step
offset_breakdown: deps netlist
	$(PYTHON) scripts/offset_breakdown.py netlists $(BREAKDOWN)/netlists
	for group in $(BREAKDOWN_GROUPS); do \
	  $(SIGNOFF) sim $(BREAKDOWN)/netlists/$$group.toml offset --schematic --corner tt --samples 20 --out $(BREAKDOWN)/$$group -j 2 \
	    || [ $$group = tails ] || exit 1; done
	$(SIGNOFF) sim signoff/adc.toml offset --schematic --corner tt --samples 20 --out $(BREAKDOWN)/every -j 2
	$(PYTHON) scripts/offset_breakdown.py table $(BREAKDOWN)

.PHONY: offset_breakdown

# synthesised sampler in ngspice at tt, about 12 minutes
build/sampler/tt/run.log: benches/sampler_netlist.sp build/sampler/sampler.spice
	@mkdir -p build/sampler/tt
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/sampler/tt/
	echo "set num_threads=1" >>build/sampler/tt/.spiceinit
	{ echo '* sampler netlist at tt'; \
	  echo '.lib $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt'; \
	  echo '.include $(STDCELL_SPICE)'; \
	  echo '.option method=gear reltol=1e-4'; echo '.temp 27'; echo '.param vdd=1.2'; \
	  sed -e '1d' -e 's|^.include build/|.include $(CURDIR)/build/|' benches/sampler_netlist.sp; } >build/sampler/tt/run.sp
	cd build/sampler/tt && ngspice -b run.sp >run.log 2>&1
	@grep -E '^fire_(mismatches|rise_ps|fall_ps) =' $@

sampler_sim: build/sampler/tt/run.log

.PHONY: sampler_sim

# real-number model in Icarus, uniform -1 dBFS tone at 244.63 MHz
MODEL_PARAMS ?= tests/cases/model_ideal.params
MODEL_SOURCES := model/flash_adc.sv model/flash_adc_tb.sv rtl/sampler.sv

model: deps
	scripts/model_run.sh $(MODEL_PARAMS) build/model/uniform

# two tones recovered from 8192 samples at every FACTOR, outside CI, under a minute; FACTOR 0 is
# the uniform reference
COMPRESSIVE := build/model/compressive
COMPRESSIVE_TONES := 113.3 60 25 207.9 90 -70
COMPRESSIVE_SAMPLES := 8192

model-compressive: deps $(MODEL_SOURCES)
	@mkdir -p $(COMPRESSIVE)
	iverilog -g2012 -o $(COMPRESSIVE)/flash_adc.vvp $(MODEL_SOURCES)
	set -e; set -- $(COMPRESSIVE_TONES); for factor in 0 1 2 3 4 5; do \
	  vvp -n $(COMPRESSIVE)/flash_adc.vvp +params=$(MODEL_PARAMS) +out=$(COMPRESSIVE)/factor$$factor.txt \
	    +samples=$(COMPRESSIVE_SAMPLES) +factor=$$factor +frequency_mhz=$$1 +amplitude_mv=$$2 +phase_deg=$$3 \
	    +frequency2_mhz=$$4 +amplitude2_mv=$$5 +phase2_deg=$$6 >$(COMPRESSIVE)/factor$$factor.log \
	    || { cat $(COMPRESSIVE)/factor$$factor.log; exit 1; }; \
	  echo "FACTOR $$factor"; \
	  $(PYTHON) scripts/model_recover.py $(COMPRESSIVE)/factor$$factor.txt --tone $$1 $$2 $$3 --tone $$4 $$5 $$6; \
	done

.PHONY: model model-compressive

# datasheet plots from the folders of a finished sign-off run, outside CI; no simulation is run
RUN ?= build/signoff/adc/spec

plots:
	$(PYTHON) -c 'import numpy, matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt
	$(PYTHON) scripts/plot_transfer.py $(RUN)/model/tt doc/transfer.png
	$(PYTHON) scripts/plot_spectrum.py $(RUN)/model/tt/uniform/uniform.txt doc/spectrum.png
	$(PYTHON) scripts/plot_wakeup.py $(RUN)/wakeup/tt doc/wakeup.png
	$(PYTHON) scripts/plot_offset.py $(RUN)/values.csv doc/offset.png
	$(PYTHON) scripts/plot_trim.py $(RUN)/model/tt/trim doc/trim.png

.PHONY: plots
