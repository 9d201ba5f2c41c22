# Masvarel

CONFIG := signoff/masvarel.toml
PYTHON ?= python3

.PHONY: setup osc test signoff tune startup trim layout crossings clean

DRAWN := vco_core vco_coarse vco_series
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# install what the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet numpy pytest

# oscillator at typical: frequency, swing and power
osc: setup
	signoff sim $(CONFIG) osc --corner typical --out build/osc

# measurement and trim tests
test: setup
	$(PYTHON) -m pytest -q tests

# drawn cells, from their Magic scripts
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@

# the whole sign-off, as CI runs it
signoff: setup layout
	signoff run $(CONFIG)

# single benches at typical, while working
tune startup trim: setup
	signoff sim $(CONFIG) $@ --corner typical --out build/$@

clean:
	rm -rf build
