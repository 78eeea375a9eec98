PYTHON ?= python3
BUILD := build
CELLS := pnp_core
SCHEMATICS := pnp_core
LIBRARY := $(wildcard zebkit/*.py)

all: layouts schematics

layouts: $(CELLS:%=$(BUILD)/gds/%.gds)

schematics: $(SCHEMATICS:%=$(BUILD)/schematic/%.spice)

$(BUILD)/gds/%.gds: design/bandgap/cells.py $(LIBRARY)
	$(PYTHON) design/bandgap/cells.py $* --out $(BUILD)

$(BUILD)/schematic/%.spice: design/bandgap/%.sch design/bandgap/%.sym design/xschemrc zebkit/xschem.py
	$(PYTHON) -m zebkit.xschem design/bandgap/$*.sch $@

test:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/bandgap.toml

picture: doc/pnp_core.png

doc/pnp_core.png: $(BUILD)/gds/pnp_core.gds doc/render_layout.py
	klayout -zz -r doc/render_layout.py -rd gds=$< -rd png=$@

clean:
	rm -rf $(BUILD)

.PHONY: all layouts schematics test signoff picture clean
