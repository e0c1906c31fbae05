PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/kinrx.toml

.PHONY: demo check test signoff setup mim crossings mismatch clean

demo: setup
	$(SIGNOFF) sim $(CONFIG) conversion --corner typ --samples 0

check: test signoff

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	$(SIGNOFF) run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@grep -Ev '^\s*(#|$$)' signoff/pending

crossings: setup
	$(SIGNOFF) run bench/crossings.toml

mismatch: setup
	$(SIGNOFF) run bench/mismatch.toml

mim:
	$(PYTHON) scripts/mim_total.py

setup:
	@for tool in $(SIGNOFF) ngspice; do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

clean:
	rm -rf build
