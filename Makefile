CORNER ?= typ
TEMP ?=
GDS ?= build/layout/vco_core.gds
TCLSH ?= tclsh

# the benches simulate the drawn blocks from their extracted netlists
EXTRACTED = build/layout/vco_core.spice build/layout/div2.spice
LAYOUT_SOURCES = layout/shapes.tcl layout/finish_gds.py layout/extract.toml scripts/layout.tcl scripts/merge_fingers.tcl

# a layout run that fails after the extraction must not leave a netlist that looks built
.DELETE_ON_ERROR:

.PHONY: all cosim model-build model cal core push push-null regnoise pn crossings warm layout layout-gds rules logic reset flow measure-test test clean

all: cosim

cosim:
	$(TCLSH) scripts/build_cosim.tcl

model-build:
	$(TCLSH) scripts/build_model.tcl

# one corner at a time, because each model bench runs two simulations at once
model: model-build $(EXTRACTED)
	JOBS=1 $(TCLSH) scripts/bench.tcl model --corners all

cal: cosim model-build $(EXTRACTED)
	CORNER=$(CORNER) TEMP=$(TEMP) $(TCLSH) scripts/cal_corner.tcl

core: $(EXTRACTED)
	$(TCLSH) scripts/bench.tcl core --sweep code 0 15

push: $(EXTRACTED)
	$(TCLSH) scripts/bench.tcl push --corners all

push-null: $(EXTRACTED)
	$(TCLSH) scripts/bench.tcl push --sweep null 1 1

regnoise: $(EXTRACTED)
	$(TCLSH) scripts/bench.tcl regnoise --corners all

pn: $(EXTRACTED)
	$(TCLSH) scripts/bench.tcl pn --corners all

crossings: $(EXTRACTED)
	$(TCLSH) scripts/crossings.tcl $(BENCHES)

# one sleep and warm wake of the whole macro at typical, about 95 CPU minutes
warm: $(EXTRACTED)
	$(TCLSH) scripts/bench.tcl warm --config tb/warm.toml

layout:
	$(TCLSH) scripts/layout.tcl

$(EXTRACTED): build/layout/%.spice: layout/%.tcl ip/%.spice $(LAYOUT_SOURCES)
	$(TCLSH) scripts/layout.tcl $*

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

# the measurement tests run inside signoff_all.tcl, beside the sign-off runs
test: cosim model-build layout
	$(TCLSH) scripts/signoff_all.tcl

clean:
	$(TCLSH) scripts/clean.tcl
