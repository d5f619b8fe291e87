# ============================================================================
# rtl.mk   logic co-simulation library, benches and synthesis smoke
# ============================================================================

PYTHON        ?= python3
NGSPICE       ?= ngspice
NGSPICE_SRC   ?= $(abspath $(dir $(shell command -v $(NGSPICE)))/../share/ngspice/scripts/src)
RTL_SOURCES   := $(wildcard rtl/*.sv)
COSIM_DIR     := build/cosim
COSIM_LIB     := $(COSIM_DIR)/enkfab_cosim.so
COSIM_SHIM    := $(COSIM_DIR)/shim

.PHONY: cosim logic-test logic-synth

# ----------------------------------------------------------------------------
# d_cosim library
# ----------------------------------------------------------------------------

cosim: $(COSIM_LIB)

# The installed verilator_shim.cpp shifts an int by the output bit index,
# which reads dout[33:32] as dout[1:0]. A copy with 64-bit shifts is put first
# on ngspice's sourcepath through a local .spiceinit.
# vlnggen names its library after the first .v argument, so with .sv sources
# it writes ".so", which is renamed here.
$(COSIM_LIB): $(RTL_SOURCES) rtl/rtl.mk
	rm -rf $(COSIM_DIR)/_obj_dir $(COSIM_DIR)/.so $(COSIM_SHIM) $@
	mkdir -p $(COSIM_SHIM)
	sed 's/(1 << /(1ULL << /g' $(NGSPICE_SRC)/verilator_shim.cpp >$(COSIM_SHIM)/verilator_shim.cpp
	grep -q '1ULL << i' $(COSIM_SHIM)/verilator_shim.cpp
	! grep -q '(1 << ' $(COSIM_SHIM)/verilator_shim.cpp
	cp $(NGSPICE_SRC)/verilator_main.cpp $(COSIM_SHIM)/
	ln -sfn $(NGSPICE_SRC)/ngspice $(COSIM_SHIM)/ngspice
	echo 'set sourcepath = ( $(abspath $(COSIM_SHIM)) $$sourcepath )' >$(COSIM_DIR)/.spiceinit
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- -Wall --top-module enkfab_cosim \
	    -y ../../rtl ../../rtl/enkfab_cosim.sv >vlnggen.log 2>&1
	@test -s $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@

# ----------------------------------------------------------------------------
# Benches and co-simulation smoke
# ----------------------------------------------------------------------------

logic-test: $(COSIM_LIB)
	$(PYTHON) -m pytest -q tests/test_logic.py tests/test_logic_cosim.py

# ----------------------------------------------------------------------------
# Synthesis smoke
# ----------------------------------------------------------------------------

logic-synth:
	$(PYTHON) tests/logic/synth_check.py
