# pausize build of the integrator, the pixel group and the column readout

PAUSIZE := tclsh bin/pausize
SIGNOFF := signoff
PYTHON_EXE ?= /opt/eda/bin/python3
STAMP = @date +%s > build/.step_start
ELAPSED = @echo "time: $(1) $$(( $$(date +%s) - $$(cat build/.step_start) )) s"

SIZE_SOURCES := lib/devices.tcl lib/corners.tcl lib/table.tcl signoff/integrator.limits.toml \
	lib/size.tcl lib/record.tcl bin/pausize blocks/integrator/size.tcl

PIXEL_SOURCES := lib/devices.tcl lib/corners.tcl lib/table.tcl lib/size.tcl lib/record.tcl lib/mim.tcl \
	signoff/pixel.limits.toml bin/pausize blocks/pixel/size.tcl

COLUMN_SOURCES := $(PIXEL_SOURCES) blocks/column/size.tcl

.PHONY: all tables size netlist tile pixel test check signoff bench picture datasheet clean FORCE

all: build/gds/integrator.gds build/integrator/integrator.spice pixel

pixel: build/gds/pixel_patch.gds build/pixel/pixel_patch.spice build/gds/gain_select.gds \
	build/column/gain_select.spice

# The patch's recipes write the strip's netlist and layout beside it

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

# The column readout is sized first: the pixel group takes its bias current
build/column/record.dict: build/tables/done $(COLUMN_SOURCES)
	$(STAMP)
	$(PAUSIZE) size column
	$(call ELAPSED,size column)

build/column/gain_select.spice: build/column/record.dict
	$(STAMP)
	$(PAUSIZE) netlist column
	$(call ELAPSED,netlist column)

build/gds/gain_select.gds: build/column/record.dict lib/tile.tcl lib/leaf.tcl lib/devices.tcl bin/pausize \
		blocks/column/leaf.tcl blocks/column/tile.tcl
	$(STAMP)
	$(PAUSIZE) tile column
	$(call ELAPSED,tile column)

build/pixel/record.dict: build/tables/done $(PIXEL_SOURCES) build/column/record.dict
	$(STAMP)
	$(PAUSIZE) size pixel
	$(call ELAPSED,size pixel)

build/pixel/pixel_patch.spice: build/pixel/record.dict
	$(STAMP)
	$(PAUSIZE) netlist pixel
	$(call ELAPSED,netlist pixel)

build/gds/pixel_patch.gds: build/pixel/record.dict build/column/record.dict lib/tile.tcl lib/leaf.tcl \
		lib/devices.tcl bin/pausize blocks/pixel/leaf.tcl blocks/pixel/tile.tcl blocks/column/leaf.tcl
	$(STAMP)
	$(PAUSIZE) tile pixel
	$(call ELAPSED,tile pixel)

test: all check signoff

check:
	$(STAMP)
	tclsh tests/all.tcl
	$(call ELAPSED,tests)

signoff:
	$(STAMP)
	$(SIGNOFF) run signoff/integrator.toml; status=$$?; \
		echo "time: signoff integrator $$(( $$(date +%s) - $$(cat build/.step_start) )) s"; \
		date +%s > build/.step_start; \
		$(SIGNOFF) run signoff/pixel.toml || status=1; \
		echo "time: signoff pixel $$(( $$(date +%s) - $$(cat build/.step_start) )) s"; \
		exit $$status

bench: build/tables/done
	tclsh bench/tables.tcl

picture: build/gds/integrator.gds build/gds/pixel_patch.gds
	$(PYTHON_EXE) doc/layout_picture.py build/gds/integrator.gds doc/integrator_layout.png
	$(PYTHON_EXE) doc/layout_picture.py build/gds/pixel_quad.gds doc/pixel_quad_layout.png

# The figure tables of the datasheet come from the last sign-off run
datasheet:
	tclsh doc/datasheet.tcl -into doc/integrator.md build/signoff/integrator/spec \
		signoff/integrator.limits.toml signoff/integrator.toml
	tclsh doc/datasheet.tcl -into doc/pixel.md build/signoff/pixel/spec \
		signoff/pixel.limits.toml signoff/pixel.toml

clean:
	rm -rf build
