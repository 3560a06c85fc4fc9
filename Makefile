# Baysonde build, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/baysonde.toml

.PHONY: all deps build layout test whole signoff oppoint crossings datasheet flow thd records clean

all: build

DRAWN := core fold
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/layout/%_merged.spice) build/trim_fsm.vvp build/cmfb/baysonde_cut.spice build/model/baysonde_stage.osdi

# the drawn cells, and their pictures for doc/ (make layout; the build needs no picture)
layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/layout/%_merged.spice) $(DRAWN:%=doc/%_layout.png)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/$*.tcl > build/layout/$*_magic.log 2>&1
	@test -s $@ || { tail -5 build/layout/$*_magic.log; exit 1; }

# the extraction that the benches simulate: flat, parallel devices merged (signoff judges it against the schematic)
build/layout/%_merged.spice: build/layout/%.gds layout/extract.tcl layout/merged_netlist.py spice/%.spice
	rm -f build/layout/$*_flat.spice
	cd build/layout && CELL=$* $(MAGIC) ../../layout/extract.tcl > $*_extract.log 2>&1
	@test -s build/layout/$*_flat.spice || { tail -5 build/layout/$*_extract.log; exit 1; }
	$(PYTHON) layout/merged_netlist.py $* build/layout/$*_flat.spice spice/$*.spice $@

doc/%_layout.png: build/layout/%.gds layout/png.py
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
# THD on the transistors beside the model at tt, ss_hot and ss_hot_reslow; writes doc/thd.md
thd: deps build
	$(PYTHON) model/report.py thd

# the model's DAC transfer and noise spectrum at tt, into build/model/
records: deps build
	$(PYTHON) model/report.py records

clean:
	rm -rf build
