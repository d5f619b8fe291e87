# ============================================================================
# Makefile   build and check targets of enkfab
# ============================================================================

PDK_ROOT  ?= /opt/pdk
PYTHON    ?= python3
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS     := bias pfd retimer chargepump gm ring idac div23_tspc div23_static clkmux outbuf
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
CONFIG    := signoff/enkfab.toml
CORNER    ?= tt

.PHONY: all build netlists test loop loop-full jitter bench-% signoff plots clean

all: build

include rtl/rtl.mk

build: netlists cosim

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

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: build
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

# closed loop at one corner, with the lock-transient plot
loop: build
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) benches/plot_lock.py build/signoff/enkfab.sim.loop/spec/loop/$(CORNER) doc/plots/lock_transient.png

# every block transistors with the logic, hours a corner, outside CI
loop-full: build
	signoff sim benches/long/full_loop.toml full --corner $(CORNER)

# noise estimate at one corner with its own measured loop, outside CI
jitter: build
	signoff sim benches/noise/jitter.toml jitter --corner $(CORNER)
	$(PYTHON) benches/plot_noise.py build/signoff/jitter.sim.jitter/spec/jitter/$(CORNER)/noise_estimate.json \
		doc/plots/phase_noise.png

bench-%: build
	signoff sim $(CONFIG) $* --corner $(CORNER)

signoff: build
	signoff run $(CONFIG)

# plots from the last whole sign-off run
plots:
	$(PYTHON) benches/plot_ring.py build/signoff/enkfab/spec/ring doc/plots/ring_tuning.png
	$(PYTHON) benches/plot_lock.py build/signoff/enkfab/spec/loop/tt doc/plots/lock_transient.png
	$(PYTHON) benches/plot_noise.py build/signoff/enkfab/spec/model/tt/noise_estimate.json doc/plots/phase_noise.png

clean:
	rm -rf build
