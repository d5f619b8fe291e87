# ============================================================================
# Makefile   build and check targets of enkfab
# ============================================================================

PDK_ROOT  ?= /opt/pdk
PYTHON    ?= python3
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS     := bias pfd retimer chargepump gm ring idac div23_tspc div23_static clkmux outbuf
NETLISTS  := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists netlist-% clean

all: netlists

# ----------------------------------------------------------------------------
# Leaf netlists from xschem
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $< >build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; exit 1; }

netlist-%: build/netlist/%.spice
	@true

clean:
	rm -rf build
