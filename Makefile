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
RATIO     ?=
RUN       ?= the last whole sign-off run

.PHONY: all build netlists layout extracted extracted-rc layout-plot test loop loop-ratio10 loop-full jitter model-passives ring-ratio flow bench-% signoff plots datasheet clean

all: build

include rtl/rtl.mk

build: netlists cosim layout extracted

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
# Layout from Magic
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ring.gds

build/layout/%.gds: layout/%.tcl build/netlist/%.spice
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/$*.log 2>&1 </dev/null
	@grep -q '^$*: .* drawn to $@' build/layout/$*.log || { cat build/layout/$*.log; exit 1; }

# The ring's extraction with its fingers merged, which the loop's benches
# simulate; signoff checks it against the schematic and Magic's capacitance.
extracted: build/extracted/ring_merged.spice

build/extracted/ring.spice: build/layout/ring.gds build/netlist/ring.spice signoff/ring.toml
	signoff extract signoff/ring.toml ring >build/layout/ring_extract.log 2>&1 \
	    || { cat build/layout/ring_extract.log; exit 1; }
	@test -s $@

build/extracted/ring_merged.spice: build/extracted/ring.spice layout/merge_parallel.py
	$(PYTHON) layout/merge_parallel.py $< $@

# PNG of the drawn ring for the datasheet
layout-plot: build/layout/ring.gds
	$(PYTHON) layout/plot_layout.py $< doc/plots/ring_layout.png

# The ring extracted with wire resistance as well as capacitance, run once
# at ss, -40 C, 1.71 V (band 7, full-scale DAC current) outside CI. The RC
# netlist is slow to simulate, so the bench's time-out is tripled.
extracted-rc: build/layout/ring.gds build/netlist/ring.spice signoff/ring.toml
	@mkdir -p build/layout
	sed -e 's/^schematic = .*/&\nparasitics = "rc"/' -e 's/^include = .*/&\npatience = 3/' \
	    signoff/ring.toml >build/layout/ring_rc.toml
	signoff sim build/layout/ring_rc.toml ring --corner ss --at temp=-40 --out build/signoff/ring_rc

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: build
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

# closed loop at one corner, with the lock-transient plot; RATIO=10 runs it at 500 MHz
loop: build
	ENKFAB_RATIO=$(RATIO) signoff sim $(CONFIG) loop --corner $(CORNER)
	ENKFAB_RATIO=$(RATIO) $(PYTHON) benches/plot_lock.py build/signoff/enkfab.sim.loop/spec/loop/$(CORNER) \
		doc/plots/lock_transient.png

# loop bench at ratio 10 (500 MHz, the bottom of the range), outside CI
loop-ratio10: build
	ENKFAB_RATIO=10 signoff sim $(CONFIG) loop --corner $(CORNER) --out build/loop_ratio10_$(CORNER)

# every block transistors with the logic, hours a corner, outside CI
loop-full: build
	signoff sim benches/long/full_loop.toml full --corner $(CORNER)

# noise estimate at one corner with its own measured loop, outside CI
# AT="temp=125 vdd=1.71" runs it at a crossing
jitter: build
	signoff sim benches/noise/jitter.toml jitter --corner $(CORNER) $(foreach change,$(AT),--at $(change))
	$(PYTHON) benches/plot_noise.py \
		$$(ls build/signoff/jitter.sim.jitter/spec/jitter/$(CORNER)*/noise_estimate.json) \
		doc/plots/phase_noise.png

# model bench with passives against transistors, outside CI: ss transistors
# with low resistors and capacitors, ff with high ones, each at its corner's
# supply and temperature, one corner after the other
PASSIVES_CONFIG := build/passives/passives.toml

model-passives: build
	$(PYTHON) benches/passives_config.py
	signoff validate $(PASSIVES_CONFIG)
	signoff sim $(PASSIVES_CONFIG) model --corner ss_rc_low --out build/passives/ss_rc_low
	signoff sim $(PASSIVES_CONFIG) model --corner ff_rc_high --out build/passives/ff_rc_high

# drawn ring's top on its extracted netlist and on its schematic, both fed
# by the bias and DAC cells, and their ratio; ss at -40 C by default
# signoff sim exits 1 on a missed row, which still prints its figure, so
# only a missing figure stops the target
RATIO_CORNER ?= ss
RATIO_AT     ?= temp=-40
ring-ratio: build
	-signoff sim signoff/ring.toml ring --corner $(RATIO_CORNER) $(foreach change,$(RATIO_AT),--at $(change)) \
		--out build/ring_ratio/extracted
	-signoff sim signoff/ring.toml ring --corner $(RATIO_CORNER) $(foreach change,$(RATIO_AT),--at $(change)) \
		--schematic --out build/ring_ratio/schematic
	@extracted=$$(awk '/^fmax_mhz = / {print $$3}' build/ring_ratio/extracted/spec/ring/*/run.log); \
	schematic=$$(awk '/^fmax_mhz = / {print $$3}' build/ring_ratio/schematic/spec/ring/*/run.log); \
	test -n "$$extracted" -a -n "$$schematic" || { echo "ring-ratio: a run printed no fmax_mhz"; exit 1; }; \
	awk -v x="$$extracted" -v s="$$schematic" \
		'BEGIN { printf "fmax_mhz extracted %.2f, schematic %.2f, ratio %.4f\n", x, s, x / s }'

# logic through the stock flow, then its violations, slack, area and power;
# REUSE=1 judges the routed block already in build/flow
REUSE ?=

flow:
	$(PYTHON) flow/run_flow.py $(if $(REUSE),--reuse)

# ----------------------------------------------------------------------------
# Planted loop faults, outside CI
# ----------------------------------------------------------------------------

# Each runs the loop bench at one corner on a patched copy of the tree and
# passes only if a lock row fails there.
LOOP_FAULT_pump := tests/faults/pump_disabled.patch
LOOP_FAULT_lead := tests/faults/lead_reversed.patch
LOCK_ROWS       := lock_tt|lock|lock_start|lock_settled|lock_count|lock_gain_sign|lock_pump_sign|lock_pump_null|lock_code_travel

loop-fault-pump loop-fault-lead: loop-fault-%:
	@test -f $(LOOP_FAULT_$*) || { echo "no patch for loop fault $*"; exit 1; }
	rm -rf build/fault/$*
	mkdir -p build/fault/$*
	git ls-files -z | tar --null -T - -cf - | tar -C build/fault/$* -xf -
	cd build/fault/$* && patch -p1 <$(CURDIR)/$(LOOP_FAULT_$*)
	$(MAKE) -C build/fault/$* build
	-cd build/fault/$* && signoff sim $(CONFIG) loop --corner $(CORNER) >$(CURDIR)/build/fault/$*.log 2>&1
	cat build/fault/$*.log
	@grep -E '^row ($(LOCK_ROWS)), missed' build/fault/$*.log \
	    && echo "loop fault $*: a lock row failed, as it must" \
	    || { echo "loop fault $*: every lock row passed"; exit 1; }

bench-%: build
	signoff sim $(CONFIG) $* --corner $(CORNER)

signoff: build
	signoff run $(CONFIG)

# plots and the README jitter table from the last whole sign-off run
plots:
	$(PYTHON) benches/plot_ring.py build/signoff/enkfab/spec/ring doc/plots/ring_tuning.png
	$(PYTHON) benches/plot_lock.py build/signoff/enkfab/spec/loop/tt doc/plots/lock_transient.png
	$(PYTHON) benches/plot_noise.py build/signoff/enkfab/spec/model/tt/noise_estimate.json doc/plots/phase_noise.png
	$(PYTHON) benches/jitter_table.py build/signoff/enkfab README.md --run "$(RUN)"

# datasheet and the README results table from the last whole sign-off run
# (build/signoff/enkfab, and build/signoff/ring for the drawn ring)
datasheet:
	$(PYTHON) doc/make_datasheet.py build/signoff/enkfab doc/datasheet.rst --run "$(RUN)" --readme README.md

clean:
	rm -rf build
