COSIM_LIBRARY := build/cosim/sar_cosim.so
COSIM_SOURCES := rtl/sar_cosim.v rtl/sar_ctrl.sv
COSIM_OBJECTS := build/cosim/obj
VERILATOR_ROOT := $(shell verilator --getenv VERILATOR_ROOT)
NGSPICE_SOURCES := $(dir $(shell command -v ngspice))../share/ngspice/scripts/src
VERILATED_FLAGS := -DVERILATOR=1 -DVM_COVERAGE=0 -DVM_SC=0 -DVM_TIMING=0 -DVM_TRACE=0 \
	-DVM_TRACE_FST=0 -DVM_TRACE_VCD=0 -DVM_TRACE_SAIF=0

# The library is linked with the project's own shim (rtl/cosim_shim.cpp) in place
# of the one that ngspice's vlnggen compiles, which keeps its last outputs in a
# static table from one transient to the next (design notes). The model holds no
# delays and d_cosim evaluates it on every input change, both clk edges included,
# so it is built without --timing.
$(COSIM_LIBRARY): $(COSIM_SOURCES) rtl/cosim_shim.cpp rtl/cosim.mk
	@mkdir -p build/cosim
	rm -rf $(COSIM_OBJECTS) $@
	verilator --cc --build --build-jobs 2 --Mdir $(COSIM_OBJECTS) --prefix Vsar_cosim --top-module sar_cosim \
		--timescale 1ns/1ps -CFLAGS -fpic $(COSIM_SOURCES) > build/cosim/verilator.log 2>&1 \
		|| { cat build/cosim/verilator.log; exit 1; }
	$(CXX) -std=c++17 -Os -fpic -faligned-new $(VERILATED_FLAGS) -I$(VERILATOR_ROOT)/include \
		-I$(VERILATOR_ROOT)/include/vltstd -I$(COSIM_OBJECTS) -I$(NGSPICE_SOURCES) \
		-c rtl/cosim_shim.cpp -o $(COSIM_OBJECTS)/cosim_shim.o
	$(CXX) -shared $(COSIM_OBJECTS)/cosim_shim.o $(COSIM_OBJECTS)/libVsar_cosim.a \
		$(COSIM_OBJECTS)/libverilated.a -pthread -latomic -o $@

.PHONY: cosim
cosim: $(COSIM_LIBRARY)
