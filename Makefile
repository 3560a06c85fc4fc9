# Baysonde build, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/baysonde.toml

.PHONY: all deps build layout test whole signoff oppoint crossings datasheet flow thd records clean

all: build

build: build/layout/core.gds build/layout/core_merged.spice build/trim_fsm.vvp build/cmfb/baysonde_cut.spice build/model/baysonde_stage.osdi

# the drawn core, and its picture for doc/ (make layout; the build needs only the GDS)
layout: build/layout/core.gds build/layout/core_merged.spice doc/core_layout.png

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl > build/layout/magic.log 2>&1
	@test -s $@ || { tail -5 build/layout/magic.log; exit 1; }

# the extraction that the benches simulate: flat, parallel devices merged (signoff judges it against the schematic)
build/layout/core_merged.spice: build/layout/core.gds layout/extract.tcl layout/merged_netlist.py spice/core.spice
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/extract.tcl > extract.log 2>&1
	@test -s build/layout/core_flat.spice || { tail -5 build/layout/extract.log; exit 1; }
	$(PYTHON) layout/merged_netlist.py build/layout/core_flat.spice spice/core.spice $@

doc/core_layout.png: build/layout/core.gds layout/png.py
	klayout -b -r layout/png.py -rd gds=$< -rd png=$@

build/trim_fsm.vvp: rtl/trim_fsm.sv rtl/trim_fsm_cosim.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s trim_fsm_cosim -o $@ $^

build/cmfb/baysonde_cut.spice: spice/baysonde.spice benches/cut_cmfb.py
	$(PYTHON) benches/cut_cmfb.py $< $@

# Verilog-A model of the stage and DAC, for the model bench
build/model/baysonde_stage.osdi: model/baysonde_stage.va
	@mkdir -p build/model
	openvaf $< -o $@

# Python packages, pinned in requirements.txt
deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r $<
	touch $@

test: deps build
	$(PYTHON) -m pytest -q tests
	bash tests/logic/run.sh build/logic

# the main job: the whole circuit at the typical corner
whole: deps build
	signoff sim $(CONFIG) whole --corner tt

# operating point and noise shares at tt, for doc/design_notes.md
oppoint:
	$(PYTHON) benches/op_point.py tt > doc/op_point.md

signoff: deps build
	signoff run $(CONFIG)
	git describe --always --abbrev=7 --dirty > build/signoff/commit

# datasheet plots and the results tables in doc/datasheet.md and README.md, from a sign-off run
# (make signoff, or RUN=.../build/signoff/baysonde from a CI clone) and the model's records
RUN ?= build/signoff/baysonde
datasheet: deps build
	$(PYTHON) scripts/datasheet.py --run $(RUN)

# each block's shortest bench at the crossings, outside CI; writes doc/crossings.md
crossings: deps build
	$(PYTHON) crossings/run.py

# trim_fsm through the stock ORFS flow into build/flow
flow:
	bash flow/run.sh
# THD on the transistors beside the model at tt and ss_hot, outside CI; writes doc/thd.md
thd: deps build
	$(PYTHON) model/report.py thd

# the model's DAC transfer and noise spectrum at tt, into build/model/
records: deps build
	$(PYTHON) model/report.py records

clean:
	rm -rf build
