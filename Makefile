# SIRET: views, layouts and sign-off of one target at a time
NAME    ?= gc2t_85c
TARGETS ?= gc2t_85c
SIZES   := sizes/$(NAME).tcl

export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
KLAYOUT := klayout -zz
VENV    := build/venv
PYTHON  := $(VENV)/bin/python

LAYOUT_SOURCES := layout/bitcell.py layout/rules.py layout/sizes.py
VIEW_SOURCES   := siret/xschem.tcl xschemrc
BENCH_SOURCES  := siret/benches.tcl siret/target.tcl $(VIEW_SOURCES)
CORE_SOURCES   := siret/spice.tcl siret/coupling.tcl siret/leakage.tcl siret/retention.tcl siret/predict.tcl
EXTRACT_SOURCES := extract/capacitance.py extract/tables.py extract/wiring.py
SEARCH_SOURCES := $(foreach package,grid rows decks tables figures samples confirm drawn search predicted,siret/$(package).tcl) \
	siret/target.tcl siret/siret.tcl layout/area.py layout/cells.py $(CORE_SOURCES) $(LAYOUT_SOURCES) $(EXTRACT_SOURCES)

.PHONY: all views benches layout caps wiring predict size update-sizes signoff test update-views update-benches clean kit extremes \
	datasheet-source datasheet datasheet-check

all: signoff

kit:
	@test -n "$(PDK_ROOT)" && test -d "$(PDK_ROOT)/$(PDK)" || { echo "PDK_ROOT must point at a folder holding $(PDK)" >&2; exit 1; }

# schematics, symbols and netlists, written to build/cells and compared with cells/ by signoff, and
# the array's LEF and Verilog, written to build/views and compared with views/
views: build/cells/$(NAME)_bit.spice build/views/$(NAME)_array8.lef build/views/$(NAME)_array8.v

build/cells/$(NAME)_bit.spice: $(SIZES) $(VIEW_SOURCES) | kit
	tclsh siret/siret.tcl schematic $(SIZES) build/cells

build/views/$(NAME)_array8.lef: build/gds/$(NAME)_array8.gds build/cells/$(NAME)_bit.spice layout/lef.py $(LAYOUT_SOURCES) \
		| $(VENV)/.done
	$(PYTHON) layout/lef.py $< build/cells/$(NAME)_array8.spice $@

build/views/$(NAME)_array8.v: targets/$(NAME).target $(SIZES) siret/views.tcl siret/target.tcl siret/siret.tcl \
		siret/pkgIndex.tcl $(VIEW_SOURCES) | kit
	tclsh siret/siret.tcl verilog targets/$(NAME).target $(SIZES) $@

# copy the views just built over the committed ones, after a change of sizes or writer
update-views: views
	cp build/cells/$(NAME)_* cells/
	cp build/views/$(NAME)_array8.lef build/views/$(NAME)_array8.v views/

# testbenches, the decks netlisted from them and their pictures, written to build/ and compared
# with benches/ and doc/pictures/ by signoff
benches: build/benches/$(NAME)_bit_write.sp

build/benches/$(NAME)_bit_write.sp: targets/$(NAME).target $(SIZES) build/cells/$(NAME)_bit.spice \
		$(BENCH_SOURCES) | kit
	tclsh siret/siret.tcl benches targets/$(NAME).target $(SIZES) -benches build/benches \
		-cells build/cells -pictures build/pictures -build build/xschem/benches

update-benches: benches datasheet-source
	mkdir -p benches/$(NAME)/cace doc/pictures cace
	cp build/benches/$(NAME)_*.sp benches/
	cp build/benches/$(NAME)/*.sch benches/$(NAME)/
	cp build/benches/$(NAME)/cace/*.sch benches/$(NAME)/cace/
	cp build/pictures/$(NAME)_*.svg doc/pictures/
	cp build/cace/$(NAME).yaml cace/

# CACE datasheet source, which signoff holds equal to cace/NAME.yaml; CACE runs the committed one
datasheet-source: build/cace/$(NAME).yaml

build/cace/$(NAME).yaml: targets/$(NAME).target $(SIZES) signoff/$(NAME).toml signoff/$(NAME).limits.toml \
		cells/$(NAME)_bit.spice siret/datasheet.tcl $(BENCH_SOURCES)
	tclsh siret/siret.tcl datasheet targets/$(NAME).target $(SIZES) signoff/$(NAME).toml $@

# CACE runs the committed datasheet source and testbenches, so both must equal the ones just built.
# CACE reads the cell from its netlist folder, which the two runs below share, so they take a lock;
# CACE extracts no netlist of its own for simulation while the copy there is newer than the GDS.
# $(call cace,RUNS,OPTIONS)
CACE_NETLIST := build/cace/netlist/pex/$(NAME)_bit.spice
cace = for built in build/benches/$(NAME)/cace/*.sch build/cace/$(NAME).yaml; do \
		cmp -s $$built $${built\#build/} || { echo "$${built\#build/} differs from $$built: run make update-benches" >&2; exit 1; }; \
	done && mkdir -p build/cace && flock build/cace/.lock sh -c '\
	rm -rf $(1) build/cace/netlist && mkdir -p $(dir $(CACE_NETLIST)) && \
	cp build/extracted/$(NAME)_bit.spice $(CACE_NETLIST) && \
	PDK=$(PDK) timeout 3600 $(VENV)/bin/cace cace/$(NAME).yaml -s pex --no-progress-bar --max-runs 1 --run-path $(1) $(2)'

# CACE over every row on the netlist that signoff extracts, and the datasheet view held to the
# figures of the last make signoff within 2%; outside CI
datasheet: benches datasheet-source layout | kit $(VENV)/.done
	@test -f build/signoff/$(NAME)/spec/values.csv || \
		{ echo "make datasheet holds CACE to the figures of make signoff: run that first" >&2; exit 1; }
	signoff extract signoff/$(NAME).toml $(NAME)_bit
	$(call cace,build/cace/runs)
	tclsh siret/siret.tcl datasheet-view targets/$(NAME).target $(SIZES) signoff/$(NAME).toml build/cace/runs \
		build/signoff/$(NAME)/spec/values.csv build/extracted/$(NAME)_bit.spice views/$(NAME)_datasheet.md 0.02

# One CACE parameter, write at ss and at -40 C and 85 C, held to signoff sim at ss and -40 C within 2%
datasheet-check: benches datasheet-source layout | kit $(VENV)/.done
	signoff extract signoff/$(NAME).toml $(NAME)_bit
	$(call cace,build/cace/check,-p write)
	signoff sim signoff/$(NAME).toml write --corner ss --at temp=-40
	tclsh siret/siret.tcl datasheet-compare targets/$(NAME).target $(SIZES) signoff/$(NAME).toml build/cace/check \
		build/signoff/$(NAME).sim.write/spec/values.csv build/extracted/$(NAME)_bit.spice 0.02 write

layout: build/gds/$(NAME)_bit.gds build/gds/$(NAME)_array8.gds

# The kit's PCell library writes preprocessed modules under fixed names in the temporary folder,
# and signoff builds the planted faults side by side, so each KLayout run gets a folder of its own.
# $(call generate,SCRIPT,SIZES,OUT)
generate = tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -r $(1) -rd sizes=$(2) -rd out=$(3); \
	status=$$?; rm -rf $$tmp; exit $$status

build/gds/$(NAME)_bit.gds: $(SIZES) $(LAYOUT_SOURCES) | kit
	$(call generate,layout/bitcell.py,$(SIZES),$@)

build/gds/$(NAME)_array8.gds: $(SIZES) $(LAYOUT_SOURCES) layout/array.py | kit
	$(call generate,layout/array.py,$(SIZES),$@)

# the four corners of the sizing grid, drawn for signoff/gc2t_85c_extremes.toml
EXTREMES := mw_min_mr_min mw_min_mr_max mw_max_mr_min mw_max_mr_max

extremes: $(foreach point,$(EXTREMES),build/extremes/$(point)/gc2t_85c_bit.gds \
	build/extremes/$(point)/gc2t_85c_array8.gds build/extremes/$(point)/cells/gc2t_85c_bit.spice)

build/extremes/%/gc2t_85c_bit.gds: tests/cases/sizes_extreme_%.tcl $(LAYOUT_SOURCES) | kit
	$(call generate,layout/bitcell.py,$<,$@)

build/extremes/%/gc2t_85c_array8.gds: tests/cases/sizes_extreme_%.tcl $(LAYOUT_SOURCES) layout/array.py | kit
	$(call generate,layout/array.py,$<,$@)

build/extremes/%/cells/gc2t_85c_bit.spice: tests/cases/sizes_extreme_%.tcl $(VIEW_SOURCES) | kit
	tclsh siret/siret.tcl schematic $< $(@D)

# storage-node couplings as Magic extracts them, of the lone cell and of an inner array cell, and
# the read bitline of the lone cell
caps: build/reports/$(NAME)_sn.md

build/reports/$(NAME)_sn.md: build/gds/$(NAME)_bit.gds build/gds/$(NAME)_array8.gds extract/magic_caps.py
	signoff extract signoff/$(NAME).toml $(NAME)_bit $(NAME)_array8
	mkdir -p build/reports
	{ echo "<!-- written by make caps with extract/magic_caps.py from build/extracted/; do not edit -->"; \
	  echo; echo "Wiring capacitance on SN and on RBL from Magic's extraction, device capacitance not included."; echo; \
	  python3 extract/magic_caps.py build/extracted/$(NAME)_bit.spice sn && \
	  python3 extract/magic_caps.py build/extracted/$(NAME)_array8.spice xr3c3_sn && \
	  python3 extract/magic_caps.py build/extracted/$(NAME)_bit.spice RBL; } > $@.part
	mv $@.part $@
	cat $@

# the same couplings from our klayout.db extractor, held against Magic's
wiring: build/reports/$(NAME)_wiring.md

build/reports/$(NAME)_wiring.md: $(SIZES) build/gds/$(NAME)_bit.gds build/gds/$(NAME)_array8.gds \
		build/reports/$(NAME)_sn.md $(EXTRACT_SOURCES) layout/array.py | $(VENV)/.done
	mkdir -p build/reports
	$(PYTHON) extract/wiring.py report $(SIZES) build/gds/$(NAME)_bit.gds build/gds/$(NAME)_array8.gds > $@.tables
	{ echo "<!-- written by make wiring with extract/wiring.py from build/gds/; do not edit -->"; \
	  echo; echo "Wiring capacitance from extract/capacitance.py on the kit's Magic extraction rules, device capacitance not included."; echo; \
	  cat $@.tables; echo; echo "## Against Magic's extraction"; echo; \
	  $(PYTHON) extract/wiring.py compare build/reports/$(NAME)_sn.md $@.tables; } > $@.part
	rm $@.tables
	mv $@.part $@

# couplings, leakage and retention of the sized cell predicted by the equation core
predict: build/$(NAME)/core.md

build/$(NAME)/core.md: targets/$(NAME).target $(SIZES) doc/reports/$(NAME)_sn.md $(CORE_SOURCES) | kit
	tclsh siret/siret.tcl predict targets/$(NAME).target

# the sizing search, written to build/sizes and compared with sizes/ by signoff
size: build/sizes/$(NAME).tcl

build/sizes/$(NAME).tcl: targets/$(NAME).target signoff/$(NAME).toml signoff/$(NAME).limits.toml benches/$(NAME)_bit_write.sp \
		$(SEARCH_SOURCES) | kit $(VENV)/.done
	tclsh siret/siret.tcl size targets/$(NAME).target -sizes $@

# copy the sizes just searched over the committed ones
update-sizes: size
	cp build/sizes/$(NAME).tcl sizes/

signoff: views benches datasheet-source layout caps wiring predict size
	signoff run signoff/$(NAME).toml

# rebuilt when the pins below change
$(VENV)/.done: Makefile
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q pytest==8.3.4 klayout==0.30.8 cace==2.13.0
	touch $@

test: $(VENV)/.done | kit
	sh tests/run.sh $(TARGETS)

clean:
	rm -rf build
