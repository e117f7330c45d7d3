COSIM_LIBRARY := build/cosim/sar_cosim.so
COSIM_SOURCES := rtl/sar_cosim.v rtl/sar_ctrl.sv

# vlnggen names the library after the first .v file and stops where an old
# inputs.h lies, so it runs in build/cosim on a clean object folder. The model
# holds no delays and d_cosim evaluates it on every input change, both clk
# edges included, so it is built without --timing.
$(COSIM_LIBRARY): $(COSIM_SOURCES) rtl/cosim.mk
	@mkdir -p build/cosim
	rm -rf build/cosim/sar_cosim_obj_dir $@
	cd build/cosim && ngspice vlnggen -- --timescale 1ns/1ps --top-module sar_cosim --build-jobs 2 \
		$(COSIM_SOURCES:%=../../%) < /dev/null > vlnggen.log 2>&1
	@test -s $@ || { cat build/cosim/vlnggen.log; echo "vlnggen built no $@"; exit 1; }

.PHONY: cosim
cosim: $(COSIM_LIBRARY)
