# pausize build of the integrator

PAUSIZE := tclsh bin/pausize
SIGNOFF := signoff
PYTHON_EXE ?= /opt/eda/bin/python3
STAMP = @date +%s > build/.step_start
ELAPSED = @echo "time: $(1) $$(( $$(date +%s) - $$(cat build/.step_start) )) s"

SIZE_SOURCES := lib/devices.tcl lib/corners.tcl lib/table.tcl signoff/integrator.limits.toml \
	lib/size.tcl lib/record.tcl bin/pausize blocks/integrator/size.tcl

.PHONY: all tables size netlist tile test check signoff bench picture datasheet clean FORCE

all: build/gds/integrator.gds build/integrator/integrator.spice

tables: build/tables/done
size: build/integrator/record.dict
netlist: build/integrator/integrator.spice
tile: build/gds/integrator.gds

# The table step checks every table against its unit, corner, grid and model
# library and rebuilds only the corners it refuses. It touches done only then.
build/tables/done: FORCE
	@mkdir -p build
	$(STAMP)
	$(PAUSIZE) table
	$(call ELAPSED,table)

build/integrator/record.dict: build/tables/done $(SIZE_SOURCES)
	$(STAMP)
	$(PAUSIZE) size integrator
	$(call ELAPSED,size)

build/integrator/integrator.spice: build/integrator/record.dict lib/netlist.tcl
	$(STAMP)
	$(PAUSIZE) netlist integrator
	$(call ELAPSED,netlist)

build/gds/integrator.gds: build/integrator/record.dict lib/tile.tcl lib/record.tcl lib/leaf.tcl lib/devices.tcl \
		bin/pausize blocks/integrator/tile.tcl
	$(STAMP)
	$(PAUSIZE) tile integrator
	$(call ELAPSED,tile)

test: all check signoff

check:
	$(STAMP)
	tclsh tests/all.tcl
	$(call ELAPSED,tests)

signoff:
	$(STAMP)
	$(SIGNOFF) run signoff/integrator.toml
	$(call ELAPSED,signoff integrator)

bench: build/tables/done
	tclsh bench/tables.tcl

picture: build/gds/integrator.gds
	$(PYTHON_EXE) doc/layout_picture.py build/gds/integrator.gds doc/integrator_layout.png

# The figure tables of the datasheet come from the last sign-off run
datasheet:
	tclsh doc/datasheet.tcl -into doc/integrator.md build/signoff/integrator/spec \
		signoff/integrator.limits.toml signoff/integrator.toml

clean:
	rm -rf build
