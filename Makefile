# incurrent-rectifier: demonstration, trim and tests
PYTHON ?= python3
TRIM_LOG = build/signoff/rectifier.sim.trim100/spec/trim100/tt/command.log

.PHONY: all demo test trim crossings

all: demo

# typical-corner demonstration: a 100 khz carrier stepped through several amplitudes
demo: doc/demo.png

PDK_ROOT ?= /opt/pdk

doc/demo.png: benches/demo.sp ip/*.spice benches/coil.spice benches/fixture.spice measure/demo.py
	mkdir -p build/demo
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" > build/demo/models.spice
	ngspice -b benches/demo.sp > build/demo/ngspice.log
	$(PYTHON) -m measure.demo --file build/demo/demo.txt --png $@

# the code of the trim search at tt, 27 c, 1.8 v on the nominal netlist, into ip/trim_code.spice
trim:
	signoff sim signoff/rectifier.toml trim100 --corner tt --samples 0
	$(PYTHON) -m measure.trim100 --write ip/trim_code.spice --log $(TRIM_LOG)

# the shortest bench of each block at the crossings of the specification's ranges, outside ci
crossings:
	$(PYTHON) crossings/run.py

# what ci runs: unit tests of the measurements, then the whole sign-off
test:
	$(PYTHON) -m pytest -q tests
	@start=$$(date +%s); status=0; \
	signoff run signoff/rectifier.toml || status=$$?; \
	echo "signoff run wall time: $$(( $$(date +%s) - start )) s"; \
	echo "--- signoff/pending ---"; cat signoff/pending; \
	exit $$status
