MAGIC   ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH   ?= tclsh
CONFIG  := signoff/modulator.toml

CELLS   := comparator ota gm_unit bias dac
NETLISTS := $(CELLS:%=cells/%.spice)
GDS      := $(CELLS:%=build/gds/%.gds)

export OMP_NUM_THREADS := 1

.PHONY: all cells layout centroid signoff test check pending budget clean
.DELETE_ON_ERROR:

all: cells layout

# NETLISTS
cells: $(NETLISTS)

cells/%.spice: design/sizes.tcl lib/tafso/netlist.tcl lib/tafso/sizes.tcl
	bin/tafso netlist $* $@

# LAYOUT
layout: $(GDS)

build/gds/%.gds: layout/%.tcl layout/draw.tcl design/sizes.tcl
	@mkdir -p build/gds build/mag
	@echo "magic layout/$*.tcl (output in build/gds/$*.magic.txt)"
	@$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/gds/$*.magic.txt 2>&1 \
		|| { tail -n 40 build/gds/$*.magic.txt; echo "layout/$*.tcl failed"; exit 1; }
	@test -s $@ || { tail -n 40 build/gds/$*.magic.txt; echo "layout/$*.tcl wrote no $@"; exit 1; }
	@grep -E '^$*: .* um x .* um' build/gds/$*.magic.txt || true

# LAYOUT CHECKS
# The centroid check reads the GDS that sign-off reads. Sign-off takes only
# command benches that simulate the extracted netlist, so it runs here.
centroid: layout
	bin/tafso centroid build/gds/dac.gds dac

# SIGN-OFF
signoff: cells layout centroid
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending

# TESTS
test:
	$(TCLSH) tests/all.tcl

check:
	@date +"== tests, started %T"
	$(MAKE) test
	@date +"== sign-off, started %T"
	$(MAKE) signoff
	@date +"== check, ended %T"

# CI BUDGET STAND-IN
budget: cells layout
	signoff extract $(CONFIG) comparator
	$(TCLSH) benches/budget/run.tcl build/extracted/comparator.spice 1088

clean:
	rm -rf build
