CELLS := minrail_pfal_and2_1 minrail_pfal_buf_1 minrail_pfal_xor2_1 minrail_vpcdrv_2
CONFIG := signoff/minrail.toml

.PHONY: all netlists layouts extracted lef test clean

all: netlists layouts extracted

# SCHEMATIC NETLISTS
netlists: $(CELLS:%=build/spice/%.spice)

.SECONDEXPANSION:
build/spice/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym tech/netlist.sh
	tech/netlist.sh $* $@

# LAYOUTS, GDS AND LEF
layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: cells/$$*/$$*.tcl tech/template.tcl tech/draw.tcl tech/draw.sh
	tech/draw.sh $*

# EXTRACTED NETLISTS
extracted: $(CELLS:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds build/spice/%.spice $(CONFIG)
	signoff extract $(CONFIG) $*

# Refresh the committed LEF views after a layout change
lef: layouts
	cp $(CELLS:%=build/lef/%.lef) lef/

# TESTS AND SIGN-OFF
test: all
	@status=0; \
	echo "== signoff/pending"; cat signoff/pending; \
	signoff run $(CONFIG) || status=1; \
	tclsh tests/all.tcl || status=1; \
	exit $$status

clean:
	rm -rf build
