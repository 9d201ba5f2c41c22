# Masvarel

CONFIG := signoff/masvarel.toml
PYTHON ?= python3

.PHONY: setup osc test signoff tune startup trim clean

# install what the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet numpy pytest

# oscillator at typical: frequency, swing and power
osc: setup
	signoff sim $(CONFIG) osc --corner typical --out build/osc

# measurement and trim tests
test: setup
	$(PYTHON) -m pytest -q tests

# the whole sign-off, as CI runs it
signoff: setup
	signoff run $(CONFIG)

# single benches at typical, while working
tune startup trim: setup
	signoff sim $(CONFIG) $@ --corner typical --out build/$@

clean:
	rm -rf build
