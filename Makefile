# Masvarel

CONFIG := signoff/masvarel.toml
PYTHON ?= python3

.PHONY: setup cosim osc search test signoff tune startup trim layout extracted merge-check rf-loss crossings schematic mismatch datasheet clean

DRAWN := vco_core vco_coarse vco_series
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# install what the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet numpy pytest

# oscillator at typical: frequency, swing and power
osc: setup layout extracted cosim
	signoff sim $(CONFIG) osc --corner typical --out build/osc

# control logic for the transistor benches, which run it in Icarus through d_cosim
# The search window is 32 reference cycles at 100 MHz (100 MHz a count at f_VCO / 32), and the
# target is the count for 4.9 GHz; the osc bench doesn't search.
SEARCH_WINDOW := 32
SEARCH_TARGET := 49
cosim: build/cosim/vco_ctrl.vvp

build/cosim/vco_ctrl.vvp: rtl/vco_ctrl.sv bench/vco_ctrl_cosim.sv Makefile
	mkdir -p build/cosim
	iverilog -g2012 -P vco_ctrl_cosim.WINDOW=$(SEARCH_WINDOW) -P vco_ctrl_cosim.TARGET=$(SEARCH_TARGET) \
	  -o $@ rtl/vco_ctrl.sv bench/vco_ctrl_cosim.sv

# measurement and trim tests
test: setup
	$(PYTHON) -m pytest -q tests

# drawn cells, from their Magic scripts
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@

# extracted netlists with each device's fingers merged, as the benches simulate them
# Magic extracts every finger as a device of its own, and ngspice takes four times longer on
# that; signoff checks the merged netlist against the schematic and Magic's capacitance.
extracted: $(DRAWN:%=build/merged/%.spice)
.SECONDARY: $(DRAWN:%=build/extracted/%.spice)

build/extracted/%.spice: build/layout/%.gds signoff/%.toml ip/%.sp
	signoff extract signoff/$*.toml $* > build/layout/$*.extract.log 2>&1 || { tail -20 build/layout/$*.extract.log; exit 1; }
	test -s $@

build/merged/%.spice: build/extracted/%.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

# each drawn cell's own bench on its per-finger and merged netlists, at typical
merge-check: layout extracted
	$(PYTHON) layout/merge_check.py

# the whole sign-off, as CI runs it
signoff: setup layout extracted cosim
	signoff run $(CONFIG)

# the crossings of process, supply, temperature and passives, outside CI
crossings: setup layout extracted cosim
	signoff run crossings/crossings.toml

# the binding benches on the schematic, for the shift that extraction brings, outside CI
# The design is centred on the extraction, so rows miss here and signoff sim exits non-zero.
schematic: setup
	signoff sim $(CONFIG) osc tune startup trim --schematic --samples 0 \
	  --corner typical,slow_cold,fast_hot --out build/schematic

# the tune bench's six mismatch samples at the other two corners, outside CI
# (signoff run draws them at typical only)
mismatch: setup layout extracted cosim
	signoff sim $(CONFIG) tune --samples 6 --corner slow_cold,fast_hot --out build/mismatch

# osc and startup with the drawn RF paths' wiring resistance in a copy of the extracted cells,
# at typical and slow_cold, outside CI (bench/rf_paths.txt holds the resistances)
rf-loss: setup layout extracted cosim
	signoff sim $(CONFIG) osc startup --corner typical,slow_cold --out build/rf-loss/base
	$(PYTHON) python/masvarel/rf_loss.py build/rf-loss/base bench/rf_paths.txt build/rf-loss/wired

# the whole band search with the transistor VCO at typical, outside CI (about 5 h of one core)
search: setup layout extracted cosim
	signoff sim $(CONFIG) search --corner typical --out build/search

# single benches at typical, while working
tune startup trim: setup layout extracted cosim
	signoff sim $(CONFIG) $@ --corner typical --out build/$@

# datasheet curves and tables from one sign-off run, named by its commit and command
# (make datasheet RUN=FOLDER RUN_NAME="signoff run signoff/masvarel.toml, commit 1234abc")
RUN ?= build/signoff/masvarel
datasheet:
	@test -n "$(RUN_NAME)" || { echo "set RUN_NAME to the commit and command of the run"; exit 1; }
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py $(RUN) --name "$(RUN_NAME)"

# tuning curves of every band on the extracted cells at the three corners, outside CI
# (144 transients a corner on eight workers, run one corner after another)
CURVES := build/curves
curves: setup layout extracted cosim
	for corner in typical slow_cold fast_hot; do \
	  signoff sim $(CONFIG) curve --corner $$corner --out $(CURVES)/$$corner || exit 1; \
	done

# band table for the logic testbench, from the curve bench's logs, named by RUN_NAME
# (BAND_LOGS="typical=LOG slow_cold=LOG fast_hot=LOG" takes other logs)
BAND_LOGS ?= $(foreach corner,typical slow_cold fast_hot,$(corner)=$(CURVES)/$(corner)/spec/curve/$(corner)/command.log)

.PHONY: curves band-table ctrl flow
band-table:
	@test -n "$(RUN_NAME)" || { echo "set RUN_NAME to the command and commit of the curve runs"; exit 1; }
	$(PYTHON) python/masvarel/band_table.py $(BAND_LOGS) --run "$(RUN_NAME)" -o tb/band_table.svh

# control logic: its Icarus testbenches, and the stock OpenROAD flow with its timing
ctrl:
	signoff sim $(CONFIG) ctrl --out build/ctrl

flow:
	signoff sim $(CONFIG) flow --out build/logic-flow

clean:
	rm -rf build
