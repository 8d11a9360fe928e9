CORNER ?= typ
TEMP ?=
GDS ?= build/layout/vco_core.gds
TCLSH ?= tclsh

.PHONY: all cosim model-build model cal core push push-null regnoise pn crossings layout layout-gds rules logic reset flow measure-test test clean

all: cosim

cosim:
	$(TCLSH) scripts/build_cosim.tcl

model-build:
	$(TCLSH) scripts/build_model.tcl

# one corner at a time, because each model bench runs two simulations at once
model: model-build
	JOBS=1 $(TCLSH) scripts/bench.tcl model --corners all

cal: cosim model-build
	CORNER=$(CORNER) TEMP=$(TEMP) $(TCLSH) scripts/cal_corner.tcl

core:
	$(TCLSH) scripts/bench.tcl core --sweep code 0 15

push:
	$(TCLSH) scripts/bench.tcl push --corners all

push-null:
	$(TCLSH) scripts/bench.tcl push --sweep null 1 1

regnoise:
	$(TCLSH) scripts/bench.tcl regnoise --corners all

pn:
	$(TCLSH) scripts/bench.tcl pn --corners all

crossings:
	$(TCLSH) scripts/crossings.tcl $(BENCHES)

layout:
	$(TCLSH) scripts/layout.tcl

layout-gds:
	$(TCLSH) scripts/layout.tcl --draw-only

rules:
	$(TCLSH) layout/check_rules.tcl $(GDS)

logic:
	$(TCLSH) scripts/logic.tcl

reset:
	$(TCLSH) scripts/reset.tcl

flow:
	$(TCLSH) scripts/flow.tcl

measure-test: cosim
	$(TCLSH) tests/all.tcl

test: cosim model-build measure-test layout
	$(TCLSH) scripts/signoff_all.tcl

clean:
	$(TCLSH) scripts/clean.tcl
