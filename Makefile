CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: main check test layout plots deps clean

main: deps
	signoff sim signoff/fieldsieve.toml chain --corner tt --out build/main
	@grep -E "section|z1k" build/main/spec/chain/tt/post.log

LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/sieve_*.py))

check: test layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

test: deps
	$(PYTHON) -m pytest -q tests

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py layout/devices.py
	@mkdir -p build/gds
	$(PYTHON) layout/$*.py $@

plots: deps
	@for corner in tt slow fast; do \
	  signoff sim signoff/fieldsieve.toml ac --corner $$corner --out build/plots/$$corner > /dev/null || exit 1; \
	done
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/plot_response.py doc/response.png build/plots

deps:
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
	@$(PYTHON) -c "import numpy, pytest, klayout.db" 2>/dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt

clean:
	rm -rf build

.PHONY: mismatch crossings

mismatch: deps
	$(PYTHON) scripts/mismatch.py --samples 30 --seed 5

crossings: deps
	$(PYTHON) scripts/crossings.py
