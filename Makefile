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

all: netlist sampler

netlist: $(NETLISTS)

# xschem needs a writable HOME with a .xschem folder, and an undo buffer in memory when runs overlap
build/xschem/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

.PHONY: all netlist sampler
