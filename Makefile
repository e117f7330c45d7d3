XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := elbtherm_sensor elbtherm_buffer elbtherm_dac elbtherm_comparator
CELLS := elbtherm_sensor elbtherm_buffer elbtherm_dac elbtherm_comparator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss ff sf fs
PYTHON ?= python3

.PHONY: all netlists layout cosim deps test crossings chain average-reading budget sensor-candidates plots chain-plot clean

all: netlists cosim flow

include rtl/cosim.mk
include $(wildcard model/model.mk flow/flow.mk)

netlists: $(NETLISTS)

# xschem wants a ~/.xschem folder, and runs that start together need undo in memory
build/netlist/%.spice: design/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

layout: $(DRAWN:%=build/layout/%.mag)

# each drawn cell is one Magic script, which saves its cell and the kit's device cells here
build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@test -s $@ || { cat build/layout/$*.log; echo "magic wrote no layout for $*"; exit 1; }

# the array and the comparator's reference copy place the same MIM unit
build/layout/elbtherm_dac.mag build/layout/elbtherm_comparator.mag: build/layout/elbtherm_cap_unit.mag

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# signoff runs a bench only for its rows, so the figure-only benches sensor and noise run here
# at every corner, one corner a call, because signoff refuses a list of corners that set vdd
# for the sensor deck, which has no VDD supply. The corners run side by side, and so do the
# configurations, because the drawn cells' short runs fill the cores that the monitor's last
# transients leave idle. Each log is printed once its run has ended.
test: deps all layout
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/logs
	@pids=""; for corner in $(CORNERS); do \
		signoff sim signoff/elbtherm.toml sensor noise --corner $$corner -j 2 --out build/sim/figures_$$corner \
			> build/logs/figures_$$corner.log 2>&1 & pids="$$pids $$!:$$corner"; \
	done; \
	status=0; for entry in $$pids; do \
		wait $${entry%%:*} || status=1; cat build/logs/figures_$${entry#*:}.log; \
	done; exit $$status
	@pids=""; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	status=0; for entry in $$pids; do \
		wait $${entry%%:*} || status=1; cat build/logs/$${entry#*:}.log; \
	done; exit $$status

# crossings of the ranges that the five corners leave out, run once before the corners count as closed
CROSSINGS := ss_cold_low_rc,ff_hot_low_supply,ff_high_rc,ss_hot_high_rc
crossings: deps all
	@mkdir -p build
	signoff sim benches/crossings.toml sensor comparator loop startup window chain --corner $(CROSSINGS) -j 3 \
		--out build/crossings > build/crossings.txt 2>&1; status=$$?; cat build/crossings.txt; exit $$status

chain: deps all
	signoff sim signoff/elbtherm.toml chain --corner tt

# one reading of 16 conversions in averaging mode on the transistors at tt and 35 C, about 15 minutes
average-reading: deps all layout
	@mkdir -p build
	signoff sim benches/averaging.toml average --corner tt_35c --out build/average > build/average.txt 2>&1; \
		status=$$?; cat build/average.txt; exit $$status

# error budget at every corner from the figure benches at the nominal sample and the mismatch run at tt
budget: deps all layout
	rm -rf build/budget
	@mkdir -p build/budget
	for corner in $(CORNERS); do \
		signoff sim signoff/elbtherm.toml sensor noise window --corner $$corner --samples 0 -j 3 \
			--out build/budget/$$corner > build/budget_$$corner.log 2>&1 || { cat build/budget_$$corner.log; exit 1; }; \
	done
	signoff sim signoff/elbtherm.toml spread --corner tt -j 4 --out build/budget/spread > build/budget_spread.log 2>&1 \
		|| { cat build/budget_spread.log; exit 1; }
	$(PYTHON) -m elbtherm.budget build/budget > build/budget.txt; status=$$?; cat build/budget.txt; exit $$status

sensor-candidates: deps
	$(PYTHON) tools/sensor_candidates.py build/sensor_candidates

plots: deps netlists
	$(PYTHON) tools/plot_sensor.py build/plot_sensor

# the chain's trimmed error at the five corners from the codes of the last `make test`
chain-plot: deps
	$(PYTHON) tools/plot_chain.py build/signoff/elbtherm/spec/chain doc/chain_trim_error.png

clean:
	rm -rf build
