# incurrent-rectifier: demonstration, trim and tests
PYTHON ?= python3
TRIM_LOG = build/signoff/rectifier.sim.trim100/spec/trim100/tt/command.log

.PHONY: all demo test trim crossings layout extracted model long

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
trim: extracted
	signoff sim signoff/rectifier.toml trim100 --corner tt --samples 0
	$(PYTHON) -m measure.trim100 --write ip/trim_code.spice --log $(TRIM_LOG)

# the shortest bench of each block at the crossings of the specification's ranges, outside ci
crossings: extracted
	$(PYTHON) crossings/run.py

# the drawn output pair
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/output_pair.gds

build/layout/output_pair.gds: layout/output_pair.py
	$(KLAYOUT_PYTHON) layout/output_pair.py

# the netlist that every row simulates for the output pair: Magic's extraction, written by
# signoff extract, with its parallel fingers merged into one device each. signoff extract copies
# a cell's own netlist where the configuration names one, so it reads a copy without that key
extracted: build/merged/output_pair.spice

build/extracted/output_pair.spice: build/layout/output_pair.gds ip/output_pair.spice signoff/output_pair.toml
	mkdir -p build/extract
	sed '/^extracted = /d' signoff/output_pair.toml > build/extract/output_pair.toml
	signoff extract build/extract/output_pair.toml output_pair

build/merged/output_pair.spice: build/extracted/output_pair.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

doc/output_pair.png: build/layout/output_pair.gds layout/picture.py
	$(KLAYOUT_PYTHON) layout/picture.py $< $@

# the verilog-a model, compiled for ngspice
model: build/model/rectifier.osdi

build/model/rectifier.osdi: model/rectifier.va
	mkdir -p build/model
	openvaf $< -o $@

# records of the model over a thousand duty cycles at each corner, each fitted by the model
# bench, into model/long_records.csv and doc/model_fit.rst. make -j3 long fits the corners at once
LONG_CORNERS = tt ss_cold ff_hot

long: $(LONG_CORNERS:%=build/long/card_%.spice)
	$(PYTHON) -m model.long --windows 1000 --folder build/long --write model/long_records.csv \
	  --table doc/model_fit.rst --commit $$(git rev-parse --short HEAD) \
	  $(foreach corner,$(LONG_CORNERS),--card $(corner)=build/long/card_$(corner).spice)

build/long/card_%.spice: extracted model
	signoff sim signoff/rectifier.toml model --corner $* --out build/long/fit_$*
	cp build/long/fit_$*/spec/model/$*/fitted.spice $@

# what ci runs: unit tests of the measurements, the layout, then the whole sign-off of every
# configuration in signoff/
CONFIGURATIONS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: extracted model
	$(PYTHON) -m pytest -q tests
	@status=0; \
	for configuration in $(CONFIGURATIONS); do \
	  start=$$(date +%s); \
	  signoff run $$configuration || status=1; \
	  echo "signoff run $$configuration wall time: $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "--- signoff/pending ---"; cat signoff/pending; \
	exit $$status
