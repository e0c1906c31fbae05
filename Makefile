PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/kinrx.toml
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: demo check test signoff layout gds extract setup mim crossings mismatch inchannel compression datasheet logic flow ctrl clean

demo: setup extract
	$(SIGNOFF) sim $(CONFIG) conversion --corner typ --samples 0

check: test layout extract signoff

test: setup
	$(PYTHON) -m pytest -q tests

# The core's DRC, LVS and extraction run on one core beside the receiver's benches; its log follows.
signoff: setup extract
	@mkdir -p build; status=0; \
	$(SIGNOFF) run signoff/core.toml >build/core.signoff.log 2>&1 & core=$$!; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait $$core || status=1; cat build/core.signoff.log; exit $$status
	@echo "Open items (signoff/pending):"
	@grep -Ev '^\s*(#|$$)' signoff/pending

crossings: setup
	$(SIGNOFF) run bench/crossings.toml

mismatch: setup
	$(SIGNOFF) run bench/mismatch.toml

# Four corners at once, each running both ranges, so eight 4 us transients of the receiver; the model beside them.
inchannel: setup extract
	@status=0; $(SIGNOFF) run bench/inchannel.toml -j 4 || status=1; \
	$(PYTHON) -m kinrx.inchannel table build/signoff/inchannel $(wildcard build/signoff/kinrx) || status=1; exit $$status

# The model bench at typ, then the transistors at -10 dBm and at the model's P1dB (about an hour)
compression: setup extract
	$(PYTHON) -m kinrx.compression

# Magic writes the GDS, which then gets the EXTBlock that Magic leaves out, and the PNG in doc/.
layout:
	rm -rf build/layout
	$(MAKE) --no-print-directory gds LAYOUT_DIR=build/layout
	$(LAYOUT_PYTHON) layout/render.py build/layout/kinrx_core.gds doc/kinrx_core.png

# The GDS alone into LAYOUT_DIR; the pin test draws its own copy this way.
LAYOUT_DIR ?= build/layout
gds:
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/kinrx_core.tcl </dev/null >magic.log 2>&1
	@test -s $(LAYOUT_DIR)/kinrx_core.gds || { tail -20 $(LAYOUT_DIR)/magic.log; echo "layout: no GDS written" >&2; exit 1; }
	$(LAYOUT_PYTHON) layout/extblock.py $(LAYOUT_DIR)/kinrx_core.gds

# Magic writes each finger as a device and many tiny wiring capacitors; reduced, the receiver runs ten times faster.
extract: layout
	$(SIGNOFF) extract signoff/core.toml kinrx_core
	$(PYTHON) layout/reduce_extracted.py build/extracted/kinrx_core.spice build/extracted/kinrx_core_reduced.spice

mim:
	$(PYTHON) scripts/mim_total.py

# Plots from the last signoff run; PLOTS=baseband,noise picks some, RUN another run folder.
PLOTS ?= baseband,noise,compression,layout
RUN ?= build/signoff/kinrx
datasheet: setup
	$(PYTHON) scripts/datasheet_plots.py --root $(RUN) --plots $(PLOTS) --layout-python $(LAYOUT_PYTHON)

# The control decode's two benches, each in a fresh run folder as signoff gives them.
logic: setup
	rm -rf build/logic && mkdir -p build/logic
	SIGNOFF_DIR=build/logic bash rtl/tb/run.sh

flow: setup
	rm -rf build/flow && mkdir -p build/flow
	SIGNOFF_DIR=build/flow bash flow/run.sh

# Rewrites circuit/ctrl.sp from the routed netlist after a change to the RTL or the flow.
ctrl: setup
	rm -rf build/ctrl && mkdir -p build/ctrl
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/ctrl >build/ctrl/flow.log 2>&1 \
	  || { tail -30 build/ctrl/flow.log; exit 1; }
	$(PYTHON) circuit/make_ctrl.py build/ctrl/results/ihp-sg13g2/kinrx_ctrl/base/6_final.v

setup:
	@for tool in $(SIGNOFF) ngspice openvaf; do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@$(PYTHON) -c "import numpy, pytest, matplotlib, PIL" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

clean:
	rm -rf build
