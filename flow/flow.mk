FLOW_RESULTS := build/flow/results/sky130hd/sar_ctrl/base
FLOW_SOURCES := rtl/sar_ctrl.sv flow/config.mk flow/constraint.sdc flow/flow.mk

.PHONY: flow

flow: $(FLOW_RESULTS)/6_final.odb

# The stock flow follows the RTL and the SDC but not its own settings, so any change
# reruns it from synthesis in emptied folders. A database left by a failed run is
# removed, so that the next call runs the flow again.
$(FLOW_RESULTS)/6_final.odb: $(FLOW_SOURCES)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	rm -rf build/flow/logs build/flow/objects build/flow/reports build/flow/results
	@mkdir -p build/flow
	TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(CURDIR)/build/flow NUM_CORES=2 finish > build/flow/flow.log 2>&1 \
		|| { tail -40 build/flow/flow.log; rm -f $@; echo "the flow failed, see build/flow/flow.log"; exit 1; }
	@awk '/^Log +Elapsed/ { table = "" } { table = table $$0 "\n" } END { printf "%s", table }' build/flow/flow.log
	@for file in $@ $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef; do \
		test -s $$file || { rm -f $@; echo "the flow left no $$file"; exit 1; }; \
	done
	@test -f build/flow/reports/sky130hd/sar_ctrl/base/5_route_drc.rpt \
		|| { rm -f $@; echo "the detailed router left no report"; exit 1; }
