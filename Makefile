PYTHON ?= python3
# the Python that has KLayout's module, for the layout check
PYTHON_EXE ?= python3
BUILD := build
VENV := .venv
CELLS := pnp_core rstring rstring_xhigh rc_filter
SCHEMATICS := pnp_core rstring rstring_xhigh rc_filter pmos_mirror input_quad turnon bandgap
BENCHES := tb_op tb_tc tb_loop tb_gate tb_psrr tb_noise tb_tran
LIBRARY := $(wildcard zebkit/*.py)
BANDGAP := design/bandgap
CELL_VIEWS := $(filter-out $(BANDGAP)/tb_%,$(wildcard $(BANDGAP)/*.sch $(BANDGAP)/*.sym))

all: layouts schematics benches

layouts: $(CELLS:%=$(BUILD)/gds/%.gds)

schematics: $(SCHEMATICS:%=$(BUILD)/schematic/%.spice)

benches: $(BENCHES:%=$(BUILD)/bench/%.spice)

$(BUILD)/gds/%.gds: $(BANDGAP)/cells.py $(BANDGAP)/sizes.py $(LIBRARY)
	$(PYTHON) $(BANDGAP)/cells.py $* --out $(BUILD)

# a cell's netlist also depends on the schematics below it
$(BUILD)/schematic/%.spice: $(BANDGAP)/%.sch $(BANDGAP)/%.sym $(CELL_VIEWS) design/xschemrc zebkit/xschem.py
	$(PYTHON) -m zebkit.xschem $(BANDGAP)/$*.sch $@

$(BUILD)/bench/%.spice: $(BANDGAP)/%.sch $(CELL_VIEWS) design/xschemrc zebkit/xschem.py
	$(PYTHON) -m zebkit.xschem --bench $(BANDGAP)/$*.sch $@

# rewrites the generated cell schematics after a change of sizes.py
drawn:
	$(PYTHON) $(BANDGAP)/schematics.py

# pytest and the package live in a venv of their own, made on first use
$(VENV)/bin/pytest: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -e ".[test]"
	touch $@

# the extracted filter, for the pole test
extracted: $(BUILD)/extracted/rc_filter.spice

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds $(BUILD)/schematic/%.spice signoff/bandgap.toml
	signoff extract signoff/bandgap.toml $*

# every guard ring and dummy, and capm.10, on the built GDS of every cell
check-layout: layouts
	$(PYTHON_EXE) $(BANDGAP)/layout_check.py $(CELLS:%=$(BUILD)/gds/%.gds)

test: $(VENV)/bin/pytest all extracted check-layout
	$(VENV)/bin/python -m pytest -q

signoff: all
	signoff run signoff/bandgap.toml

# one unit of res_xhigh_po and one of res_high_po against 4kTR and the kit's
# coefficients of each body, the model note of the string primitive; fails
# where res_high_po misses
resistor-note:
	$(PYTHON) -m zebkit.linear_sim signoff/bandgap.toml --out $(BUILD)/resistor_note

# the bench tables of the design page, from runs of the committed sources
figures: all
	git diff --quiet HEAD -- design zebkit signoff || { echo "error: commit the sources first, the tables name the commit" >&2; exit 1; }
	signoff run signoff/bandgap.toml
	signoff sim signoff/bandgap.toml op --schematic --samples 0
	signoff sim signoff/bandgap.toml gate --schematic
	$(PYTHON) doc/figures.py doc/bandgap_figures.rst --revision $$(git rev-parse --short HEAD)

# the filter pole at every corner of the configuration, from sizes.py and the kit's models,
# and on the extracted filter with its wiring capacitance
pole: schematics extracted
	$(PYTHON) $(BANDGAP)/pole.py --ac $(BUILD)/pole --extracted $(BUILD)/extracted/rc_filter.spice

# the noise study of A1, the core current and the filter, with its tables
study: all
	git diff --quiet HEAD -- design zebkit signoff || { echo "error: commit the sources first, the tables name the commit" >&2; exit 1; }
	$(PYTHON) design/bandgap/noise_study.py --rst doc/noise_study_tables.rst --revision $$(git rev-parse --short HEAD)

# every VDD branch by device and the gate bus over A1's tail on the schematic, outside CI;
# CORNER=tt,ff_hot picks the corners
branches: schematics benches
	$(PYTHON) $(BANDGAP)/branches.py --out $(BUILD)/branches $(if $(CORNER),--corner $(CORNER))

# the studies of the turn-on path and the start-up on the schematic, outside CI;
# RST=FILE also writes their tables, whose captions name the commit
turnon: all
	$(PYTHON) $(BANDGAP)/turnon_study.py --out $(BUILD)/turnon --revision $$(git describe --always --dirty) \
		$(if $(RST),--rst $(RST))

# the count of solver failures on the schematic at every corner and supply, outside CI;
# RST=FILE also writes its tables, whose first caption names the commit
solver-count: all
	$(PYTHON) $(BANDGAP)/solver_count.py --out $(BUILD)/solver_count --revision $$(git describe --always --dirty) \
		$(if $(RST),--rst $(RST))

pictures: doc/pnp_core.png doc/rstring.png doc/rc_filter.png

doc/%.png: $(BUILD)/gds/%.gds doc/render_layout.py
	klayout -zz -r doc/render_layout.py -rd gds=$< -rd png=$@ $(if $(WINDOW_$*),-rd window=$(WINDOW_$*))

# the left end of the string, which is too long to show whole
WINDOW_rstring := -6,-14,30,14

clean:
	rm -rf $(BUILD)

.PHONY: all layouts schematics benches drawn extracted check-layout test signoff resistor-note figures study pole branches turnon solver-count pictures clean
